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
- The leak bench's window sat 30 ns after the LO start, between the clock edges at 170
  and 180 ns, and its 40 ns of LO running took about three quarters of each run. It now
  opens 0.8 ns after the falling edge at 160 ns, 20.8 ns after the LO starts (the gates
  settle within 17 ns), and the run stops at 169.5 ns. Two tt samples before and after
  (scratch `signoff sim` of `leak --samples 2` on 1ce359b and with this change): isolation
  49.865 and 61.206 dB against 49.857 and 60.902 dB, second harmonic -44.649 and -44.072
  dBm against -44.648 and -44.056 dBm, code error 0 both times. CPU seconds of the two
  runs 339 and 213.
- The two-tone bench read its third-order products near -61 dBV peak at -20 dBm a tone,
  while reltol 1e-3 leaves errors of -70 to -80 dBV on the output lines, so its intercept,
  and the 0.10 dB by which the model agreed with it, were uncertain by about 1 dB. The
  bench was run at three tone powers and at both tolerances (scratch `signoff sim` of
  `two_tone` at tt, 2026-12-24, on the worktree of this change, whose deck differs from
  the committed one only in its comments). Products are in dBV peak of the differential
  output, and each IIP3 in dBm is that of its side.

  | tone power | reltol | product at 20 MHz | product at 50 MHz | IIP3 at 20 MHz | IIP3 at 50 MHz |
  |---|---|---|---|---|---|
  | -23 dBm | 1e-3 | -67.85 | -67.81 | +2.46 | +1.94 |
  | -20 dBm | 1e-3 | -60.90 | -60.55 | +3.47 | +2.78 |
  | -17 dBm | 1e-3 | -51.45 | -51.39 | +3.21 | +2.65 |
  | -23 dBm | 1e-4 | -69.91 | -68.22 | +3.53 | +2.18 |
  | -20 dBm | 1e-4 | -60.78 | -60.39 | +3.45 | +2.75 |
  | -17 dBm | 1e-4 | -50.87 | -51.07 | +2.96 | +2.53 |

  The error is not a fixed floor. With the RF off the two product lines read -86.6 and
  -95.5 dBV, the LO start's own settling (-93.1 and -94.2 dBV with the window 20 ns
  later). The difference between the two tolerances on the product lines, once the 1
  degree turn common to every IF line is taken out, is -81 to -85 dBV at -23 dBm, -81 to
  -82 dBV at -20 dBm and -74 to -77 dBV at -17 dBm, so it grows with the signal. At -20
  dBm the products stand about 20 dB over it, read within 0.16 dB of the run at 1e-4, and
  give the intercept within 0.04 dB. At -23 dBm the 20 MHz product moved by 2.05 dB
  between the two tolerances. At 1e-4 the products grow 3.3 and 3.1 dB a dB from -20 to
  -17 dBm, where the fifth order begins. The bench now runs twice at tt, at -20 dBm (row
  `iip3_two_tone`) and at -17 dBm (row `iip3_two_tone_m17`), and the goal
  `iip3_power_error_db` holds the two intercepts within 0.3 dB, a growth of 3 +- 0.2 dB a
  dB. An error that moved the -20 dBm product by 1.5 dB would part them by about 0.5 dB.
  At 1e-3 they are +2.78 and +2.65 dBm, 0.13 dB apart (+2.75 and +2.53 dBm at 1e-4). A
  pair at -23 and -20 dBm would judge the error rather than the products (0.85 dB apart at
  1e-3). reltol 1e-4 was not taken, because it doubles the run (257 to 285 CPU s against
  139 s for a run at 1e-3 beside them) and the 50 MHz product still grew only 2.6 dB a dB
  from -23 to -20 dBm. The second run costs what the first does, 126 CPU s in the DAC
  entry above and 139 s here on a quiet machine (186 to 197 s each with the machine
  loaded, `signoff sim` of `two_tone` at tt, which now runs both rows), so CI grows by
  about 130 CPU s.

- The LO chain of e6e90fa stopped switching at -6 dBm at slow_cold. In a hand run of the
  `lo_buffer` deck at slow_cold and -6 dBm (extracted core of cddbc6c, 2026-12-24) the
  swings were 0.39 V peak to peak at the stage 1 gate, 0.51 V at p1, 0.40 V at p2, 0.38 V
  at DIP and 0.02 V at DRVP, and p2 sat 62 mV above p1 on average. At slow_cold each
  inverter gives a gain of about one at 2.42 GHz, while at DC it amplifies the idle offset
  and the stages' trip differences, which then swamp the signal. Removing the idle offset
  devices did not help (DRVP 0.08 V), nor did a 200 fF input coupling alone (0.05 V).
- A differential pair ahead of stage 1 (NMOS pair on a mirrored tail, rppd loads, AC
  coupled into stage 1) was tried for the gain. At slow_cold its tail sat at 91 mV, in the
  triode region, and its outputs swung 0.25 V peak to peak, less than the LO gave stage 1
  directly, and at tt the duty fell to 45.1 % (hand runs of the deck). It was not kept.
- Stage 1 at twice the width of stage 2 (fan-out 0.5), a 200 fF input coupling and a fourth
  stage made the chain switch at -6 dBm at slow_cold (52.5 % duty), and the edges got
  faster (31.1 ps at tt, 46.5 ps at slow), but the chains took 4.66 mW. Both were needed:
  with stage 1 at its old size, or with three stages, the chain did not switch cleanly.
- With four stages in the chain each side inverts five times with the final inverter, and
  the rise and fall delays no longer cancel. The duty error common to both sides then moved
  with the corner, and the PMOS width of the DIP driver that balanced tt (40 um, 0.57 ps)
  left 5.3 ps at slow, while 36 um balanced slow and left 5.2 ps at fast (hand runs of the
  deck on the extracted core). A fifth stage makes the count even. In the five-stage chain
  the widths of the DIP driver and of stage 4 moved the common duty error by the same ratio
  at slow and at fast (2.5 to 1), so they could not balance both corners. The P/N ratio of
  stage 1 moves it in a ratio of 1.5 to 1, and stage 1 at 7.5/16.5 um with a 13.5/34 um DIP
  driver balanced them (skew 0.88 ps at tt, 1.64 ps at slow, 1.66 ps at slow_cold and fast).
- With the 6 % idle offset the four-stage chain's N side ran at 47.3 % duty at slow_cold and
  -6 dBm. At 3 % it ran at 48.6 % (hand runs of the deck). The offset is 3 % since, and in
  ten samples at tt the idle ratio stayed at 0.15 to 0.29.
- The LO chains' power, 4.66 to 4.78 mW with four or five stages at the first sizes, was cut
  to 4.497 mW at tt by smaller stages 2 to 4 and a smaller DIP driver. Of it the final
  inverters take 1.67 mW and the DIP driver 1.30 mW, in charging DIP and DRVP, and stage 1
  0.41 mW, nearly all its self-bias current. Each further cut of the DIP driver cost edge at
  slow (49.7 ps for 4.49 mW with a 12.5/30 um driver).
- The `lo_buffer` bench printed a 50 % duty and no skew when the chain did not switch,
  because every `meas` failed and the figures kept their starting values. Each crossing is
  now preset to -1, a period with a missing edge is counted in `missed_edges`, and such a
  run prints a duty of 0 and a skew and edge of 1000 ps.
- The first `lo_pair` deck defined its read window before the transient, and ngspice does
  not carry vectors from the DC plot into the transient plot, so every `meas` failed. The
  window is now defined after the transient.
- Figures before and after the rework (`signoff sim` of `lo_buffer` at every corner and with
  ten samples at tt, on 272754a, against the CI figures of e6e90fa): duty 49.09 to 51.81 %
  and 49.50 to 50.63 %, skew 0.76 to 1.86 ps and 0.88 to 1.66 ps, duty under mismatch 48.49
  to 50.93 % and 49.30 to 50.62 %, skew under mismatch 1.95 to 5.61 ps and 1.28 to 4.16 ps,
  final edge at tt 33.0 and 33.1 ps, at slow 49.5 and 49.6 ps, at slow_cold 45.8 and 45.7
  ps, at fast 22.7 and 22.7 ps, chains' power at tt 4.03 and 4.497 mW, idle ratio at most
  0.60 and 0.34. At -6 dBm the chain did not switch at slow_cold before, and now gives a
  duty of 49.38 to 51.27 % and the full swing at every corner. The I/Q delay of two buffers
  on one LO (`signoff sim` of `lo_pair --samples 10` on 272754a) is 1.25 to 7.89 ps
  against 5 ps, four samples outside.
- With the reworked chain the whole chain at tt took 10.22 mW against the 10 mW row, and
  its gain was 16.77 dB (`signoff sim` of `chain` at tt on 272754a), against 17.19 dB in the
  last `make lo-range` (on 3230774). The LO chains' 0.47 mW more is the chains' share of
  the power row that the IF amplifier's rework is to free. Why the gain at tt fell by
  0.4 dB was not worked out. At slow_cold the gain was 17.42 dB at 0 dBm and 17.25 dB at
  -6 dBm, where the chain of e6e90fa gave -14.83 dB (`signoff sim` of `chain` at
  slow_cold, the second with `--at plo_dbm=-6`, on 272754a).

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

- After the IF amplifier's rework the p1db bench found the gain only 0.84 dB down at its
  last fine step, -6.08 dBm, and failed, because the compression point had moved above its
  steps. The fine steps now start at -7 dBm. `signoff sim` of `p1db` at tt on the merged
  design (IF amplifier and LO chain reworked): icp1db -4.99 dBm, with the steps at -7 to
  -3 dBm 0.40, 0.52, 0.97, 1.61 and 2.35 dB under the -30 dBm reference of 17.04 dB.

- The two-buffer bench's I/Q delay reached 7.89 ps in sample 10 of ten at tt (5 ps row).
  In hand runs on that sample, halving the kit's per-instance length offset took it to
  3.94 ps and removing it to 1.68 ps, and with no mismatch in either buffer it was 0.33
  ps. That offset has a fixed sigma an instance, about 1.5 % of drive at 0.13 um, so wider
  stages did not help, and longer later stages took the chains to 6.8 to 7.0 mW. The
  three attempts are in `doc/attempts/lo_iq_delay_*.md`, and the row stands out of reach.
  For the quadrature pair the plan's I/Q width trim is the remaining step.

- The five-stage LO chain, which switched fully from -6 dBm at every corner, lowered the
  transistors' two-tone IIP3 at tt by about 2 dB, and its third-order products no longer
  grew 3 dB a dB. In the CI check on a clean clone of 3ee2a59 the two-tone run gave +0.82
  dBm at -20 dBm a tone and +1.71 dBm at -17 dBm, so the goals `iip3_power_error_db` (0.90
  dB against 0.3) and `iip3_model_error_db` (2.30 dB against 1, the model at +3.12 dBm)
  failed. Scratch `signoff sim` runs of `two_tone` at tt and -20 dBm on that commit, with
  one cell swapped at a time:

  | LO chain and IF amplifier | IIP3 at -20 dBm | product at 20 and 50 MHz |
  |---|---|---|
  | five stages, reworked amplifier | +0.82 dBm | -55.4 and -57.9 dBV |
  | the same at reltol 3e-4 and 1e-4 | +0.35 and -0.09 dBm | -54.5 and -57.3, -53.6 and -56.7 dBV |
  | the same with the schematic core | -0.18 dBm | -53.4 and -57.4 dBV |
  | five stages, the DIP driver 1.5 times wider | +0.62 dBm | -55.0 and -59.1 dBV |
  | five stages, the amplifier of cddbc6c | +0.62 dBm | |
  | three stages (cddbc6c), reworked amplifier | +2.77 dBm (+2.89 at -17 dBm) | -61.2 and -60.3 dBV |

  The products of the five-stage chain are real, not the tolerance's, and not the drawn
  core's coupling, but their cause was not found. The three-stage chain of cddbc6c is
  back, and the rows it misses (`lo_duty_m6dbm` and `lo_swing_m6dbm` at slow and
  slow_cold, `lo_iq_delay`) are in `signoff/pending`. The same runs priced the chain: an
  s11 run at tt cost 173 CPU s with both blocks of cddbc6c, 186 s with the reworked
  amplifier, and 212 to 215 s with the five-stage chain.

- The conversion gain spread 3.09 dB across every corner against 3 dB, once the locked
  rows added slow_cold at 1.32 V (18.75 dB) and fast at 85 C and 1.08 V (15.65 dB). The
  four named corners spanned only 1.11 dB. Three shifts added at those two crossings: the
  passives 1.4 dB (rppd's Rf against the fixed 50 ohm source), temperature about 1.0 dB
  (the switches' on-resistance and the amplifier's input impedance rise when hot, while
  rppd rises by 1.5 % from -40 to 85 C), and supply about 0.8 dB (the LO swing at the
  gates follows VDD). The Rf unit is now a quarter rsil, whose +3100 ppm/K lifts Rf by
  11 % over the range, and the level-shift replica strings use the same unit. The gain at
  25 C and 1.2 V is unchanged. Chain gains in dB at the twelve crossings, each process
  with its own corner's passives (scratch `signoff sim` of `crossings/gain.toml` on the
  cells of 2ba2ee5 before, `make gain-crossings` on 94cb8e2 after):

  | crossing | before | after |
  |---|---|---|
  | tt, -40 C, 1.08 V | 17.41 | 17.05 |
  | tt, -40 C, 1.32 V | 18.19 | 17.83 |
  | tt, 85 C, 1.08 V | 16.39 | 16.68 |
  | tt, 85 C, 1.32 V | 17.24 | 17.53 |
  | ss, wcs, -40 C, 1.08 V (slow_cold) | 17.97 | 17.67 |
  | ss, wcs, -40 C, 1.32 V | 18.75 | 18.44 |
  | ss, wcs, 85 C, 1.08 V (slow) | 16.90 | 17.24 |
  | ss, wcs, 85 C, 1.32 V | 17.76 | 18.10 |
  | ff, bcs, -40 C, 1.08 V | 16.69 | 16.25 |
  | ff, bcs, -40 C, 1.32 V (fast) | 17.42 | 16.99 |
  | ff, bcs, 85 C, 1.08 V | 15.65 | 15.89 |
  | ff, bcs, 85 C, 1.32 V | 16.44 | 16.67 |
  | spread | 3.09 | 2.56 |

  The extremes stay at the two crossings that the locked rows hold. The same cell in
  scratch `signoff sim` runs at the four corners and the fast, 85 C, 1.08 V crossing gave
  tia_pm 62.37 deg at fast (62.92 before), shift_pm 61.19 deg at slow_cold (64.51),
  tia_out_share 0.870 at fast (0.898) and the headrooms as before. The model gave
  nf_ssb_estimate 12.92 to 15.71 dB (12.84 to 15.78), iip3_model 3.62 to 7.75 dBm (3.44
  to 7.67) and model_gain_error 0.067 to 0.158 dB, and the two-tone IIP3 at tt was +3.03
  and +2.98 dBm (+2.77 and +2.89), so no listed miss grew.

## Run time

The benches were shortened in three rounds, each with its figures before and after.

### First round

Every figure in this section comes from scratch `signoff sim` runs of 2026-12-23 on the
extracted core, one ngspice process a run, timed in CPU seconds (the user time of the
whole `signoff sim`, so a command bench includes its Python). "Before" ran the decks of
commit f06d025 and "after" the decks as committed, unless the row says otherwise. The
machine was shared with other work, so wall times were not used.

| bench | change | corner | before | after | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| s11 | window 20 ns after the LO starts | tt, 2.44 GHz | -21.525 dB | -21.543 dB | 292 | 245 |
| s11 |  | fast, 2.40 GHz | -12.358 dB | -12.371 dB | 373 | 290 |
| leak | window from 170.8 ns, run to 180 ns | tt, samples 1 and 2 | 55.056, 40.407 dB | 55.090, 40.415 dB | 287 a sample | 221 a sample |
| model | transistor run of 70 ns, window from 20 ns | tt | 16.992 dB, error 0.078 dB | 16.992 dB, error 0.078 dB | 405 | 395 |
| model |  | fast | 17.151 dB, error 0.105 dB | 17.147 dB, error 0.110 dB | 500 | 457 |
| startup | trtol 7, 500 ns | tt | 125.4 ns | 125.4 ns | 367 | 98 |
| startup |  | slow | 184.2 ns | 184.2 ns | 351 | 88 |
| p1db | reference and seven 1 dB steps, reltol 3e-3 | tt | -8.8 dBm (CI run of 8e2da64) | -7.73 dBm | 1129 (CI run) | 432 |
| two_tone | new bench, two powers at reltol 1e-3 | tt |  | IIP3 +2.6 dBm |  | 444 |

The s11, leak and model figures moved by at most 0.034 dB, and startup's not at all. The
chain as committed (the window moved, reltol 1e-4) was not run. Its window change is the
one that s11 and the model carry, which moved no figure beyond 0.02 dB, and its CPU time
is taken from s11's ratio. With the planted fault `lo_inputs_tied` the model bench at tt
gave a transistor gain of -23.5 dB and a gain error of 40.6 dB (388 CPU s), so the fault
still fails `model_gain_error`.

Three attempts at reltol 1e-3 were dropped, because they moved figures beyond the
tolerance:

| bench | corner | reltol 1e-4 | reltol 1e-3 | CPU s |
|---|---|---|---|---|
| chain gain, power | tt | 16.993 dB, 9.471 mW | 16.976 dB, 9.501 mW | 290 to 124 |
| chain gain, power | slow | 16.508 dB, 7.684 mW | 16.482 dB, 7.693 mW | 211 to 87 |
| chain gain, power | fast | 17.151 dB, 11.51 mW | 17.064 dB, 11.53 mW | 386 to 167 |
| model, transistor gain | tt | 16.992 dB | 16.974 dB | 405 to 227 |
| model, transistor gain | fast | 17.151 dB | 17.074 dB | 500 to 315 |
| s11 | tt, 2.44 GHz | -21.543 dB | -20.986 dB | 245 to 129 |
| leak isolation, samples 1 and 2 | tt | 55.090, 40.415 dB | 55.367, 40.358 dB | 221 to 130 a sample |

`p1db` and `two_tone` run at tt alone and keep their looser tolerances. `p1db` has no
"before" in 1 dB steps at reltol 1e-4, which would take about 25 minutes. Against ten 1 dB
steps at reltol 1e-3 (830 CPU s) the compression point moved from -7.77 to -7.73 dBm. Its
reference step read 16.93 dB against the chain's 16.99 dB at reltol 1e-4, so the steps sit
0.05 to 0.07 dB low together, and only their differences are used. The point is 1 dB above
the CI run's -8.8 dBm because the old steps interpolated over 5 dB.

Budget of the specification check in CPU seconds. The other corners are scaled by the
ratio measured at tt and at the worst corner.

| bench | runs | CPU s before (CI run) | CPU s after |
|---|---|---|---|
| s11 | 12 | 3252 | 2620 |
| leak | 10 | 2633 | 2030 |
| model | 4 | 1480 | 1390 |
| chain | 4 | 1057 | 890 |
| two_tone | 1 |  | 444 |
| p1db | 1 | 1129 | 432 |
| startup | 4 | 1309 | 340 |
| the other benches (stab, comparator, dac_step, tia_recover, lo_buffer, calibration, mismatch_reach, sar, flow) |  | at most 1800 | at most 1800 |
| total |  | at most 12,660 | at most 9,950 |

The other benches were not timed here. Their bound is what the CI run's specification
check (1583 s on 8 cores) leaves after the six benches it named. Over 8 cores the total
gives about 21 minutes for the specification check, with no run over 8 minutes (`p1db`
7.2, `s11` at fast 4.8). A chain-length run takes about 4 minutes at tt against the aim
of 3. The faults check reruns the model at four corners for `lo_inputs_tied` and takes
about the longest model run, 8 to 11 minutes, so `.ci/run` comes to about 32 minutes
against the aim of 18. `s11` and `leak` hold 47 % of the budget.

### Second round

The figures in this section come from scratch `signoff sim` runs and direct ngspice runs
of the same decks on 2026-12-23, on the extracted core, one ngspice process a run. CPU
seconds are user time on a shared machine (four to eleven processes on eight cores), so
they compare a change only with the run beside it. The time of a whole transient with the
LO running went 85 % to device evaluation (`rusage` of the s11 deck at tt: 279 of 329 s,
91,225 iterations over 20,479 accepted points). A PSP transistor took 4.1 us an
evaluation against 0.65 us for an rppd resistor (200 of each in a scratch deck), and the
bias DAC, which stands still while the LO runs, holds 308 of the circuit's 547 PSP
transistors, so it takes about half of every LO-running step.

| bench | change | corner | before | after | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| calibration, leak | DC search of the crossing by halving from the top bit, then the code and the next one confirmed (7 operating points, not 32) | tt | crossing 13, error 0 | crossing 13, error 0 | 149 | 93 |
| s11 | KLU solver | tt, 2.44 GHz | -19.629 dB | -19.628 dB | 343 | 312 |
| chain | reltol 3e-4 | fast | 17.286 dB, 11.852 mW, 0.2287 V | 17.267 dB, 11.852 mW, 0.2288 V | 323 | 230 |
| model | gate waveforms at reltol 1e-3 | fast | 17.423 dB, error 0.156 dB, NF 14.25 dB | 17.423 dB, error 0.156 dB, NF 14.24 dB | 72 (gate deck) | 50 (gate deck) |
| lo_buffer | steps of at most 2 ps, power over 20 periods | tt | 32.89 ps, 0.76 ps, 49.112 %, 4.0323 mW | 33.04 ps, 0.76 ps, 49.109 %, 4.0322 mW | 89 | 38 |
| lo_buffer |  | tt, ten samples | skew 1.96 to 5.61 ps (CI check of 92c78de) | skew 1.95 to 5.61 ps |  | 380 (ten runs) |
| tia_recover | largest step 1 ns | tt | 121.23 ns | 121.27 ns | 134 | 8 |
| startup | largest step 1 ns | tt | 159.2 ns | 159.2 ns | 131 | 101 |
| p1db | reference and five 1 dB steps from -10 dBm | tt | -7.80 dBm (CI check of 92c78de) | -7.807 dBm | about 700 (CI check) | 358 |
| two_tone | tones at 2.45 and 2.46 GHz, one power, one window | tt | -2.09 dBm (CI check of 92c78de) | +2.95 dBm | about 540 | 273 |

Before these, ngspice took its largest step from the print step in `tia_recover` (20 ps
over 400 ns), `startup` (100 ps) and `lo_buffer` (1 ps). The two-tone bench's change is
a new measurement, not a faster one: its old products at 10 and 40 MHz shared their lines
with second-order products, which is why they grew 1.9 and 1.4 dB a dB.

Tried and dropped, because a figure moved by more than the tolerance:

| bench | change | corner | before | after |
|---|---|---|---|---|
| chain | reltol 1e-3 | fast | 17.286 dB | 17.206 dB |
| s11 | reltol 1e-3, and 2e-4, with -20 dBm of RF | tt, 2.44 GHz | -19.712 dB | -19.144 dB, -19.610 dB |
| leak | reltol 3e-4 | tt, sample 1 | 61.29 dB, -44.07 dBm second harmonic | 61.11 dB, -43.74 dBm |
| leak | window from 160.8 ns, run to 170 ns | tt, sample 1 | 61.29 dB | 60.97 dB |
| s11 | code from a DC search, logic held in reset, LO and RF from 0 s | tt, 2.44 GHz; fast, 2.40 GHz | -19.628 dB; -11.787 dB | -19.651 dB; -11.791 dB |

The s11 run at -20 dBm and reltol 1e-4 read -19.712 dB against -19.629 dB at -30 dBm, so
raising the RF does not make the reflection less sensitive to the tolerance. The s11 deck
with its code from a DC search (16 % less CPU time at tt) held its figures at tt and fast,
but at slow_cold its operating points before any transient failed in the CI check on a
clean clone of bc4ffa0 (gmin stepping and ngspice's transient fallback), which left the
search on code 15 against the crossing's 23 and voided the three runs. The deck went
back to the search in the transient.

### Third round

`rusage` of the s11 deck at tt (code from a DC search, 70 ns with the LO running, direct
ngspice run of 2026-12-24) counted 75,442 Newton iterations over 16,105 accepted and 6,820
rejected time points in 235 CPU seconds, 88 % of them in device evaluation. No Newton
solve reached ngspice's iteration limit (`itl4=30` changed nothing), so the rejected
points are truncation-error rejections, and the cost of a step is set by the number of
transistors. Three changes were kept:

- The bias DAC's trees switch with PMOS alone. Each PMOS has its bulk on its upper node
  and at least 0.4 VDD of gate drive, and the 1 um and 2 um NMOS beside them carried
  almost nothing near mid-supply at slow_cold. The circuit has 124 PSP transistors fewer
  (423 against 547), and the same s11 deck took 196 CPU s against 246 s beside it
  (seven runs at once), reading -19.6535 against -19.6509 dB.
- s11 takes its code from the DC search of the crossing, with the logic held in reset,
  and runs the LO and RF from 0 s, so 140 ns of search with the LO idle is no longer
  simulated. The search is one include (`code_search.ctl`) that the calibration check
  uses too, and it leaves the code bridges on the code it found. Its operating points now
  start from the comparator's reset levels, which is what failed at slow_cold in the
  earlier attempt. s11 takes the top, its supply, LO port and IF load from the include
  that the calibrating decks use too (`top.inc`).
- The model's switch, capacitance and match decks leave out the bias DAC, whose outputs
  they do not use. At tt they went from 17, 13, 56 and 10 s to 4, 2, 3 and under 1 s
  (`signoff sim` of `model` at tt, 2026-12-24, against the CI check of 6e8b0ac).

The drawn core's configuration now runs beside odimix's in `make signoff`, because
odimix's faults check leaves most cores idle.

The faults check reran the whole model bench at tt for `lo_inputs_tied` (264 s in the CI
check of d32bd59). The model now takes the switch gates' waveforms from a run of the whole
top at the code (24 ns, reltol 1e-3) instead of the LO chain, core and match on their own,
and a bench `model_gain` runs only the blocks of the small-signal conversion gain. Its
row `model_gain_tt` (at least 10 dB at tt) replaces `model_gain_error_tt`, which only
repeated the specification's `model_gain_error` at tt. At tt the model read 17.271 dB
of gain, +2.66 dBm of IIP3 at the two-tone tones, -7.60 dBm of compression and 15.89 dB
of noise figure against 17.269 dB, +2.66 dBm, -7.60 dBm and 15.89 dB with the old gate
deck (scratch `signoff sim` of `model` at tt on 96c68e1 against the CI check of
d32bd59). `model_gain` took 123 CPU s at tt, and 104 s with the fault planted, against
279 s for the whole model bench.

Figures before (CI check on a clean clone of 6e8b0ac) and after (CI check on a clean clone
of b05e0d2, which holds the DAC and s11 changes):

| bench | corner | before | after |
|---|---|---|---|
| s11 | tt, 2.40, 2.44 and 2.48 GHz | -16.018, -19.635, -20.681 dB | -16.026, -19.651, -20.667 dB |
| s11 | fast | -11.782, -14.781, -22.799 dB | -11.793, -14.794, -22.827 dB |
| s11 | slow_cold | -19.623, -16.755, -17.281 dB | -19.586, -16.732, -17.314 dB |
| s11 | slow | -18.431, -16.196, -13.927 dB | -18.316, -16.116, -13.814 dB |
| chain | tt, fast, slow, slow_cold | 17.186, 17.270, 16.606, 17.603 dB | 17.187, 17.269, 16.605, 17.603 dB |
| p1db | tt | -7.830 dBm | -7.833 dBm |
| two_tone | tt | +2.875 dBm | +2.756 dBm |
| dac_step, 16 LSB step | tt, fast, slow, slow_cold | 1.18, 0.90, 2.03, 5.59 ns | 1.15, 0.88, 1.82, 5.02 ns |
| calibration | every corner | error 0 LSB, six cycles | error 0 LSB, six cycles |

At slow the reflection moved by 0.08 to 0.11 dB, more than the 0.05 dB that a change of
step or option may move a figure. The cause is the old deck, whose window opened 30 ns
after DONE while the circuit still settled from the search. With its window opened 40 ns
after the LO start instead of 20 ns, the old deck read -18.380 dB at slow and 2.40 GHz,
half-way to the new deck's figure, while the new deck read -18.316 dB with either window
(scratch `signoff sim` runs of both decks at slow, 2026-12-24). The new deck's figure is
the settled one, and it was kept. A running comparator clock instead of a held one moved
the new deck by 0.001 dB at the same point. The mismatch samples are new draws, because
the kit draws each instance in turn and the circuit has fewer instances, so the leak
bench's samples are not compared one by one. The two-tone figure moved by 0.12 dB with
the DAC change alone (its deck did not change, and it runs at reltol 1e-3).

Tried and dropped, on the s11 deck at tt and 2.44 GHz (direct ngspice runs of
2026-12-24, seven at once, CPU seconds beside a 246 s reference run; before -19.6509 dB):

| change | s11 | iterations | rejected points | CPU s |
|---|---|---|---|---|
| trapezoidal integration | -19.716 dB | 58,783 | 5,427 | 202 |
| trapezoidal, xmu 0.4 | -19.659 dB | 59,459 | 5,501 | 203 |
| trapezoidal, xmu 0.3 | -19.531 dB | 61,853 | 5,933 | 220 |
| trapezoidal, xmu 0.4, reltol 2e-4 | -19.578 dB | 48,759 | 4,569 | 179 |
| trapezoidal, xmu 0.4, steps of at most 5 ps | -19.790 dB | 53,368 | 1,598 | 194 |
| steps of at most 5 ps | -19.721 dB | 67,705 | 3,917 | 233 |
| chgtol 1e-13 | -19.306 dB | 55,626 | 5,027 | 191 |
| abstol 1e-10, vntol 1e-5, itl4 30 or maxord 3 | -19.654 to -19.651 dB | 73,595 to 75,442 | 6,787 to 6,835 | 246 to 249 |

Trapezoidal integration with xmu 0.4 came within 0.008 dB, but 0.3 and 0.5 moved the
figure by 0.12 and 0.07 dB either way, so its agreement at one point was not taken as a
property of the method. The CI time that these changes left is under CI time below.

## CI time

CI first aimed at 30 minutes and then at 18 on 8 cores, and its budget is now about
6,500 CPU seconds for the two configurations of the single mixer, which `.ci/run` prints.
The checks on the way, each on a clean clone:

- 8e2da64: 2385 s (specification check 1583 s, faults check 768 s). A budget from
  scratch runs then gave about 21 minutes for the specification check and 32 for
  `.ci/run`, and a chain-length run about 4 minutes against the aim of 3.
- 92c78de, sharing the machine with `make lo-range` and `make model-samples`: 3893 s
  (specification check 2821 s, faults check 903 s). The ten mismatch samples of
  `lo_buffer` and the two-tone run were new, and `calibration` (4 runs, 903 s) and
  `tia_recover` (645 s) had not been in the budget.
- 6e8b0ac, after the second round below (a halved DC search, bounded largest steps, the
  chain at reltol 3e-4, five steps in `p1db`, one window in `two_tone`, and the planted LO
  fault at tt alone): 1735 s (specification check 1207 s, faults check 379 s), with
  chain-length runs of 159 to 251 s.
- e6f260c, the design of the README's results: 1531 s (specification check 1340 s,
  faults check 166 s, the drawn core's configuration beside them). Checks of the same
  design with the same figures took 1378 s (96c68e1) and 1542 s (8ee5d90), because this
  machine's speed drifts by more than 10 % from hour to hour. The longest run was `p1db`
  (443 s), and the chain-length runs took 242 to 332 s with eight runs sharing the
  machine (179 CPU s for one chain run at tt in a scratch `signoff sim` with three other
  runs). `s11` (12 runs) and `leak` (10) keep reltol 1e-4, which small reflections and
  leakage need, and held 47 % of the summed run time.
- e6e90fa, after the one-hot select lines (325 PSP transistors against 423): 869 s and
  6427 CPU s, the core SIGNOFF PASS, and odimix SIGNOFF OPEN with only its two
  out-of-reach LO rows failing.
- CI check on a clean clone of 4025fde (three-stage LO chain, reworked IF amplifier,
  shorter leak window, lo_pair and the -6 dBm runs): 1043 s and 7575 CPU s (947 s over 8
  cores, 3787 s over 2). The check on a clean clone of 3ee2a59, with the five-stage chain,
  took 1326 s and 9721 CPU s. The check of d25b1f5, which adds the output share to the
  chain, took 1004 s and 7254 CPU s with every figure as before.
- CI check on a clean clone of dc7f675 (Rf units a quarter rsil, and two more chain runs
  for the locked gain rows at the crossings): 2047 s and 15226 CPU s (1903 s over 8
  cores, 7613 s over 2). The machine was slower than at the checks above: the comparator
  bench at tt, which nothing changed, took 48.9 CPU s alone (`signoff sim` on dc7f675)
  against 28 to 35 s before, and 57 to 74 s of wall time a run inside the check. The two
  new chain runs took 450 and 456 s of wall time.
- CI check on a clean clone of 4512ed7, whose circuits differ from dc7f675 in one comment:
  1838 s and 13621 CPU s (1703 s over 8 cores, 6811 s over 2), every figure as on dc7f675.

## Figures of the design review findings

The design review's table names, for each finding, the row or run that covers it. The
figures that those runs gave when each finding was closed are kept here, with their runs.

- R7: the model put the level-shift sinks at 1.1 to 1.5 % of the output noise at 20 MHz
  over the four corners, against 92 to 95 % for the rest of the IF amplifier (CI run of
  2026-12-23 on 8e2da64). By device group at 20 MHz the input pair gave 57.9 % at tt
  (57.3 % at fast), the first-stage loads 32.6 % (31.4 %), Rf 1.4 % (1.6 %), the sinks
  1.2 % (1.5 %) and the common-mode parts under 0.1 % (scratch `signoff sim` of `model`,
  2026-12-23).
- C3: a wider input pair and output stage took the input impedance at 20 MHz from 30 to
  55 ohm to 20 to 38 ohm, and `chain` gave 15 to 17 dB of gain at the four corners.
  Going further cost phase margin at fast.
- D1: in the signoff run of 2026-12-23, 03:10 UTC, on the extracted core, the chain
  window's least pair margin was 0.088 V at slow and 0.11 to 0.14 V elsewhere, below the
  operating point's (`stab`), because the inputs swing with the LO. The tail kept 0.11 V
  at slow_cold. The gate peaks reached 1.17 to 1.28 V, over the supply at tt, slow and
  slow_cold, while VGS stays near 1 V because the sources sit at VICM. The replica's VDS
  at the last decision was 20 mV at fast and 52 to 64 mV elsewhere.
- D2: `mismatch_reach` found 663 devices and none unreached (the same signoff run).
- D4: each finger's drain faces the other switch's drain, which made the MDP and MDN
  couplings to RF equal. The on-resistance was 6.8 to 10.9 ohm against 20 ohm with the
  gate peaks of the CI run of 5aeef9b (`signoff sim` of `core_ron`, 2026-12-23, 04:40
  UTC).
- D7: `model_gain_error` was 0.057 to 0.105 dB over the four corners (CI run of
  2026-12-23 on 8e2da64). The planted fault `lo_inputs_tied` took `model_gain_tt` from
  17.27 to -25.8 dB (scratch `signoff sim` of 2026-12-24 on a patched copy of 96c68e1).
- D8: `sar_bench` 0 failures, `sar_cycles` 6, `sar_reset` 0 unknown bits,
  `flow_violations` 0, `flow_setup_slack` 1.32 ns and `flow_hold_slack` 0.116 ns (CI run
  of 2026-12-23 on 8e2da64).
- X1, fast transistors at 85 C and 1.08 V (`make crossings` of 2026-12-23, 03:25 UTC, on
  the extracted core): gain 15.8 dB, calibration in 6 cycles on the crossing, tia_pm
  65.7 degrees, duty 50.9 %, skew 0.87 ps, lo_edge 34.5 ps, and the input pair's margin
  0.057 V. The rework for E1 gave 0.131 V there.
- X2, slow transistors with the fast (bcs) poly resistors and MIM capacitors at 1.2 V and
  25 C (the same `make crossings`): gain 16.2 dB, S11 -22.4 dB at 2.44 GHz, comparator
  1.11 ns, DAC steps within 3.4 ns, duty 51.2 %, skew 1.05 ps and lo_edge 38.2 ps. Its
  stab run first ended on a log line that an ngspice note had split. `stab.py` now keeps
  ngspice's notes in a file of their own, and the rerun (`signoff sim` of
  `crossings/crossings.toml` at that crossing) gave 59.8 degrees (tia), 0.21 V of tail
  and 0.15 V of pair margin.
- X3, fast transistors with the slow (wcs) passives at 1.2 V and 25 C (the same `make
  crossings`): gain 17.7 dB, S11 -17.2 dB, tia_pm 68.6 degrees, pair margin 0.109 V, duty
  49.3 %, skew 0.65 ps and lo_edge 27.7 ps.
- E3: the second LO harmonic at RFIN was -40.1 to -44.3 dBm over the CI run's samples,
  5 dB inside the -35 dBm of the row that followed.
- E5: with the model's amplifier as two paths it gave +2.66 dBm of IIP3 at the two-tone
  tones against the transistors' +2.76 dBm, and an input compression of -7.60 dBm
  against -7.83 dBm (CI check on a clean clone of 96c68e1).
- L1: the gate peak typed into the drawn core's configuration was 1.211 V at tt, from an
  earlier chain run, while the peak under mismatch is 1.192 V at tt.
