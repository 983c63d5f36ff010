# lo_skew_mismatch, attempt 5: stages 2 and 3 at twice the length

This attempt was made on a five-stage chain that was later not kept, because it lowered the
two-tone IIP3 by about 2 dB (`doc/failures.md`). Where this file says "committed chain", it
means that five-stage chain; the committed chain is again the three-stage one of cddbc6c.

The committed five-stage chain with stages 2 and 3 at 0.26 um and twice their widths
(7/17.5 and 6/15 um, the idle offset devices with them), stage 1 at its short length. Hand
runs of the `lo_buffer` deck on the extracted core of cddbc6c, ten samples at tt on the
seeds of `signoff sim`, 2026-12-24.

| figure | committed chain | this attempt |
|---|---|---|
| skew over ten samples | 1.28 to 4.16 ps | 1.24 to 6.86 ps |
| duty over ten samples | 49.30 to 50.62 % | 48.67 to 49.72 % |
| LO chains' supply at tt | 4.50 mW | 5.31 mW |

At -6 dBm at slow_cold the same deck found no operating point with this cell (singular
matrix in stage 2), so it gave no figure there, against a worst duty of 51.3 % for
the committed chain.

Not kept. The longer stages moved the rise and fall balance, so every sample ran below
50 % on both sides, and the duty error common to both sides added to the skew. A trim of
that balance was not run. Even a perfect trim would leave the chains 0.8 mW over the
4.5 mW row, because the longer stages 2 and 3 load stage 1 and stage 3 with four times the
gate area.
