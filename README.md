# odimix

odimix is a 2.4 GHz downconversion mixer for the radio of a wireless microcontroller, on
IHP SG13G2 at 1.2 V. It is a singly balanced resistive FET mixer followed by a fully
differential transimpedance amplifier (TIA). Its switches carry no DC current, so they
add no bias current and little 1/f noise at the 20 MHz IF.

A resistive mixer usually needs a large LO swing, because the sg13_lv threshold moves
with process and temperature while the gate bias stays put. odimix tracks the threshold
instead. At start-up a 5-bit successive-approximation search sets a replica of one
switch finger to a fixed current just above threshold, and the same code sets the
switch-gate bias. A 0 dBm LO then pumps the channel fully at every corner.

```
RFIN ─[rf_match]─ RF ─┬─ M1 ─ MDP ─┬─ Cd ─ VSS            ┌─────┐
                      │            └──────────────── INP ─┤ tia ├─ IFP
                      └─ M2 ─ MDN ─┬─ Cd ─ VSS            │     │
                         gates     └──────────────── INN ─┤     ├─ IFN
LOP ─[lo_buffer]─ final inv ─ Cc ─ GP ─ Rg ─ VBG          └─────┘
LON ─[lo_buffer]─ final inv ─ Cc ─ GN ─ Rg ─ VBG       VICM VRD VOCM ← [vref]
CLK START RST_N ─ sar_cal (d_cosim) ─ code ─┬─ gate string ─ VBG
      ▲ cmp                                 └─ replica string ─ VBR ─ M3 (replica)
      └────── [comparator] ◄── replica drain RD against VRD
```

## Results

No figure is signed off yet: the last `signoff run` ended SIGNOFF OPEN. Every figure below
comes from the CI run of 2026-12-22 on commit 41ed816 (`.ci/run` on a clean clone,
`signoff run signoff/odimix.toml`), which a second run on c6e28af repeated figure for
figure, on the schematic with estimated wire loads, since the core is not
drawn yet. Worst is the worst value over the corners or mismatch samples that the row
names.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 10 dB | 16.9 dB | tt | met |
| gain, every corner | at least 10 dB | 16.4 dB | slow | met |
| gain spread over the corners | at most 3 dB | 1.4 dB | 16.4 to 17.9 dB | met |
| calibration | at most 8 cycles | 6 cycles | every corner | met |
| cal_code_error, final code against the DC crossing | within 1 LSB | 0 LSB | every corner | met |
| cal_code_error_mismatch | within 1 LSB | 1 LSB | tt, ten samples | met |
| power, LO running | at most 10 mW | 8.82 mW | tt | met |
| icp1db, input compression | at least -10 dBm | -9.0 dBm | tt | met |
| lo_isolation, 0 dBm LO, no trim | at least 30 dB | 37.1 dB | tt, ten samples | met |
| s11, 2.40 to 2.48 GHz | at most -10 dB | -13.5 dB | slow, 2.48 GHz | met |
| tia_pm, differential loop | at least 55 deg | 59.4 deg | fast | met |
| cmfb_pm, common-mode loop | at least 55 deg | 70.9 deg | slow_cold | met |
| shift_pm, level-shift servo | at least 55 deg | 66.7 deg | fast | met |
| startup, supply ramp to every node settled | at most 1000 ns | 185 ns | slow | met |
| tia_recover, outputs released from VDD | at most 500 ns | 78 ns | slow | met |
| lo_edge, final LO edges | at most 30 ps | 61 ps | slow | missed, pending |
| lo_duty, lo_skew | 48 to 52 %, at most 2 ps | 51.6 %, 1.8 ps | slow_cold, fast | met |
| tia_zin, TIA input at 20 MHz (stretch) | at most 4.8 ohm | 37 ohm | slow | missed, gates nothing |

The model, the logic's self-checking bench, reset test and flow, the drawn core and the
planted faults are not built yet, and their rows stand in `signoff/pending`. Every
operating point that holds the bias DAC's mirror still needs dynamic gmin stepping in
ngspice, which is listed there too. `doc/design_review.rst` holds the review findings
with the run that covers each, and `doc/failures.md` the design failures met on the way.

## Use

Two commands set up a fresh machine and run the project. The first runs the main job,
the whole circuit at typical from a start pulse (calibration, then LO and RF):

    bash scripts/setup.sh && make chain

The second passes the tests: the measurement tests with pytest, then the whole sign-off:

    bash scripts/setup.sh && make test

`make test` is what CI runs (`.ci/run`), followed by a print of `signoff/pending` and of
the wall time of each bench run. In the CI runs named above the whole of `.ci/run` took
26 and 28 minutes on 8 cores. A chain-length run took 4.5 to 7.5 minutes against an aim
of 3, and `p1db`, with six RF steps, 22 to 23 minutes.

The project needs the machine's `signoff` command, which judges every row of the
specification at every corner. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its reason. It also needs ngspice 45, Verilator, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with numpy and pytest, make and g++.

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, 50 ohm |
| LOP, LON | in | LO input, 100 ohm differential, 0 dBm |
| IFP, IFN | out | IF output, into 10 kohm and 2 pF |
| CLK | in | 50 MHz calibration clock |
| RST_N | in | reset of the calibration logic, active low |
| START | in | start of calibration, sampled on a rising CLK edge |
| DONE | out | calibration finished, code held |
| IREF | in | 10 uA reference current |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `odimix.spice` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | ngspice benches, `measure.py`, which reads their waveforms, and `stab.py`, the loop-gain bench |
| `tests/` | pytest tests of `measure.py` and of the stability bench's loop-gain code, on signals with known answers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
