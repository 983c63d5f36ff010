# lo_skew_mismatch, attempt 3: the chain's tail cut to 0.6

Stage 3 and the final inverters at 0.6 of their size (14.4/38.22 um and 9/23.52 um), scratch
runs at tt on the schematic core, 2026-12-23.

| figure | result |
|---|---|
| LO chains' supply | 3.22 mW |
| rising edge | 44.8 ps |
| nominal skew | 4.1 ps, from a duty error common to both sides (51.6 and 50.4 %) |
| stage 3 PMOS at 27.2 or 29.2 um to rebalance | 3.32 and 3.36 mW, N side at 48.6 and 48.0 % duty |

Not kept: the nominal skew alone is twice the row. The skew under mismatch is set by the early
stages' length offset (attempt 1), which neither the tail's size nor the offset devices
(attempt 2) reduce.
