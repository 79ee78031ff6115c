# Trim step, attempt 2: symmetric law 5(12 + code)/(27 - code)

The mirror was made symmetric in current (12 fixed diode units, 60 fixed output units, output steps of 5 units), which gives 9 dB if the units' gm follows their current to the power 0.64.

The trim bench gave a range of 10.1 to 10.4 dB and a largest step of 0.84 to 0.90 dB over the five corners (trim bench, every corner). The steps fell from 0.86 dB at the lowest code to 0.61 dB at the top (tt). The units' gm follows their current to a power that falls from about 0.84 at the lowest code, where each unit carries about 1.9 uA, to about 0.62 at the highest, so a law symmetric in current puts the largest steps at the low end.
