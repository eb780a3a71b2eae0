Pixel
=====

The pixel quenches its SPAD, holds the cathode below breakdown for a dead time set by VQ, recharges it and gives one 1.8 V PULSE for each avalanche. It follows the automatic diode reset of "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), chapter 3, with two sequential monostables, and it is redrawn for SKY130 with a ratioed sense, an interlock of the two cathode switches and a power-on reset. The schematic is ``xschem/pixel.sch``. Its layout is not drawn yet, so sign-off judges every pixel row on the schematic netlist.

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

With VDD at 0 V, a 0.42/20 um thick pull-down on the level shifter's output holds MR's driver input low, so MR's gate follows VDDH and MR stays off from VDDH alone.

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
     - 1/0.5, 0.42/1
     - MR gate read back
   * - D1P, D1N, D2P, D2N
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 1/0.5
     - down shifts on VDD, whose pMOS sources are on VDD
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

Sign-off on the schematic
-------------------------

The figures below come from the ``signoff run signoff/kisquench.toml`` that ``.ci/run`` made on commit aee0b83, on the schematic netlist, at the seven sign-off corners and at vbrk 0.5 V and 1.5 V where the row asks for both.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - where
   * - quench_delay
     - at most 2 ns
     - 0.873 ns
     - ss_cold, vbrk 1.5 V
   * - deadtime_min
     - at most 10 ns
     - 4.93 ns
     - ss_hot, vbrk 1.5 V
   * - deadtime_max
     - at least 50 ns
     - 91.7 ns (244.8 ns at most)
     - ff_cold, vbrk 0.5 V
   * - single_pulse
     - exactly 1 edge
     - 1 edge
     - every corner
   * - recovery
     - at most 20 ns
     - 16.1 ns
     - ss_hot, vbrk 0.5 V
   * - idle_droop
     - at most 1 % of V_EX
     - 0.066 %
     - ff_hot
   * - switch_overlap
     - 0 ns
     - 0 ns
     - every corner
   * - disabled_pulses
     - 0
     - 0
     - every corner
   * - enable_rearm
     - at most 20 ns
     - 3.02 ns
     - ss_hot
   * - kickback (stretch)
     - at most 50 mV
     - 36.5 mV
     - ff_cold, vbrk 0.5 V

``kickback_mv`` is the larger of the cathode's peak above VDDH in the 40 ns after re-arming and the step left at the end of that time. ``droop_pct`` is the lowest cathode level from 1 us to 6 us below VDDH, so a leak that settles early is seen too.

MR's gate rises from 10 % to 90 % of VDDH in 1.10 ns at ff_cold, 1.60 ns at tt and 2.44 ns at ss_hot, and falls in 0.11 ns to 0.19 ns. MR's source-gate voltage reaches 0.5 V from 0.40 ns (ff_cold) to 0.75 ns (ss_hot) after MG's gate has fallen through 0.5 V. These edge figures come from a transient of one arrival at VQ = VDD on the same netlist, run while sizing and not kept as a bench.

The fault ``recharge_shrunk`` cuts MR to 0.42 um. The cathode then never reaches 90 % of V_EX, so ``deadtime_min`` gives no value at any corner and fails.

Open points
-----------

- The benches run on the schematic only. The layout, the crossed-supply rows and the ``powerup`` and ``countloss`` benches come with the pixel layout.
- A draft power-up transient with VDD up first stopped in ngspice with a time step too small at the moment VDDH began to rise, at tt, ff_hot and ss_cold. The same draft with VDDH first armed the pixel at all three corners. The ``powerup`` bench must find the cause.
- The sense trips at 1.784 V at ss_cold, only 0.069 V above vbrk + I_MR R_D (``doc/sizing.rst``). An arrival during the reset phase then ends either through the timeout or through the quench path described above, and both give one more PULSE edge on the schematic. The 3 sigma mismatch case of the sense pair belongs to the crossing study, which is not run yet.
