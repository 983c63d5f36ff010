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

No figure is signed off yet: the last `signoff run signoff/odimix.toml` ended SIGNOFF OPEN,
with only the rows of `signoff/pending` failing. The switch pair, the replica and the final
LO inverters are drawn (`layout/core.py`), and every bench runs on the extracted core; the
other blocks are simulated from their schematics, as the specification has only the core
drawn. Every figure below comes from the CI run of 2026-12-23 on commit 8e2da64 (`.ci/run`
on a clean clone, `signoff run` of both configurations). The transistor figures repeat
those of the CI run on 5aeef9b figure for figure.
Worst is the worst value over the corners or mismatch samples that the row names.
`doc/datasheet.md` holds the same figures with their margins and the curves.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 10 dB | 17.0 dB | tt | met |
| gain, every corner, extracted core | at least 10 dB | 16.5 dB | slow | met |
| gain spread over the corners | at most 3 dB | 1.4 dB | 16.5 to 17.9 dB | met |
| calibration | at most 8 cycles | 6 cycles | every corner | met |
| cal_code_error, final code against the DC crossing | within 1 LSB | 0 LSB | every corner | met |
| cal_code_error_mismatch | within 1 LSB | 1 LSB | tt, ten samples | met |
| power, LO running | at most 10 mW | 9.47 mW | tt | met |
| icp1db, input compression | at least -10 dBm | -8.8 dBm | tt | met |
| lo_isolation, 0 dBm LO, no trim, extracted core | at least 30 dB | 38.6 dB | tt, ten samples | met |
| s11, 2.40 to 2.48 GHz | at most -10 dB | -12.4 dB | fast, 2.40 GHz | met |
| tia_pm, differential loop | at least 55 deg | 59.3 deg | fast | met |
| cmfb_pm, common-mode loop | at least 55 deg | 71.7 deg | slow_cold | met |
| shift_pm, level-shift servo | at least 55 deg | 66.8 deg | fast | met |
| startup, supply ramp to every node settled | at most 1000 ns | 184 ns | slow | met |
| tia_recover, outputs released from VDD | at most 500 ns | 80 ns | slow | met |
| tia_tail_headroom, tia_pair_headroom | at least 0.1 V | 0.113 V, 0.102 V | slow_cold, slow | met |
| tia_pair_headroom_hot_low, fast at 85 C and 1.08 V | at least 0.1 V | 0.058 V | the crossing | missed, pending, out of reach proposed |
| mismatch_reach, devices without a draw of their own | 0 | 0 of 663 | two samples | met |
| lo_edge, final LO edges | at most 30 ps | 49.4 ps (32.9 ps at tt) | slow | missed, pending, out of reach proposed |
| lo_duty, lo_skew | 48 to 52 %, at most 2 ps | 51.8 %, 1.86 ps | slow, fast | met |
| tia_zin, TIA input at 20 MHz (stretch) | at most 4.8 ohm | 38 ohm | slow | missed, gates nothing |
| model_gain_error, model against transistors | at most 1 dB | 0.105 dB | fast | met |
| iip3_model, from the model (stretch) | at least 5 dBm | -1.96 dBm | slow_cold | missed, gates nothing |
| nf_ssb_estimate, from the model, an estimate from .noise (stretch) | at most 14 dB | 19.2 dB | slow | missed, gates nothing |
| sar_bench, failed checks of the logic's testbench | 0 | 0 | | met |
| sar_cycles, start to done | at most 8 cycles | 6 cycles | every threshold code | met |
| sar_reset, unknown outputs after reset in Icarus | 0 | 0 | | met |
| flow_violations, routing violations of the stock flow | 0 | 0 | | met |
| flow_setup_slack, flow_hold_slack, slow and fast with 5 % derate | at least 0 ns | 1.32 ns, 0.116 ns | slow, fast | met |

`signoff run signoff/core.toml`, the drawn core alone, ends SIGNOFF PASS: DRC clean, LVS
matched, extracted, and the switch on-resistance at the gate's peak 10.9 ohm at worst
(slow) against 20 ohm (CI run named above). The core is 53.7 by 20.2 um.

![The drawn core: M1 and M2 interleaved in one row with the replica in the middle and the final LO inverters above and below](doc/core_layout.png)

The model (`model/odimix.py`) meets the transistors within 0.11 dB of conversion gain at
every corner. It carries what CI can't run on transistors: it puts compression at -10.5
dBm at tt (the transistor bench says -8.8 dBm) and shows that the TIA's output swing sets
it, gives an input IP3 of -2.0 to -0.6 dBm, and estimates the single-sideband noise figure
at 16.3 to 19.2 dB, 92 to 95 % of it the TIA's own noise. Both stretch rows are missed
(`doc/failures.md`). The calibration logic passes its self-checking testbench over every
threshold code and both out-of-range cases, its reset test in Icarus, and the stock
OpenROAD flow at 50 MHz with no routing violation.

Four planted faults are caught by the faults checks of the two `signoff run`s:
`replica_gate_on_gp` (layout, LVS), `comparator_inputs_swapped` (circuit,
`comparator_errors`), `lo_inputs_tied` (circuit, both LO inputs of the buffer on LOP in the
top, which only `model_gain_error` sees, because the model simulates the LO chain wired
correctly on its own) and `sar_start_keeps_done` (logic, `sar_bench`).

Every operating point that holds the bias DAC's mirror still needs dynamic gmin stepping
in ngspice, which is listed in `signoff/pending`. `doc/design_review.rst` holds the review findings
and the crossings with the run that covers each, and `doc/failures.md` the design
failures met on the way.

## Use

Two commands set up a fresh machine and run the project. The first runs the main job,
the whole circuit at typical from a start pulse (calibration, then LO and RF):

    bash scripts/setup.sh && make chain

The second passes the tests: the measurement tests with pytest, then the whole sign-off:

    bash scripts/setup.sh && make test

`make test` is what CI runs (`.ci/run`): it builds the drawn core's GDS, runs
`signoff/core.toml` and `signoff/odimix.toml`, and prints `signoff/pending` and the wall
time of each bench run. The aim is 18 minutes on 8 cores, with no bench run over 8 minutes
and a chain-length run within 3. A clean-clone CI run on 8e2da64 took 2385 s. The budget
in `doc/design_review.rst`, from scratch runs of 2026-12-23, gives the specification check
at most 9,950 CPU seconds, about 21 minutes on 8 cores, and the faults check 8 to 11
minutes, so `.ci/run` should take about 32 minutes, over the aim. `s11` (12 runs of about
4.5 minutes) and `leak` (10 runs of 3.7 minutes) hold nearly half of it, because small
reflections and leakage move at a looser reltol than 1e-4. `p1db` takes 7.2 minutes, and a
chain-length run about 4 minutes, over its aim. No CI run has confirmed these times yet.

`make model` runs the model at tt, `make sar` and `make flow` the logic's benches.
`make model-samples` runs the model under ten mismatch samples (outside CI), and `make
datasheet RUN="..." SAMPLES_RUN="..."` writes the datasheet's results table and curves from
the last runs, each named beside its figures.

`make crossings` runs, outside CI, each block's shortest bench at the crossings that the
four corners leave out (fast and hot at low supply, and the passives at the opposite
extreme to the transistors), and `make core-png` renders the drawn core.

The project needs the machine's `signoff` command, which judges every row of the
specification at every corner. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its reason. It also needs ngspice 45, Verilator, Icarus Verilog, yosys, OpenROAD
with the OpenROAD flow scripts in `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`,
KLayout, Magic and Netgen for the drawn core, Python 3 with numpy, scipy, matplotlib and
pytest, make and g++.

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
| `model/` | `odimix.py`, the model's equations |
| `flow/` | the stock OpenROAD flow on `sar_cal`: configuration, constraints and its script |
| `benches/` | ngspice benches, `measure.py`, which reads their waveforms, and the command benches (`stab.py`, the loop-gain bench, `model.py`, `sar.py`, `flow.py` and `mismatch_reach.py`) |
| `tests/` | pytest tests of `measure.py`, of the stability bench's loop-gain code, of the model's equations on cases with known answers and of the mismatch reach; `tests/sar/` holds the logic's testbenches |
| `signoff/` | the sign-off configurations (`odimix.toml` for the whole circuit, `core.toml` for the drawn core alone), the locked limits and the pending list |
| `layout/` | `core.py`, the KLayout script that draws the core (`make layout` writes `build/gds/core.gds`) |
| `crossings/` | the configuration of the crossings outside the four corners (`make crossings`, outside CI) |
| `scripts/` | set-up, bench wall times, `core_png.py`, which renders the drawn core (`make core-png`), and `datasheet.py`, which writes the datasheet's results and curves |
| `tests/faults/` | the planted faults, each a patch that says it is a deliberate test bug |
| `doc/` | the datasheet and its curves, the design review table, the log of design failures and the picture of the drawn core |
