# Trim step, attempt 4: law (22 + code)/(26 - code)

The same fit was searched for the law that keeps every step at or below 0.6 dB. (22 + code)/(26 - code), with 11 fixed diode units and 88 fixed output units, was the best.

The trim bench gave a largest step of 0.58 to 0.61 dB but a range of only 8.14 to 8.36 dB over the five corners (trim bench, every corner). The step row held at three corners and the range row missed at all five.

The design went back to the law of attempt 3, whose range row holds.
