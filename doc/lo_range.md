# Gain over LO input power

Conversion gain of the chain bench at each corner and LO power (make lo-range on 6047b38, `make lo-range`).
The range is the span of LO powers around 0 dBm over which the gain stays within 1 dB of its value at 0 dBm, on the grid below.
A range that reaches an end of the grid may extend beyond it. A blank cell is a run that
failed or printed no gain. Gains under the gain row's 10 dB make `signoff sim` exit with 1.

| corner | -8 dBm | -6 dBm | -4 dBm | -2 dBm | +0 dBm | +3 dBm | range |
|---|---|---|---|---|---|---|---|
| tt | 17.21 | 17.21 | 17.21 | 17.20 | 17.19 | 17.17 | -8 to +3 dBm |
| slow | 10.69 | 16.32 | 16.60 | 16.62 | 16.62 | 16.61 | -6 to +3 dBm |
| fast | 17.30 | 17.30 | 17.30 | 17.29 | 17.29 | 17.28 | -8 to +3 dBm |
| slow_cold | -21.72 | -13.81 | 14.98 | 17.62 | 17.62 | 17.60 | -2 to +3 dBm |

`signoff sim` exited with 1.
