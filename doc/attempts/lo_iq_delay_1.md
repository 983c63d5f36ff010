# lo_iq_delay, attempt 1: stages 1 and 2 at twice the width

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

Stage 1 at 15/33 um and stage 2 at 7/17.5 um, both at 0.13 um, so that the fan-out of
stage 1 into stage 2 stays at 0.5. The idle offset devices and dummy gates of stage 2 were
doubled with it (0.5 and 0.3 um), and the input coupling went to 400 fF (16.4 um square) to
stay about four times the stage 1 gate. Stages 3 to 5 and the balance trim are those of the
committed chain. The cell was a scratch copy on the worktree of 7d48cac, 2026-12-24, and
the figures of this attempt are from `signoff sim` on the extracted core: `lo_pair
--samples 10` for the delay, `lo_buffer --corner tt` for the supply and `lo_buffer --corner
slow_cold --at plo_dbm=-6` for the duty at -6 dBm. The delay of the committed chain is
from `signoff sim` of `lo_pair --samples 10` on 7d48cac, and its other figures from hand runs
of the same `lo_buffer` decks with the committed cell put back.

| figure | committed chain | this attempt |
|---|---|---|
| D over ten samples at tt | 1.25 to 7.89 ps, four outside | 1.43 to 7.58 ps, three outside |
| worst sample | 10 | 10 |
| LO chains' supply at tt | 4.497 mW | 4.848 mW |
| duty at tt, nominal | 49.65 % | 49.71 % |
| skew at tt, nominal | 0.88 ps | 0.85 ps |
| duty at -6 dBm at slow_cold | 51.27 % | 50.76 % |
| CPU time of one `lo_pair` run | 35 s | 31 s |

Not kept. Twice the gate area in stages 1 and 2 moved the worst sample by 0.3 ps, and the
larger stage 1 and its self-bias current cost 0.35 mW over the 4.5 mW row.

## Why area does little

The kit's mismatch model draws four numbers for each instance: a threshold shift and a
mobility factor, both scaled by 1/sqrt(WL), and a length and a width offset of fixed size
(2 nm and 4 nm sigma), which do not shrink with area. At 0.13 um the length draw alone is a
1.5 % current step in any device, however wide. Hand runs of sample 10 of the committed
chain's `lo_pair` deck (the run folder of `signoff sim`, same seed, one change at a time)
placed the 7.89 ps as follows.

| change to sample 10 | D |
|---|---|
| none | 7.89 ps |
| length draw at half its sigma, every device | 3.94 ps |
| no length draw, every device | 1.68 ps |
| no draw in either buffer (core draws only) | 0.33 ps |
| no draw in the core (buffers only) | 5.97 ps |
| no draw in stage 1 | 3.35 ps |
| no draw in stage 2 | 6.30 ps |
| no draw in stage 3 | 4.54 ps |
| no draw in stage 4 | 2.95 ps |
| no draw in stage 5 | 3.37 ps |

The length draws of the buffers carry most of the delay, and every stage has its part,
stages 1, 4 and 5 the most. The drawn final inverters add little in this sample. A wider
device keeps its whole length draw, which is why attempt 1 barely moved D.
