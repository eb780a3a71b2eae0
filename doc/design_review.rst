Design review
=============

This table holds the findings of the review of the plan for the SPAD row. The review was done by reading and arithmetic with single-device operating points, and eleven faults were shown. Each row gives the case that fails without the fix, its severity, the fix that the design takes, and the test or sign-off run that covers it. Where that test is not built yet, the row says so, and the step that builds it fills the row in.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At vbrk = 1.5 V the sense window is empty. A 1:1 thick inverter trips at 1.28 V to 1.48 V, below the 1.5 V that the avalanche reaches, so MG never turns on.
     - high
     - A wide pMOS against a 10 uA to 20 uA long-channel sink trips near 1.8 V at ss -40 C and 2.8 V at ff 125 C. The window runs from vbrk + I_MR R_D to VDDH - abs(V_Tp).
     - Not built yet. The ``quench`` bench at vbrk 1.5 V at every corner, the sizing report's trip points and a 3 sigma case of the crossing study will cover it.
   * - 2
     - Dead times were budgeted at the wrong temperature ends. The shortest dead time is about 10.1 ns at ss 125 C, and a hold sized at ff 125 C gives about 31 ns at ff -40 C against the 50 ns row.
     - high
     - The shortest dead time is budgeted at ss 125 C with vbrk 1.5 V. The VQ = 0 V hold is sized at ff -40 C with margin and kept under 1 us at ss 125 C.
     - Not built yet. The ``quench`` and ``vq`` benches at every corner and the t_H table of the sizing report will cover it.
   * - 3
     - The cascoded 1.8 V unit cell does not fit in VDD. At ss -40 C and 1.62 V the switch source node sits at 1.12 V even for a 20/0.15 um switch, so cascode and source are in triode.
     - high
     - The unit cell has no separate cascode. A saturated minimum-length switch of 10 um to 20 um cascodes a long-channel source, and a replica switch sits in the reference branch.
     - The unit-cell margins in ``doc/sizing.rst`` (``python -m kisquench.sizing``) and ``tests/test_sizing.py``. The ``codes`` and ``mismatch`` benches at ss_cold are not built yet.
   * - 4
     - The reset pulse ends before the sense reports the recharge. The down-shifted sense lags by 1.44 ns to 2.76 ns plus 1.0 ns of level shifter against a fixed 2.5 ns pulse, so a new hold starts every cycle.
     - high
     - The reset timer starts from MR's gate read back through a down shift, and the reset phase ends when the sense reports recovery, with a timeout of about 3.5 ns.
     - Not built yet. The ``single_pulse`` row of the ``quench`` bench will cover it.
   * - 5
     - Wildcards in the pending list hide regressions, for example ``spec:inl*`` also covers ``inl_mc``.
     - high
     - The pending list names each row exactly and uses no wildcard. A fault miss is listed by its entry's name.
     - ``signoff lock`` and the pending check of ``signoff run`` in CI. The project's ``signoff/pending`` holds no wildcard.
   * - 6
     - Break-before-make covers one edge only. ENABLE falling inside the reset pulse, or an arrival late in the recharge, turns MG on while MR still conducts.
     - medium
     - MR and MG are interlocked in hardware, and ENABLE low clears both monostables.
     - Not built yet. The ``switch_overlap`` and ``enable_rearm`` rows of the ``enable`` bench will cover it.
   * - 7
     - INL in units of its own slope cannot see an OUTP to OUTN short or an L cut on the shared unit subcircuit.
     - medium
     - The benches print nan when the end-point step is under 50 uA, and the L cut is planted on the unit that D0 steers.
     - Not built yet. The faults ``outp_outn_short`` and ``current_source_l_cut`` on the ``inl_mc`` and ``unit_current_high_mc`` rows will cover it.
   * - 8
     - The count-loss rule used the 90 % recovery point as its dead time, which gives about 3.4 % more counts than the rule at 50 Mcps, so the seed decides the row.
     - medium
     - The rule's tau runs from onset to the cathode passing vbrk again.
     - Not built yet. The ``count_loss`` row and a test against a hand count of a ten-arrival list will cover it.
   * - 9
     - The idle cathode floats. MG's leakage at ff 125 C droops it by about 4.5 mV per us until the pixel fires itself, and with VDDH up first the pixel can stay unarmed.
     - medium
     - A long-channel thick pMOS keeper of about 1 uA, and a power-on reset gated by ENABLE once both supplies are valid.
     - Not built yet. The ``idle_droop`` row and the ``startup`` row in both supply orders will cover it.
   * - 10
     - The unit-current budget left out the resistor's own spread. At the res_xhigh_po corners the unit current is about 118 uA and 87 uA.
     - medium
     - The budget is a linear sum within one corner (8.5 %). The passives crossing keeps both resistor cases as rows, listed as unmet with their figures.
     - Not built yet. The crossing study will cover it.
   * - 11
     - MR turned off by a 200 ps edge kicks a 300 fF cathode by 49 mV to 62 mV, past the 50 mV stretch row.
     - medium
     - MR's gate rises over at least 1 ns and falls fast, and the interlock waits for that edge.
     - Not built yet. The ``kickback`` stretch row of the ``quench`` bench will cover it.
