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
- reltol 1e-3 in place of 1e-4 halves a run with the LO running, but it does not hold
  the figures. In scratch `signoff sim` runs of 2026-12-23, with the window opened 20 ns
  after the LO starts, it moved the chain's gain by 0.017 dB at tt and 0.026 dB at slow,
  but by 0.087 dB at fast (17.151 to 17.064 dB), and the model's transistor gain at fast
  by 0.077 dB. It moved S11 at 2.44 GHz and tt from -21.54 to -20.99 dB (with a 20 ps
  largest step as well, -20.94 dB), and one of two mismatch samples' isolation in `leak`
  by 0.28 dB. The new windows alone moved none of these by more than 0.034 dB, so every
  bench but `p1db` and `two_tone` keeps 1e-4. reltol 3e-3 moved the chain's gain at tt by
  0.055 dB (16.993 to 16.938 dB) and its power by 1 %.
- `p1db` in 1 dB steps from -10 to -2 dBm with a reference at -30 dBm (ten windows, 565 ns
  with the LO running) took 830 CPU seconds at reltol 1e-3 (scratch `signoff sim` at tt,
  2026-12-23) against the 8-minute aim, and placed compression at -7.77 dBm. The kept
  bench has the reference and seven 1 dB steps from fine_first (-9 dBm) at reltol 3e-3: 432
  CPU seconds and -7.73 dBm. Its first fine step, right after the 21 dB jump from the
  reference, read 0.17 dB lower than the same power did in the longer run, so it only
  bounds the point from below. If the reworked IF amplifier moves the point outside -9
  to -3 dBm, the bench fails with a message, and fine_first must be moved.
- Both runs place compression about 1 dB above the six-step bench of the CI run of
  8e2da64 (-8.8 dBm), which interpolated over 5 dB between -10 and -5 dBm.
- A two-tone run at one power gave products that do not grow 3 dB per dB. Between -26 and
  -20 dBm a tone (scratch `signoff sim` of `two_tone` at tt, 2026-12-23) the product at 10
  MHz grew 2.0 dB per dB and the one at 40 MHz 2.6 dB per dB, because second-order
  products of the two IF tones (30 - 20 MHz and 2 x 20 MHz) fall on the same lines. The
  bench now runs both powers in one transient and solves each line for its second- and
  third-order parts.
- The two-power bench first stepped the tones 5 ns ahead of the second window, as `p1db`
  does, and both products then grew 4.8 dB per dB: the step's own transient at the IF
  outweighed products 45 to 65 dB below the tones. With 20 ns the product at 40 MHz grows
  3.1 dB per dB and gives an IIP3 of +5.4 dBm, but the one at 10 MHz grows 1.7 dB per dB,
  and its parts give +2.6 dBm, against +6.0 dBm from the two single-power runs (scratch
  `signoff sim` of `two_tone` at tt, 2026-12-23). The 10 MHz line is the one that slow
  settling reaches, and how much of it is left after 20 ns was not found. The bench
  reports the worse side, +2.6 dBm.
- The model's IIP3 at tt is -1.06 dBm, 3.7 dB below the transistors' +2.6 dBm, against
  the 1 dB of the goal `iip3_model_error_db`, which fails. The model applies the TIA's
  DC transfer, a degree-7 fit over plus and minus 3 mA, to the IF current, and its
  compression point is also 2.7 dB below the transistors' (-10.5 against -7.7 dBm at tt).
  Whether the fit's small-signal cubic term or the TIA's feedback at 10 to 40 MHz makes
  the difference was not looked into.
- With the LO running the IF amplifier's input pair kept only 0.088 V over VDSsat at slow
  (`pair_headroom_v` of `chain` in the CI run of 8e2da64), and 0.058 V at the crossing of
  fast, 85 C and 1.08 V in `stab`. The pair's drains sit at the VGS of the output devices,
  and its sources at VICM plus its own VSG, so its margin is least where the PMOS
  threshold is low. The tail and the pair share what VDD leaves after that VGS and both
  VDSsat, and the tail's VDSsat was 0.19 to 0.21 V at 5 uA/um. Three changes were made
  together:
  - The pair's wells moved from TAIL to VDD. The body effect lifts the tail node by 33
    to 63 mV, most at fast and hot where the pair needs it.
  - Every PMOS source went to 2.5 uA/um (xm0 8 um and every copy twice as wide), which
    gives the tail about 30 mV back at every corner.
  - The pair went to 200/0.18 um for its noise. At l=0.13 um a wider pair lowers its VSG
    and hands margin back to the tail (0.125 to 0.100 V at tt for 120 to 240 um in a
    scratch deck of the TIA with its switch source), and l=0.18 um takes that back.
  The wider output sources cost phase margin (54.95 degrees at fast against 59.3) and
  the common-mode loop lost more (56.45 degrees at slow_cold against 71.7), because with
  degenerated loads and a wider tail the first stage carries more of the output's common
  mode at high frequency. The Miller capacitor went from 1.0 to 1.6 pF with the nulling
  resistor at 1.1 kohm, and the CMO capacitor from 1.9 to 3.9 pF. A longer nulling
  resistor (1.6 kohm) lost 2 degrees at fast (scratch `signoff sim` of `stab`,
  2026-12-23). The input impedance at 20 MHz rose to 22.6 to 42.4 ohm from 20.2 to 38.4.
  The results on the final cut, with the extracted core (`signoff sim` of `stab` and
  `chain` at each corner, 2026-12-23), in volts over VDSsat:

  | corner | pair, chain window | pair, stab | tail, stab |
  |---|---|---|---|
  | tt | 0.174 | 0.192 | 0.271 |
  | slow | 0.117 | 0.132 | 0.157 |
  | fast | 0.229 | 0.249 | 0.389 |
  | slow_cold | 0.156 | 0.176 | 0.144 |
  | fast, 85 C, 1.08 V | not run | 0.131 | 0.246 |

  The crossing now holds its 0.1 V, so it is no longer out of reach.
- The first-stage NMOS loads made 32 % of the IF amplifier's output noise at 20 MHz, tt
  (scratch `.noise` deck of the TIA with core_caps and a 140 ohm differential source,
  2026-12-23). Each load now has 650 ohm of degeneration (six 1x15 um rppd units), which
  drops about 0.2 V. That alone lifts S1 by the drop and the loads' body effect and took
  28 mV from the pair at the crossing (same scratch deck). The loads' gates are now held
  above S1 by a current injected into CM1 (xm5, 140 uA) that flows out through the two
  3.9 kohm common-mode resistors. The offset, 0.27 V, is set a little above the drop so
  that S1 sits no higher than with plain loads. The loads and their degeneration now make
  14 % of the output noise (loads 2 %, resistors 12 %), and the input-referred noise
  current at 20 MHz fell from 84 to 66 pA/rtHz at tt with the pair change above. The
  loads carry 320 uA instead of 250, and the TIA takes 5.28 mW at tt against 4.99
  (`stab`). Because S1 now sits below the loads' own level, xm20 and xm21 idle at 0.54
  (slow_cold) to 1.15 mA (the crossing) instead of 0.85 to 1.26 mA, and xm22 and xm23 take
  the rest (same scratch deck).
- With the pair in 5 um fingers (ng=40), the model's noise deck at tt found its operating
  point only through source stepping, after dynamic and true gmin stepping failed, and
  the model bench rightly refused the run (`signoff sim` of `model` at tt, 2026-12-23).
  The same deck converged at slow, fast and slow_cold, and at tt with 4 or 10 um fingers,
  with a pair of 180 or 192 um, or with l=0.2 um (op runs of that deck with the cell
  swapped). The pair now has 4 um fingers (ng=50). The earlier design
  also met singular matrices in the same deck at fast that dynamic gmin stepping cleared,
  so the deck's starting point is marginal in general.
- The single-sideband noise estimate still misses the stretch limit of 14 dB. On the
  reworked IF amplifier it is 15.9 dB at tt, 17.3 dB at slow, 14.3 dB at fast and 14.4
  dB at slow_cold (`signoff sim` of `model` at each corner, 2026-12-23), against 16.3 to
  19.2 dB before. The TIA still makes 88 to 92 % of the output noise, and its input pair
  makes 77 % of the TIA's own at tt (scratch `.noise` deck). Slow is the worst corner, and
  three attempts were run there (`signoff sim` of `model` at slow, the last two in scratch
  copies of the project with the pair in 5 um fingers, 2026-12-23):
  - the reworked amplifier with a 500 uA tail: 17.3 dB,
  - a 600 uA tail (xm1 240 um, injection scaled with it): 16.8 dB, with the TIA at 5.44
    mW at tt in a scratch deck,
  - a 700 uA tail and a 240 um pair: 16.1 dB, but the pair kept only 0.104 V at the fast,
    85 C and 1.08 V crossing in the same scratch deck, which leaves nothing for the
    chain window's dips (15 mV at slow), so it was not kept.
  Each 100 uA of tail current bought 0.5 to 0.7 dB. Reaching 14 dB at slow needs the
  TIA's noise about 2.4 dB under the last attempt, and the pair's margin at the crossing
  fell with every step of tail current (0.122, 0.115 and 0.104 V for 500, 600 and 700 uA
  with the 240 um pair, scratch deck), because S1 and the pair's VDSsat rise faster than
  the tail node. The reworked amplifier with the 500 uA tail was kept. Its best figure
  is 14.3 dB (fast), its worst 17.3 dB (slow).
- The model's input IP3 still misses the stretch limit of +5 dBm. On the reworked IF
  amplifier it is -1.0 dBm at tt, -0.6 dBm at slow, -1.3 dBm at fast and -1.6 dBm at
  slow_cold (the same `model` runs), against -2.0 to -0.6 dBm before. The model takes the
  TIA from its DC transfer, so only a DC-coupled change counts. Three attempts at
  slow_cold, the worst corner (`signoff sim` of `model` at slow_cold, the last two in
  scratch copies of the project with the pair in 5 um fingers, 2026-12-23):
  - the reworked amplifier: -1.6 dBm with 17.6 dB of transistor gain,
  - Rf of three units in parallel (270 ohm) with the sinks and their degeneration scaled
    to 24 replica units: -1.46 dBm with 14.7 dB of gain, and the noise estimate up from
    14.4 to 15.1 dB,
  - the same with the output sources at 840 um (2.1 mA a side), which takes the TIA to
    6.02 mW at tt in a scratch deck: -0.25 dBm with 14.6 dB of gain.
  Cutting the gain by 2.9 dB bought 0.13 dB, so the output stage is current-limited, not
  swing-limited. The output devices work in class A, and the upswing ends when xm20 or
  xm21 runs out of its 0.5 to 1.2 mA idle current, whatever Rf is. Raising the limit by 7
  dB needs about 2.2 times the output current at the same gain, which the 6 mW budget does
  not hold, or a DC-coupled class-AB output stage, which was not tried. The reworked
  amplifier was kept.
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
- The calibration under mismatch ended 2 LSB above the DC crossing in sample 2 of ten at
  tt (code 15 against 13; -1 to 2 over the ten), in the CI check on a clean clone of
  92c78de. The calibration bench runs the same netlist with the same draws, and `signoff
  sim` of `calibration --samples 10` at tt on 96a6623 gave the same: 15 against 13 in
  sample 2 and -1 to 2 over the ten. The cause was the comparator's input offset. In that
  run the trial of code 16 sampled RD 34.5 mV under VRD and was read strong, while the
  trial of code 15, 27.8 mV under, was read weak. A scratch deck of the comparator alone,
  with the drawn values of sample 2's comparator and the input stepped by 1 mV, read a
  strong replica only below -30 mV at the sample capacitors. With the draws of the input
  pair set to nominal it left -10 mV, without those of xm3 and xm4 -23 mV, and without
  those of xm5 and xm6 -25 mV. Every device was 0.13 um long, and the kit draws a 2 nm
  length error for each instance whatever its width, which is a 1.5 % drive error there.
  Over 20 seeds of the same scratch deck with the kit's mismatch the offset averaged
  -3.5 mV with a standard deviation of 7.4 mV, so sample 2 was a draw of about 3.6 sigma.
  The pair is now 8/0.3 um with a 16 um tail, xm3 and xm4 are 4/0.3 um and xm5 and xm6
  4/0.5 um. Over the same 20 seeds the offset averages -1.4 mV with a standard deviation
  of 2.6 mV (largest 8.5 mV), and sample 2's draw leaves -10.8 mV. The calibration bench
  under ten samples at tt now gives 0 or +1 in every sample (sample 2: 14 against 13), and
  the slowest 1 mV decision takes 2.63 ns at slow_cold against 1.90 ns before (`signoff
  sim` of `calibration --samples 10` and of `comparator` at each corner, 2026-12-23). The
  +1 of samples 8 and 9 is not the comparator's: at code 14 RD sat only 0.8 and 0.2 mV
  under VRD when it was sampled, against 10.1 mV in sample 2. The leak bench, which holds
  the row, gives the same code in each sample, 0 to +1 LSB, and its isolation and second
  harmonic did not move (46.8 dB and -40.4 dBm at worst; `signoff sim` of `leak --samples
  10` at tt, 2026-12-23). Under ten samples of `comparator`, whose inputs are 1 mV apart,
  every sample made 12 to 18 wrong decisions before, and now two of ten make none.
  Other sizes were run in the scratch deck and in `comparator` at slow_cold and not kept,
  because they bought little offset for the delay:
  - pair 8/0.3 um with xm5 and xm6 at 2/0.3 um: 3.9 mV standard deviation,
  - xm3 and xm4 at 4/0.5 um: -13.6 mV on sample 2's draw,
  - pair 12/0.3 um with xm3 and xm4 at 6/0.3 um: -8.9 mV on sample 2's draw, 3.22 ns,
  - the same with xm5 and xm6 at 6/0.5 um: 2.0 mV standard deviation, 3.53 ns,
  - pair 16/0.3 um with xm3 and xm4 at 8/0.3 um: 1.9 mV standard deviation, 4.39 ns.
- With the longer comparator devices the DC search of the code found no operating point
  at code 23 at slow_cold, through dynamic gmin, true gmin and source stepping, although
  the transient before it ran (`signoff sim` of `calibration` at slow_cold, 2026-12-23). The
  same operating point with the old comparator converged. The comparator sits in its reset
  phase at every point of the search, so the `calibration` and `leak` decks now set
  nodesets at its reset-phase levels. That point then converged to the same RD (0.35617 V)
  as with the old comparator (scratch operating points of that code), and the row holds at
  every corner, with codes 13, 17, 10 and 23 at tt, slow, fast and slow_cold.
- After the IF amplifier rework the transistors' two-tone IIP3 at tt is -2.09 dBm (+2.6 dBm
  on the first amplifier) and the model's -1.04 dBm, 1.05 dB apart against the goal of
  1 dB (the same CI check). Between the bench's two powers the products grow 1.9 dB a dB
  at 10 MHz and 1.4 dB a dB at 40 MHz instead of 3, so the transistor figure is not yet a
  clean third-order intercept. Tone powers lower in the third-order region were not tried.
- The two-tone bench drove tones at 2.44 and 2.45 GHz, whose third-order products at 10
  and 40 MHz share their lines with second-order ones (30 - 20 and 2 x 20 MHz). It ran two
  powers, -26 and -20 dBm a tone, to solve each line for both parts, took about 9 minutes,
  and its lines still grew 1.9 and 1.4 dB a dB. Tones at 2.45 and 2.46 GHz put the
  products at 20 and 50 MHz, clear of every second-order line, and a sweep of one power a
  tone from -26 to -14 dBm (scratch `signoff sim` of `two_tone` at tt, 2026-12-23) showed
  the rest of the cause. At -26 dBm the products (-74 and -73 dBV peak) are no stronger
  than the floor that reltol 1e-3 leaves on the output lines, which stays near -72 dBV at
  10 MHz from -26 to -17 dBm and lies at -78 to -88 dBV above 100 MHz. They grew only
  1.8 and 1.5 dB a dB up to -23 dBm, against 3.2 dB a dB from -20 to -17 dBm. The bench
  now runs the new tones at -20 dBm alone in one 100 ns window. It takes 4.6 minutes and
  gives +2.95 dBm, the product at 50 MHz (+3.50 dBm at 20 MHz), in `signoff sim` of
  `two_tone` at tt of the same day.
- On the same tones and power the model's IIP3 at tt is -1.08 dBm (`signoff sim` of
  `model` at tt, 2026-12-23), 4.03 dB under the transistors' +2.95 dBm against the 1 dB
  of the goal `iip3_model_error_db`, which fails. The 1.05 dB of the earlier comparison
  rested on the old bench's error. The model's intercept comes from its TIA: with the
  same run's tables the switches alone give +12.1 dBm and the TIA alone -0.89 dBm. The
  TIA's DC transfer is linear up to about 1.1 mA, where the output reaches 0.79 V, and
  then folds back to 0.36 V at 3 mA. The odd degree-7 polynomial fitted over plus and
  minus 3 mA can't follow the fold, misses it by up to 0.11 V, and has a cubic term 35
  times that of the curve near zero and of opposite sign. Fitted over plus and minus
  0.75 mA, the same tables give +15.1 dBm. The fit's range is therefore the likely cause
  of this gap and of the model's compression point lying 2.6 dB under the transistors'
  (-10.44 dBm in the same run against -7.80 dBm in the CI check on a clean clone of
  92c78de). The model was left as it is.
- With KLU in the project's solver options the model bench failed at its noise deck
  (`signoff sim` of `model` at tt, 2026-12-23), because ngspice 45 runs no noise analysis
  under KLU. The noise deck now selects the sparse solver in its control block.
- The model's TIA was its DC transfer, fitted with an odd degree-7 polynomial over plus
  and minus 3 mA. That transfer holds the TIA's full loop gain, while at the IF, on the
  switches' IF impedance (136 ohm at tt), the loop is far weaker. There the TIA's
  transimpedance is 576 ohm against 810 ohm at DC, and its compression begins near 0.6 V
  of output (scratch block runs of the TIA at tt, 2026-12-23). The model now drives the
  TIA alone, on that impedance with the drain capacitors, with 20 MHz tones of 0.5 to
  2 mA, and fits the odd terms of its output to the tones' fundamentals. The deck takes
  18 CPU seconds at tt.
- The first cut of that deck ran seven tones of 250 ns at reltol 1e-4 and took 89 CPU
  seconds. Taking the small-signal reference from a 0.1 mA tone after 50 ns of settling
  instead of from an AC point left 0.26 % of error at 1.2 mA, because large drives
  settle more slowly. The deck now settles each of four tones for 100 ns at reltol 1e-3
  and takes its reference from an AC point.
- The first fit used only the size of each tone's fundamental. At tt it gave icp1db of
  -7.60 dBm, iip3 of +14.8 dBm and iip3_tones of +7.4 dBm, and at fast +21.59 dBm
  (scratch `signoff sim` of `model` at tt, slow_cold and fast, 2026-12-23). The TIA's
  distortion at the IF lies mostly in quadrature. At 0.29 V of output the fundamental
  turns by -0.23 degrees while its size falls by only 0.006 dB, and the turn grows with
  the square of the drive (-0.91 degrees at 0.58 V), a cubic term of 0.064 per V^2 of
  which the size shows a fifth. Driven alone with two tones at 30 and 40 MHz of 0.45 mA
  each, the TIA gave products at -58.5 and -57.2 dBV, against -74.0 and -74.4 dBV from
  that fit. The terms are now complex, fitted to the fundamental's phase as well as its
  size, and act on the analytic signal of the linear output, so each product is turned
  by its term's angle.
- An unweighted fit of the tones also gave the real cubic term the wrong sign (+0.10 per
  V^2, scratch fit of the same runs), because three odd terms can't follow the knee
  between 0.86 and 1.15 V. Each tone is now weighed by the inverse square of its
  amplitude, which leaves the real cubic small (+0.011 per V^2) against the quadrature
  one (-0.061 per V^2).
- With the complex terms fitted at 20 MHz, the TIA's own products at 30 and 40 MHz are
  still 6.6 to 9 dB above what the fitted terms give for the same tones (scratch block
  runs at tt, 2026-12-23). The loop gain at 40 and 50 MHz is lower again than at 20 MHz,
  and terms taken at one frequency can't follow that.
  With the complex terms the model gives iip3_tones of +5.05 dBm at tt, 2.10 dB above
  the transistors' +2.95 dBm against the 1 dB of the goal `iip3_model_error_db`, which
  still fails. Its iip3 is +6.11 dBm and its icp1db -7.60 dBm against the transistor
  bench's -7.80 dBm (scratch `signoff sim` of `model` at tt, 2026-12-23). At slow_cold
  and fast the same bench gives iip3_tones of +2.27 and +6.77 dBm and icp1db of -9.09
  and -7.14 dBm (scratch runs of the same day).
- The s11 deck with its code from a DC search and the logic held in reset, so the LO ran
  from 0 s instead of after the 140 ns search, read within 0.024 dB of the search's deck at
  tt and fast and took 16 % less CPU time. At slow_cold its operating points before any
  transient failed to converge (CI check on a clean clone of bc4ffa0), so the search ended
  on code 15 against the crossing's 23 and the three slow_cold runs were void. The operating
  points of the crossing search after a transient converge at every corner, so s11 went
  back to the search in the transient.
- The model's IIP3 at the two-tone run's tones stayed 2.17 dB above the transistors' at tt
  (+5.05 against +2.88 dBm, CI check on a clean clone of 6e8b0ac), because its TIA terms
  came from 20 MHz tones alone. The TIA on the switches' IF impedance (135.8 ohm), driven
  with 30 and 40 MHz tones of 0.45 mA each, gave products of -58.5 dBV at 20 MHz and
  -57.2 dBV at 50 MHz, where the 20 MHz terms give -64.8 and -65.6 dBV. Single tones of
  0.5 mA at 30, 40 and 50 MHz gave cubic terms 1.8, 3.1 and 4.6 times the one at 20 MHz
  (scratch block runs of the TIA at tt, 2026-12-24). Two device groups distort with
  different frequency behaviour. The input pair is driven by the loop's error, which
  rises from 0.085 to 0.18 V per volt of output between 20 and 50 MHz as the loop gain
  falls, while the output stage is driven by the Miller node, which stays near 0.3 V per
  volt. A single path of either kind, carried from 20 MHz by its own AC response, missed
  those single tones: the pair alone by 2.6 to 3.5 dB over, the output stage alone by 3.9
  to 9.2 dB under. A cubic tied to the output frequency, read from two tones, can't serve
  both either, since a 50 MHz tone gave 0.30 per V^2 and the 50 MHz product of the 30 and
  40 MHz tones 0.18 per V^2. The model now takes the TIA as those two paths, each an odd
  curve between its control and its response from the TIA deck's AC sweeps, with terms
  split between them by tones at 20 and at 50 MHz, and lets the linear output follow the
  TIA's transimpedance over the band. Split at 20 and 30 MHz instead, the same runs
  predict the 40 and 50 MHz single tones within 0.1 dB. At tt the model now gives
  iip3_tones of +2.66 dBm, 0.22 dB under the transistors, icp1db of -7.60 dBm as before,
  iip3 of +5.99 dBm (was +6.11) and gain_error of 0.082 dB as before (`signoff sim` of
  `model` at tt, 2026-12-24). At slow_cold and fast, iip3_tones moved from +2.27 to
  +0.40 dBm and from +6.77 to +4.40 dBm, while icp1db (-9.09 and -7.14 dBm) and
  gain_error stayed as they were and iip3 moved by 0.03 dB at most (`signoff sim` of
  `model` at each corner before and after, 2026-12-24). The TIA deck takes 30 to 36 CPU
  seconds at tt against 17 to 21 for the deck of 20 MHz tones alone (both decks timed
  back to back on the shared machine). Its AC sweeps take 3 of those seconds.
- The two paths still miss the TIA's own two-tone products at 0.45 mA a tone: -56.4 dBV
  at 20 MHz (2.1 dB over) and -58.5 dBV at 50 MHz (1.3 dB under), so the worse product
  is 0.8 dB over (the tables of the tt run above against the scratch two-tone runs). The
  cause is the tones' 10 MHz beat. Each half's second-order terms put it on the outputs'
  common mode (-29.0 dBV), where the common-mode loop holds it poorly, and it mixes back
  into the differential products. Tones of the same drive at 34 and 36 MHz leave -40.8
  dBV of common mode at their 2 MHz beat, and there the paths give the TIA's products
  at 32 and 38 MHz within 0.8 and 0.2 dB (scratch block runs at tt, 2026-12-24). The
  model carries no common-mode path, so this is left as it is.
- The first cut of the two-frequency TIA deck wrote its tone files with wr_singlescale
  still set from the AC sweeps, so each file had three columns and the bench refused it
  (scratch run of the deck at tt). The deck now unsets it before the tones.
- The first s11 deck with its code from the DC search saved only the RF port's nodes, so
  the search's operating points had no RD or VRD to compare. ngspice reported each
  missing vector and read every trial as strong, the search settled on code 0 with both
  checks counted, and the runs failed only on ngspice's error lines (scratch `signoff
  sim` of s11 at tt, slow_cold and fast, 2026-12-24). The deck now saves RD and VRD.
- The bias DAC's trees set about half of every transient with the LO running. An s11 deck
  at tt at the forced code, 10 ns of LO, took 23 CPU s with the committed DAC, 21 s with
  the strings' 47 untapped units a string folded into two resistors, and 12 s with the
  trees and their drivers left out as well (direct ngspice runs of 2026-12-24, each timed
  as the difference of a 15 ns and a 5 ns run). The trees' 124 switches and 25 drivers
  stood still while the LO ran. The logic now decodes the code into eight FINE lines (the
  tap within a group of eight) and four COARSE lines (the group), and each string reaches
  its output through two PMOS switches, 36 a string with 12 kit inverters as line
  drivers. The top's five code buffers went with them. The strings keep their 80 units,
  but the 32 below tap 0 and the 17 above tap 31 are one rppd each, 50 and 26.43 um long
  for the resistance of 32 and 17 units with their heads. The circuit has 325 PSP
  transistors against 423.
- Figures before and after at tt (scratch `signoff sim` of each bench on 2a017fc and on
  the new DAC, 2026-12-24): chain gain 17.187 and 17.185 dB, power 9.777 and 9.776 mW,
  final code 13 and 13, s11 at 2.40, 2.44 and 2.48 GHz -16.026, -19.651, -20.667 and
  -16.019, -19.638, -20.679 dB, the model's gain 17.271 dB and its transistor gain 17.187
  dB both times, icp1db -7.83 and -7.75 dBm (p1db runs at reltol 3e-3, and its reference
  step moved from 17.166 to 17.122 dB), two-tone IIP3 +2.76 and +2.86 dBm, start-up
  159.1 ns both times. The replica node now settles in 1.55 ns after a 16 LSB step
  (`dac_step`). CPU seconds of one run before and after: chain 184 and 114, s11 236 and
  137, p1db 315 and 191, two_tone 227 and 126, model 321 and 172, startup 86 and 48.
- With the new select lines the first s11 and model runs read s11 up to 1.4 dB away and
  the model's transistor gain 0.13 dB low. The decks force the code by the bridges'
  output levels, and ngspice 45's `altermod` applies only the first of several
  parameters, so `out_high=0` never reached a line that the held logic drove high. In
  the transient the logic's reset code (FINE0 and COARSE0) stayed on beside the forced
  code, and VBG drifted 50 mV from the code's tap. The five code bits had hidden it,
  because every bit forced low was already low from the logic. Each altermod now sets one
  parameter, and the forced decks read the figures above.
- With one-hot select lines the operating point at slow_cold found no solution where the
  lines start from zero. In the chain the logic's outputs are all zero in the operating
  point, which selected no tap, so VBR and VBG floated, every stepping failed and the run
  did not finish in 30 minutes (CI check on a clean clone of 8890361, 1893 s). Line 0 of
  each set is now active low, so the all-zero state selects code 0. The stab bench's
  decks with the lines on sources still failed at slow_cold (CI check on a clean clone of
  the next commit, 909 s and 6678 CPU s, every other row as before), and now start Newton
  from the line drivers' outputs, which met every stab row at slow_cold (scratch `signoff
  sim`).
- The IF amplifier's output devices carried 0.30 to 0.64 of their PMOS source's current
  (slow_cold and the fast, 85 C, 1.08 V crossing), because the common-mode loop acted on
  NMOS pull-downs that took 0.16 to 0.80 mA a side. The loop now sets the gate of the PMOS
  output sources. A diode of 1/18 of a source holds that gate, fed half by a replica of
  the output devices on the first stage's outputs and half by the loop, so the sources
  follow the output devices' own current. The level-shift current in Rf (0.43 to 0.64 mA
  a side over the corners) has PMOS sources of its own, 0.5 mA at tt, and the pull-downs
  remain as 2/2 um devices on the sense node for recovery only (3 to 19 uA idle). The
  output device now carries 0.90 to 1.13 of its output source's current at the corners
  and 0.99 at the crossing. Against all the PMOS current into an output, the level-shift
  sources included, it carries 0.55 to 0.70.
- With the first stage doubled and the Miller capacitor doubled, the differential loop
  crossed at 249 MHz instead of 164 MHz with the switches off at slow_cold, and tia_pm fell
  to 57.45 degrees. Above the nulling zero the loop gain follows gm1 times the nulling
  resistor, not gm1/Cc. The nulling resistor now scales inversely with the first stage, and
  the same deck gave 68.72 degrees.
- The doubled first stage left the amplifier at 5.19 mW at tt against 5.28 mW, because at
  tt the old pull-downs took only 0.46 mA a side. The first stage is now 1.5 times the old
  one (tail 750 uA). The model's noise figure at tt was 13.46 dB with the doubled stage and
  is 14.42 dB with this one.
- With the replica at 0.8 of the sources' current and the level-shift sources at 0.5 mA,
  the replica alone fed the diode at tt, the loop's device carried nothing and stab found
  the common-mode loop gain under one at 1 kHz. The replica now gives half.
- With the loop's device at 4/0.5 um, CMO sat at 0.19 to 0.29 V at the fast, 85 C, 1.08 V
  crossing. Dynamic gmin stepping failed in the stab decks there and source stepping
  finished, which the bench rightly counts as a failure. Whether it failed depended on the
  replica's width (it did at 5 um and did not at 4 and 6.5 um in hand-run copies of the
  deck). At 2/1 um CMO sits at 0.40 to 0.44 V beside CD, and dynamic gmin stepping
  converges at every corner and the crossing.
- With 3.9 pF on CMO the common-mode loop crossed at 2 to 6 MHz and the output common mode
  settled 342 and 347 ns after the supply ramp at slow and slow_cold, too late for the
  startup bench's 500 ns run. 1.5 pF gave 162 to 172 ns but 54.1 degrees at fast. 2.2 pF
  gives 213 to 224 ns and 69 degrees.
- With the common-mode loop on the PMOS sources the level-shift servo kept 59.3 degrees at
  slow_cold against 71.7 before, because its crossing (21 MHz) came close to the
  common-mode loop's (5 to 11 MHz). A larger capacitor on SG (26 um square) brought the
  crossings closer still and gave 52.1 degrees. A smaller one (16 um square instead of
  20) moves the servo's crossing to 26 MHz at slow_cold and 35 MHz at fast and gives
  64.5 degrees (stab at fast and slow_cold).
- A 1.8 pF Miller capacitor instead of 2.4 pF lowered the input impedance at 20 MHz from
  21.4 to 17.9 ohm at fast and from 32.5 to 26.7 ohm at slow_cold, but left tia_pm at
  56.1 degrees (fast) and shift_pm at 58.7 degrees (slow_cold). It was not kept.
- The stab states hold no time-averaged switch resistance: with the LO idle the switches
  sit at 585 to 636 ohm a side. The input loss is therefore taken in the model's deck of
  the amplifier on the switches' time-averaged IF impedance (135 to 151 ohm differential),
  as the share of a differential current at 20 MHz that enters the amplifier. It was
  -2.52 dB at tt before the rework, where a resistive sum of 70 ohm and |Zin| gives -3.6 dB.
- With the rework the p1db bench finds the gain only 0.84 dB down at its last fine step,
  -6.08 dBm, at tt, so it reports no compression point and the icp1db row has no figure.
  A hand-run copy of the same run's deck with the fine steps from -8 dBm gave -5.69 dBm
  (the model gives -5.98 dBm). The bench's steps must move up to measure it.
- Figures before and after the rework. Before: the CI check of e6e90fa that the README
  records, and scratch `signoff sim` of stab, model and tia_recover on cddbc6c for the
  output share, power at tt, input impedance, recovery and the model's figures at tt.
  After: scratch `signoff sim` on the worktree of this change at tt, slow, fast and
  slow_cold, and at the fast, 85 C, 1.08 V crossing for stab.

| figure | before | after |
|---|---|---|
| output device over its PMOS source (tia_out_share), stab | 0.303 (slow_cold) to 0.642 (crossing) | 0.898 (fast) to 1.13 (slow_cold), 0.989 at the crossing |
| IF amplifier power at tt, stab | 5.283 mW | 4.679 mW |
| chain power at tt | 9.776 mW | 9.189 mW |
| chain gain | 16.60 (slow) to 17.6 dB | 16.90 (slow) to 17.97 dB (slow_cold) |
| model_gain_error | 0.154 dB | 0.072 to 0.160 dB (fast) |
| nf_ssb_estimate, model | 14.2 (fast) to 17.3 dB (slow), 15.89 dB at tt | 12.84 (fast) to 15.78 dB (slow), 14.42 dB at tt |
| iip3_model | 1.76 (slow_cold) to 6.76 dBm, 5.98 dBm at tt | 3.44 (slow_cold) to 7.67 dBm (fast), 6.03 dBm at tt |
| icp1db at tt | -7.82 dBm | above -6.08 dBm (bench), -5.69 dBm (hand-run copy with the steps from -8 dBm) |
| two-tone IIP3 at tt, transistors and model | +2.76 and +2.66 dBm | +2.77 and +2.44 dBm |
| input loss at 20 MHz (tia_in_loss_db), model | -2.52 dB at tt | -1.74 (fast) to -2.89 dB (slow), -2.34 dB at tt |
| input impedance at 20 MHz, stab | 22.6 (fast) to 42.4 ohm (slow) | 21.6 (fast) to 39.7 ohm (slow) |
| tia_pm, cmfb_pm, shift_pm | 60.86, 61.19, 71.72 deg | 62.92 (fast), 68.57 (fast), 64.51 deg (slow_cold); 67.24, 83.86, 67.04 deg at the crossing |
| tail, pair (stab), pair (chain), pair at the crossing | 0.144, 0.132, 0.117, 0.131 V | 0.144, 0.132, 0.117, 0.131 V |
| startup | 257 ns (slow_cold) | 216 ns (slow) |
| tia_recover | 110 to 139 ns | 78 to 171 ns (slow_cold) |
| s11 at fast, 2.40 GHz | -11.85 dB | -11.80 dB |
| lo_isolation, lo_leak_h2, tt, two samples (before the servo's capacitor changed) | 46.8 dB, -40.4 dBm over ten | 52.4 dB, -44.1 dBm |
