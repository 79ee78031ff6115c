* A tank that follows a chirp between 1.58 and 1.63 GHz
* The chirp runs from 1.55 to 1.65 GHz over 500 ns; outside the span the tank stays at its end values.
* The phase is the integral of the clamped frequency, kept on a 1 F capacitor.
B1 0 phase i = 6.283185307 * min(1.63g, max(1.58g, 1.55g + 2e14 * time))
C1 phase 0 1
R1 phase 0 1e12
B2 a 0 v = 0.3 * sin(v(phase))
R2 a 0 1k
.ic v(phase)=0
.options reltol=1e-6 abstol=1e-15
.tran 20p 500n 0 20p uic
.end
