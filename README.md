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

No figure is signed off yet. The first cut of the whole circuit is being integrated, and every row stands in `signoff/pending` with its reason.

## Use

Two commands set up a fresh machine and run the project. The first runs the main job,
the whole circuit at typical from a start pulse (calibration, then LO and RF):

    bash scripts/setup.sh && make chain

The second passes the tests: the measurement tests with pytest, then the whole sign-off:

    bash scripts/setup.sh && make test

`make test` is what CI runs (`.ci/run`), followed by a print of `signoff/pending` and of
the wall time of each bench run.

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
| `benches/` | ngspice benches, and `measure.py`, which reads their waveforms |
| `tests/` | pytest tests of `measure.py` on signals with known answers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
