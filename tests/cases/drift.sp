* A locked tone with a moving vtune
* vtune ramps 10 mV over the window, five times the allowed drift
V1 a 0 sin(0 0.1 1.6g)
Vt vtune 0 pwl(0 0.9 400n 0.91)
R1 a 0 1k
.tran 10p 400n 0 10p
.end
