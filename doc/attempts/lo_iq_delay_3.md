# lo_iq_delay, attempt 3: one instance a finger

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

Attempt 1 found that the fixed length draw of each instance, which does not shrink with
area, sets most of the delay difference. The kit draws it once for an instance of many
fingers, while the extraction of a drawn cell lists every finger as its own device (as the
extracted core already lists the fingers of the final inverters). Each multi-finger device
of the chain was therefore written as one instance a finger, with its share of the shared
diffusion figures, so the junction areas did not change and each finger draws its own
length. Two variants were run, stage 1 alone and every stage, on the committed sizes. The
cell was a scratch copy on the worktree of 7d48cac, 2026-12-24, with figures from `signoff
sim` on the extracted core (`lo_pair --samples 10`) and from hand runs of the `lo_buffer`
decks at tt and at slow_cold and -6 dBm (the run folders of `signoff sim`, with the cell
swapped in).

| figure | committed chain | stage 1 split | every stage split |
|---|---|---|---|
| D over ten samples at tt | 1.25 to 7.89 ps, four outside | 0.99 to 6.95 ps, four outside | 1.54 to 8.32 ps, one outside |
| worst sample | 10 | 10 | 2 |
| LO chains' supply at tt | 4.497 mW | 4.515 mW | 4.768 mW |
| duty at tt, nominal | 49.65 % | 49.65 % | 49.64 % |
| skew at tt, nominal | 0.88 ps | 0.87 ps | 0.85 ps |
| final edge at tt | 33.07 ps | 33.07 ps | 34.29 ps |
| duty at -6 dBm at slow_cold | 51.27 % | 51.66 % | 52.94 % |
| CPU time of one `lo_pair` run | 35 s | 47 s | 60 s |

The split changes the number of draws, so sample N of a variant is not sample N of the
committed chain, and only the spread compares. With every stage split, nine samples were
at most 4.62 ps and sample 2 gave 8.32 ps.

Not kept. With every stage split the worst sample was still over 5 ps, the chains took
0.27 mW over the 4.5 mW row, and the duty at -6 dBm at slow_cold left the 52 % row. The
supply and the edge rose with the same diffusion figures, because the kit's model gives a
single-finger instance more load than one finger of a multi-finger instance (stage 5 alone
split gave 4.657 mW and a 34.23 ps edge at tt, stages 1 to 4 split 4.608 mW). That cause
was not worked out further. Stage 1 alone split moved the worst sample by 0.9 ps and held
neither row.

## Why the row is out of reach at this power

The delay difference comes from the length draws of the chain's 0.13 um devices, a fixed
2 nm sigma in each instance that wider devices do not average. Stage 1 must stay at
0.13 um for its gain at slow_cold, and longer later stages (attempt 2) load the stages ahead
of them with four times the gate area, which slowed every edge, raised the supply by
2.3 mW and left the worst sample at 9.14 ps. Wider stages (attempt 1) kept the length draw
and moved the worst sample by 0.3 ps for 0.35 mW. The best figure is that of every stage
split into single fingers, 1.54 to 8.32 ps with one sample of ten outside, at 4.77 mW. The
committed chain is at 4.497 mW against 4.5 mW, so no lever of these three reaches 5 ps in
all ten samples inside the power row, and each of them also moved a row of the chain that
is now met (power, or duty at -6 dBm at slow_cold).
