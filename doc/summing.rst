Summing output
==============

The summing output turns the eight pixels' PULSE outputs into one current. Each of its eight unit cells steers about 100 uA to OUTP while its D input is high and to OUTN otherwise, so the OUTP current counts the pixels that are in their dead time and can stand in for an APD at the input of your transimpedance amplifier. It follows the current-steering readout of "Single Photon Avalanche Diodes for Optical Communications" (Chitnis), chapter 5, redrawn for SKY130 with its own current reference. The schematics are ``xschem/summing.sch``, ``xschem/summing_unit.sch`` and ``xschem/summing_reference.sch``, all three written by ``xschem/summing_draw.py``. Edit the sizes there and run ``python3 xschem/summing_draw.py`` to redraw them. ``kisquench/blocks/summing.py`` draws the layout, and sign-off judges the rows on its netlist extracted with resistance and capacitance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - description
   * - D0 to D7
     - input
     - 1.8 V
     - steer unit k to OUTP while high, to OUTN while low
   * - OUTP
     - inout
     - 0 V to about 0.6 V
     - summed current of the units whose D is high, into the receiver's input
   * - OUTN
     - inout
     - 0 V to about 0.6 V
     - current of the other units, to a dummy load or VSS
   * - VDD
     - supply
     - 1.8 V
     - unit cells, their drivers and the VBP diode
   * - VDDH
     - supply
     - 3.3 V
     - current reference
   * - VSS
     - ground
     -
     -

Unit cell
---------

The unit cell (``summing_unit``) holds a pfet_01v8 current source of 70/1 um (MSRC) with its gate on VBP, and a pair of pfet_01v8 switches of 10/0.15 um (MSP to OUTP, MSN to OUTN) on the common node COM. The switch that is on is saturated and cascodes the source, so the cell has no separate cascode device. All three devices have their n-well on VDD. The saturation margins of the source and the switch at the four extreme corners are in ``doc/sizing.rst``.

The driver turns D into the two switch gates. GN is D through two inverters, and GP is D through a pass gate that is always on and one inverter, so both paths have two stages. In a transient of the unit cell alone with VBP held, run while the cell was drawn and not kept in the repository, the 50 % points of GP and GN were within 5 ps of each other and the gates crossed between 0.82 V and 1.15 V at tt, ss -40 C and ff 125 C. No committed bench measures this skew yet; the ``glitch`` bench measures its effect on OUTP.

Reference
---------

The row has no current reference input, so ``summing`` makes its own on VDDH in thick devices (``summing_reference``). Its output is the current that the sink MSK draws from VBP. VBP is the gate of the diode-connected MDP (70/1 um, the same as each unit source) above the replica switch MRS, whose gate is at 0 V, so MDP sees the drain voltage of a unit source that is steering.

Core
~~~~

The core is a Banba reference. The pnp Q1 (pnp_05v5, 3.4 um square) sits at node A with R1A to VSS, and node B has R1B to VSS and R2 in series with eight pnps to VSS. An amplifier holds A and B equal, and each branch then carries

   I = V_BE / R1 + dV_BE / R2

with dV_BE = (kT/q) ln 8. Every core resistor is a string of res_high_po units of 0.69/3.1 um, about 1.99 kohm each at tt and 27 C. R1A has 44 units, R1B 37 and R2 3. res_high_po rises by about 0.05 % per K, and ngspice simulates that coefficient, so the sizing runs and sign-off see the same resistor. V_BE falls by about 2 mV per K, so the two terms share the current about evenly, and the ratio of R1B to R2 sets the temperature coefficient. R1B was chosen from sweeps of the unit count, and the unit length then set the current to 100 uA. The sizing report gives the current over temperature at each model section, with a spread of 1.0 % to 1.2 % from -40 C to 125 C (``make sizing`` on commit 9fdb17a).

R1A is 1.2 times R1B on purpose. Below the current where the pnps conduct, A and B would otherwise both be I R1 and the amplifier would see no difference, so any offset could hold the core at a low current. With R1A longer, A stays above B there, and the loop drives the current up until Q1 conducts.

The amplifier is a thick pMOS pair (MIA, MIB, 40/8 um) with an nMOS mirror load and no degeneration. Its output OA drives MD, which sets the current of the bank's diode leg. The 120/10 um thick nMOS MK on OA sets the dominant pole. Because half the current is the dV_BE term, an offset between A and B moves the current by about 0.9 % per mV, so the pair is large and has no degeneration, which would multiply the load's offset. The bank legs into A and B are the other large term of the reference's mismatch. These sensitivities come from operating points with a 1 mV source in series with each gate, run while sizing and not kept in the repository.

Bank
~~~~

The bank is a low-voltage cascode of pfet_g5v0d10v5 devices of 10/4 um with two fingers. The diode leg passes its current through RC (eight res_high_po units of 0.69/10 um) from PG to CG, so the cascode gates sit about 0.85 V below the source gates. One leg each feeds A and B, and five legs feed the copy. Shorter bank devices would raise the pole at PG and speed up the loop, but with a 10/2 um bank the total current spread by about 2.5 % (sigma over 60 samples at tt) against 1.6 % at 10/4 um, in runs made while sizing and not kept.

The plan placed the stacked-diode cascode mirror primitive (``cascode_mirror``) here. With two diodes in series its input node sits at VDDH minus two V_SG, about 0.6 V at ss -40 C with VDDH at 3.0 V, below the 0.8 V that node A needs there, so the bank takes the primitive's devices in the low-voltage form instead. The primitive remains a cell of its own.

Start-up
~~~~~~~~

MS1 copies the bank current into SU against the long pull-down MS2. While the bank is off, SU is low and MS3 (0.5/8 um) pulls OA up, which turns MD and the bank on. Once the bank carries a few percent of its current, SU rises to VDDH and MS3 is off. MS3 is weak on purpose. A stronger pull-up charged OA well past its final value, and the amplifier then took over a microsecond to bring it back.

The ``refstart`` bench ramps one supply from 0 V over 1 us and then the other, in both orders, and prints the time from the later supply at 90 % to the unit current staying within 2 % of its final value. It fails a run in which the unit current ends under 50 uA, because then the reference has not started.

The other summing benches start from the reference's operating point, with ``.nodeset`` on its labelled nets, instead of ramping the supplies and waiting. At ss_cold the figures of ``mismatch``, ``glitch`` and ``compliance`` agree with the ramped start within 0.001 %, and the ``mismatch`` figures of ten samples at tt within 0.004 % (``signoff sim`` of the old and new decks on the netlist of commit f020c17).

Copy into the 1.8 V domain
~~~~~~~~~~~~~~~~~~~~~~~~~~

The five output legs feed 100 uA into node X. X is the gate of the twin MTW and of the sink MSK, two equal thick nMOS of 40/4 um. The sink's drain is VBP, which sits near 0.32 V at ss -40 C, so a plain mirror whose twin sits at V_DS = V_GS would copy 5 % to 16 % low. The native nMOS MCAS (nfet_05v0_nvt, 10/1 um) between X and the twin's drain Y instead holds Y at VBP. The small amplifier MCV/MCY with its thick pMOS pair compares Y with VBP and drives MCAS's gate, and MCC sets its dominant pole. A native device is used because its gate must sit only a few hundred mV above Y, which the amplifier's output can reach at every corner.

The sink runs at the edge of saturation at ss -40 C, where VBP is lowest. The sizing report gives its V_DS and V_DSAT side by side with the twin's at tt and the four extreme corners, at each resistor corner. The copy still holds where the sink drops out of saturation, because the twin's drain follows the sink's. A wider sink would leave MCAS without drain voltage at ff 125 C, where VBP rises to about 0.93 V.

Loops
~~~~~

The reference has two loops. The core loop runs from OA through MD and the bank back to A and B, and the copy loop from MCAS's gate through Y back into MCY. The sizing script breaks each one at a gate with a large inductor and gives its phase margin at the seven corners. The core loop has the least, 63.7 deg at ff_cold, and the copy loop at least 86.4 deg (``make sizing`` on commit 9fdb17a). At tt the script also runs the ``loop`` bench with MK cut to 60/10 um and 40/10 um, where it reads 20.1 % and 41.9 % against 19.6 % and 38.1 % predicted from the phase margins of 48.5 deg and 32.6 deg.

Sign-off simulates ``summing`` through its pins, where no loop can be broken, so the ``loop`` bench steps the cell from outside. It switches D0 up and down, then steps VDDH up by 100 mV over 50 ns and back. For the unit current (the sum of OUTP and OUTN over eight) and for VBP it averages each response over 5 ns, skips the first 100 ns after the drive stops, and prints the largest ratio of a lobe of the deviation from the final value to the lobe before it, from the largest lobe on. A supply step drives the loop through fast paths as well, so the response first swings one way and then back, which is not ringing. The lobe ratio counts only what follows, and for a second-order loop it equals the step overshoot.

Layout
------

The layout is 283.3 um by 112.1 um, 31754 um2 (``make layouts`` on commit 1e52703). It has six rows, from the bottom:

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - 0 and 1
     - the eight drivers, nMOS under pMOS with each gate over its pair
   * - 2
     - MRS and MDP, then ten slots of a switch, a source and a switch: a dummy slot, the eight unit cells and a dummy slot
   * - 3
     - the thick nMOS of the reference (MSK with MTW, MCAS, then the core's MD, MLA, MLB, MK and MS2), each island in its own ring
   * - 4
     - the thick pMOS: the bank with MT, MS1 and MCT, then the pair MIA and MIB with MS3, MCV, MCY and MCC
   * - 5
     - the resistor strings in chain order (R1A, R1B, R2, RC) on one substrate tap, and the nine pnps

The slots of row 2 sit at a pitch of 23.85 um, which the tiler checks as it places them. The dummies are copies of the unit's source and switches with every terminal on VDD. Every thick device is inside a closed ring (``make check-rings``, 23 rings). The resistor units of a string alternate in orientation, so that neighbouring ends meet and are joined on first metal without a via.

The unit sources and MDP take their sources to the VDD track with a strap and pin of their own, and VDD is fed at the middle of that track, which is 8 um wide. In a first layout the sources were tied to their tap strip, and the 0.8 mA of the eight units ran along the strip to its one pin. The far units then had up to 9 mV less source-gate voltage than MDP, and the unit current with all eight units on was 11 % lower than with the wiring resistance removed (operating points on the extracted netlist at tt, not kept). With their own straps the source-gate voltages of MDP and the eight units agree within 0.4 mV at tt in the same runs. MSK and MTW are placed at the left end of their row, above MRS and MDP, so that the 100 uA that MSK draws from VBP does not run along the gate track of the units.

OUTP and OUTN run the length of the unit row on 3 um second-metal tracks in the channel above it. Their wiring in the extracted netlist is:

.. list-table::
   :header-rows: 1

   * - net
     - capacitance
     - largest neighbours
     - pin to a switch drain
   * - OUTP
     - 62.0 fF
     - VBP 16.9 fF, VSS 11.5 fF, OUTN 4.0 fF
     - 62.2 ohm to 69.2 ohm
   * - OUTN
     - 58.6 fF
     - VSS 22.7 fF, VBP 12.2 fF, OUTP 4.0 fF
     - 62.9 ohm to 69.9 ohm

The resistance from the pin to a switch's drain terminal is mostly the switch's own diffusion contacts and drain strap, the same for every unit. The track adds at most 7 ohm from the nearest switch to the farthest, and this is in series with the 300 ohm load. These figures come from the netlist that ``make signoff`` extracted on commit 1e52703, with the resistance found by solving each net's resistor network in a script that is not kept.

Results
-------

The rows below are judged on the layout extracted with resistance and capacitance. The mismatch rows run 10 samples at tt, and ``unit_sigma`` runs 40. Every figure is from ``make signoff`` on commit 1e52703. The ``loop``, ``refstart`` and ``rise`` decks then moved to coarser steps, which changed their figures at the checked corner by 2.6 %, 0.4 % and 1.1 % (``signoff sim`` at ff_cold, ss_hot and ff_cold).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - ``unit_current_low_mc``
     - at least 90 uA
     - 96.20 uA
     - tt, 10 samples
   * - ``unit_current_high_mc``
     - at most 110 uA
     - 102.3 uA
     - tt, 10 samples
   * - ``inl_mc``
     - at most 0.5 unit
     - 0.018 unit
     - tt, 10 samples
   * - ``inl_mc_ss_cold``
     - at most 0.5 unit
     - 0.020 unit
     - ss_cold, 10 samples
   * - ``summing_unit_low``
     - at least 97 uA
     - 96.76 uA, open (see below)
     - ff_hot
   * - ``summing_unit_low_joined``
     - at least 97 uA
     - 97.92 uA
     - ff_hot
   * - ``summing_unit_high``
     - at most 103 uA
     - 100.23 uA
     - ss_cold
   * - ``reference_startup``
     - at most 2000 ns
     - 1700 ns
     - ss_hot, VDD first
   * - ``reference_startup_mc``
     - at most 2000 ns
     - 1111 ns
     - tt, VDD first, 10 samples
   * - ``reference_phase_margin``
     - at most 20 %
     - 6.6 %
     - ff_cold
   * - ``summing_rise``
     - at most 1.5 ns
     - 0.407 ns
     - ss_cold
   * - ``unit_sigma`` (stretch)
     - at most 2 %
     - 1.41 %
     - tt, 40 samples
   * - ``glitch`` (stretch)
     - at most 20 fC
     - 13.5 fC
     - ss_hot
   * - ``compliance`` (stretch)
     - at least 0.6 V
     - 1.01 V
     - ss_hot

The extracted unit step is about 1.2 % below the schematic's at every corner (96.76 uA against 98.11 uA at ff_hot), and almost all of that comes from the resistor heads. The extraction gives each res_high_po head the resistance of its slot licon, about 11.6 ohm, but the kit model's head resistance already holds the licon ("head/tail resistance, dominated by the slot licons", in the SkyWater PDK documentation of the P+ poly precision resistors). Each 1.9 kohm core unit therefore reads about 23 ohm high. The ``joined`` bench runs the ``mismatch`` deck on the extracted netlist with the 88 joints between two units set to 1 milliohm, and reads 97.92 uA to 101.2 uA over the seven corners. ``summing_unit_low`` stays open with a ``tool:`` row in ``signoff/pending``, and ``summing_unit_low_joined`` stands in for it. The joint resistance that ``joined`` removes is almost all licon, since the twelve mcons of a head add under 1 ohm.

The ``rise`` bench switches D0 to D7 up together into 300 ohm and 1 pF. The load alone gives 2.2 x 300 ohm x 1 pF = 0.66 ns for 10 % to 90 %, and on the schematic the bench reads 0.635 ns to 0.660 ns. On the extracted layout it reads 0.31 ns to 0.41 ns. At ff_cold OUTP reaches 10 % 0.31 ns after the D edge and 90 % 0.70 ns after it, where a current step at the edge would give 0.03 ns and 0.69 ns, so the current arrives late and then overshoots. The ``glitch`` figure grew in the same way, from 2.3 fC on the schematic to 13.5 fC. The row ``output_rise`` of ``row8`` adds the pixels' PULSE edges.

The start-up is longest with VDD up first, because the reference then starts only with VDDH, and at ss_hot, where the core loop is slowest. With VDDH up first the reference is running before VDD arrives, and the unit current settles 198 ns to 735 ns after VDD reaches 90 % on the extracted layout.

The sigma of ``unit_sigma`` holds the reference's own mismatch, which moves every unit together, as well as the unit source's. The fault ``current_source_l_cut`` shortens the source of the unit that D0 steers to 0.5 um. Both ``unit_current_high_mc`` and ``inl_mc`` then fail, as they must. The fault ``outp_outn_short`` bridges the OUTP and OUTN tracks with a third-metal strap, and ``lvs`` fails. Sign-off does not extract a cell whose ports are shorted, so its ``inl_mc`` entry gives no value, and a ``tool:`` row in ``signoff/pending`` records it.

The reference current at the seven corners is the sink's current, and the unit current the OUTP current over eight, from the sizing report (``make sizing`` on commit 9fdb17a).

.. list-table::
   :header-rows: 1

   * - corner
     - sink (uA)
     - unit (uA)
   * - tt
     - 100.50
     - 100.64
   * - tt_cold
     - 99.81
     - 99.93
   * - tt_hot
     - 99.23
     - 99.43
   * - ss_cold
     - 101.21
     - 101.26
   * - ss_hot
     - 100.73
     - 100.84
   * - ff_cold
     - 98.25
     - 98.45
   * - ff_hot
     - 97.67
     - 98.18

The resistors are typical at every sign-off corner. At the kit's resistor corners with typical transistors (the tt models with the resistor files of the kit's ``ll`` and ``hh`` sections), the sink current moves to 117.37 uA (low) and 88.45 uA (high), from 100.50 uA, in the same sizing run. res_high_po spreads by about 15 % either way, and no passive of the kit is tighter, so the unit-current rows of the row cannot hold there. A trim or an external reference is needed for that.
