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
CLK START RST_N ─ sar_cal ─ code ─┬─ gate string ─ VBG
      ▲ cmp                       └─ replica string ─ VBR ─ M3 (replica)
      └────── [comparator] ◄── replica drain RD against VRD
```

The match is a shunt coil (Q of 10) and a series capacitor. The coil is not in the kit,
so it is placed off the IP's core in the application and modelled as an ideal inductor
with its series loss. The switch pair, the replica and the final LO inverters form the
drawn core (53.7 by 20.2 um).

## Ports and supplies

| port | direction | function |
|---|---|---|
| RFIN | in | RF input, 50 ohm source |
| LOP, LON | in | LO input, 100 ohm differential, 0 dBm, 2.42 GHz |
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
switch's RF and gate capacitance over gate voltage, the gate waveforms from the LO chain
on its real load, the match, the drain capacitors with the TIA, the TIA's DC transfer and
its output noise. The transistor figure it is compared with is a 90 ns transient of the
whole odimix with the code forced to the one found by the DC sweep.

- Conversion gain: the switch pair is a linear periodically varying network, solved with
  conversion matrices over 15 LO sidebands. The match enters as its Thevenin source at
  the RF node, the baseband nodes as their 2 x 2 admittance, and the TIA as its
  transimpedance at the IF.
- Compression and intermodulation: quasi-static, from polynomial fits of each switch's
  channel current and of the TIA's DC transfer. The drains are held at VICM in the fits,
  so the commutated current is scaled to the linear gain at small signal.
- LO leakage: the gate-to-RF charge of each switch over its gate waveform, injected into
  the pumped network and carried to the 50 ohm source through the match.
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient,
  so the single-sideband noise figure is an estimate. The TIA's and the level-shift sinks'
  noise come from `.noise` with the switches' IF impedance at the TIA's inputs. The match,
  the source and the switches (as 4kT Ron in series with the source) enter through the
  conversion matrices at every sideband.

The equations are tested with pytest on an ideal switch, a lossless match and a linear
or cubic TIA (`tests/test_model.py`).

## Results

The results table holds every row of the specification and the project's own rows, with
the worst value over the corners or mismatch samples that the row names. "From" says
whether the figure comes from the transistors (with the drawn core extracted and the other
blocks from their schematics), from the model, or from the logic's benches.

<!-- results: generated by scripts/datasheet.py, do not edit by hand -->
<!-- end of generated results -->

## Drawn core

![The drawn core: M1 and M2 interleaved in one row with the replica in the middle and the final LO inverters above and below](core_layout.png)
