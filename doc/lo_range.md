# Gain over LO input power

Conversion gain of the chain bench at each corner and LO power (make lo-range on 3230774, `make lo-range`).
The range is the span of LO powers around 0 dBm over which the gain stays within 1 dB of its value at 0 dBm, on the grid below.
A range that reaches an end of the grid may extend beyond it. A blank cell is a run that
failed or printed no gain. Gains under the gain row's 10 dB make `signoff sim` exit with 1.

| corner | -8 dBm | -6 dBm | -4 dBm | -2 dBm | +0 dBm | +3 dBm | range |
|---|---|---|---|---|---|---|---|
| tt | 17.20 | 17.20 | 17.21 | 17.20 | 17.19 | 17.16 | -8 to +3 dBm |
| slow | 9.20 | 16.23 | 16.58 | 16.61 | 16.61 | 16.60 | -6 to +3 dBm |
| fast | 17.29 | 17.28 | 17.28 | 17.27 | 17.27 | 17.27 | -8 to +3 dBm |
| slow_cold | -22.30 | -14.83 | 14.26 | 17.60 | 17.60 | 17.58 | -2 to +3 dBm |

`signoff sim` exited with 1.
