Pixel
=====

The pixel quenches its SPAD, holds the cathode below breakdown for a dead time set by VQ, recharges it and gives one 1.8 V PULSE for each avalanche. It follows the automatic diode reset of "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), chapter 3, with two sequential monostables, and it is redrawn for SKY130 with a ratioed sense, an interlock of the two cathode switches and a power-on reset. The schematic is ``xschem/pixel.sch``, and ``kisquench/blocks/pixel.py`` lays it out. Sign-off judges every pixel row on the extracted layout.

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

Operation
---------

While the pixel is armed, MR and MG are off and the keeper holds the cathode at VDDH. An avalanche pulls the cathode towards vbrk. The sense pMOS (8/0.5 um) turns on against its 0.42/1 um sink, and its output SH, brought to VDD by a thick inverter, sets the hold latch. MG's gate rises, MG pulls the cathode to VSS, and PULSE rises.

The hold monostable discharges a 2.8/2.8 um MOS capacitor through a VQ-controlled nMOS with a degeneration device, plus a fixed current from two 0.42/20 um thick nMOS in series. The discharge is switched by MG's own gate, so the hold is timed from MG being on and not from the latch. When the capacitor falls through its inverter's threshold, the reset latch is set and it clears the hold latch.

MR turns on only once MG's gate reads low, through the level shifter and a thick driver whose weak 0.42/1 um pull-up makes MR's gate rise slowly and whose 2/0.5 um pull-down makes it fall fast. The reset phase ends when the sense reports the cathode high. The reset timer starts from MR's gate read back through a replica pMOS and a thick down shift, and it ends the reset phase if the sense has not, after a few nanoseconds. The reset latch is cleared from the complement of the same sense signal that the trigger uses, so the trigger always sees the cathode high before the pixel is armed again.

If an arrival fires the diode while MR is on, MR keeps the avalanche latched near vbrk + I_MR R_D. Either the timeout ends the reset phase with the sense still low, or the sense reads the cathode as high, MR turns off and the avalanche quenches. In both cases the armed pixel sees the cathode low and starts one more hold, which gives one more PULSE edge.

MG's gate is driven only while MR's gate reads back as off, and MR is requested only while MG's gate reads low, so the two switches never conduct together. ENABLE low forces the hold latch set, clears the reset latch and holds the hold capacitor discharged. When ENABLE rises, the pixel runs exactly one reset phase at once, whatever VQ is, and a marker latch keeps PULSE low during that phase. The power-on reset gates ENABLE with two conditions: VDDH above abs(V_TP) + V_TN of two thick devices, and VDD up for a delay set by a long pMOS charging a MOS capacitor.

With VDD at 0 V, two 0.42/20 um thick devices keep MR off from VDDH alone. A pull-up on VDDH, gated by VDD, holds the level shifter's OUTB at VDDH, so the shifter's cross-coupled pMOS on OUT turns off, and a pull-down gated by VDDH then holds OUT low. MR's driver pulls MR's gate to VDDH. The pull-down alone is not enough: in schematic runs of the ``powerup`` bench before the pull-up was added, the shifter latched with OUT at VDDH at tt and the hot corners, and MR then held the first avalanche latched with about 1 mA. With VDD up, the pull-up conducts only while the shifter pulls OUTB low in the reset phase, against 8/0.5 um.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - role
   * - MG
     - nfet_g5v0d10v5
     - 4/0.5
     - quench and hold
   * - MR
     - pfet_g5v0d10v5
     - 10/0.5, two fingers
     - recharge
   * - KEEP
     - pfet_g5v0d10v5
     - 0.42/20
     - idle keeper, gate on VSS
   * - SP, SN
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 8/0.5, 0.42/1
     - ratioed sense and its sink, gate on VDD
   * - RP, RN
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 2/0.5, 1/0.5
     - MR gate read back
   * - D1P, D1N
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 2/0.5, 3/0.5
     - sense down shift on VDD, whose pMOS source is on VDD
   * - D2P, D2N
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 3/0.5, 2/0.5
     - read-back down shift on VDD, whose pMOS source is on VDD
   * - OPU, OPD
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 0.42/20
     - hold MR off from VDDH alone, gates on VDD and VDDH
   * - PD1, PD2, PD2B, PD3
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 0.42/0.5, 0.42/20 twice in series, 0.42/0.5
     - VDDH detector of the power-on reset
   * - I1P, T1N, T2N, T3N, S1P, S2P, H3N, H4N
     - pfet_01v8, nfet_01v8
     - 2/0.15, and 1/0.15 for H3N and H4N
     - trigger and set gates of the quench path
   * - H1P, H2P, H1N, H2N
     - pfet_01v8, nfet_01v8
     - 6/0.15, 1/0.15
     - hold latch output H, which reaches the hold, reset and MG gates
   * - L1P, L2P, L1N, L2N
     - pfet_01v8, nfet_01v8
     - 4/0.15, 1/0.15
     - reset latch output R
   * - G3P, G3N, G1N, G2N
     - pfet_01v8, nfet_01v8
     - 4/0.15, 2/0.15, 2/0.15, 2/0.15
     - MG gate driver and its NAND
   * - DRP, DRN
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 0.42/1, 2/0.5
     - MR gate driver
   * - HCAP, HQ, HD, HF1, HF2
     - nfet_01v8, nfet_g5v0d10v5
     - 2.8/2.8, 2/0.15, 0.84/1, 0.42/20
     - hold monostable
   * - TCAP, TL
     - nfet_01v8, nfet_g5v0d10v5
     - 2.4/2.4, 0.42/2
     - reset timeout

Layout
------

``kisquench/blocks/pixel.py`` places the flattened netlist, with the level shifter's six devices named ``XLS_XM1`` to ``XLS_XM6``, as rows of islands by the floorplan placer (``doc/layout.rst``). From the bottom:

.. list-table::
   :header-rows: 1

   * - rows
     - contents
   * - 0 and 1
     - enable and power-on reset gates, nMOS under pMOS
   * - 2 and 3
     - hold capacitor and its switches, the reset latch and its set and clear gates
   * - 4 and 5
     - quench path from the down shift's output through the trigger to the hold latch
   * - 6 and 7
     - MG gate driver, reset request, reset timer and the shifter's inverter
   * - 8
     - one p+ ring of thick nMOS: the shifter's pull-downs and OPD, MR's driver pull-down, the read-back sink and down shift, the detector and timer devices, then MG, the sense sink and the sense down shift at the right
   * - 9
     - one n+ ring on VDDH with the keeper, MR, the sense pMOS, the read-back replica, MR's driver pull-up, the shifter's pull-ups and PD1, and beside it one n+ ring on VDD for the two down-shift pMOS
   * - 10 to 12
     - the 0.42/20 um devices in rings of their own: PD2 and PD2B, HF1 and HF2, OPU
   * - 13 and 14
     - PULSE output and the enable marker latch

The keeper's drain, MR and the sense gate sit at the left of the VDDH ring, right above MG, so the cathode runs in the one channel between rows 8 and 9. Every thick device sits in a closed ring, and ``make check-rings`` checks all six rings of the pixel. The down shifts' pMOS, whose sources are on VDD, have their own n-well and n+ ring on VDD. MG's and MR's gate nets are labelled ``MG_GATE`` and ``MR_GATE`` in the top cell for the ``enable`` bench.

Sign-off on the layout
----------------------

The figures below come from ``signoff run signoff/kisquench.toml`` on commit 79ac1ca, on the netlist that Magic extracts from the layout, at the seven sign-off corners and at vbrk 0.5 V and 1.5 V where the row asks for both. The schematic column is the ``.ci/run`` on commit aee0b83, before the devices of the quench and reset paths were resized for the layout's wiring.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted, worst
     - where
     - schematic, aee0b83
   * - quench_delay
     - at most 2 ns
     - 1.727 ns
     - ss_cold, vbrk 1.5 V
     - 0.873 ns
   * - deadtime_min
     - at most 10 ns
     - 9.06 ns
     - ss_hot, vbrk 1.5 V
     - 4.93 ns
   * - deadtime_max
     - at least 50 ns
     - 132.6 ns (371.2 ns at most)
     - ff_cold, vbrk 0.5 V
     - 91.7 ns
   * - single_pulse
     - exactly 1 edge
     - 1 edge
     - every corner
     - 1 edge
   * - recovery
     - at most 20 ns
     - 25.18 ns, missed
     - ss_hot, vbrk 0.5 V
     - 16.1 ns
   * - idle_droop
     - at most 1 % of V_EX
     - 0.066 %
     - ff_hot
     - 0.066 %
   * - switch_overlap
     - 0 ns
     - 0 ns
     - every corner
     - 0 ns
   * - disabled_pulses
     - 0
     - 0
     - every corner
     - 0
   * - enable_rearm
     - at most 20 ns
     - 6.52 ns
     - ss_hot
     - 3.02 ns
   * - count_loss
     - at most 5 %
     - 15.54 %, missed
     - ss_hot
     - not run
   * - vdd_first_current
     - at most 1 uA
     - 0.14 uA
     - ss_cold
     - not run
   * - vddh_first_current
     - at most 10 uA
     - 6.84 uA
     - ff_cold
     - not run
   * - kickback (stretch)
     - at most 50 mV
     - 42.1 mV
     - ff_cold, vbrk 0.5 V
     - 36.5 mV
   * - count_model (stretch)
     - at most 10 %
     - 12.87 %, missed
     - ss_hot
     - not run
   * - pixel_area (stretch)
     - at most 1000 um2
     - 6812 um2, missed
     - drawn
     - not drawn

The crossed rows hold at their corners: ``quench_delay`` 1.23 ns (ss_cold, VDDH 3.6 V) and 0.99 ns (ff_cold, VDDH 3.0 V), ``deadtime_min`` 8.40 ns and 5.80 ns, ``switch_overlap`` 0 ns and 0 ns, ``enable_rearm`` 6.10 ns and 4.13 ns.

Recovery and count loss are missed at the ss corners. An arrival inside the reset phase waits for the reset timeout, which must outlast the slowest normal reset, and for MR's gate to be read back as off through a deliberately weak sink. Halving the timeout gave 4 PULSE edges for one arrival at ss_cold, and a sink of 1/0.5 um gave 0.82 ns of switch overlap at ff_hot, so neither was kept. Count loss follows, because arrivals after tau but inside the reset phase still fire the diode.

``kickback_mv`` is the larger of the cathode's peak above VDDH in the 40 ns after re-arming and the step left at the end of that time. ``droop_pct`` is the lowest cathode level from 1 us to 6 us below VDDH, so a leak that settles early is seen too.

MR's gate rises from 10 % to 90 % of VDDH in 1.10 ns at ff_cold, 1.60 ns at tt and 2.44 ns at ss_hot, and falls in 0.11 ns to 0.19 ns. MR's source-gate voltage reaches 0.5 V from 0.40 ns (ff_cold) to 0.75 ns (ss_hot) after MG's gate has fallen through 0.5 V. These edge figures come from a transient of one arrival at VQ = VDD on the schematic netlist of commit aee0b83, run while sizing and not kept as a bench.

The fault ``recharge_shrunk`` cuts MR to 0.42 um in the schematic, and the layout follows it. The cathode then never reaches 90 % of V_EX, so ``deadtime_min`` fails. The fault ``reset_via_removed`` drops the second-metal vias between MR's drain and the cathode's track in the layout, which both ``lvs`` and ``deadtime_min`` must catch.

Open points
-----------

- ``recovery`` and ``count_loss`` miss at the ss corners, as above, and stay in ``signoff/pending``.
- The pixel takes 6812 um2 against the 1000 um2 stretch row. Its channels, not its devices, take most of the area.
- The sense trips at 1.785 V at ss_cold on the schematic, only 0.064 V above vbrk + I_MR R_D (``doc/sizing.rst``). The 3 sigma mismatch case of the sense pair belongs to the crossing study, which is not run yet.
