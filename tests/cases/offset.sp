* One tone 200 kHz above 1.60 GHz
* a period error of 1.25e-4, just outside the lock check
V1 a 0 sin(0 0.1 1.6002g)
Vt vtune 0 dc 0.9
R1 a 0 1k
.tran 10p 400n 0 10p
.end
