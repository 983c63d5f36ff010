# Gain over LO input power

Conversion gain of the chain bench at each corner and LO power (make lo-range on 83ac4a1, `make lo-range`).
The range is the span of LO powers around 0 dBm over which the gain stays within 1 dB of its value at 0 dBm, on the grid below.
A range that reaches an end of the grid may extend beyond it. A blank cell is a run that
failed or printed no gain. `signoff sim` exits with 1 when any row of the chain bench misses at
a point of the sweep, also a row that the specification sets at tt alone (power), which the
sweep runs at every corner.

| corner | -8 dBm | -6 dBm | -4 dBm | -2 dBm | +0 dBm | +3 dBm | range |
|---|---|---|---|---|---|---|---|
| tt | 17.42 | 17.43 | 17.43 | 17.42 | 17.41 | 17.39 | -8 to +3 dBm |
| slow | 9.26 | 16.52 | 16.87 | 16.90 | 16.90 | 16.89 | -6 to +3 dBm |
| fast | 17.44 | 17.43 | 17.43 | 17.42 | 17.42 | 17.41 | -8 to +3 dBm |
| slow_cold | -22.01 | -14.46 | 14.54 | 17.98 | 17.97 | 17.96 | -2 to +3 dBm |

`signoff sim` exited with 1.
