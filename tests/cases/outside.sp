* A locked tone with a still vtune outside the tracking window
* vtune sits at 0.10 V and vtune_high at 1.50 V, both outside 0.36 to 1.44 V (0.2 to 0.8 of 1.8 V)
V1 a 0 sin(0 0.1 1.6g)
Vt vtune 0 dc 0.10
Vh vtune_high 0 dc 1.50
R1 a 0 1k
.tran 10p 400n 0 10p
.end
