# lo_skew_mismatch, attempt 6: split instances, then the balance trim

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

Every stage of the committed five-stage chain written as two instances of half the width,
so that each half draws its own length and threshold offsets. Hand runs of the `lo_buffer`
deck on the extracted core of cddbc6c, ten samples at tt on the seeds of `signoff sim`,
2026-12-24. The committed chain itself is the balance trim: stage 1's P/N ratio and the DIP
driver's PMOS width set so that the nominal skew is 0.88 ps at tt and at most 1.66 ps at the
other corners (`signoff sim` of `lo_buffer` on 272754a).

| figure | committed chain | split instances |
|---|---|---|
| skew over ten samples | 1.28 to 4.16 ps | 1.15 to 4.56 ps |
| duty over ten samples | 49.30 to 50.62 % | 48.84 to 51.08 % |
| LO chains' supply at tt | 4.50 mW | 4.61 mW |
| worst duty at -6 dBm at slow_cold, nominal | 51.3 % | 52.1 % |

Not kept: the worst sample did not improve, the duty at -6 dBm at slow_cold left the 52 % row, and the extra junction ends cost 0.11 mW over
the 4.5 mW row. Against the cell of e6e90fa (1.95 to 5.61 ps) the committed chain lowers
the worst skew by 1.45 ps, but with attempts 4 and 5 no lever inside 4.5 mW reached 2 ps
in all ten samples. The skew under mismatch is set mostly by stage 1 (attempt 4), whose
length must stay short for the gain at slow_cold, and by the draws of the drawn final
inverters (1.93 ps in sample 10 of attempt 4 with no draw in the chain).
