* Two tones of known ratio
* 1.6 GHz at 100 mV and 1.3 GHz at 12.5 mV, a ratio of 18.06 dB
V1 a b sin(0 0.1 1.6g 0 0 30)
V2 b 0 sin(0 0.0125 1.3g 0 0 0)
Vt vtune 0 dc 0.9
R1 a 0 1k
.options numdgt=10
.tran 5p 40n 0 5p
.end
