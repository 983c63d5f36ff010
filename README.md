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
CLK START RST_N ─ sar_cal (d_cosim) ─ select ┬─ gate string ─ VBG
      ▲ cmp                                 └─ replica string ─ VBR ─ M3 (replica)
      └────── [comparator] ◄── replica drain RD against VRD
```

## Results

No figure is signed off yet. `signoff run signoff/odimix.toml` ends SIGNOFF OPEN: what
fails is listed in `signoff/pending`, namely five LO rows (the edge, the skew and the I/Q
delay under mismatch, and the chain with a -6 dBm LO at slow and slow_cold).
The switch pair, the replica and the final LO inverters are drawn (`layout/core.py`), and
every bench runs on the extracted core; the other blocks are simulated from their
schematics, as the specification has only the core drawn. Every figure below comes from
the CI check of 2026-12-25 on a clean clone of 4512ed7 (`.ci/run`, `signoff run` of both
configurations), whose design is the one submitted. Worst is the worst value over the corners or mismatch samples that the
row names. `doc/datasheet.md` holds the same figures with their margins and the curves.
Conversion gain is |V(IFP) - V(IFN)| at the IF over the available voltage of the 50 ohm RF
source (half its EMF), with 10 kohm and 2 pF across IFP and IFN.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at typical | at least 10 dB | 17.4 dB | tt | met |
| gain, every corner, extracted core | at least 10 dB | 17.0 dB | fast | met |
| gain_fast_hot_low, fast at 85 C and 1.08 V | at least 10 dB | 15.9 dB | the crossing | met |
| gain_slow_cold_high, slow_cold at 1.32 V | at least 10 dB | 18.4 dB | the crossing | met |
| gain spread across the four corners and the two crossings (goal) | at most 3 dB | 2.56 dB | 15.9 to 18.4 dB | met |
| calibration | at most 8 cycles | 6 cycles | every corner | met |
| cal_code_error, final code against the DC crossing | within 1 LSB | 0 LSB | every corner | met |
| cal_code_error_mismatch | within 1 LSB | -1 LSB (-1 to 0 over ten) | tt, sample 7 of ten | met |
| power, LO running | at most 10 mW | 9.19 mW | tt | met |
| icp1db, input compression, 1 dB steps | at least -10 dBm | -5.9 dBm | tt | met |
| lo_isolation, 0 dBm LO, no trim, extracted core | at least 30 dB | 47.1 dB | tt, ten samples | met |
| lo_leak_h2, second LO harmonic at RFIN | at most -35 dBm | -40.4 dBm | tt, ten samples | met |
| s11, 2.40 to 2.48 GHz | at most -10 dB | -11.8 dB | fast, 2.40 GHz | met |
| tia_pm, differential loop | at least 55 deg | 62.4 deg | fast | met |
| cmfb_pm, common-mode loop | at least 55 deg | 68.6 deg | fast | met |
| shift_pm, level-shift servo | at least 55 deg | 61.2 deg | slow_cold | met |
| startup, supply ramp to every node settled | at most 1000 ns | 218 ns | slow | met |
| tia_recover, outputs released from VDD | at most 500 ns | 164 ns | slow_cold | met |
| tia_tail_headroom, tia_pair_headroom (stab) | at least 0.1 V | 0.144 V, 0.132 V | slow_cold, slow | met |
| tia_pair_headroom_lo, chain window with the LO running | at least 0.1 V | 0.116 V | slow | met |
| tia_pair_headroom_hot_low, fast at 85 C and 1.08 V | at least 0.1 V | 0.131 V | the crossing | met |
| tia_out_share, output devices' share of their loop-set source | at least 0.8 | 0.870 | fast | met |
| tia_out_share_lo, the same over the chain's window with the LO running | at least 0.8 | 0.868 | fast | met |
| tia_out_share_hot_low, the same at fast, 85 C and 1.08 V | at least 0.8 | 1.00 | the crossing | met |
| mismatch_reach, devices without a draw of their own | 0 | 0 | two samples | met |
| lo_edge, final LO edges | at most 30 ps | 49.5 ps (33.0 ps at tt) | slow | missed, pending |
| lo_duty, lo_skew, nominal | 48 to 52 %, at most 2 ps | 51.8 %, 1.86 ps | slow, fast | met |
| lo_duty_mismatch | 48 to 52 % | 48.5 % | tt, ten samples | met |
| lo_skew_mismatch | at most 2 ps | 5.61 ps | tt, sample 9 of ten | missed, pending |
| lo_power, LO chains and finals | at most 4.5 mW | 4.03 mW | tt | met |
| lo_duty_m6dbm, lo_swing_m6dbm, -6 dBm LO | 48 to 52 %, at least 0.95 | no switching | slow_cold (58.3 % at slow) | missed, pending |
| lo_iq_delay, two buffers on one LO | at most 5 ps | 7.97 ps | tt, sample 9 of ten | missed, pending |
| lo_idle, lo_idle_mismatch, idle over running LO current | at most 1 | 0.60, 0.46 | fast, tt sample 4 | met |
| model_gain_error, model against transistors | at most 1 dB | 0.16 dB | fast | met |
| model_gain_tt, the model's gain from its small-signal blocks | at least 10 dB | 17.5 dB | tt | met |
| iip3_model, from the model (stretch) | at least 5 dBm | 3.62 dBm | slow_cold | missed, gates nothing |
| nf_ssb_estimate, from the model, an estimate from .noise (stretch) | at most 14 dB | 15.7 dB (12.9 dB at fast) | slow | missed, gates nothing |
| iip3_two_tone, transistors at tt, -20 dBm a tone (stretch) | at least 5 dBm | +3.03 dBm | tt | missed, gates nothing |
| iip3_two_tone_m17, the same at -17 dBm a tone (stretch) | at least 5 dBm | +2.98 dBm | tt | missed, gates nothing |
| iip3_power_error_db, the two tone powers' intercepts (goal) | at most 0.3 dB | 0.05 dB | tt | met |
| iip3_model_tt, the model at the two-tone run's tones (stretch) | at least 5 dBm | +2.43 dBm | tt | missed, gates nothing |
| iip3_model_error_db, model against the two-tone run (goal) | at most 1 dB | 0.60 dB | tt | met |
| sar_bench, failed checks of the logic's testbench | 0 | 0 | | met |
| sar_cycles, start to done | at most 8 cycles | 6 cycles | every threshold code | met |
| sar_reset, unknown outputs after reset in Icarus | 0 | 0 | | met |
| flow_violations, routing violations of the stock flow | 0 | 0 | | met |
| flow_setup_slack, flow_hold_slack, slow and fast with 5 % derate | at least 0 ns | 0.85 ns, 0.120 ns | slow, fast | met |

The IF amplifier's common-mode loop sets its PMOS output sources, and a replica of the
output devices gives those sources half their current, so the output devices carry 0.87
to 1.11 of their source's current at every corner. The freed current went to the input
pair. Each feedback resistor unit is a quarter rsil, whose rise with temperature makes up
most of the gain that the switches and the amplifier's input lose when hot, so the gain
spans 15.9 to 18.4 dB over the twelve crossings of process, supply and temperature
(`make gain-crossings` on 94cb8e2, `doc/datasheet.md`). The model's noise figure
estimate is 12.9 to 15.7 dB over the corners and its IIP3 3.6 to 7.8 dBm. The IF current
lost into the amplifier's input on its real source, which the model prints, is -1.7 dB at
fast to -3.0 dB at slow (-2.3 dB at tt). The transistors' two-tone IIP3 at tt is +3.03 dBm at -20 dBm a tone and +2.98 dBm at
-17 dBm, on tones at
2.45 and 2.46 GHz whose third-order products (20 and 50 MHz IF) lie clear of every
second-order line. The two intercepts agree within 0.3 dB (goal `iip3_power_error_db`),
which shows the products clear of the error that the deck's tolerance leaves on their
lines. The LO chains take 4.03 mW at tt. Their edges, their skew and the I/Q delay of two
buffers under mismatch are not met, and a five-stage chain that switched from -6 dBm at
every corner lowered the two-tone IIP3 by 2 dB and was not kept (`doc/failures.md`,
`doc/attempts/`).

`signoff run signoff/core.toml`, the drawn core alone, ends SIGNOFF PASS: DRC clean, LVS
matched, extracted, and the switch on-resistance 10.9 ohm at worst (slow) and 8.7 ohm over ten mismatch
samples at tt, against 20 ohm, in the CI check named above.
`core_ron` takes each gate peak from its own LO chain at the replica's crossing. The core
is 53.7 by 20.2 um.

![The drawn core: M1 and M2 interleaved in one row with the replica in the middle and the final LO inverters above and below](doc/core_layout.png)

The model (`model/odimix.py`) meets the transistors within 0.16 dB of conversion gain at
every corner. It carries what CI can't run on transistors. It takes the IF amplifier as two
nonlinear paths, the input pair and the output stage, each between network functions from
AC sweeps of the amplifier, with their terms from tones at 20 and 50 MHz, because the
amplifier's loop gain falls over the IF band. Its compression point at tt is -6.0 dBm
against the transistor bench's -5.9 dBm, and its IIP3 at the two-tone run's tones +2.43
dBm against the transistors' +3.03 dBm. With the amplifier before its rework, part of that
agreement was two errors cancelling: against the amplifier's own two-tone products the
model read 2.1 dB high at 20 MHz and 1.3 dB low at 50 MHz, because the tones' 10 MHz beat
reaches the output common mode, for which the model has no path (`doc/failures.md`). That
check was not repeated on the reworked amplifier. The calibration logic
passes its self-checking testbench over every threshold code and both out-of-range cases,
its reset test in Icarus, and the stock OpenROAD flow at 50 MHz with no routing violation.

The gain stays within 1 dB of its 0 dBm value from -8 to +3 dBm of LO power at tt and
fast, from -6 dBm at slow and from -2 dBm at slow_cold, where the LO chain stops
switching fully below -2 dBm: 3.4 dB down at -4 dBm, and no longer a mixer at -6 dBm
(`doc/lo_range.md`, `make lo-range` on 83ac4a1, whose cells are those of 4512ed7 but for
the IF amplifier's Rf, then all rppd).

Four planted faults are caught by the faults checks of the two `signoff run`s:
`replica_gate_on_gp` (layout, LVS), `comparator_inputs_swapped` (circuit,
`comparator_errors`), `lo_inputs_tied` (circuit, both LO inputs of the buffer on LOP in the
top; the model takes its gate waveforms from a run of the top, and the fault is judged on
`model_gain_tt`, the model's gain at typical from a short run of its small-signal blocks)
and `sar_start_keeps_done` (logic, `sar_bench`).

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
`signoff/core.toml` and `signoff/odimix.toml`, and prints `signoff/pending`, the wall time
of each bench run and the CPU seconds of its runs. The check named above took 1838 s and
13621 CPU seconds, over the aim of about 6,500, which `signoff/pending` lists. The CPU time
of earlier CI runs, and of each bench before and after it was shortened, is in
`doc/failures.md`.

`make model` runs the model at tt, `make sar` and `make flow` the logic's benches.
`make model-samples` runs the model under ten mismatch samples (outside CI), and `make
datasheet RUN="..." SAMPLES_RUN="..."` writes the datasheet's results table and curves from
the last runs, each named beside its figures.

`make lo-range RUN="..."` runs the chain at every corner over LO powers from -8 to +3 dBm
(outside CI) and writes `doc/lo_range.md`, failed points included.

`make crossings` runs, outside CI, each block's shortest bench at the crossings that the
four corners leave out (fast and hot at low supply, and the passives at the opposite
extreme to the transistors). `make gain-crossings` runs the chain, outside CI, at the
twelve crossings of process, supply and temperature, each process with its own corner's
passives. `make core-png` renders the drawn core.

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
| LOP, LON | in | LO input, 0 dBm from a 100 ohm differential source; the input is a 100 fF coupling capacitor a side into a self-biased inverter, 2.64 - j5.03 kohm differential at 2.42 GHz with the LO running (`lo_port` at tt, `signoff sim` of 2026-12-23) |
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
| `benches/` | ngspice benches (among them `two_tone.sp`, the transistors' two-tone run, and `lo_port.sp`, the LO input impedance), `measure.py`, which reads their waveforms, and the command benches (`stab.py`, the loop-gain bench, `model.py`, `sar.py`, `flow.py` and `mismatch_reach.py`) |
| `tests/` | pytest tests of `measure.py`, of the stability bench's loop-gain code, of the model's equations on cases with known answers and of the mismatch reach; `tests/sar/` holds the logic's testbenches |
| `signoff/` | the sign-off configurations (`odimix.toml` for the whole circuit, `core.toml` for the drawn core alone), the locked limits and the pending list |
| `layout/` | `core.py`, the KLayout script that draws the core (`make layout` writes `build/gds/core.gds`) |
| `crossings/` | the configurations of the crossings outside the four corners (`make crossings` and `make gain-crossings`, outside CI) |
| `scripts/` | set-up, bench wall times, `core_png.py`, which renders the drawn core (`make core-png`), `datasheet.py`, which writes the datasheet's results and curves, and `lo_range.py`, the gain over LO power (`make lo-range`) |
| `tests/faults/` | the planted faults, each a patch that says it is a deliberate test bug |
| `doc/` | the datasheet and its curves, the gain over LO power, the design review table, the log of design failures and the picture of the drawn core |
