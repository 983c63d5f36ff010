Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and they
worked concrete cases through it by hand (R1 to R8). A second reading of the plan and the
specification added S1. The first cut was then read and its block benches run (C1 to
C8). Closing the corners and drawing the core gave D1 to D8, and the crossings outside
the four corners X1 to X4. A review of the drawn and modelled mixer gave E1 to E5 and the
lesser points L1 to L4. The reworked mixer was read again with the stab bench's device
currents at slow_cold and at the fast, 85 C, 1.08 V crossing and the lo_buffer bench
under ten seeds (F1 to F7), and a second reviewer checked the plan built on those fixes
by hand calculation (G1 to G5).

Each row gives the failing case, its severity, what was done about it and the row or run
that covers it. Rows, benches and faults are those of the sign-off configurations
(odimix and the drawn core) and the Makefile. Figures before and after each change, and
the run that made each, are in Design failures.

.. csv-table::
   :header: id, failing case, severity, "fix, or the reason for none", covered by
   :widths: 4, 32, 7, 31, 26

   R1,"10 uA of replica current into a 5 kohm VICM tap lifts VICM by 50 mV, so the
   replica's VDS at the decision is zero and the code pins at 31",high,"2 uA target, a
   VICM tap of about 2 kohm, and VRD the tap above VICM on the same string","``chain``
   prints ``cal_code``, ``replica_vds_mv`` and ``vrd_over_vicm_mv``; row
   ``cal_code_error``"
   R2,"An NMOS StrongARM can't decide at 0.27 to 0.33 V common mode at slow_cold, and a
   CLK-high evaluation reads the code at the edge that changes it",high,"PMOS-input
   StrongARM that evaluates while CLK is low, half a cycle after the code changes","rows
   ``comparator_delay``, ``comparator_errors`` and ``calibration`` at every corner"
   R3,"Nodes with no DC path give a singular matrix, and the RF node floats until the
   switches conduct",high,"Cd from each drain to VSS. Still open: every operating point
   that holds the bias DAC's mirror needs gmin stepping","a run with an ngspice error is
   void; row ``startup`` judges the RF node; ``stab`` prints ``op_stepped``; pending
   ``operating-point-stepping``"
   R4,"The IF amplifier can rest with its outputs high, where the input pair is cut off
   and a first-stage common-mode loop can't recover",high,"The common-mode loop acts on
   the output stage","row ``tia_recover`` from outputs forced to VDD"
   R5,"With the switches off each amplifier input sees only Cd, the feedback factor rises
   to one, and the loop rings through calibration",high,"``stab`` covers three mixer
   states and prints the worst margin","rows ``tia_pm`` and ``cmfb_pm``"
   R6,"A string driving the switch-gate network can't settle in a clock cycle, so the
   search ends 1 to 4 LSB high",medium,"A second string on the same code feeds the gate
   network, so the replica gate is the only load on the judged node","rows ``dac_settle``,
   ``dac_settle_1lsb_up`` and ``dac_settle_1lsb_down`` on the real core, core_caps and
   vref"
   R7,"The level-shift current was missing from the power and noise budgets",medium,"VOCM
   at 0.375 VDD, degenerated sinks, and the shift inside the amplifier's 6 mW","row
   ``power``; the model prints each device group's share of the output noise"
   R8,"The whole sign-off run overran its 30-minute aim, and then the 18-minute
   one",medium,"Superseded by G4, which sets a budget in CPU seconds","as G4"
   S1,"An inverted comparator ends the search at code 31 with DONE on time, and the LO
   still pumps the switches, so every locked row passes with the technique
   broken",high,"``calibration`` and ``leak`` sweep the code in DC after the transient, in
   the same circuit and sample, and the final code must lie within 1 LSB of the
   crossing","rows ``cal_code_error`` (every corner) and ``cal_code_error_mismatch`` (ten
   samples)"
   C1,"With the switches off the differential loop had 41 to 45 degrees, its crossover in
   the feedback factor's lag between 66 and 420 MHz",high,"A nulling resistor in series
   with the Miller capacitor puts a left-half-plane zero near the crossover","row
   ``tia_pm``, loops broken by voltage and current injection"
   C2,"The common-mode loop had 46 to 47 degrees, and 32 to 37 degrees broken at the gates
   that CMO drives",high,"Capacitance from CMO to VSS and across each sense
   resistor","rows ``cmfb_pm`` and ``shift_pm``"
   C3,"The amplifier's input impedance at 20 MHz was 30 to 55 ohm, which the plan took to
   cost up to 8.7 dB of gain",medium,"Partly fixed by a wider pair and output stage. The
   gain is measured, not budgeted, and holds. Restated by F2","the gain rows;
   ``model.tia_in_loss_db``, which replaced the stretch row ``tia_zin``"
   C4,"Calibration ended 1 to 3 LSB high, because RD, left near VDD by reset or a weak
   trial, could not fall below VRD within half a cycle",high,"A 1 um NMOS equalises RD to
   VRD from the decision until the next code has settled","rows ``cal_code_error``,
   ``cal_code_error_mismatch``, ``dac_settle_1lsb_up`` and ``dac_settle_1lsb_down``"
   C5,"The pending list covered met rows with wildcards",medium,"One pending row per unmet
   row, with its figure and corner","``signoff/pending``; signoff fails a pending row
   under which nothing fails"
   C6,"``p1db`` stopped at -4 dBm and printed only a bound when the gain had not
   dropped",medium,"Where the gain has not dropped 1 dB within the steps the bench prints
   no ``icp1db_dbm``, so the row fails","row ``icp1db``"
   C7,"``stab`` fed IBT from an ideal source with a 1 Mohm shunt, and ``dac_step`` loaded
   the gate tree with a stale network",medium,"IBT from the bias DAC's mirror, and
   ``dac_step`` with core, core_caps and vref","``stab``, ``tia_recover`` and ``dac_step``
   at every corner"
   C8,"The leak window opened on a clock edge with the calibration clock running",low,"The
   clock keeps running, and the window of 20 LO periods lies between its falling edge at
   160 ns and the rising one at 170 ns","row ``lo_isolation``"
   D1,"The corners were judged without the margins that decide them, so a corner could
   pass with a device at the edge of saturation",medium,"``chain`` prints the tail's and
   pair's margins over the window, the final code, the replica's VDS at the last decision
   and the gates' extremes","``chain`` at every corner; row ``tia_pair_headroom_lo``"
   D2,"Copies made with m= share one mismatch draw, so a mismatch row can pass with its
   pair drawn as one device",medium,"``mismatch_reach`` reads each device's own sample
   from the netlist and checks that every judged pair and string is there","row
   ``mismatch_reach`` (two samples); pytest of its netlist walk"
   D3,"The input pair's margin was judged at slow_cold alone, but it is least where the
   thresholds are low and the loads hot",high,"Loads and output devices doubled, the
   Miller network set again; reworked further for E1","rows ``tia_pair_headroom`` at every
   corner and ``tia_pair_headroom_hot_low``"
   D4,"The switch pair, the replica and the final LO inverters must be drawn",high,"One
   row of 51 single 5 um fingers, M1 and M2 interleaved with the replica in the middle,
   the finals above and below","``core.toml`` (DRC, LVS, extraction, rows ``switch_ron``
   and ``switch_ron_mismatch``); fault ``replica_gate_on_gp`` fails LVS"
   D5,"A slip in a block that no row would notice",medium,"Planted fault
   ``comparator_inputs_swapped``","row ``comparator_errors`` in the faults check"
   D6,"On the extracted core the LO skew was 3.26 ps at fast against 2 ps",high,"Stage 3
   and the final inverters scaled by 1.5, and a 6 % idle offset device","rows ``lo_skew``,
   ``lo_duty``, ``lo_idle`` and ``power`` at every corner"
   D7,"The model must agree with the transistors, and a slip that block benches can't see
   must still show",high,"The model takes the switch gates' waveforms from a run of the
   whole top. Planted fault ``lo_inputs_tied``","row ``model_gain_error``; the fault on
   ``model_gain_tt``; pytest of the equations"
   D8,"The calibration logic must be checked on its own, from reset, and
   hardened",medium,"Verilator testbench, Icarus reset test and the stock flow at slow and
   fast with a 5 % derate. Planted fault ``sar_start_keeps_done``","rows ``sar_bench``,
   ``sar_cycles``, ``sar_reset`` and the three ``flow_*`` rows"
   X1,"Fast transistors at 85 C and 1.08 V left the input pair 0.057 V over VDSsat against
   0.1 V",medium,"The amplifier's rework for E1 met it. F1 adds the output current's share
   there","rows ``tia_pair_headroom_hot_low`` and ``tia_out_share_hot_low``; ``make
   crossings``"
   X2,"Slow transistors with fast passives at 1.2 V and 25 C held every row but
   ``lo_edge``",medium,"None beyond ``lo_edge``'s (F7)","``make crossings``; row
   ``lo_edge``"
   X3,"Fast transistors with slow passives at 1.2 V and 25 C held every row",medium,"None
   needed","``make crossings``"
   X4,"At slow_cold and 1.32 V the gain was 18.75 dB, at fast, 85 C and 1.08 V 15.65
   dB",medium,"Rf units a quarter rsil, which rises when hot","rows
   ``gain_fast_hot_low``, ``gain_slow_cold_high``; goal ``gain_spread_db``"
   E1,"The pair's headroom row took the DC state of ``stab``, while the chain's window
   with the LO running gave 0.0876 V at slow",high,"The pair's wells on VDD, and every
   PMOS source at half its former density","row ``tia_pair_headroom_lo`` at every corner,
   beside the two ``stab`` rows"
   E2,"LO skew and duty were judged on the nominal circuit alone, and six samples at tt
   gave up to 4.66 ps against 2 ps",high,"Not fixed. Reopened by F3 and G3","rows
   ``lo_skew_mismatch``, ``lo_duty_mismatch`` and ``lo_idle_mismatch`` over ten samples"
   E3,"The second LO harmonic at RFIN had no row",medium,"``leak`` prints it. The gates
   were not rebalanced, because the row holds with margin","row ``lo_leak_h2`` (ten
   samples)"
   E4,"The noise diagnosis left out the first-stage loads, a third of the amplifier's
   noise",medium,"The model prints the noise share of each device group, and the loads are
   degenerated","stretch row ``nf_ssb_estimate``"
   E5,"``icp1db`` was interpolated between 5 dB steps, and the model's IIP3 had no
   transistor check",medium,"``p1db`` in 1 dB steps; a two-tone bench at tt whose products
   lie clear of every second-order line, run at two tone powers; the model's amplifier as
   two odd paths","row ``icp1db``; stretch rows ``iip3_two_tone``, ``iip3_two_tone_m17``
   and ``iip3_model_tt``; goals ``iip3_power_error_db`` and ``iip3_model_error_db``"
   L1,"The switches' on-resistance was judged at gate peaks typed in from an earlier chain
   run, higher than the peak under mismatch",low,"``core_ron`` drives its own LO chain at
   the replica's crossing and judges each switch at the lower gate peak","rows
   ``switch_ron`` and ``switch_ron_mismatch``"
   L2,"The stock flow bench had wall-clock limits, so a slower host could fail where this
   one passes",low,"The limits were removed. The router is bounded by its pass count","the
   three ``flow_*`` rows"
   L3,"The datasheet called a figure extracted when the word appeared in the bench's
   netlist, and typed its plots' limit lines",low,"The datasheet reads each row's netlist
   and limit from the run's own table","``make datasheet``"
   L4,"The README gave the LO port as 100 ohm differential, the bench's source",low,"A
   bench prints the LO input impedance with the LO running","bench ``lo_port`` at every
   corner"
   F1,"At slow_cold the output devices take 0.535 mA of their 1.77 mA source, the
   common-mode pull-down the rest",high,"Common-mode loop on the PMOS sources, output
   current by a replica ratio","rows ``tia_out_share`` and ``tia_out_share_lo`` (the
   chain's window with the LO running) at every corner and
   ``tia_out_share_hot_low`` at the crossing; ``iip3_model`` and ``icp1db``"
   F2,"The noise is set by the input pair's 4.76 mS at slow_cold, and 4.8 ohm of input
   impedance needs a loop gain near 80 at 20 MHz",medium,"The current that F1 frees goes
   to the pair. The input is judged by the IF current it loses on its real source","row
   ``nf_ssb_estimate`` at every corner; ``model.tia_in_loss_db``, printed, which replaced
   the stretch row ``tia_zin``"
   F3,"The attempts on the LO skew under mismatch never lengthened the main devices of
   stages 1 and 2",high,"Out of reach withdrawn while levers remain: longer stages 1 to 3,
   split instances, coupled sides, a balance trim","row ``lo_skew_mismatch`` over ten
   samples, still missed and in ``signoff/pending``"
   F4,"The quadrature plan's delay budget counted two chains, not four, so I minus Q delay
   exceeds 5 ps in about 14 % of draws",high,"Each chain's delay sigma at most 1 ps under
   mismatch, or else an I/Q width trim","row ``lo_iq_delay`` (at most 5 ps in each of ten
   samples), missed and in ``signoff/pending``; the quadrature pair's D row, not built yet"
   F5,"The quadrature configuration's power, 20.6 mW against 20 mW, was spent before any
   noise work",high,"F1's current, and LO chains sized by their edges (G1)","rows
   ``lo_power`` (at most 4.5 mW at tt) and ``power``; the quadrature configuration's power
   row, not built yet"
   F6,"The final LO inverters drive a load smaller than their own input, and 25 % pulses
   need an edge budget",medium,"Superseded by G1","row ``lo_power`` with ``lo_edge`` kept;
   the quadrature pulse bench, not built yet"
   F7,"The attempts on ``lo_edge`` widened stage 3 and the finals only, and no re-tapered
   chain was tried",medium,"Judged again on the reworked chain","row ``lo_edge``, still
   missed and in ``signoff/pending``, with attempts that include a re-tapered chain"
   G1,"LO chains tapered to 3 mW give edges near 100 ps at slow, as long as a 25 %
   pulse",high,"The finals are sized by the edge at the gates, and the chains may take 4.5
   mW at tt","rows ``lo_power`` and ``lo_edge``"
   G2,"Longer early LO stages cost gain, and at slow_cold neither chain tried switches at
   -6 dBm",high,"Stage 1 keeps its short length, and every matching attempt reports the
   chain at -6 dBm at slow_cold","rows ``lo_duty_m6dbm`` and ``lo_swing_m6dbm`` at every
   corner, missed at slow and slow_cold and in ``signoff/pending``; ``make lo-range``"
   G3,"The skew row judges dP - dN, while image rejection needs dP + dN",high,"A bench of
   two lo_buffer instances on one LO judges the delay difference itself","row
   ``lo_iq_delay``, missed and in ``signoff/pending``"
   G4,"The CPU budget did not close: over 14,400 CPU seconds with the quadrature
   configuration, more than 120 minutes on 2 cores",high,"About 6,500 CPU seconds for
   today's configurations and 4,500 for the pair's, each run cheaper","the CPU seconds
   that ``.ci/run`` prints, 7254 on d25b1f5, over the aim and in ``signoff/pending``"
   G5,"With the offset gate string the RF node floats while the LO is idle, with a time
   constant of up to 7 us",medium,"About 20 kohm of rppd from RF to VICM","the quadrature
   pair's start-up row, not built yet"
