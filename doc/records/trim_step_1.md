# Trim step, attempt 1: ratio law (19 + code)/(28 - code)

injection_buffer's mirror had 13 fixed diode units and 76 fixed output units, with 1, 2, 4 and 8 diode units taken out and 4, 8, 16 and 32 output units put in by the code bits. Units were 1 um by 0.5 um.

The trim bench gave a range of 8.32 to 8.5 dB and a largest step of 0.61 to 0.64 dB over the five corners (sign-off run of the first circuit). Both trim rows missed. The steps ran from 0.62 dB at the lowest code down to 0.535 dB in the middle and up to 0.57 dB at the top (trim bench, tt).
