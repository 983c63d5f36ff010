# lo_edge, attempt 5: DIP's own edge separated from the final inverter's

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

DIP and DIN were driven by ideal sources with 10 ps edges (0 to 100 %), so that the edge
at DRVP is the final inverter's own, on its real load. Hand runs of the `lo_buffer` deck
with the sources in place of the chain, on the extracted core of cddbc6c, 2026-12-24.

| drive at DIP | final edge at tt | final edge at slow |
|---|---|---|
| the committed chain (DIP at 52.6 ps at tt, 76.1 ps at slow, 10 to 90 %) | 33.1 ps | 49.6 ps |
| ideal, 10 ps edges | 22.7 ps | 34.9 ps |
| ideal, 40 ps edges | | 35.0 ps |

With an ideal drive the final inverters alone take 34.9 ps at slow, so the row's 30 ps at
every corner cannot be met by any LO chain. The final inverters are drawn in the core.
Meeting the row would need wider finals or a smaller load on DRVP, both in the drawn core.
