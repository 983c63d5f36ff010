Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand. A second reading of the plan and the
specification added case S1. Each finding below names the failing case, its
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
       point; ``startup`` judges the RF node (row ``startup``).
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
     - ``dac_step`` bench, 16 LSB steps both ways (row ``dac_settle``).
   * - R7
     - The level-shift current was missing from the power and noise budgets.
     - medium
     - VOCM is 0.375 VDD, the sinks are degenerated, and the TIA budget of 6 mW holds the shift.
     - row ``power``; the noise share of the sinks waits for the model.
   * - R8
     - The whole sign-off run overran its 30-minute aim.
     - medium
     - Gate settling under 5 ns, one 50 ns window of whole periods, leak over 20 LO
       periods, p1db in five steps of one window.
     - CI prints the wall time of each bench run and of the whole run.
   * - S1
     - An inverted comparator ends the search at code 31 with DONE on time, and the LO
       still pumps the switches, so every locked row passes with the technique broken.
     - high
     - ``chain`` and ``leak`` sweep the code in DC after the transient, in the same circuit
       and mismatch sample, by forcing the code bridges' levels. The final code must lie
       within one LSB of the highest code at which the replica sinks less than its target.
     - rows ``cal_code_error`` (every corner) and ``cal_code_error_mismatch`` (ten samples).
