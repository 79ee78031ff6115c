# Trim step, attempt 3, kept: law (18.25 + code)/(25 - code)

The gm exponent was fitted against each unit's current, and the fit gave the law with the smallest largest step whose range reaches 9 dB: 10 fixed diode units and 73 fixed output units, with output steps of 4 units. The input MIMs grew from 10 um to 10.6 um so that the copy matches the main path near code 8 at tt.

The trim bench gave a range of 9.05 to 9.30 dB and a largest step of 0.650 to 0.675 dB over the five corners (trim bench, every corner), with steps from 0.58 dB in the middle to 0.66 dB at both ends. The range row holds. The step row cannot hold with it, because 9 dB in 15 steps of at most 0.6 dB needs every step to be exactly 0.6 dB, and the units' gm law bends the end steps up. This is the best figure, and the design keeps it after attempt 4.
