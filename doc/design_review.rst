Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand. A second reading of the plan and the
specification added case S1. The first cut was then read and its block benches run,
which gave findings C1 to C8. Closing the corners and drawing the core added D1 to D6,
and the crossings outside the four corners X1 to X3. A review of the drawn and modelled
mixer gave E1 to E5 and four lesser points, L1 to L4. Each finding below names the failing case, its
severity, what we did about it, and the test or run that covers it. Where a run's
result is given, it names that run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - 10 uA of replica current into a 5 kohm VICM tap lifts VICM by 50 mV, so the
       replica's VDS at the decision is zero and the code pins at 31.
     - high
     - The target current is 2 uA, the VICM tap's source resistance is about 2 kohm, and VRD
       is the tap above VICM on the same string, so both comparator inputs move together.
     - ``chain`` prints ``cal_code``, ``replica_vds_mv`` and ``vrd_over_vicm_mv`` at every
       corner; row ``cal_code_error``.
   * - R2
     - An NMOS StrongARM can't decide at 0.27 to 0.33 V common mode at slow_cold, and a
       CLK-high evaluation reads the code at the edge that changes it.
     - high
     - PMOS-input StrongARM that evaluates while CLK is low, half a cycle after the code
       changes.
     - ``comparator`` bench at every corner (rows ``comparator_delay``,
       ``comparator_errors``); row ``calibration``.
   * - R3
     - Nodes with no DC path give a singular matrix, and the RF node floats until the
       switches conduct.
     - high
     - Cd goes from each drain to VSS. The startup bench judges the RF node against VICM
       after DONE.
     - signoff voids a run whose log has an ngspice error and notes a transient operating
       point; ``startup`` judges the RF node (row ``startup``). Still open: every
       operating point that holds the bias DAC's mirror needs dynamic gmin stepping in
       ngspice 45 (``stab`` prints the count as ``op_stepped``). The stepped solution is
       the physical one and no run fell back to a transient operating point. Listed as
       ``operating-point-stepping`` in ``signoff/pending``.
   * - R4
     - The TIA can rest with its outputs high, where the input pair is cut off and a
       first-stage CMFB can't recover.
     - high
     - The CMFB acts on the output stage.
     - ``tia_recover`` bench from outputs forced to VDD (row ``tia_recover``).
   * - R5
     - With the switches off each TIA input sees only Cd, the feedback factor rises to one
       below 1/(2 pi Rf (Cd + Cf)), and the loop rings through calibration.
     - high
     - The ``stab`` bench covers three mixer states and prints the worst margin.
     - rows ``tia_pm`` and ``cmfb_pm``.
   * - R6
     - A string driving the switch-gate network can't settle in a clock cycle, so the
       search ends 1 to 4 LSB high.
     - medium
     - A second string on the same code feeds the gate network. The replica gate is the
       only load on the judged node.
     - ``dac_step`` bench on the real ``core``, ``core_caps`` and ``vref``: 16 LSB steps
       both ways (row ``dac_settle``) and the 15 to 16 step both ways (rows
       ``dac_settle_1lsb_up`` and ``dac_settle_1lsb_down``).
   * - R7
     - The level-shift current was missing from the power and noise budgets.
     - medium
     - VOCM is 0.375 VDD, the sinks are degenerated, and the TIA budget of 6 mW holds the shift.
     - row ``power``; the model prints the sinks' share of the output noise at 20 MHz:
       1.1 to 1.5 % over the four corners, against 92 to 95 % for the rest of the TIA
       (CI run of 2026-12-23 on 8e2da64). The sinks are not the largest source; the input
       pair is, and the noise figure estimate misses its stretch row (``doc/failures.md``).
       The model now prints the TIA's share by device group. At 20 MHz the input pair
       gives 57.9 % of the output noise at tt (57.3 % at fast), the first-stage loads
       32.6 % (31.4 %), Rf 1.4 % (1.6 %), the sinks 1.2 % (1.5 %) and the common-mode
       parts under 0.1 % (scratch ``signoff sim`` of ``model``, 2026-12-23).
   * - R8
     - The whole sign-off run overran its 30-minute aim, and then the 18-minute one.
     - medium
     - Windows open 20 ns after the LO starts (the gates settle within 17 ns), ``leak``
       ends at 180 ns, ``p1db`` has seven 1 dB steps at reltol 3e-3, ``startup`` runs at
       trtol 7 over 500 ns. Every other bench keeps reltol 1e-4.
     - CI prints the wall time of each bench run and of the whole run. A clean-clone CI
       run on 8e2da64 took 2385 s (specification 1583 s, faults 768 s). The budget below,
       from scratch runs, gives about 21 minutes for the specification check and 32 for
       ``.ci/run``, so the 18-minute aim and the 3-minute chain-length run are still
       missed. The CI check on a clean clone of 92c78de, which shared the machine with
       ``make lo-range`` and ``make model-samples``, took 3893 s (specification 2821 s,
       faults 903 s). The ten mismatch samples of ``lo_buffer`` and the two-tone run are
       new, and ``calibration`` (4 runs, 903 s) and ``tia_recover`` (645 s) had not been
       in the budget. A second round (below) halved the DC search, bounded the largest
       steps, ran the chain at reltol 3e-4, cut ``p1db`` to five steps and the two-tone run
       to one window, and judged the planted LO fault at tt alone: the CI check on a clean
       clone of 6e8b0ac took 1735 s (specification 1207 s, faults 379 s), still over
       the aim; a chain-length run takes 159 to 251 s.
   * - S1
     - An inverted comparator ends the search at code 31 with DONE on time, and the LO
       still pumps the switches, so every locked row passes with the technique broken.
     - high
     - ``calibration`` (the whole circuit with the LO idle) and ``leak`` sweep the code in
       DC after the transient, in the same circuit and mismatch sample, by forcing the code
       bridges' levels. The final code must lie within one LSB of the highest code at which
       the replica sinks less than its target.
     - rows ``cal_code_error`` (every corner) and ``cal_code_error_mismatch`` (ten samples).
   * - C1
     - With the switches off, the TIA's differential loop had 41 to 45 degrees, because
       its crossover sat in the lag of the feedback factor between 66 and 420 MHz.
     - high
     - A 1.56 kohm nulling resistor with a 0.8 pF Miller capacitor puts a left-half-plane
       zero near 130 MHz. ``signoff sim`` of ``stab`` at the four corners gave 59 to 68
       degrees, worst at fast.
     - ``stab`` prints ``tia_pm_deg``, the worst of the three mixer states, with loops
       broken by voltage and current injection (row ``tia_pm``).
   * - C2
     - The common-mode loop had 46 to 47 degrees at every corner (32 to 37 degrees when
       broken at the gates that CMO drives).
     - high
     - 1.9 pF from CMO to VSS and 0.1 pF across each sense resistor. The same runs gave 71
       to 95 degrees.
     - ``stab`` prints ``cmfb_pm_deg`` (row ``cmfb_pm``), and ``shift_pm_deg`` for the
       level-shift servo (row ``shift_pm``).
   * - C3
     - The TIA's input impedance at 20 MHz was 30 to 55 ohm, about ten times a fifth of
       the IF-side source, which the plan took to cost up to 8.7 dB of gain.
     - medium
     - Partly fixed. A wider input pair and output stage took it to 20 to 38 ohm. The
       gain was measured instead of budgeted: ``chain`` gave 15 to 17 dB at the four
       corners, so the gain rows hold. Going further cost phase margin at fast.
     - ``stab`` prints ``tia_zin_ohm`` (stretch row ``tia_zin``, 4.8 ohm); gain rows.
   * - C4
     - Calibration ended one to three LSB high, because RD, left near VDD by a weak trial
       or by reset, could not fall below VRD within half a cycle. At tt the first
       whole-chain run ended at 16 against a crossing at 13.
     - high
     - A 1 um NMOS in the comparator equalises RD to VRD from 3.5 ns after CLK falls
       (samplers open, decision made) to about 3 ns after CLK rises (code settled), so RD
       then integrates the replica's settled current error. ``calibration`` ended on the
       crossing at the four corners (13, 17, 10 and 23).
     - rows ``cal_code_error`` and ``cal_code_error_mismatch``; ``dac_step`` now steps
       15 to 16 and back (rows ``dac_settle_1lsb_up`` and ``dac_settle_1lsb_down``).
   * - C5
     - The pending list covered met rows with wildcards.
     - medium
     - One pending row per unmet row, with its figure and corner.
     - ``signoff/pending`` itself; signoff fails a pending row under which nothing fails.
   * - C6
     - ``p1db`` stopped at -4 dBm and printed only a bound when the gain had not dropped.
     - medium
     - The RF now steps to +6 dBm in six windows. Where the gain has still not dropped
       1 dB the bench prints no ``icp1db_dbm``, so the row fails rather than passes.
     - row ``icp1db``.
   * - C7
     - ``stab`` fed IBT from an ideal source with a 1 Mohm shunt, and ``dac_step`` loaded
       the gate tree with a stale network.
     - medium
     - ``stab`` and ``tia_recover`` take IBT from the ``bias_dac`` mirror, and ``dac_step``
       includes ``core``, ``core_caps`` and ``vref``. The shunt had only helped ngspice's
       Newton iteration (see R3).
     - ``stab``, ``tia_recover`` and ``dac_step`` at every corner.
   * - C8
     - The leak window opened on a clock edge with the calibration clock running.
     - low
     - The clock keeps running, as it may in use, and the window of 20 LO periods lies
       between a rising edge at 190 ns and the falling edge at 200 ns.
     - row ``lo_isolation``.
   * - D1
     - The corners were judged without the margins that decide them, so a corner could
       pass with a device at the edge of saturation.
     - medium
     - ``chain`` prints, at every corner with the LO running, the TIA tail's and input
       pair's VSD less VDSsat (least over the window), the final code and the replica's
       VDS at the last decision, and the switch gates' lowest and highest voltage.
     - ``chain`` at every corner. In the signoff run of 2026-12-23, 03:10 UTC, on the
       extracted core, the window's least pair margin was 0.088 V at slow and 0.11 to 0.14
       V elsewhere, below the operating point's (``stab``), because the inputs swing with
       the LO. The tail kept 0.11 V at slow_cold. The gate peaks reach 1.17 to 1.28 V, over
       the supply at tt, slow and slow_cold, while VGS stays near 1 V because the sources
       sit at VICM. The replica's VDS at the last decision was 20 mV at fast and 52 to 64 mV
       elsewhere.
   * - D2
     - Copies made with m= share one mismatch draw, so a mismatch row can pass with the
       pair it should judge drawn as one device.
     - medium
     - ``mismatch_reach`` reads each MOS's and poly resistor's own sample from the run's
       netlist (no analysis) and counts devices with no draw of their own, an m= above
       them, or a draw equal to another's, and checks that the switches, replica, final
       inverters, comparator pair, TIA pair and both strings are there.
     - row ``mismatch_reach`` (two samples): 663 devices, none unreached (signoff run of
       2026-12-23, 03:10 UTC); pytest tests of its netlist walk.
   * - D3
     - The input pair's margin had been judged at slow_cold only, taken as the headroom
       corner, but it is least where the thresholds are low and the loads hot: 0.092 V at
       tt and 0.064 V at slow in the CI run of eb386c8.
     - high
     - The TIA's first-stage loads and output devices were doubled, and the Miller
       capacitor raised to 1.0 pF with a 1.35 kohm nulling resistor (``doc/failures.md``).
     - row ``tia_pair_headroom`` at every corner (least 0.102 V at slow) and row
       ``tia_pair_headroom_hot_low`` at fast, 85 C and 1.08 V (0.058 V, pending).
   * - D4
     - The drawn core: the switch pair, the replica and the final LO inverters.
     - high
     - ``layout/core.py`` places the kit's PCells in one row of 51 single 5 um fingers
       (dummy, M1 and M2 interleaved finger by finger, the replica in the middle, the row
       mirrored about it, dummy), with the RF trunk in the middle, the drain bands either
       side, the gate buses above and below, and the two final inverters mirrored above
       and below the row. Each finger's drain faces the other switch's drain, which made
       the MDP and MDN couplings to RF equal.
     - ``signoff/core.toml``: DRC, LVS and extraction, and row ``switch_ron`` on the
       extracted core (6.8 to 10.9 ohm against 20 ohm, with the gate peaks of the CI run
       of 5aeef9b; ``signoff sim`` of ``core_ron``, 2026-12-23, 04:40 UTC). ``odimix.toml`` runs every bench
       on the extracted core. Planted fault ``replica_gate_on_gp`` (the replica's gate
       strapped to GP) fails LVS.
   * - D5
     - A slip in a block that no row would notice.
     - medium
     - Planted fault ``comparator_inputs_swapped``: the StrongARM pair's gates on the
       opposite sample capacitors.
     - caught by row ``comparator_errors`` in the faults check of ``signoff run``.

   * - D6
     - On the extracted core the LO skew was 3.26 ps at fast against 2 ps, because the
       duty error common to both sides moved with the corner more than trims could share.
     - high
     - Stage 3 and the final inverters scaled by 1.5, the idle offset device from 8 % to
       6 % (``doc/failures.md``). The final edges improved to 33 ps at tt.
     - rows ``lo_skew``, ``lo_duty``, ``lo_idle`` and ``power`` at every corner.
   * - D7
     - The model must agree with the transistors, and a slip that block simulations can't
       see must still show.
     - high
     - The command bench ``model`` simulates each block at the corner, feeds
       ``model/odimix.py``, and measures the transistor gain in the same command from a
       90 ns run of the whole odimix at the code found by the DC sweep. The switch gates'
       waveforms come from a run of the whole top, so a slip in the top's LO wiring moves
       the model too. Planted fault ``lo_inputs_tied``: both LO inputs of the buffer on
       LOP in the top.
     - row ``model_gain_error``: 0.057 to 0.105 dB over the four corners (CI run of
       2026-12-23 on 8e2da64). The fault is judged on ``model_gain_tt``, the model's gain
       at tt from its small-signal blocks alone (bench ``model_gain``), which it took from
       17.27 to -25.8 dB (scratch ``signoff sim`` of 2026-12-24 on a patched copy of
       96c68e1). pytest of the equations on an ideal switch, a lossless match and a linear
       or cubic TIA.
   * - D8
     - The calibration logic must be checked on its own, from reset, and hardened.
     - medium
     - Verilator testbench over every threshold code and both out-of-range cases (DONE
       within 8 cycles, code held, restart, reset in mid-search), Icarus reset test,
       the stock OpenROAD flow with CORNERS = slow fast and a 5 % derate. Planted fault
       ``sar_start_keeps_done``.
     - rows ``sar_bench`` (0 failures), ``sar_cycles`` (6), ``sar_reset`` (0 unknown bits),
       ``flow_violations`` (0), ``flow_setup_slack`` (1.32 ns) and ``flow_hold_slack``
       (0.116 ns) in the CI run of 2026-12-23 on 8e2da64; the fault is caught by
       ``sar_bench``.
   * - X1
     - Crossing: fast transistors, 85 C, 1.08 V (slow and cold is the slow_cold corner).
     - medium
     - The input pair's margin is 0.057 V against 0.1 V. Everything else held: gain 15.8
       dB, calibration in 6 cycles on the crossing, tia_pm 65.7 degrees, duty 50.9 %, skew
       0.87 ps. The TIA was changed for it (D3), which met the row at the four corners
       but not here.
     - ``make crossings`` of 2026-12-23, 03:25 UTC, on the extracted core; kept as row
       ``tia_pair_headroom_hot_low`` in ``signoff/odimix.toml``, pending at 0.058 V.
       lo_edge missed here too (34.5 ps), as at the corners.
   * - X2
     - Crossing: slow transistors with the fast (bcs) poly resistors and MIM capacitors, at
       1.2 V and 25 C.
     - medium
     - Every row held but lo_edge (38.2 ps, pending at the corners): gain 16.2 dB, S11
       -22.4 dB at 2.44 GHz, comparator 1.11 ns, DAC steps within 3.4 ns, duty 51.2 %,
       skew 1.05 ps. Its stab run first ended on a log line that an ngspice note had
       split; ``stab.py`` now keeps ngspice's notes in a file of their own, and the rerun
       gave 59.8 degrees (tia), 0.21 V tail and 0.15 V pair margins.
     - ``make crossings`` of 2026-12-23, 03:25 UTC; the stab rerun by ``signoff sim`` of
       ``crossings/crossings.toml`` at that crossing.
   * - X3
     - Crossing: fast transistors with the slow (wcs) poly resistors and MIM capacitors,
       at 1.2 V and 25 C.
     - medium
     - Every row held but lo_edge (27.7 ps, met here): gain 17.7 dB, S11 -17.2 dB, tia_pm
       68.6 degrees, pair margin 0.109 V, duty 49.3 %, skew 0.65 ps.
     - ``make crossings`` of 2026-12-23, 03:25 UTC.
   * - E1
     - The input pair's headroom row took the stab bench's DC state, 0.102 V at slow, while
       the chain's own window with the LO running gave 0.0876 V at slow (CI run of
       58c75a1).
     - high
     - The IF amplifier was reworked: the pair's wells on VDD lift the tail node by 33 to
       63 mV through the body effect, and every PMOS source runs at half its former
       density, which pays the tail's share back. The chain's window minimum is 0.117 V at
       slow, and the fast, 85 C, 1.08 V crossing keeps 0.131 V (scratch ``signoff sim``
       of ``chain`` and ``stab``, 2026-12-23).
     - row ``tia_pair_headroom_lo`` on ``chain.pair_headroom_v`` at every corner, beside
       ``tia_pair_headroom`` and ``tia_pair_headroom_hot_low``.
   * - E2
     - LO skew and duty were judged on the nominal circuit alone; six samples at tt gave
       2.08 to 4.66 ps against 2 ps.
     - high
     - Not fixed. Ten samples give 1.95 to 5.61 ps and 48.5 to 50.9 % duty. Stages 1 and
       2 and stage 3 each carry about half of the skew, and the kit draws its length
       offset once an instance. Three attempts are recorded in ``doc/attempts/``, which
       the row names as out of reach.
     - rows ``lo_skew_mismatch`` and ``lo_duty_mismatch`` with ten samples; the skew row
       is pending, out of reach. Row ``lo_idle_mismatch`` judges the idle current under the same
       samples.
   * - E3
     - The second LO harmonic at RFIN had no row (-40.1 to -44.3 dBm over the CI run's
       samples).
     - medium
     - ``leak`` prints ``lo2_leak_dbm``. The gates' waveforms were not rebalanced: the
       row is met with 5 dB to spare, and the attempts on the LO chain went to its skew.
     - row ``lo_leak_h2`` (at most -35 dBm, ten samples).
   * - E4
     - The noise diagnosis left out the first-stage loads (33 % of the TIA's noise).
     - medium
     - The model prints the TIA's noise shares by device group. The loads are degenerated
       by 650 ohm a side, with a current injected into their common gate node so S1 does
       not rise, which took their share from 32 % to 14 % in a scratch ``.noise`` run at
       tt. The estimate is 14.3 to 17.3 dB, still over 14 dB.
     - ``model`` prints ``noise_*_share``; stretch row ``nf_ssb_estimate``.
   * - E5
     - icp1db was interpolated between 5 dB steps, and the model's IIP3 had no transistor
       check.
     - medium
     - ``p1db`` has a -30 dBm reference and five 1 dB steps from -10 dBm, and fails when
       compression lies outside them. A two-tone bench at tt gives the transistors' IIP3 on
       tones at 2.45 and 2.46 GHz (IF 30 and 40 MHz), whose third-order products at 20 and
       50 MHz lie clear of every second-order line, at -20 dBm a tone in one 100 ns window:
       +2.88 dBm. The first plan (2.44 and 2.45 GHz) put its products on the lines of
       f2-f1 and of the 20 MHz tone's second harmonic, which is why they grew 1.9 and 1.4
       dB a dB. The model takes the IF amplifier as two odd paths, its input pair and
       its output stage, each between two network functions from AC sweeps of the
       amplifier on the switches' IF impedance, with their terms split from tones at 20
       and 50 MHz. Terms from one frequency could not follow the loop gain's fall over
       the IF band: fitted at 20 MHz alone they put the model's IIP3 at the two-tone
       bench's tones 2.17 dB above the transistors (CI check on a clean clone of
       6e8b0ac). With the two paths the model gives +2.66 dBm against the
       transistors' +2.76 dBm and an input compression of -7.60 dBm against
       -7.83 dBm (CI check on a clean clone of 96c68e1).
     - row ``icp1db``; stretch rows ``iip3_two_tone`` and ``iip3_model_tt`` and the goal
       ``iip3_model_error_db`` (at most 1 dB).
   * - L1
     - The switches' on-resistance was judged at gate peaks typed into ``signoff/core.toml``
       from an earlier chain run (1.211 V at tt), while the peak under mismatch is lower
       (1.192 V at tt).
     - low
     - ``core_ron`` now drives its own copy of the LO chain into the core and core_caps at
       the bias of the replica's crossing, takes the lower of the two gate peaks over 40
       periods with the LO running, and measures each switch of a second copy of the core
       at that peak. A row of ten mismatch samples was added.
     - rows ``switch_ron`` and ``switch_ron_mismatch`` in ``signoff/core.toml``.
   * - L2
     - The stock flow bench ended the flow after 15 minutes and each slack session after
       2, so a slower host could fail where this one passes.
     - low
     - The wall-clock limits were removed. The detailed router is bounded by its pass
       count (``DETAILED_ROUTE_END_ITERATION`` 64 in ``flow/config.mk``) and the rest of
       the flow by its stock iteration counts.
     - rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``.
   * - L3
     - The datasheet called a figure "extracted core" when the word appeared near the top
       of the bench's netlist, and typed the limit lines of its plots.
     - low
     - ``scripts/datasheet.py`` takes each row's netlist from the run's own table
       (``spec/values.csv``) and the extracted cells from the run's netlist folder, and
       reads every plotted limit from its row.
     - ``make datasheet``.
   * - L4
     - The README gave the LO port as 100 ohm differential, which is the bench's source,
       while the input is a 100 fF coupling capacitor a side into a self-biased inverter.
     - low
     - A bench ``lo_port`` prints the differential input impedance with the LO running at
       0 dBm, and the README's port table gives it.
     - bench ``lo_port`` at every corner.

Run time and figures before and after
-------------------------------------

Every figure in this section comes from scratch ``signoff sim`` runs of 2026-12-23 on the
extracted core, one ngspice process a run, timed in CPU seconds (the user time of the
whole ``signoff sim``, so a command bench includes its Python). "Before" ran the decks of
commit f06d025 and "after" the decks as committed, unless the row says otherwise. The
machine was shared with other work, so wall times were not used.

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - corner
     - before
     - after
     - CPU s before
     - CPU s after
   * - s11
     - window 20 ns after the LO starts
     - tt, 2.44 GHz
     - -21.525 dB
     - -21.543 dB
     - 292
     - 245
   * - s11
     -
     - fast, 2.40 GHz
     - -12.358 dB
     - -12.371 dB
     - 373
     - 290
   * - leak
     - window from 170.8 ns, run to 180 ns
     - tt, samples 1 and 2
     - 55.056, 40.407 dB
     - 55.090, 40.415 dB
     - 287 a sample
     - 221 a sample
   * - model
     - transistor run of 70 ns, window from 20 ns
     - tt
     - 16.992 dB, error 0.078 dB
     - 16.992 dB, error 0.078 dB
     - 405
     - 395
   * - model
     -
     - fast
     - 17.151 dB, error 0.105 dB
     - 17.147 dB, error 0.110 dB
     - 500
     - 457
   * - startup
     - trtol 7, 500 ns
     - tt
     - 125.4 ns
     - 125.4 ns
     - 367
     - 98
   * - startup
     -
     - slow
     - 184.2 ns
     - 184.2 ns
     - 351
     - 88
   * - p1db
     - reference and seven 1 dB steps, reltol 3e-3
     - tt
     - -8.8 dBm (CI run of 8e2da64)
     - -7.73 dBm
     - 1129 (CI run)
     - 432
   * - two_tone
     - new bench, two powers at reltol 1e-3
     - tt
     -
     - IIP3 +2.6 dBm
     -
     - 444

The s11, leak and model figures moved by at most 0.034 dB, and startup's not at all. The
chain as committed (the window moved, reltol 1e-4) was not run. Its window change is the
one that s11 and the model carry, which moved no figure beyond 0.02 dB, and its CPU time
is taken from s11's ratio. With the planted fault ``lo_inputs_tied`` the model bench at tt
gave a transistor gain of -23.5 dB and a gain error of 40.6 dB (388 CPU s), so the fault
still fails ``model_gain_error``.

Three attempts at reltol 1e-3 were dropped, because they moved figures beyond the
tolerance:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - reltol 1e-4
     - reltol 1e-3
     - CPU s
   * - chain gain, power
     - tt
     - 16.993 dB, 9.471 mW
     - 16.976 dB, 9.501 mW
     - 290 to 124
   * - chain gain, power
     - slow
     - 16.508 dB, 7.684 mW
     - 16.482 dB, 7.693 mW
     - 211 to 87
   * - chain gain, power
     - fast
     - 17.151 dB, 11.51 mW
     - 17.064 dB, 11.53 mW
     - 386 to 167
   * - model, transistor gain
     - tt
     - 16.992 dB
     - 16.974 dB
     - 405 to 227
   * - model, transistor gain
     - fast
     - 17.151 dB
     - 17.074 dB
     - 500 to 315
   * - s11
     - tt, 2.44 GHz
     - -21.543 dB
     - -20.986 dB
     - 245 to 129
   * - leak isolation, samples 1 and 2
     - tt
     - 55.090, 40.415 dB
     - 55.367, 40.358 dB
     - 221 to 130 a sample

``p1db`` and ``two_tone`` run at tt alone and keep their looser tolerances. ``p1db`` has no
"before" in 1 dB steps at reltol 1e-4, which would take about 25 minutes. Against ten 1 dB
steps at reltol 1e-3 (830 CPU s) the compression point moved from -7.77 to -7.73 dBm. Its
reference step read 16.93 dB against the chain's 16.99 dB at reltol 1e-4, so the steps sit
0.05 to 0.07 dB low together, and only their differences are used. The point is 1 dB above
the CI run's -8.8 dBm because the old steps interpolated over 5 dB.

Budget of the specification check in CPU seconds. The other corners are scaled by the
ratio measured at tt and at the worst corner.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s before (CI run)
     - CPU s after
   * - s11
     - 12
     - 3252
     - 2620
   * - leak
     - 10
     - 2633
     - 2030
   * - model
     - 4
     - 1480
     - 1390
   * - chain
     - 4
     - 1057
     - 890
   * - two_tone
     - 1
     -
     - 444
   * - p1db
     - 1
     - 1129
     - 432
   * - startup
     - 4
     - 1309
     - 340
   * - the other benches (stab, comparator, dac_step, tia_recover, lo_buffer,
       calibration, mismatch_reach, sar, flow)
     -
     - at most 1800
     - at most 1800
   * - total
     -
     - at most 12,660
     - at most 9,950

The other benches were not timed here. Their bound is what the CI run's specification
check (1583 s on 8 cores) leaves after the six benches it named. Over 8 cores the total
gives about 21 minutes for the specification check, with no run over 8 minutes (``p1db``
7.2, ``s11`` at fast 4.8). A chain-length run takes about 4 minutes at tt against the aim
of 3. The faults check reruns the model at four corners for ``lo_inputs_tied`` and takes
about the longest model run, 8 to 11 minutes, so ``.ci/run`` comes to about 32 minutes
against the aim of 18. ``s11`` and ``leak`` hold 47 % of the budget.

Run time, second round
----------------------

The figures in this section come from scratch ``signoff sim`` runs and direct ngspice runs
of the same decks on 2026-12-23, on the extracted core, one ngspice process a run. CPU
seconds are user time on a shared machine (four to eleven processes on eight cores), so
they compare a change only with the run beside it. The time of a whole transient with the
LO running went 85 % to device evaluation (``rusage`` of the s11 deck at tt: 279 of 329 s,
91,225 iterations over 20,479 accepted points). A PSP transistor took 4.1 us an
evaluation against 0.65 us for an rppd resistor (200 of each in a scratch deck), and the
bias DAC, which stands still while the LO runs, holds 308 of the circuit's 547 PSP
transistors, so it takes about half of every LO-running step.

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - corner
     - before
     - after
     - CPU s before
     - CPU s after
   * - calibration, leak
     - DC search of the crossing by halving from the top bit, then the code and the next
       one confirmed (7 operating points, not 32)
     - tt
     - crossing 13, error 0
     - crossing 13, error 0
     - 149
     - 93
   * - s11
     - KLU solver
     - tt, 2.44 GHz
     - -19.629 dB
     - -19.628 dB
     - 343
     - 312
   * - chain
     - reltol 3e-4
     - fast
     - 17.286 dB, 11.852 mW, 0.2287 V
     - 17.267 dB, 11.852 mW, 0.2288 V
     - 323
     - 230
   * - model
     - gate waveforms at reltol 1e-3
     - fast
     - 17.423 dB, error 0.156 dB, NF 14.25 dB
     - 17.423 dB, error 0.156 dB, NF 14.24 dB
     - 72 (gate deck)
     - 50 (gate deck)
   * - lo_buffer
     - steps of at most 2 ps, power over 20 periods
     - tt
     - 32.89 ps, 0.76 ps, 49.112 %, 4.0323 mW
     - 33.04 ps, 0.76 ps, 49.109 %, 4.0322 mW
     - 89
     - 38
   * - lo_buffer
     -
     - tt, ten samples
     - skew 1.96 to 5.61 ps (CI check of 92c78de)
     - skew 1.95 to 5.61 ps
     -
     - 380 (ten runs)
   * - tia_recover
     - largest step 1 ns
     - tt
     - 121.23 ns
     - 121.27 ns
     - 134
     - 8
   * - startup
     - largest step 1 ns
     - tt
     - 159.2 ns
     - 159.2 ns
     - 131
     - 101
   * - p1db
     - reference and five 1 dB steps from -10 dBm
     - tt
     - -7.80 dBm (CI check of 92c78de)
     - -7.807 dBm
     - about 700 (CI check)
     - 358
   * - two_tone
     - tones at 2.45 and 2.46 GHz, one power, one window
     - tt
     - -2.09 dBm (CI check of 92c78de)
     - +2.95 dBm
     - about 540
     - 273

Before these, ngspice took its largest step from the print step in ``tia_recover`` (20 ps
over 400 ns), ``startup`` (100 ps) and ``lo_buffer`` (1 ps). The two-tone bench's change is
a new measurement, not a faster one: its old products at 10 and 40 MHz shared their lines
with second-order products, which is why they grew 1.9 and 1.4 dB a dB.

Tried and dropped, because a figure moved by more than the tolerance:

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - corner
     - before
     - after
   * - chain
     - reltol 1e-3
     - fast
     - 17.286 dB
     - 17.206 dB
   * - s11
     - reltol 1e-3, and 2e-4, with -20 dBm of RF
     - tt, 2.44 GHz
     - -19.712 dB
     - -19.144 dB, -19.610 dB
   * - leak
     - reltol 3e-4
     - tt, sample 1
     - 61.29 dB, -44.07 dBm second harmonic
     - 61.11 dB, -43.74 dBm
   * - leak
     - window from 160.8 ns, run to 170 ns
     - tt, sample 1
     - 61.29 dB
     - 60.97 dB
   * - s11
     - code from a DC search, logic held in reset, LO and RF from 0 s
     - tt, 2.44 GHz; fast, 2.40 GHz
     - -19.628 dB; -11.787 dB
     - -19.651 dB; -11.791 dB

The s11 run at -20 dBm and reltol 1e-4 read -19.712 dB against -19.629 dB at -30 dBm, so
raising the RF does not make the reflection less sensitive to the tolerance. The s11 deck
with its code from a DC search (16 % less CPU time at tt) held its figures at tt and fast,
but at slow_cold its operating points before any transient failed in the CI check on a
clean clone of bc4ffa0 (gmin stepping and ngspice's transient fallback), which left the
search on code 15 against the crossing's 23 and voided the three runs. The deck went
back to the search in the transient.

Run time, third round
---------------------

``rusage`` of the s11 deck at tt (code from a DC search, 70 ns with the LO running, direct
ngspice run of 2026-12-24) counted 75,442 Newton iterations over 16,105 accepted and 6,820
rejected time points in 235 CPU seconds, 88 % of them in device evaluation. No Newton
solve reached ngspice's iteration limit (``itl4=30`` changed nothing), so the rejected
points are truncation-error rejections, and the cost of a step is set by the number of
transistors. Three changes were kept:

- The bias DAC's trees switch with PMOS alone. Each PMOS has its bulk on its upper node
  and at least 0.4 VDD of gate drive, and the 1 um and 2 um NMOS beside them carried
  almost nothing near mid-supply at slow_cold. The circuit has 124 PSP transistors fewer
  (423 against 547), and the same s11 deck took 196 CPU s against 246 s beside it
  (seven runs at once), reading -19.6535 against -19.6509 dB.
- s11 takes its code from the DC search of the crossing, with the logic held in reset,
  and runs the LO and RF from 0 s, so 140 ns of search with the LO idle is no longer
  simulated. The search is one include (``code_search.ctl``) that the calibration check
  uses too, and it leaves the code bridges on the code it found. Its operating points now
  start from the comparator's reset levels, which is what failed at slow_cold in the
  earlier attempt. s11 takes the top, its supply, LO port and IF load from the include
  that the calibrating decks use too (``top.inc``).
- The model's switch, capacitance and match decks leave out the bias DAC, whose outputs
  they do not use. At tt they went from 17, 13, 56 and 10 s to 4, 2, 3 and under 1 s
  (``signoff sim`` of ``model`` at tt, 2026-12-24, against the CI check of 6e8b0ac).

The drawn core's configuration now runs beside odimix's in ``make signoff``, because
odimix's faults check leaves most cores idle.

The faults check reran the whole model bench at tt for ``lo_inputs_tied`` (264 s in the CI
check of d32bd59). The model now takes the switch gates' waveforms from a run of the whole
top at the code (24 ns, reltol 1e-3) instead of the LO chain, core and match on their own,
and a bench ``model_gain`` runs only the blocks of the small-signal conversion gain. Its
row ``model_gain_tt`` (at least 10 dB at tt) replaces ``model_gain_error_tt``, which only
repeated the specification's ``model_gain_error`` at tt. At tt the model read 17.271 dB
of gain, +2.66 dBm of IIP3 at the two-tone tones, -7.60 dBm of compression and 15.89 dB
of noise figure against 17.269 dB, +2.66 dBm, -7.60 dBm and 15.89 dB with the old gate
deck (scratch ``signoff sim`` of ``model`` at tt on 96c68e1 against the CI check of
d32bd59). ``model_gain`` took 123 CPU s at tt, and 104 s with the fault planted, against
279 s for the whole model bench.

Figures before (CI check on a clean clone of 6e8b0ac) and after (CI check on a clean clone
of b05e0d2, which holds the DAC and s11 changes):

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - before
     - after
   * - s11
     - tt, 2.40, 2.44 and 2.48 GHz
     - -16.018, -19.635, -20.681 dB
     - -16.026, -19.651, -20.667 dB
   * - s11
     - fast
     - -11.782, -14.781, -22.799 dB
     - -11.793, -14.794, -22.827 dB
   * - s11
     - slow_cold
     - -19.623, -16.755, -17.281 dB
     - -19.586, -16.732, -17.314 dB
   * - s11
     - slow
     - -18.431, -16.196, -13.927 dB
     - -18.316, -16.116, -13.814 dB
   * - chain
     - tt, fast, slow, slow_cold
     - 17.186, 17.270, 16.606, 17.603 dB
     - 17.187, 17.269, 16.605, 17.603 dB
   * - p1db
     - tt
     - -7.830 dBm
     - -7.833 dBm
   * - two_tone
     - tt
     - +2.875 dBm
     - +2.756 dBm
   * - dac_step, 16 LSB step
     - tt, fast, slow, slow_cold
     - 1.18, 0.90, 2.03, 5.59 ns
     - 1.15, 0.88, 1.82, 5.02 ns
   * - calibration
     - every corner
     - error 0 LSB, six cycles
     - error 0 LSB, six cycles

At slow the reflection moved by 0.08 to 0.11 dB, more than the 0.05 dB that a change of
step or option may move a figure. The cause is the old deck, whose window opened 30 ns
after DONE while the circuit still settled from the search. With its window opened 40 ns
after the LO start instead of 20 ns, the old deck read -18.380 dB at slow and 2.40 GHz,
half-way to the new deck's figure, while the new deck read -18.316 dB with either window
(scratch ``signoff sim`` runs of both decks at slow, 2026-12-24). The new deck's figure is
the settled one, and it was kept. A running comparator clock instead of a held one moved
the new deck by 0.001 dB at the same point. The mismatch samples are new draws, because
the kit draws each instance in turn and the circuit has fewer instances, so the leak
bench's samples are not compared one by one. The two-tone figure moved by 0.12 dB with
the DAC change alone (its deck did not change, and it runs at reltol 1e-3).

Tried and dropped, on the s11 deck at tt and 2.44 GHz (direct ngspice runs of
2026-12-24, seven at once, CPU seconds beside a 246 s reference run; before -19.6509 dB):

.. list-table::
   :header-rows: 1

   * - change
     - s11
     - iterations
     - rejected points
     - CPU s
   * - trapezoidal integration
     - -19.716 dB
     - 58,783
     - 5,427
     - 202
   * - trapezoidal, xmu 0.4
     - -19.659 dB
     - 59,459
     - 5,501
     - 203
   * - trapezoidal, xmu 0.3
     - -19.531 dB
     - 61,853
     - 5,933
     - 220
   * - trapezoidal, xmu 0.4, reltol 2e-4
     - -19.578 dB
     - 48,759
     - 4,569
     - 179
   * - trapezoidal, xmu 0.4, steps of at most 5 ps
     - -19.790 dB
     - 53,368
     - 1,598
     - 194
   * - steps of at most 5 ps
     - -19.721 dB
     - 67,705
     - 3,917
     - 233
   * - chgtol 1e-13
     - -19.306 dB
     - 55,626
     - 5,027
     - 191
   * - abstol 1e-10, vntol 1e-5, itl4 30 or maxord 3
     - -19.654 to -19.651 dB
     - 73,595 to 75,442
     - 6,787 to 6,835
     - 246 to 249

Trapezoidal integration with xmu 0.4 came within 0.008 dB, but 0.3 and 0.5 moved the
figure by 0.12 and 0.07 dB either way, so its agreement at one point was not taken as a
property of the method. The CI time that these changes leave is in the README.
