* A tone growing to 0.3 V with a 50 ns time constant
* 90% of the final amplitude is reached 115.1 ns after 0
B1 a 0 v = 0.3 * (1 - exp(-time / 50n)) * sin(6.283185307 * 1.6g * time)
R1 a 0 1k
.tran 10p 400n 0 10p
.end
