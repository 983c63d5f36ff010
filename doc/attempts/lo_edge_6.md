# lo_edge, attempt 6: the DIP driver sized for the edge

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

In the four-stage chain of attempt 4 (8/20, 4/10, 8/20 ahead of the DIP driver), the DIP
driver was sized up and down. Hand runs of the `lo_buffer` deck on the extracted core of
cddbc6c, 2026-12-24.

| DIP driver | supply at tt | edge at tt | edge at slow |
|---|---|---|---|
| 15/44 um | 4.76 mW | 31.3 ps | |
| 15/39.2 um | 4.66 mW | 31.1 ps | 46.5 ps |
| 12/35.2 um | 4.56 mW | 33.0 ps | 49.6 ps |

The largest driver buys 1.7 ps at tt over the committed chain for 0.26 mW more than the
`lo_power` row allows. With attempt 5, the row's 30 ps at slow is out of reach for the LO
chain: the best chain inside 4.8 mW gave 46.5 ps at slow, and the final inverters alone
give 34.9 ps.
