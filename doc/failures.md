# Design failures

Each entry says what failed, its cause and its fix.

- The mixer's first match was designed for a 25 ohm RF node and gave S11 of -7.7 dB with
  an ideal TIA in a sizing run. The RF node sits near 9 ohm, because Cd shorts the drains
  at RF and only Ron remains. The match was redesigned for 9.4 ohm (1.57 nH shunt coil,
  3.3 pF series capacitor), which gave -21.7 dB in the same sizing run.

- The first whole-chain run at typical took 13.7 minutes against the 3-minute aim. ngspice
  lowers trtol from 7 to 1 whenever XSPICE devices are present (the d_cosim logic and its
  bridges), and the 10 ps time step of the deck was also its largest step, over 350 ns of
  which 150 ns had the LO running. The chain-length decks now keep trtol at 7 (`set
  xtrtol=7`), allow 40 ps steps, and start the LO at 140 ns, just after DONE, with the
  window 40 ns later. The gain moved by 0.007 dB and the run took 4.7 minutes (`signoff sim
  signoff/odimix.toml chain --corner tt`).
- The first whole-chain run at typical ended calibration at code 16 against a DC crossing
  at code 13. The first trial follows reset at code 0, where RD sits near VDD, and the
  replica's excess current cannot pull RD's 65 fF below VRD within half a clock cycle, so
  the comparator reads a weak replica and the search keeps the MSB.
- The first LO buffer rested metastable in the whole chain: its cross-coupled latch had a
  mid-supply solution, which the operating point found through gmin stepping, with DIP and
  DIN near 0.7 V and the final inverters half on. The latch was removed. Stage 2 is now a
  copy of stage 1 with one small extra device a side (PMOS on the P side, NMOS on the N
  side), which moves its trip point by 2 to 4 mV in opposite directions, and stages 2 and 3
  amplify that offset into a defined idle state with the final inverters off.
- Offsets placed after stage 1 cost duty cycle. Larger device ratios in stage 2, or
  pull-ups on its output, gave 53 to 86 % duty, because the offset divided by the edge
  slope shifts the switching instant. An offset of a few mV at the stage 2 input, amplified
  by two stages, gave 49 to 52 %.
- Stages with different finger widths had trip points 10 to 30 mV apart, more than the
  idle offset. Stages 1 and 2 now use equal fingers.
- A duty error common to both LO sides shows as skew (0.5 % is 2 ps). The stage 3 PMOS
  width was set to balance the rise and fall delays between the fast and slow_cold corners.
- The final LO edges miss 30 ps at tt (41 ps), slow (61 ps) and slow_cold (57 ps) on the
  real load of about 0.2 pF a side. Scratch runs on the same load at tt gave 37 ps at
  3.6 mW, 32 ps at 4.4 mW and 31 ps at 4.9 mW for the LO chains, against 3.4 mW for the
  cut that was kept, so the edges trade directly against the 10 mW supply row. The
  chains take 3.4 mW at tt against their 2.0 mW budget. Row `lo_edge` stays pending.
- The IF amplifier's differential loop had 40 to 48 degrees of phase margin with the
  switches off or at the LO peak. Its crossover sat in the lag of the feedback factor,
  which stays near one up to about 66 MHz and only falls towards Cf/(Cf+Cd) near 420 MHz.
  A 1.56 kohm nulling resistor with a 0.8 pF Miller capacitor puts a left-half-plane zero
  near 130 MHz and gave 59 to 68 degrees over the corners.
- The common-mode loop had 32 to 37 degrees. Nothing held the pole at CMO, and the output
  common mode sees a second pole near 30 MHz through Rf and Cd. 1.9 pF from CMO to VSS and
  0.1 pF across each sense resistor gave 71 to 95 degrees.
- The IF amplifier's tail kept only 0.031 V over VDSsat at slow_cold (the plan wants
  0.1 V), because its PMOS sources ran at too high a current density. The density was
  halved and the input pair and its loads doubled, which gave 0.110 V.
- A loop broken at a gate by a large inductor, with the injection through a large
  capacitor, drops that gate's load from the driving node. At CMO the output-stage gates
  are the dominant load, and the same circuit read -49 degrees. The stab bench therefore
  breaks each loop by voltage and current injection and combines the two.
- With both switch gates at VDD, the two TIA inputs are shorted through 2 Ron and the
  differential loop gain stays near 0.25 with no unity crossing. With the LO running only
  one switch conducts at a time, so the LO-peak state holds one gate at each level.
- Every operating point that contains the bias DAC's mirror needs dynamic gmin stepping in
  ngspice 45: a lone diode-connected sg13_lv_pmos fed by an ideal 20 uA does too, and
  converges with a 1 Mohm shunt. Newton from the zero start diverges. Nodesets on IBT,
  itl1, KLU, rshunt and gmin settings did not cure it. The stepped solution matches the
  physical one and no run fell back to a transient operating point, but the rule of no
  stepping is not met yet and stays open.
- The fix for the calibration error first used a 0.3 um switch from RD to VRD. At
  slow_cold it is about 13 kohm and left RD 14 mV above VRD at its release, so the search
  ended at 24 against a crossing of 23. The switch is now 1 um. A dummy of half its size
  then left +2.7 mV and nearly turned the trial at code 24, so the dummy is 0.15 um.
- The replica string did not settle on a major carry: its inv_1 code drivers rose in about
  3 ns and the 16 kohm string took about 5 ns to drain the tree's inner nodes, which left
  VBR 1.1 LSB off 10 ns after the 15 to 16 step. The replica tree now has its own inv_8,
  inv_4 and inv_2 drivers and a string of 100 ohm units.
- With the real gate network and vref on its load, the 16 LSB step took 8.7 to 9.0 ns at
  slow_cold, because near half the supply both switches of each tree stage are weak. The
  upper two levels are now wider (24 um and 12 um), which gave 6.0 ns.
- The kit's sg13g2_dlygate4sd1_1 needs gmin stepping for its own operating point with its
  input high. The comparator's clock delays now use sg13g2_dlygate4sd2_1.
- The first RF match was sized for a 9.4 ohm RF node found with an ideal TIA. In the whole
  chain with the LO running, the RF node measured 16.5 - j9.9, 17.1 - j5.0 and 20.8 - j3.7
  ohm at 2.40, 2.44 and 2.48 GHz (de-embedded from `s11` at tt), and S11 was -8.2, -10.1
  and -8.9 dB. The coil went from 1.57 nH to 2.61 nH, keeping Q = 10, with the same 3.3 pF.
- The stab bench first took the lowest code at which the replica sinks its target as the
  calibrated state, one LSB above the code that the search ends on (14 against 13 at tt).
  It now takes the highest code with RD above VRD, as the search does. The worst margins
  did not move, because the LO-idle state is not the worst (`signoff sim` of `stab` at tt).
- The IF amplifier's input pair kept less than 0.1 V over VDSsat at the hot corners: 0.092 V
  at tt, 0.064 V at slow and 0.017 V in the fast, 85 C, 1.08 V crossing (`stab` in the CI run
  of eb386c8 and in `make crossings`). The row had stood at slow_cold alone, taken as the
  headroom corner, but the pair's margin is least where the thresholds are low and the
  NMOS loads hot. Doubling the loads xm12 and xm13 (80 um) and the output devices xm20 and
  xm21 with them (360 um, so the mirror ratio stays 4.5) lowers S1 and gave 0.129, 0.102
  and 0.153 V at tt, slow and slow_cold and 0.057 V at the crossing, with 60.8 degrees or
  more (scratch `signoff sim` of `stab`, 2026-12-23). Loads alone doubled gave the same
  headroom with a 41 to 53 ohm input impedance, and tripled loads and output devices gave
  0.077 V at the crossing with 57.5 degrees at tt. The doubled version was kept. On the
  extracted core it left the differential loop 54.9 degrees at fast, so the Miller
  capacitor went from 0.8 to 1.0 pF and the nulling resistor from 1.56 to 1.35 kohm, which
  gave 59.3 degrees at fast and 66.4 at slow_cold (scratch `signoff sim` of `stab`). The
  row now holds at every corner, and the crossing is a row of its own, still pending.
  The tail's and the pair's margins add up to VDD less the load's VGS and both VDSsat, and
  a higher VICM only moves margin from the tail to the pair. In the CI run of 8e2da64 the
  tail had 0.274 V and the pair 0.058 V at the crossing, but at slow_cold the tail had
  0.113 V and the pair 0.153 V: the crossing needs VICM 42 mV higher and slow_cold's tail
  allows 13 mV. The row is proposed as out of reach with the three attempts above.
- On the extracted core the LO skew rose to 3.26 ps at fast (2.44 ps at tt) against 2 ps, and
  the duty sat near 48.6 % at every corner (signoff run of 2026-12-23 before this fix).
  Skew here is the duty error common to both sides, about half of it times the period, and
  its spread over the corners is set by how the P to N strength ratio moves from fast to
  slow_cold. Trimming the stage 3 PMOS (24 to 27.6 um) or the final PMOS (40.6 to 43.4
  um) only traded fast against slow_cold (best 2.03 and 2.15 ps), and a smaller stage 3
  widened the spread. Scaling stage 3 and the final inverters by 1.5 (final 24/63.8 um,
  stage 3 15/39.2 um) narrowed it, and a 6 % idle offset device in place of 8 % kept the
  duty under 52 %: 49.1 to 51.8 % duty and at most 1.86 ps skew at the four corners, with
  the LO chains at 4.03 mW at tt (scratch `signoff sim` of `lo_buffer` on the extracted
  core, 2026-12-23).
- The final LO edges stay over 30 ps. In three attempts at tt (scratch copies of the
  project with the stage 3 and final inverter widths scaled, `signoff sim` of `lo_buffer`
  at tt with the schematic core, 2026-12-23) the edges and LO chain power were, against
  41.3 ps at 3.38 mW for the cut of that day:
  - widths times 1.25: 37.0 ps at 3.79 mW,
  - widths times 1.5: 33.8 ps at 4.18 mW,
  - widths times 2: 31.9 ps at 4.92 mW, with 48.0 % duty and 3.1 ps skew.
  The edge approaches a floor near 30 ps at tt because each inverter's own drain
  capacitance grows with its width, and slow is about 1.5 times slower. The second attempt
  was kept, for the skew above: on the extracted core it gives 32.9 ps at tt, 49.4 ps at
  slow and 45.7 ps at slow_cold. Doubling the widths would take the supply at tt to about
  10.2 mW, over the 10 mW row, and its duty and skew fail. `lo_edge` stays pending with its
  best figure and is proposed as out of reach.
- The single-sideband noise figure, an estimate from the model, is 16.3 to 19.2 dB over the
  four corners against the stretch limit of 14 dB and the budget of 12 dB (scratch
  `signoff sim` of `model`, 2026-12-23). The TIA's own noise is 92 to 95 % of the output
  noise at 20 MHz, and the level-shift sinks only 1 to 1.5 % of it. The switches present
  130 to 150 ohm (differential) to the TIA's inputs at the IF, against 405 ohm of feedback a
  side, so the input pair's voltage noise reaches the output with a noise gain near 7.
  Lowering it needs more transconductance in the input pair, which the TIA's power budget
  does not hold, or a higher source impedance, which costs conversion gain. Nothing was
  tried; the row is a stretch row and gates nothing.
- The model's input IP3 is -2.0 to -0.6 dBm against the stretch limit of +5 dBm (the same
  runs). The TIA's output swing sets it: at the model's compression point the TIA alone
  gives 0.96 dB of the 1 dB drop and the switches 0.05 dB. A higher IP3 needs more output
  swing at 1.2 V or less transimpedance, which trades against the gain. Nothing was tried.
- The model puts the compression point 1.7 dB below the transistor bench's at tt (-10.5
  against -8.8 dBm). The model's TIA is its DC transfer and its switches are fitted with
  the drains held at VICM, and which of the two makes the difference was not looked into.
  The datasheet shows both figures, each under its own source.
- The LO skew misses 2 ps under mismatch at tt: 1.96 to 5.61 ps over ten samples, with
  duty 48.49 to 50.93 % (`signoff sim` of `lo_buffer --samples 10` on the extracted core,
  2026-12-23). Scratch runs of the same deck on two of those samples (4 and 9), with the
  kit's mismatch switched off block by block (mm_ok=0), gave the worst skew below.

  | draws left on | sample 4 | sample 9 |
  |---|---|---|
  | every device | 4.63 ps | 5.57 ps |
  | all but lo_buffer | 0.71 ps | 1.07 ps |
  | all but stages 1 and 2 | 0.55 ps | 2.54 ps |
  | all but stage 3 | 1.80 ps | 3.29 ps |

  Stages 1 and 2 and stage 3 each carry about half of it, and the drawn final inverters
  little (every extracted finger has its own draw). The kit draws its 2 nm length
  offset once an instance, which for 0.13 um devices is a 1.5 % drive error that no width
  reduces. Writing stages 1 to 3 as repeated one- and two-finger instances gave 0.94 to
  4.16 ps and 48.68 to 51.16 % over ten samples, 0.50 ps nominal, and 4.17 mW against
  4.03 mW because of the extra junction ends (the same bench, 2026-12-23). It was not
  kept. At tt nominal the slopes are 16 mV/ps at p1 and p2, 25 mV/ps at DIP and 37 mV/ps
  at DRVP (scratch run of the deck). Which mechanism turns the stage mismatch into
  picoseconds of skew was not worked out.
- With the LO idle the final inverters are not off in every sample. Their own supply drew
  318 and 380 uA in samples 1 and 4 of ten at tt, 4.4 uA in sample 6 and under 3 uA in the
  rest, and the chains took 0.99 to 1.85 mW idle against 4.03 mW running (`signoff sim` of
  `lo_buffer --samples 10` on the extracted core, 2026-12-23). With the split stages above,
  three of ten samples drew 212 to 454 uA.
  At tt nominal the idle current is 0.21 mA in stage 1, 0.21 mA in stage 2 and 0.65 mA in
  stage 3, both sides together, with the finals off (scratch run with a supply per stage).
  Stage 3 conducts because the 6 % offset, amplified by stage 2 alone, leaves p2 within
  50 mV of its trip, and a few millivolts of mismatch between the stage 1 and stage 2
  trips can cancel the offset and leave DIP or DIN near mid-supply. Longer offset devices
  with the same width ratio were tried in scratch runs of the deck, each with other changes
  of this page. At 1.2/0.48 um and 0.26 um, with the tail cut to 0.6 (below), one of six
  samples still left DIP at 0.42 V. At 0.9/0.36 um, with the split instances above, the
  nominal duty at slow_cold fell to 46.5 %, and at 2.0/0.8 um (10 %), with the cut tail, to
  42.6 %. None was kept.
- The LO chains take 4.03 mW at tt against 3 mW. In scratch runs at tt on the schematic
  core, the final inverters and stage 3 cut to 0.6 of their size (14.4/38.22 um and
  9/23.52 um) gave 3.22 mW with 44.8 ps rising edges and 4.1 ps of nominal skew from a
  duty error common to both sides (51.6 and 50.4 %). A stage 3 PMOS of 27.2 or 29.2 um
  to rebalance it gave 3.32 and 3.36 mW with the N side at 48.6 and 48.0 % duty. At 0.55
  of their size the chains took 2.95 mW with 47 ps edges. Reaching 3 mW therefore needs
  the tail at about 0.55 of its size and the rise and fall balance set again over the
  corners, which was not done, so the finals and stage 3 were left as they are. These runs
  are the edge and power trade of the earlier `lo_edge` entry once more, and no new attempt on
  `lo_edge` was made.
