# lo_iq_delay, attempt 2: stages 2 to 5 at twice the length

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

Stages 2 to 5 at 0.26 um with their widths doubled (7/17.5, 6/15, 9/22 and 27/68 um, the
idle offset devices and dummy gates at 0.5 and 0.3 um), so that each stage keeps its drive
and its length draw is half as large a part of its length. Stage 1 stays at 0.13 um for its
gain at slow_cold. The cell was a scratch copy on the worktree of 7d48cac, 2026-12-24, with
figures from `signoff sim` on the extracted core (`lo_pair --samples 10`, `lo_buffer
--corner tt`) and from a hand run of the `lo_buffer` deck at slow_cold and -6 dBm (the run
folder of `signoff sim`, with the cell swapped in).

Untrimmed, the chain ran at 38.0 % duty and 47 ps skew at tt, because the longer stages 2
to 5 trip lower than stage 1. The balance trim was redone by hand runs of the `lo_buffer`
deck at tt: stage 1's PMOS at 16.5, 14, 12, 9.5, 7 and 5 um against the DIP driver's PMOS
at 68, 58.3 and 48.6 um. Stage 1 at 7.5/13 um with a 27/48.6 um DIP driver gave 50.9 %
duty and 1.36 ps skew at tt, and is the trimmed cell below.

| figure | committed chain | untrimmed | trimmed |
|---|---|---|---|
| D over ten samples at tt | 1.25 to 7.89 ps, four outside | 0.34 to 10.56 ps, six outside | 0.63 to 9.14 ps, five outside |
| worst sample | 10 | 10 | 10 |
| LO chains' supply at tt | 4.497 mW | 7.02 mW | 6.76 mW |
| duty at tt, nominal | 49.65 % | 38.03 % | 50.92 % |
| skew at tt, nominal | 0.88 ps | 47.0 ps | 1.36 ps |
| duty at -6 dBm at tt | 49.4 % | 32.4 % | 45.0 % |
| duty at -6 dBm at slow_cold | 51.27 % | not run | no switching (swing 0) |
| CPU time of one `lo_pair` run | 35 s | 33 s | 34 s |

Not kept. Each stage of twice the length and width has four times the gate area, so
stages 1 to 4 drive four times the load with the same current. The edges at p1 to p4 are
that much slower, and the trip offsets that remain cost more delay per millivolt than the
halved length draws save. The worst sample got worse, the supply rose by 2.3 mW, and at
slow_cold stage 1 could no longer switch the chain from -6 dBm.
