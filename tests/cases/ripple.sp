* A locked tone with a still vtune that carries RF ripple
* vtune has 10 mV of ripple at 3.2 GHz on a constant 0.9 V, which the lock check must accept
V1 a 0 sin(0 0.1 1.6g)
Vt vtune 0 sin(0.9 0.01 3.2g)
R1 a 0 1k
.tran 10p 400n 0 10p
.end
