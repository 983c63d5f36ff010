# lo_edge, attempt 3: stage 3 and the final inverters 2 times wider

The same scratch set-up as attempt 1, widths scaled by 2, 2026-12-23.

| figure | cut of that day | this attempt |
|---|---|---|
| final edge, 10 to 90 % | 41.3 ps | 31.9 ps |
| LO chains' supply | 3.38 mW | 4.92 mW |
| duty | | 48.0 % |
| skew | | 3.1 ps |

Duty and skew fail, and the whole supply at tt would reach about 10.2 mW, over the 10 mW row.

Why the row is out of reach: each inverter's own drain capacitance grows with its width, so the
edge approaches a floor near 30 ps at tt however wide the last two stages are drawn, and the
slow corners are about 1.5 times slower (45 to 49 ps). Meeting 30 ps at slow would need edges
that no width of this chain gives inside the 10 mW row.
