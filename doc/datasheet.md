# odimix datasheet

odimix is a 2.4 GHz downconversion mixer for the radio of a wireless microcontroller, on
IHP SG13G2 at 1.2 V. A singly balanced pair of sg13_lv switches commutates the RF current
into a fully differential transimpedance amplifier (TIA), which gives a 20 MHz IF across
10 kohm and 2 pF. The switches carry no DC current, so the mixer adds no bias current and
little 1/f noise at the IF.

The gate bias of the switches is not fixed. At start-up a 5-bit successive-approximation
search sets a replica of one switch finger to a target current just above threshold, and
the same code sets the switch gates. The LO is AC-coupled on top of that bias, so a 0 dBm
LO pumps the channel fully at every corner of process, supply and temperature.

## Block diagram

```
RFIN ─[rf_match]─ RF ─┬─ M1 ─ MDP ─┬─ Cd ─ VSS            ┌─────┐
                      │            └──────────────── INP ─┤ tia ├─ IFP
                      └─ M2 ─ MDN ─┬─ Cd ─ VSS            │     │
                         gates     └──────────────── INN ─┤     ├─ IFN
LOP ─[lo_buffer]─ final inv ─ Cc ─ GP ─ Rg ─ VBG          └─────┘
LON ─[lo_buffer]─ final inv ─ Cc ─ GN ─ Rg ─ VBG       VICM VRD VOCM ← [vref]
CLK START RST_N ─ sar_cal ─ select ┬─ gate string ─ VBG
      ▲ cmp                         └─ replica string ─ VBR ─ M3 (replica)
      └────── [comparator] ◄── replica drain RD against VRD
```

The match is a shunt coil and a series capacitor of 3.3 pF. The kit has no inductor
model, so the coil is simulated as an ideal 2.61 nH inductor with the series resistance
of a Q of 10 at 2.44 GHz. The switch pair, the replica and the final LO inverters form
the drawn core (53.7 by 20.2 um); the other blocks are schematics.

## Ports and supplies

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, 50 ohm source |
| LOP, LON | in | LO input, 2.42 GHz, 0 dBm from a 100 ohm differential source. Each side is a 100 fF coupling capacitor into a self-biased inverter: 2.64 - j5.03 kohm differential with the LO running (`lo_port` at tt, `signoff sim` of 2026-12-23). |
| IFP, IFN | out | IF output, into 10 kohm and 2 pF differential |
| CLK | in | 50 MHz calibration clock |
| RST_N | in | reset of the calibration logic, active low |
| START | in | start of calibration, sampled on a rising CLK edge |
| DONE | out | calibration finished, code held |
| IREF | in | 10 uA reference current into the IP |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |

## Calibration sequence and timing

The LO must be idle while the search runs, because the replica is judged at DC.

| step | what happens |
|---|---|
| reset | RST_N low clears the code to 0 and DONE low. The switches are then off. |
| start | START is taken on a rising CLK edge. The code becomes 10000. |
| search | Each cycle the comparator judges the replica while CLK is low, and the next rising edge keeps the bit under trial if the replica is still weak, then tries the next bit. |
| done | DONE rises with the edge that decides bit 0, the sixth rising edge from the START pulse and the fifth after the edge that took it. The code then holds until the next START or reset. |
| LO start | The LO may start once DONE is high. The gates settle to their running bias within 5 Rg (Cc + Cg), about 17 ns. |

The final code is the highest code at which the replica sinks less than its target
current with its drain at VRD. A second START runs the search again from 10000.

## The model

`model/odimix.py` (numpy and scipy) holds the equations, and the command bench `model`
(`benches/model.py`) feeds it from block simulations at the same corner and sample, then
measures the transistor gain in the same command. The blocks it simulates are the
replica's DC crossing, each switch's channel current over gate and RF voltage, each
switch's RF and gate capacitance over gate voltage, the gate waveforms from a run of the
whole odimix at the code, the match, the drain capacitors with the TIA, the TIA driven at the IF
and its output noise. The transistor figure it is compared with is a 70 ns transient of the
whole odimix with the code forced to the one found by the DC sweep.

- Conversion gain: the switch pair is a linear periodically varying network, solved with
  conversion matrices over 15 LO sidebands. The match enters as its Thevenin source at
  the RF node, the baseband nodes as their 2 x 2 admittance, and the TIA as its
  transimpedance at the IF.
- Compression and intermodulation: quasi-static, from polynomial fits of each switch's
  channel current and of the TIA's output at the IF. The drains are held at VICM in the
  switch fits, so the commutated current is scaled to the linear gain at small signal.
  The TIA is driven at the IF rather than at DC, because its loop gain at the IF is far
  below its loop gain at DC. It enters as two nonlinear paths: the input pair, driven by
  the loop's error, which rises with frequency as the loop gain falls, and the output
  stage, driven by the Miller node, which follows the output. Each path is an odd curve
  between its control and its response, both from AC sweeps of the TIA with the switches'
  IF impedance at its inputs, and its complex terms come from tones at 20 and 50 MHz at
  four drives each. The linear output follows the TIA's own transimpedance over the IF.
- LO leakage: the gate-to-RF charge of each switch over its gate waveform, injected into
  the pumped network and carried to the 50 ohm source through the match.
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient,
  so the single-sideband noise figure is an estimate. The TIA's and the level-shift sinks'
  noise come from `.noise` with the switches' IF impedance at the TIA's inputs. The match,
  the source and the switches (as 4kT Ron in series with the source) enter through the
  conversion matrices at every sideband.

The equations are tested with pytest on an ideal switch, a lossless match and a linear
or cubic TIA (`tests/test_model.py`).

Under mismatch each block simulation draws its own sample, because ngspice draws each
device's mismatch in the order of its deck, so a model sample is not the transistor
bench's sample of the same number, and the model's samples are compared with the
transistors' as a spread. Each of the model's ten samples at tt (`make model-samples` on
dc7f675) lies 0.6 to 10.5 dB below the transistor bench's sample of the same rank (the
leak bench of the CI check on a clean clone of 4512ed7). The model carries only the
gate-to-RF charge of each switch, and which path the transistor bench adds was not looked
into, so the leakage row is judged on the transistor bench alone.

## Gain over supply and temperature

The conversion gain in dB at the twelve crossings of process, supply and temperature,
each process with its own corner's passives, from `make gain-crossings` on 94cb8e2 (the
chain, with the core extracted):

| process and passives | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| tt, typical | 17.05 | 17.83 | 16.68 | 17.53 |
| ss, wcs | 17.67 | 18.44 | 17.24 | 18.10 |
| ff, bcs | 16.25 | 16.99 | 15.89 | 16.67 |

The gain spans 15.89 to 18.44 dB, 2.56 dB against the 3 dB of the specification. Each
feedback resistor is a quarter rsil, whose rise with temperature makes up most of the
gain that the switches and the amplifier's input lose when hot. The supply moves the gain
by about 0.8 dB, because the LO swing at the gates follows VDD. Most of the rest comes
from the passives, because the gain follows the absolute value of Rf against the 50 ohm
source.

## LO drive and leakage

The gain stays within 1 dB of its value at 0 dBm LO over the LO powers below, from
`make lo-range` on 83ac4a1, whose IF amplifier's Rf was then all rppd (`doc/lo_range.md`,
which also lists each gain). At slow_cold the LO chain no longer switches fully below -2
dBm, and the gain is 3.4 dB down at -4 dBm. At slow it is 7.6 dB down at -8 dBm.

| corner | LO power range |
|---|---|
| tt | -8 to +3 dBm, the whole grid |
| slow | -6 to +3 dBm |
| fast | -8 to +3 dBm, the whole grid |
| slow_cold | -2 to +3 dBm |

With a 0 dBm LO and no RF, the LO reaches RFIN at -47.1 dBm at worst over ten mismatch
samples at tt (row `lo_isolation`), and its second harmonic at -40.4 dBm at worst (row
`lo_leak_h2`), in the CI check on a clean clone of 4512ed7. The second harmonic is the
larger of the two in every sample, because the two gates' charge adds at twice the LO
in a singly balanced pair.

## Results

The results table holds every row of the specification and the project's own rows, with
the worst value over the corners or mismatch samples that the row names. "From" says
whether the figure comes from the transistors (with the drawn core extracted and the other
blocks from their schematics), from the model, or from the logic's benches. Conversion
gain is |V(IFP) - V(IFN)| at the IF over the available voltage of the 50 ohm RF source
(half its EMF), with 10 kohm and 2 pF across IFP and IFN.

<!-- results: generated by scripts/datasheet.py, do not edit by hand -->
Every figure in this section comes from the CI check of 2026-12-25 on a clean clone of 4512ed7 (`signoff run` of
`signoff/odimix.toml` and `signoff/core.toml`), except the model's records under
mismatch, which come from the make model-samples on dc7f675.

| row | limit | worst | at | margin | from | status |
|---|---|---|---|---|---|---|
| function_tt | at least 10 dB | 17.4 dB | tt | 7.41 dB | transistors, schematic with core extracted | met |
| gain | at least 10 dB | 17 dB | fast | 6.99 dB | transistors, schematic with core extracted | met |
| gain_slow | at least 10 dB | 17.2 dB | slow | 7.24 dB | transistors, schematic with core extracted | met |
| gain_fast | at least 10 dB | 17 dB | fast | 6.99 dB | transistors, schematic with core extracted | met |
| gain_slow_cold | at least 10 dB | 17.7 dB | slow_cold | 7.67 dB | transistors, schematic with core extracted | met |
| gain_fast_hot_low | at least 10 dB | 15.9 dB | fast, 85 C, 1.08 V | 5.89 dB | transistors, schematic with core extracted | met |
| gain_slow_cold_high | at least 10 dB | 18.4 dB | slow_cold, 1.32 V | 8.44 dB | transistors, schematic with core extracted | met |
| calibration | at most 8 cycles | 6 cycles | tt | 2 cycles | transistors, schematic with core extracted | met |
| power | at most 10 mW | 9.19 mW | tt | 0.81 mW | transistors, schematic with core extracted | met |
| icp1db | at least -10 dBm | -5.88 dBm | tt | 4.12 dBm | transistors, schematic with core extracted | met |
| lo_isolation | at least 30 dB | 47.1 dB | tt, sample 5 | 17.1 dB | transistors, schematic with core extracted | met |
| s11 | at most -10 dB | -11.8 dB | fast, 2.40 GHz | 1.81 dB | transistors, schematic with core extracted | met |
| tia_pm | at least 55 deg | 62.4 deg | fast | 7.37 deg | transistors, schematic with core extracted | met |
| cmfb_pm | at least 55 deg | 68.7 deg | fast | 13.7 deg | transistors, schematic with core extracted | met |
| startup | at most 1000 ns | 218 ns | slow | 782 ns | transistors, schematic with core extracted | met |
| model_gain_error | at most 1 dB | 0.158 dB | fast | 0.842 dB | model | met |
| iip3_model | at least 5 dBm | 3.62 dBm | slow_cold | -1.38 dBm | model | missed, stretch |
| nf_ssb_estimate | at most 14 dB | 15.7 dB | slow | -1.71 dB | model | missed, stretch |
| sar_bench | at most 0 | 0 | run once | 0 | logic (Verilator, Icarus) | met |
| sar_cycles | at most 8 cycles | 6 cycles | run once | 2 cycles | logic (Verilator, Icarus) | met |
| sar_reset | at most 0 | 0 | run once | 0 | logic (Verilator, Icarus) | met |
| flow_violations | at most 0 | 0 | run once | 0 | logic (OpenROAD flow) | met |
| flow_setup_slack | at least 0 ns | 0.847 ns | run once | 0.847 ns | logic (OpenROAD flow) | met |
| flow_hold_slack | at least 0 ns | 0.12 ns | run once | 0.12 ns | logic (OpenROAD flow) | met |
| iip3_two_tone | at least 5 dBm | 3.03 dBm | tt | -1.97 dBm | transistors, schematic with core extracted | missed, stretch |
| iip3_two_tone_m17 | at least 5 dBm | 2.98 dBm | tt, prf_dbm=-17 | -2.02 dBm | transistors, schematic with core extracted | missed, stretch |
| iip3_model_tt | at least 5 dBm | 2.43 dBm | tt | -2.57 dBm | model | missed, stretch |
| model_gain_tt | at least 10 dB | 17.5 dB | tt | 7.5 dB | model | met |
| cal_code_error | -1 to 1 LSB | 0 LSB | tt | 1 LSB | transistors, schematic with core extracted | met |
| cal_code_error_mismatch | -1 to 1 LSB | -1 LSB | tt, sample 7 | 0 LSB | transistors, schematic with core extracted | met |
| mismatch_reach | at most 0 | 0 | tt, sample 1 | 0 | transistors, schematic with core extracted | met |
| comparator_delay | at most 5 ns | 2.63 ns | slow_cold | 2.37 ns | transistors, schematic | met |
| comparator_errors | at most 0 | 0 | tt | 0 | transistors, schematic | met |
| dac_settle | at most 8 ns | 3.81 ns | slow_cold | 4.19 ns | transistors, schematic with core extracted | met |
| dac_settle_1lsb_up | at most 8 ns | 1.8 ns | slow | 6.2 ns | transistors, schematic with core extracted | met |
| dac_settle_1lsb_down | at most 8 ns | 2.39 ns | slow_cold | 5.61 ns | transistors, schematic with core extracted | met |
| tia_recover | at most 500 ns | 164 ns | slow_cold | 336 ns | transistors, schematic with core extracted | met |
| shift_pm | at least 55 deg | 61.2 deg | slow_cold | 6.19 deg | transistors, schematic with core extracted | met |
| tia_tail_headroom | at least 0.1 V | 0.144 V | slow_cold | 0.044 V | transistors, schematic with core extracted | met |
| tia_pair_headroom | at least 0.1 V | 0.132 V | slow | 0.032 V | transistors, schematic with core extracted | met |
| tia_pair_headroom_lo | at least 0.1 V | 0.116 V | slow | 0.0159 V | transistors, schematic with core extracted | met |
| tia_pair_headroom_hot_low | at least 0.1 V | 0.131 V | fast, 85 C, 1.08 V | 0.031 V | transistors, schematic with core extracted | met |
| tia_out_share | at least 0.8 | 0.87 | fast | 0.07 | transistors, schematic with core extracted | met |
| tia_out_share_lo | at least 0.8 | 0.868 | fast | 0.0679 | transistors, schematic with core extracted | met |
| tia_out_share_hot_low | at least 0.8 | 1 | fast, 85 C, 1.08 V | 0.2 | transistors, schematic with core extracted | met |
| lo_duty | 48 to 52 % | 51.8 % | slow | 0.195 % | transistors, schematic with core extracted | met |
| lo_skew | at most 2 ps | 1.86 ps | fast | 0.14 ps | transistors, schematic with core extracted | met |
| lo_duty_mismatch | 48 to 52 % | 48.5 % | tt, sample 10 | 0.485 % | transistors, schematic with core extracted | met |
| lo_skew_mismatch | at most 2 ps | 5.61 ps | tt, sample 9 | -3.61 ps | transistors, schematic with core extracted | missed, pending |
| lo_edge | at most 30 ps | 49.5 ps | slow | -19.5 ps | transistors, schematic with core extracted | missed, pending |
| lo_power | at most 4.5 mW | 4.03 mW | tt | 0.468 mW | transistors, schematic with core extracted | met |
| lo_duty_m6dbm | 48 to 52 % | | | | | pending |
| lo_swing_m6dbm | at least 0.95 | | | | | pending |
| lo_iq_delay | at most 5 ps | 7.97 ps | tt, sample 9 | -2.97 ps | transistors, schematic with core extracted | missed, pending |
| lo_idle | at most 1 | 0.597 | fast | 0.403 | transistors, schematic with core extracted | met |
| lo_idle_mismatch | at most 1 | 0.46 | tt, sample 4 | 0.54 | transistors, schematic with core extracted | met |
| lo_leak_h2 | at most -35 dBm | -40.4 dBm | tt, sample 4 | 5.42 dBm | transistors, schematic with core extracted | met |
| switch_ron | at most 20 ohm | 10.9 ohm | slow | 9.12 ohm | transistors, extracted layout | met |
| switch_ron_mismatch | at most 20 ohm | 8.66 ohm | tt, sample 2 | 11.3 ohm | transistors, extracted layout | met |

The drawn core's layout checks:

- DRC of core: pass, no violation.
- LVS of core: pass, 7 devices and 14 ports match.
- The core's sign-off ended SIGNOFF PASS.

![Conversion gain at each corner and at the two crossings of supply and temperature that hold its extremes](datasheet/gain_corners.png)

*Conversion gain at each corner and at the two crossings of supply and temperature that hold its extremes (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![Input reflection: the model's curve and the transistor bench's points](datasheet/s11.png)

*Input reflection: the model's curve and the transistor bench's points (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![Gain over RF power from the model, with the transistor bench's compression point at tt](datasheet/compression.png)

*Gain over RF power from the model, with the transistor bench's compression point at tt (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![Two-tone test at tt from the model, 1 MHz apart](datasheet/iip3.png)

*Two-tone test at tt from the model, 1 MHz apart (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![Single-sideband noise figure over IF, an estimate from .noise](datasheet/noise.png)

*Single-sideband noise figure over IF, an estimate from .noise (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![Final code over corners and mismatch samples, and the replica current about its target](datasheet/calibration.png)

*Final code over corners and mismatch samples, and the replica current about its target (CI check of 2026-12-25 on a clean clone of 4512ed7).*

![LO leakage at RFIN over ten mismatch samples at tt with a 0 dBm LO, each set sorted, because each of the model's block simulations draws its own sample](datasheet/lo_leakage.png)

*LO leakage at RFIN over ten mismatch samples at tt with a 0 dBm LO, each set sorted, because each of the model's block simulations draws its own sample (CI check of 2026-12-25 on a clean clone of 4512ed7, and the make model-samples on dc7f675 for the model).*

<!-- end of generated results -->

## Drawn core

![The drawn core: M1 and M2 interleaved in one row with the replica in the middle and the final LO inverters above and below](core_layout.png)
