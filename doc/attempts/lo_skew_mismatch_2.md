# lo_skew_mismatch, attempt 2: longer idle-offset devices

The devices that set the chain's idle offset drawn longer at the same width ratio, in scratch
runs of the `lo_buffer` deck at tt and slow_cold, 2026-12-23.

| devices | result |
|---|---|
| 1.2/0.48 and 0.26 um, tail at 0.6 | one of six samples still left DIP at 0.42 V with the LO idle |
| 0.9/0.36 um, split instances of attempt 1 | nominal duty at slow_cold 46.5 % |
| 2.0/0.8 um, tail at 0.6 | nominal duty at slow_cold 42.6 % |

None was kept: the first left a sample's chain half on with the LO idle, and the other two put the nominal duty at slow_cold outside the 48 to 52 % row.
