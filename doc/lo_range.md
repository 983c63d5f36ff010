# Gain over LO input power

Conversion gain of the chain bench at each corner and LO power (make lo-range on 5742045, `make lo-range`).
The range is the span of LO powers around 0 dBm over which the gain stays within 1 dB of its value at 0 dBm, on the grid below.
A range that reaches an end of the grid may extend beyond it. A blank cell is a run that
failed or printed no gain. `signoff sim` exits with 1 when any row of the chain bench misses at
a point of the sweep, also a row that the specification sets at tt alone (power), which the
sweep runs at every corner.

| corner | -8 dBm | -6 dBm | -4 dBm | -2 dBm | +0 dBm | +3 dBm | range |
|---|---|---|---|---|---|---|---|
| tt | 17.05 | 17.04 | 17.02 | 17.00 | 16.99 | 16.97 | -8 to +3 dBm |
| slow | 16.44 | 16.52 | 16.57 | 16.57 | 16.56 | 16.52 | -8 to +3 dBm |
| fast | 17.21 | 17.21 | 17.22 | 17.22 | 17.23 | 17.23 | -8 to +3 dBm |
| slow_cold | 17.20 | 17.60 | 17.72 | 17.78 | 17.78 | 17.74 | -8 to +3 dBm |

`signoff sim` exited with 1.
