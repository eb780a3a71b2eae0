Pixel
=====

The pixel quenches its SPAD, holds the cathode below breakdown for a dead time set by VQ, recharges it and gives one 1.8 V PULSE for each avalanche. It follows the automatic diode reset of "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), chapter 3, redrawn for SKY130 in 78 devices with a skewed sense on the cathode, two latches, a hold monostable, a two-rate reset timer and an interlock of the two cathode switches. The schematic ``xschem/pixel.sch`` is written by ``xschem/pixel_draw.py``, and ``kisquench/blocks/pixel.py`` lays it out. Sign-off judges every pixel row on the extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - description
   * - CATH
     - inout
     - 3.3 V
     - SPAD cathode, held at VDDH by the keeper while armed
   * - PULSE
     - output
     - 1.8 V
     - high from the avalanche until the reset phase ends
   * - VQ
     - input
     - 0 V to VDD
     - dead-time control, a higher VQ gives a shorter hold
   * - ENABLE
     - input
     - 1.8 V
     - high arms the pixel, low holds the cathode at VSS with PULSE low
   * - VDD, VDDH, VSS
     - supply
     -
     - 1.8 V logic, 3.3 V cathode island, ground

The pixel has no power-on reset of its own. You must hold ENABLE low until both supplies are up, which ``row_control`` does for the row.

Operation
---------

While the pixel is armed, MR and MG are off and the keeper holds the cathode at VDDH. An avalanche pulls the cathode towards vbrk, and the sense, a wide thick pMOS over a narrow thick nMOS with both gates on the cathode, raises SH. Its down shift drops CHI, and the dead latch D is set, because CHI, PULSE and the reset latch R are all low. D turns MG on through the MG driver once MR is read back as off (MROFF high), and PULSE rises from D's complement.

The hold monostable discharges the MOS capacitor HC while MG's gate is high, through a VQ-controlled nMOS with a degeneration device and through a fixed 0.42/10 um thick nMOS. When HC falls through the threshold of the reset latch's NAND, R is set. R turns MG off, and once MG's gate is low the reset request RON rises, the level shifter drives MR's gate low and MR recharges the cathode.

When MR is read back as on, the reset timer charges RT from VDD through a slow 0.42/0.8 um thick pMOS, the timeout, and through a 1.5/0.5 um thick pMOS whose gate is SH, which conducts once the sense reports the cathode high. The reset phase therefore ends a fixed charge time after the sense's report, or at the timeout if the sense never reports. The end of the timer clears R and D together: MR turns off and PULSE falls. MR's gate rises slowly through a 0.55/0.5 um pull-up and falls fast, so the kick on the idle cathode stays small, and the timer is cleared only once MR is read back as off.

If an arrival fires the diode while MR is on, MR keeps the avalanche latched near vbrk + I_MR R_D. The reset phase still ends, through the sense or the timeout, and D is cleared. With CHI low, D is set again at once, but D's complement stays high until the timer is cleared, so PULSE stays low until MR is read back as off and then rises for the new hold. One arrival therefore gives exactly one PULSE edge and a recovery cycle exactly one more, and PULSE is low for at least MR's turn-off between the two.

MG's driver waits for MROFF, and RON waits for MG's gate to be low, so the two switches never conduct together. ENABLE low clears D, sets R, blocks RON and forces MG on once MR is off. When ENABLE rises, MG turns off and the pixel runs exactly one reset phase, with PULSE low throughout because D stays clear.

With VDD at 0 V, two thick devices keep MR off from VDDH alone. A 0.42/2 um pull-up on VDDH, gated by VDD, holds the level shifter's OUTB at VDDH, so the shifter's cross-coupled pMOS on OUT turns off, and a 0.42/5 um pull-down gated by VDDH holds OUT low. MR's driver then pulls MR's gate to VDDH.

Devices
-------

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - count
   * - cathode switches and keeper
     - MG (thick nMOS 4/0.5), MR (thick pMOS 10/0.5, four fingers), MKEEP (thick pMOS 0.42/10, gate on VSS)
     - 3
   * - sense and down shift
     - MSP (thick pMOS 8/0.5, four fingers) over MSN (thick nMOS 0.42/0.5), gates on CATH; MCHP and MCHN on VDD
     - 4
   * - dead latch and PULSE
     - D = NOT((CHI + PULSE + R) DB) in eight devices, DB = NAND(D, ENABLE, RTXB), the PULSE inverter
     - 16
   * - reset latch
     - R = NAND(HC, ENABLE, RB), RB = NAND(R, RTXB), the ENABLE inverter
     - 12
   * - MG driver
     - GB = NOT(MROFF (D RB + ENB)) and its inverter onto MG_GATE
     - 10
   * - reset request
     - RON = NOR(MG_GATE, RB, ENB)
     - 6
   * - MR drive
     - ``level_shifter``, MR's driver (thick pMOS 0.55/0.5, thick nMOS 2/0.5), the VDDH-alone pull-up and pull-down
     - 10
   * - MR read-back
     - MRP (thick pMOS 2/0.5, gate on MR_GATE) over MRN (thick nMOS 0.42/0.5, gate on VDD), and its down shift onto MROFF
     - 4
   * - hold monostable
     - MHCAP (nfet_01v8 4.7/4.7), MHQ (6/0.15, gate on VQ), MHD (2.6/1), MHF (thick nMOS 0.42/10), MHS, MHP
     - 6
   * - reset timer
     - MTL (thick pMOS 0.42/0.8), MTF (thick pMOS 1.5/0.5, gate on SH), MTS, MTN, MTCAP (nfet_01v8 1/1), the RTXB inverter
     - 7

Every device on the cathode and every device whose gate or drain sees VDDH is thick and sits inside a closed ring. The pMOS of the down shifts and of the timer, whose sources are on VDD, sit in an n+ ring of their own on VDD.

Layout
------

``kisquench/blocks/pixel.py`` places the flattened netlist, with the level shifter's six devices named ``XLS_XM1`` to ``XLS_XM6``, in four rows by the floorplan placer (``doc/layout.rst``). The pixel measures 49.91 um by 39.98 um, 1995 um2 (``make signoff`` on commit b72bd5d).

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - 0 and 1
     - every logic gate, each nMOS under its pMOS partner, in signal order from the shifter's input inverter through the reset request, the MG driver, the dead latch, PULSE, the reset latch and the timer to the hold switch
   * - 2
     - one p+ ring of thick nMOS: the shifter's pull-downs, MR's driver pull-down, MG, the sense nMOS, the down-shift nMOS, the read-back sink and the fixed hold current, with the hold capacitor and its VQ branch beside the ring
   * - 3
     - one n+ ring on VDDH with the VDDH-alone pull-up, the shifter's pull-ups, MR's driver pull-up, the read-back pMOS, the sense pMOS, MR and the keeper, and beside it the n+ ring on VDD

MG and the sense nMOS in row 2 face MR, the sense pMOS and the keeper in row 3 across one channel, so the cathode stays in that channel. MG's and MR's gate nets are labelled ``MG_GATE`` and ``MR_GATE`` in the top cell for the ``enable`` bench, and ``make check-rings`` checks the pixel's three rings.

Sign-off on the layout
----------------------

The figures below come from ``make signoff`` on commit b72bd5d, on the netlist that Magic extracts from the layout with capacitance only, at the seven sign-off corners and at vbrk 0.5 V and 1.5 V where the row asks for both.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted, worst
     - where
     - margin
   * - quench_delay
     - at most 2 ns
     - 1.611 ns
     - ss_cold, vbrk 1.5 V
     - 19 %
   * - deadtime_min
     - at most 10 ns
     - 6.804 ns
     - ss_hot, vbrk 1.5 V
     - 32 %
   * - deadtime_max
     - at least 50 ns
     - 61.83 ns (183.3 ns at most)
     - ff_cold, vbrk 0.5 V
     - 24 %
   * - single_pulse
     - exactly 1 edge
     - 1 edge
     - every corner
     -
   * - recovery
     - at most 20 ns
     - 13.86 ns
     - ss_hot, vbrk 0.5 V
     - 31 %
   * - idle_droop
     - at most 1 % of V_EX
     - 0.033 %
     - ff_hot
     -
   * - switch_overlap
     - 0 ns
     - 0 ns
     - every corner
     -
   * - disabled_pulses
     - 0
     - 0
     - every corner
     -
   * - enable_rearm
     - at most 20 ns
     - 3.32 ns
     - ss_hot
     - 83 %
   * - count_loss
     - at most 5 %
     - 2.37 %
     - tt_hot
     - 53 %
   * - vdd_first_current
     - at most 1 uA
     - 0.092 uA
     - ss_cold
     -
   * - vddh_first_current
     - at most 10 uA
     - 0.0081 uA
     - ff_hot
     -
   * - kickback (stretch)
     - at most 50 mV
     - 45.6 mV
     - ff_cold, vbrk 0.5 V
     -
   * - count_model (stretch)
     - at most 10 %
     - 1.87 %
     - ff_cold
     -
   * - pixel_area (stretch)
     - at most 1000 um2
     - 1995 um2, missed
     - drawn
     -

The crossed rows hold at their corners: ``quench_delay`` 1.03 ns (ss_cold, VDDH 3.6 V) and 0.91 ns (ff_cold, VDDH 3.0 V), ``deadtime_min`` 6.16 ns and 4.47 ns, ``switch_overlap`` 0 ns and 0 ns, ``enable_rearm`` 2.96 ns and 2.38 ns.

``vddh_first_ua`` is read 1 us after the arrival, once the keeper has re-armed the cathode, so it is the leakage of a re-armed pixel. MR latching the avalanche from VDDH alone would draw about 1 mA there.

The count-loss budget from the same runs is below. W runs from the cathode passing vbrk on its recharge to MR's source-gate voltage falling below 0.5 V, and P - tau is the extra blindness of an arrival inside W. The estimate N^2 W (P - tau) counts lost arrivals only, so it runs above the measured error, because the rule also loses some of the arrivals that follow a recovery cycle.

.. list-table::
   :header-rows: 1

   * - corner
     - error_pct
     - tau (ns)
     - W mean / max (ns)
     - arrivals in W
     - P - tau mean / max (ns)
     - estimate (%)
   * - tt
     - 2.33
     - 4.01
     - 3.40 / 3.79
     - 25
     - 2.57 / 4.16
     - 1.98
   * - tt_cold
     - 2.30
     - 3.76
     - 3.18 / 3.66
     - 24
     - 2.38 / 4.04
     - 1.72
   * - tt_hot
     - 2.37
     - 4.31
     - 3.78 / 4.16
     - 25
     - 2.99 / 4.73
     - 2.57
   * - ss_cold
     - 0.64
     - 5.87
     - 4.59 / 6.64
     - 34
     - 3.21 / 7.48
     - 3.35
   * - ss_hot
     - 1.28
     - 6.00
     - 4.98 / 5.85
     - 38
     - 3.53 / 6.89
     - 4.00
   * - ff_cold
     - 0.55
     - 2.78
     - 2.45 / 2.56
     - 24
     - 1.42 / 2.71
     - 0.79
   * - ff_hot
     - 0.57
     - 3.36
     - 3.06 / 3.23
     - 27
     - 1.87 / 3.47
     - 1.30

R/C extraction
--------------

CI extracts the pixel with capacitance only, because its benches run about 13 times slower on the R/C netlist. ``make study-rc`` runs the same benches on the R/C netlist at ss_cold and ss_hot. The table compares the worst of those two corners with the capacitance-only figures of the same corners, from ``make study-rc`` on commit a1ffcc3 (the layout of b72bd5d) and ``make signoff`` on commit b72bd5d.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - C only
     - R/C
     - R/C against C
     - R/C margin
   * - quench_delay
     - at most 2 ns
     - 1.611 ns
     - 1.749 ns (ss_cold, vbrk 1.5 V)
     - +8 % to +13 %
     - 13 %
   * - deadtime_min
     - at most 10 ns
     - 6.804 ns
     - 7.363 ns (ss_hot, vbrk 1.5 V)
     - +8 % to +12 %
     - 26 %
   * - deadtime_max
     - at least 50 ns
     - 177.2 ns
     - 177.9 ns (ss_cold, vbrk 0.5 V)
     - +0.4 %
     - 256 %
   * - recovery
     - at most 20 ns
     - 13.86 ns
     - 14.79 ns (ss_cold, vbrk 1.5 V)
     - +5 % to +7 %
     - 26 %
   * - count_loss
     - at most 5 %
     - 1.28 %
     - 1.31 % (both corners)
     - +0.02 to +0.67 points
     - 74 %
   * - enable_rearm
     - at most 20 ns
     - 3.32 ns
     - 3.63 ns (ss_hot)
     - +9 % to +12 %
     - 82 %
   * - single_pulse, switch_overlap, disabled_pulses
     - 1 edge, 0 ns, 0
     - 1, 0, 0
     - 1, 0, 0
     - none
     -
   * - idle_droop, vdd_first_current, vddh_first_current
     - 1 %, 1 uA, 10 uA
     - 0.0128 %, 0.092 uA, 0.0069 uA
     - 0.0128 %, 0.093 uA, 0.0069 uA
     - under 3 %
     -

The crossed rows at the ss corners hold on the R/C netlist too: ``quench_delay`` 1.16 ns, ``deadtime_min`` 6.72 ns and ``enable_rearm`` 3.27 ns with VDDH at 3.6 V. The margins of the fast corners are larger on capacitance alone, and the R/C netlist was not run there. Every binding row keeps at least 10 % of margin on the R/C netlist at the two slow corners, where the timing rows are budgeted.

The run times of ``make study-rc``, summed over each bench's runs from deck to log, were 7923 s for the two R/C corners: up to 1354 s for one ``countloss`` run, 463 s for one ``enable`` run and 150 s for one ``quench`` run. All seven corners on capacitance alone take 794 s on the same machine (``signoff sim`` of the six pixel benches on commit 29fc285). Both were measured while other runs shared the machine, so only their ratio is meaningful.

Wiring
------

The ten logic nets with the most wiring capacitance, from ``python -m kisquench.wiring`` on the netlist that the same run extracted (the supplies left out), are below. The whole pixel carries 343.6 fF of wiring.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - pins
   * - MG_GATE
     - 21.6
     - MG driver, MG, reset request, hold switch at the right end of the logic rows
   * - MROFF
     - 18.8
     - read-back down shift in both thick rows, MG driver, timer switch
   * - RB
     - 16.4
     - reset latch, MG driver, reset request
   * - D
     - 16.3
     - dead latch, DB gate, MG driver
   * - RON
     - 15.8
     - reset request, the shifter's inverter and its thick pull-down
   * - ENB
     - 14.2
     - ENABLE inverter, MG driver, reset request
   * - R
     - 14.0
     - reset latch, dead latch, RB gate
   * - CATH
     - 13.8
     - MG, MR, keeper, sense pair
   * - HC
     - 13.7
     - hold precharge, reset latch, hold capacitor, VQ branch and fixed current
   * - SH
     - 13.6
     - sense pair, down shift, timer's fast path

Every one of these nets is above the 10 fF that the floorplan aimed at. Their span is set by the logic rows, which are about 45 um long, and about a third of each figure is coupling to the neighbouring tracks of the channels. The margins in the tables above include this wiring.
