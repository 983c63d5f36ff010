# lo_skew_mismatch, attempt 4: the two sides coupled

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

Weak cross-coupled inverters (1/2.5 um, 0.13 um) between the two sides pull the P and N
crossings together. Hand runs of the `lo_buffer` deck on the extracted core of cddbc6c,
2026-12-24, first on a four-stage chain (8/20, 4/10, 8/20, 15/44 um), whose skew in ten
samples at tt was 2.30 to 5.33 ps with the worst in sample 10.

| coupling | nominal skew at tt | sample 10 at tt | supply at tt |
|---|---|---|---|
| none | 1.59 ps | 5.33 ps | 4.76 mW |
| between the stage 3 outputs | 1.31 ps | 4.45 ps | 4.86 mW |
| between the stage 1 outputs | 0.83 ps | 4.30 ps | 4.90 mW |

The same ten seeds with the mismatch of one stage switched off (mm_ok=0) placed the
skew of sample 10: 5.33 ps with every draw, 1.93 ps with none in the chain, 2.11 ps with
none in stage 1, 3.94 ps without stage 2, 3.73 ps without stage 3 and 4.85 ps without the
DIP driver. Stage 1 carries the most, and the coupling removes only a fifth of it.

On the committed five-stage chain, nominal figures at slow and fast:

| coupling | skew at slow | skew at fast | supply at slow |
|---|---|---|---|
| none | 3.61 ps | 1.78 ps | 3.44 mW |
| 1/2.5 um between the stage 4 outputs | 5.75 ps | 1.17 ps | 3.52 mW |
| 2/5 um between DIP and DIN | 3.76 ps | 0.64 ps | 3.60 mW |

At -6 dBm at slow_cold the four-stage chain gave 51.4 % and 47.3 % duty without coupling
and 52.6 % and 46.3 % with the stage 1 outputs coupled, which hold a little hysteresis
against the small swing there.

These runs were made before the stage 1 and DIP driver trims of the committed chain. Not
kept: the coupling moves a skew that comes from a duty error common to both sides, and the
mismatch part only by a fifth, for 0.1 to 0.16 mW that the 4.5 mW row does not hold.
