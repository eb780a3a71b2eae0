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
     - Partly. On the extracted pixel at vbrk 1.5 V and all seven corners, ``quench_delay`` is at most 1.611 ns (ss_cold) and ``single_pulse`` gives 1 edge everywhere (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The compact pixel's sense has both gates on the cathode (finding C1), and its trip points against the window are in ``doc/sizing.rst``. The 3 sigma case of the crossing study is not built yet.
   * - 2
     - Dead times were budgeted at the wrong temperature ends. The shortest dead time is about 10.1 ns at ss 125 C, and a hold sized at ff 125 C gives about 31 ns at ff -40 C against the 50 ns row.
     - high
     - The shortest dead time is budgeted at ss 125 C with vbrk 1.5 V. The VQ = 0 V hold is sized at ff -40 C with margin and kept under 1 us at ss 125 C.
     - Yes on the extracted pixel at all seven corners: ``deadtime_min`` is at most 6.80 ns (ss_hot, vbrk 1.5 V), and ``deadtime_max`` runs from 61.8 ns (ff_cold) to 183.3 ns (ss_hot) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The t_H table in ``doc/sizing.rst`` is for the schematic.
   * - 3
     - The cascoded 1.8 V unit cell does not fit in VDD. At ss -40 C and 1.62 V the switch source node sits at 1.12 V even for a 20/0.15 um switch, so cascode and source are in triode.
     - high
     - The unit cell has no separate cascode. A saturated minimum-length switch of 10 um to 20 um cascodes a long-channel source, and a replica switch sits in the reference branch.
     - Partly, on the extracted layout. The unit-cell margins in ``doc/sizing.rst`` (``python -m kisquench.sizing``) and ``tests/test_sizing.py`` are for the schematic. Over 10 mismatch samples at ss_cold the ``mismatch`` bench gives an INL of at most 0.020 unit, and ``compliance`` holds 1 % up to at least 1.01 V at every corner (``make signoff`` on commit 1e52703). The ``codes`` bench of the row is not built yet.
   * - 4
     - The reset pulse ends before the sense reports the recharge. The down-shifted sense lags by 1.44 ns to 2.76 ns plus 1.0 ns of level shifter against a fixed 2.5 ns pulse, so a new hold starts every cycle.
     - high
     - The reset timer starts from MR's gate read back through a down shift, and the reset phase ends when the sense reports recovery, with a timeout of about 3.5 ns.
     - Yes. On the extracted pixel ``single_pulse`` gives 1 edge at all seven corners and both vbrk, ``deadtime_min`` is at most 6.80 ns (ss_hot) and ``recovery`` at most 13.86 ns (ss_hot) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The compact pixel's reset timer ends the reset phase a charge time after the sense's report, with a timeout for an avalanche latched below the trip point (finding C1).
   * - 5
     - Wildcards in the pending list hide regressions, for example ``spec:inl*`` also covers ``inl_mc``.
     - high
     - The pending list names each row exactly and uses no wildcard. A fault miss is listed by its entry's name.
     - ``signoff lock`` and the pending check of ``signoff run`` in CI. The project's ``signoff/pending`` holds no wildcard.
   * - 6
     - Break-before-make covers one edge only. ENABLE falling inside the reset pulse, or an arrival late in the recharge, turns MG on while MR still conducts.
     - medium
     - MR and MG are interlocked in hardware, and ENABLE low clears both monostables.
     - Yes for the rows. On the extracted pixel ``switch_overlap`` is 0 ns, ``enable_rearm`` at most 3.32 ns (ss_hot) and ``disabled_pulses`` 0 at all seven corners, and the crossed rows ``switch_overlap_cross_ss``, ``_cross_ff``, ``enable_rearm_cross_ss`` and ``_cross_ff`` hold (0 ns, 0 ns, 2.96 ns, 2.38 ns) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). On the first drawn pixel a stronger read-back sink of 1/0.5 um gave 0.82 ns of overlap at ff_hot, so the compact pixel keeps a 0.42/0.5 um sink against a 2/0.5 um replica.
   * - 7
     - INL in units of its own slope cannot see an OUTP to OUTN short or an L cut on the shared unit subcircuit.
     - medium
     - The benches print nan when the end-point step is under 50 uA, and the L cut is planted on the unit that D0 steers.
     - Partly, on the extracted layout. ``benches/mismatch.py`` prints nan for an end-point step under 50 uA, and ``tests/test_summing_benches.py`` checks it at 49.9 uA and 50.1 uA. The fault ``current_source_l_cut`` (entries ``current_source_l_cut_high`` and ``current_source_l_cut_inl``) fails both rows, and ``outp_outn_short_lvs`` fails ``lvs`` (``make signoff`` on commit 1e52703). Sign-off does not extract the shorted cell, so the entry ``outp_outn_short_inl`` gives no value and stays open as a ``tool:`` row.
   * - 8
     - The count-loss rule used the 90 % recovery point as its dead time, which gives about 3.4 % more counts than the rule at 50 Mcps, so the seed decides the row.
     - medium
     - The rule's tau runs from onset to the cathode passing vbrk again.
     - Yes. ``benches/countloss.py`` takes tau from onset to the cathode passing vbrk again in the same run, and ``tests/test_countloss.py`` checks it against a hand count of ten arrivals and arrivals exactly tau apart and just inside it. ``count_loss`` is at most 2.37 % (tt_hot) on the extracted pixel (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners).
   * - 9
     - The idle cathode floats. MG's leakage at ff 125 C droops it by about 4.5 mV per us until the pixel fires itself, and with VDDH up first the pixel can stay unarmed.
     - medium
     - A long-channel thick pMOS keeper of about 1 uA, and a power-on reset gated by ENABLE once both supplies are valid.
     - Yes for the keeper. The pixel has a 0.42/10 um thick keeper, and ``idle_droop`` is at most 0.033 % of V_EX at all seven corners on the extracted pixel. The ``powerup`` bench runs both supply orders: ``vdd_first_current`` is at most 0.092 uA (ss_cold) and ``vddh_first_current`` at most 0.0081 uA (ff_hot) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The power-on reset moves to ``row_control``, which comes with ``row8``, and the ``startup`` row is not built yet.
   * - 10
     - The unit-current budget left out the resistor's own spread. At the res_xhigh_po corners the unit current is about 118 uA and 87 uA.
     - medium
     - The budget is a linear sum within one corner (8.5 %). The passives crossing keeps both resistor cases as rows, listed as unmet with their figures.
     - Partly. The reference is now drawn in res_high_po, whose corners move the current as much. With typical transistors the sizing report gives the sink current at tt as 100.50 uA, 117.37 uA at the kit's low resistor corner and 88.45 uA at its high corner (``make sizing`` on commit 9fdb17a). The crossing study, which keeps both cases as rows, is not built yet.
   * - 11
     - MR turned off by a 200 ps edge kicks a 300 fF cathode by 49 mV to 62 mV, past the 50 mV stretch row.
     - medium
     - MR's gate rises over at least 1 ns and falls fast, and the interlock waits for that edge.
     - Yes for the stretch row. On the extracted pixel ``kickback`` is at most 45.6 mV (ff_cold, vbrk 0.5 V) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners).

Second review of the plan
-------------------------

A second review read the plan and the specification and found two more cases. Nothing was simulated in that review. The table gives each case that held, with the run that showed it and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Every sign-off corner moves VDD and VDDH together, so VDD = 1.62 V against VDDH = 3.6 V is never run. There the thick pull-ups of the level shifter get more overdrive while the pull-downs keep 1.62 V of gate drive. In an ngspice probe of the schematic at ss -40 C, run while sizing and not kept, a shifter with 2/0.5 um pull-downs and 1/0.5 um pull-ups flips in 1.8 ns at 3.0 V and does not flip within 5 ns at 3.6 V.
     - high
     - The pull-downs are 8/0.5 um against 1/0.5 um pull-ups, four times the ratio that failed. The project's own row ``level_shift_cross`` runs the ``levelshift`` bench at ss and ff, both temperatures, with VDDH at 3.0 V and 3.6 V, against the 1.0 ns of ``level_shift_delay``.
     - Rows ``level_shift_cross_ss`` and ``level_shift_cross_ff`` in ``signoff/kisquench.toml``, extracted: at most 0.576 ns at ss_hot with VDDH 3.6 V and 0.522 ns at ff_hot with VDDH 3.0 V. The fault ``level_shifter_weak`` (2 um pull-downs) fails the ss row. The pixel's ``quench_delay``, ``deadtime_min``, ``switch_overlap`` and ``enable_rearm`` rows hold at the crossed supplies (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The ``startup`` bench of the whole row is not built yet.
   * - S2
     - The pixel's thick down shift runs from VDD, so its pMOS source is at VDD. In an n-well ring tied to VDDH, powering VDD first forward-biases that source into the unpowered well, feeds VDDH from VDD and injects into the substrate in every pixel.
     - high
     - The pMOS of each thick inverter powered from VDD gets its own n-well inside a closed n+ ring tied to VDD. The startup bench in the VDD-first order also measures the current from VDD into VDDH.
     - Yes. The pMOS of the two down shifts and of the reset timer, whose sources are on VDD, sit in their own n-well inside a closed n+ ring on VDD in ``kisquench/blocks/pixel.py``, which ``make check-rings`` checks. ``vdd_first_current`` on the extracted pixel is at most 0.092 uA against 1 uA (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners).

Review of later work
--------------------

A review of the later changes (placement by floorplan, crossed supplies, the down shift's well, the bias copy into the 1.8 V domain and the sizing script's models) ran ngspice operating points on the combined library in the kit's compatibility mode and read the kit's rule files. It showed four faults. Each row says what covers it, and where that comes with a later step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A cascode on the sink's side cannot equalise the bias copy. At ss -40 C VBP is 0.31 V for 110 uA while the sink's diode twin sits at 1.03 V to 1.28 V, so an 80/1 um thick sink with such a cascode delivered 5.7 % to 17 % less than its input.
     - high
     - The twin is brought down to the sink's drain voltage, by a wide-swing cascode in both branches or by an amplifier on VDDH that servoes the twin's drain to VBP. The copy error must stay under 1 % at the four extreme corners and both resistor corners.
     - Yes, on the schematic. The native cascode MCAS, driven by a thick-pMOS amplifier, holds the twin's drain at VBP. The sizing report prints the twin's and the sink's V_DS side by side, and the copy error is within -0.253 % at tt and the four extreme corners, at each resistor corner (``make sizing`` on commit 9fdb17a). On the extracted layout the INL is at most 0.020 unit over 10 mismatch samples at ss_cold (``make signoff`` on commit 1e52703).
   * - L2
     - With VDDH up first and VDD at 0 V, the level shifter's OUT floats at 0.66 V to 0.88 V. Where that reaches MR as on, a 15/0.5 um MR feeds an avalanche at vbrk 1.5 V with 0.75 mA to 1.85 mA, and the first dark count stays latched.
     - medium-high
     - MR defaults to off from VDDH alone.
     - Yes. With VDDH first the first pixel's level shifter latched with OUT at VDDH at tt and the hot corners, and a 0.42/20 um pull-down on OUT alone could not hold MR off (MR carried 0.85 mA to 1.5 mA in a schematic run of the ``powerup`` bench). A thick pull-up on OUTB, gated by VDD, now turns the latching pMOS off. The compact pixel keeps both, at 0.42/2 um and 0.42/5 um, and ``vddh_first_current`` is at most 0.0081 uA 1 us after the arrival (ff_hot) (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners).
   * - L3
     - One crossed row over both corner groups repeats the sign-off corners. ``at = {vddh = [3.0, 3.6]}`` on ss and ff runs ss at 3.0 V and ff at 3.6 V, which are the sign-off corners themselves.
     - medium
     - Two rows per figure, ss corners at VDDH 3.6 V and ff corners at VDDH 3.0 V.
     - Rows ``level_shift_cross_ss`` and ``level_shift_cross_ff``, with the fault ``level_shifter_weak`` on the ss row, and the pixel's rows ``quench_delay``, ``deadtime_min``, ``switch_overlap`` and ``enable_rearm``, each as ``_cross_ss`` (ss corners, VDDH 3.6 V) and ``_cross_ff`` (ff corners, VDDH 3.0 V), all held on the extracted pixel (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners).
   * - L4
     - The layering would put a cycle between placer and tiler, because the tiler imported the placer's ``DeviceRow`` and the placer will place unit rows through the tiler.
     - low
     - The tiler's plan of positions and dummies moves to the lowest floor, and the cells that use the placer are built above it.
     - The tiler's plan is in ``kisquench/tiling.py`` on the lowest floor, and the demonstration cells are built in ``kisquench/primitives/``. A test in ``tests/test_library.py`` parses every module's imports and fails when a lower module imports the placer or a cell builder.


Review of later work: compact pixel, reference resistor, R/C extraction
-----------------------------------------------------------------------

A review of the next changes (a compact pixel of at most 80 devices with a faster sense, the power-on reset moved to ``row_control``, a count-loss budget, the reference on res_high_po, the ``loop`` and ``refstart`` benches, R/C extraction and the CI budget) worked with single-device operating points and DC sweeps on the combined library in the kit's compatibility mode. It showed four faults. It did not check the reference core, the summing headroom, the level shifter, ``row_control``, the area or the count-loss statistics, and it ran no transients.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A sense that trips above the latched level reports the recharge too late. At ss -40 C with VDDH at 2.97 V a latched avalanche holds the cathode at 1.81 V and the pMOS stops near 1.87 V, so a trip at 1.84 V leaves a 10 um pMOS 3.2 uA, and its matching nMOS falls 2.2 V into 15 fF to 23 fF in 4.4 ns to 6.7 ns, later than a 3.5 ns timeout.
     - high
     - The trip point sits at least 0.1 V above the highest vbrk and below VDDH - abs(V_Tp), and the sense's nMOS has its gate on the cathode. The reset phase lasts past the sense's report by a fixed charge of the reset timer, and a timeout ends it when an avalanche latched below the trip point keeps the sense low.
     - Yes. The compact pixel's sense is an 8/0.5 um thick pMOS over a 0.42/0.5 um thick nMOS, both on the cathode. On the extracted pixel ``single_pulse`` gives 1 edge, ``recovery`` is at most 13.86 ns and ``count_loss`` at most 2.37 % at all seven corners (``make signoff`` on commit b72bd5d, pixel extracted with capacitance, seven corners). The sizing report prints the trip point, the sense's falling edge under its load and the reset timer at seven corners (``doc/sizing.rst``). The 3 sigma case of the sense pair belongs to the crossing study, which is not built yet.
   * - C2
     - Read 100 ns after the arrival, the VDDH-first current measures the sense's crossing current. At ff -40 C the keeper has lifted the cathode only to about 2.5 V by then, inside the sense's trip region, where the sense draws 10 uA to 13 uA with no latch at all.
     - medium
     - The current is read 1 us after the arrival, when the keeper has re-armed the cathode from any vbrk, while MR latching the avalanche would still draw about 1 mA.
     - Yes. ``benches/powerup.sp`` reads the VDDH current 1 us after the arrival, and ``vddh_first_current`` is at most 0.0081 uA (ff_hot) (``make signoff`` on commit b72bd5d). The bench carries ``as_printed`` for the figure, because a re-armed pixel draws only leakage there.
   * - C3
     - A loop inside the extracted reference cannot be broken from a deck, because sign-off simulates the extracted ``summing`` through its pins.
     - medium
     - The ``loop`` bench steps the cell from outside (VDDH by 100 mV, and D0 switching) and limits the overshoot of the unit current and VBP to 20 %. The sizing script breaks each loop of the schematic for its phase margin, and one corner of the two is compared.
     - Yes, on the schematic. The sizing script breaks the core and copy loops at a gate and gives at least 63.7 deg (core loop, ff_cold) at the seven corners. At tt it also runs the ``loop`` bench with MK cut to 60/10 um and 40/10 um, where the bench's lobe ratio is 1.02 and 1.10 times the overshoot that the phase margin predicts (``make sizing`` on commit 9fdb17a). The bench's lobe ratio skips the first swing after a supply step, because that swing comes from fast feed-through paths and not from the loop. The row ``reference_phase_margin`` is binding on the extracted cell and reads at most 6.6 % (ff_cold, ``make signoff`` on commit 1e52703).
   * - C4
     - The CI budget does not close with R/C extraction. On one host a two-core run took 62 minutes on commit 7e5cac6, and R/C made one pixel ``quench`` run 14 times slower.
     - high
     - The compact pixel's step times one R/C ``quench`` run. If R/C cannot fit, the pixel stays on capacitance in CI and its rows run with R/C at ss_cold and ss_hot outside CI, against each row's margin.
     - Partly. One R/C ``quench`` run of the compact pixel at ss_hot took about 61 s against 4.5 s on capacitance, and one R/C ``countloss`` run took over 10 minutes, so the pixel is extracted with capacitance in CI (``pixel_parasitics`` in ``signoff/kisquench.toml``). ``make study-rc`` runs its rows on the R/C netlist at ss_cold and ss_hot, and ``doc/pixel.rst`` compares them. Every closing note gives the two-core CI time and the CPU seconds of each bench. The ``codes`` bench, which must pull ENABLE low between its two parts, is not built yet.
