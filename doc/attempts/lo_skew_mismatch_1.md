# lo_skew_mismatch, attempt 1: early stages as repeated small instances

LO stages 1 to 3 written as repeated one- and two-finger instances, so each finger draws its own
mismatch, `signoff sim` of `lo_buffer --samples 10` at tt on the extracted core, 2026-12-23.

| figure | as drawn | this attempt |
|---|---|---|
| skew over ten samples | 1.96 to 5.61 ps | 0.94 to 4.16 ps |
| duty over ten samples | 48.5 to 50.9 % | 48.68 to 51.16 % |
| nominal skew | 0.76 ps | 0.50 ps |
| LO chains' supply | 4.03 mW | 4.17 mW |

Not kept: the skew still reached 4.16 ps, and the extra junction ends cost supply. The kit draws
its 2 nm length offset once an instance, a 1.5 % drive error at 0.13 um that no width reduces,
and stages 1 to 3 each carry about half of the skew.
