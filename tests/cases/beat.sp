* Two equal tones 4 MHz apart
* an oscillator beating with the interferer, which the lock check must refuse
V1 a b sin(0 0.1 1.600g)
V2 b 0 sin(0 0.1 1.604g)
Vt vtune 0 dc 0.9
R1 a 0 1k
.tran 10p 500n 0 10p
.end
