# lo_edge, attempt 4: re-tapered chains at the chains' power

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

The chain was re-tapered with more and smaller stages between stage 1 and the final
inverter, with the chains' supply held near the 4.5 mW of the `lo_power` row. Hand runs
of the `lo_buffer` deck with each scratch cell on the extracted core of cddbc6c,
2026-12-24. Stage sizes are NMOS/PMOS widths in um, all at 0.13 um.

| chain | supply at tt | edge at tt | edge at slow | edge at slow_cold | edge at fast |
|---|---|---|---|---|---|
| cell of e6e90fa: 4/10, 4/10, 15/39.2 | 4.03 mW | 33.0 ps | 49.5 ps | 45.8 ps | 22.7 ps |
| four stages: 8/20, 4/10, 8/20, 15/39.2 | 4.66 mW | 31.1 ps | 46.5 ps | 43.0 ps | 21.5 ps |
| four stages: 8/20, 4/10, 6/15, 13/38 | 4.50 mW | 32.9 ps | 49.4 ps | | |
| five stages, as committed: 7.5/16.5, 3.5/8.75, 3/7.5, 4.5/11, 13.5/34 | 4.50 mW | 33.1 ps | 49.6 ps | 45.7 ps | 22.7 ps |

The committed chain's figures are from `signoff sim` of `lo_buffer` on 272754a. A three-stage chain with stage 2
at 8/20 and stage 3 at 15/39.2 (fan-out 1.9 from stage 2) gave 29.2 ps at tt and 4.29 mW at
-6 dBm LO, but it did not switch cleanly at slow_cold at -6 dBm (duty 69.5 % and 40.1 %).

A better taper buys about 2 ps at tt and 3 ps at slow for 0.6 mW. No chain inside 4.5 mW
came near 30 ps at slow.
