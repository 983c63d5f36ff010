# lo_edge, attempt 1: stage 3 and the final inverters 1.25 times wider

Scratch copy of the project with the widths of LO stage 3 and of the final inverters scaled by
1.25, `signoff sim` of `lo_buffer` at tt with the schematic core, 2026-12-23.

| figure | cut of that day | this attempt |
|---|---|---|
| final edge, 10 to 90 % | 41.3 ps | 37.0 ps |
| LO chains' supply | 3.38 mW | 3.79 mW |

Still 7 ps over the 30 ps row at tt. Not kept.
