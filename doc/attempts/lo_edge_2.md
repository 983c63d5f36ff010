# lo_edge, attempt 2: stage 3 and the final inverters 1.5 times wider

The same scratch set-up as attempt 1, widths scaled by 1.5, 2026-12-23.

| figure | cut of that day | this attempt |
|---|---|---|
| final edge, 10 to 90 % | 41.3 ps | 33.8 ps |
| LO chains' supply | 3.38 mW | 4.18 mW |

Kept, for its duty and skew. On the extracted core it gives 32.9 ps at tt, 49.4 ps at slow and
45.7 ps at slow_cold (CI check on a clean clone of 92c78de), and 33.04 ps at tt with the bench's
2 ps largest step (`signoff sim` of `lo_buffer` on 96a6623).
