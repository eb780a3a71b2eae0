Layout
======

Every cell is drawn by the floorplan placer in ``kisquench/placer.py`` from the sizes in its SPICE netlist. You give the placer a floorplan: rows stacked bottom to top, each row a list of islands from left to right, and each island a list of device names. The level shifter's floorplan is an example.

.. code-block:: python

   ROWS = [
       [["XM3", "XM4"], ["XM2"]],
       [["XM5", "XM6"], ["XM1"]],
   ]
   Floorplan(subckt, ROWS, below=["VSS"]).build(gds)

Islands
-------

The devices of one island must share their type and body net. Magic's generator draws them bare, and the island draws what they share.

.. list-table::
   :header-rows: 1

   * - devices
     - island
   * - thick nMOS
     - side by side inside one closed p+ ring on their body net
   * - thick pMOS
     - side by side inside one closed n+ ring in an n-well on their body net, so a pMOS whose source is on VDD needs an island of its own on VDD
   * - thin nMOS
     - one strip on a shared p-tap below the devices
   * - thin pMOS
     - one strip in a shared n-well with its n-tap below the devices
   * - ``Tap(net)``
     - a short p+ substrate tap, for a port such as the mirror's VSS that no device body reaches
   * - res_high_po units
     - side by side on one p+ substrate tap on their body net, each unit a device of its own with a pin column at each end
   * - pnp_05v5_W3p40L3p40
     - side by side 0.4 um apart, with collector, base and emitter each brought up to a pin

An island holds either MOS devices or parts (resistor units and bipolars), never both. The native nfet_05v0_nvt is placed like the other thick nMOS, in its own p+ ring. Islands with more than one native device have not been drawn yet. The test cells ``nvt_island``, ``res_string`` and ``pnp_pair`` hold one island of each new kind. Resistor units that share a net with the unit before them are turned over where needed, so that the shared ends meet, and are joined on first metal. Only the first of the two ends keeps a pin.

A thin device whose source is its body net takes the source straight down to the tap on first metal, as in a standard-cell row, and needs no routing for it. Name a device in ``strapped`` to give it a source strap and pin of its own instead. Do this for current sources, because the tap strip has one pin at its left end and a large current along it drops millivolts. A single finger narrower than 0.78 um brings its source and drain out below its diffusion. A multi-finger device with fingers under 0.78 um is refused, because its straps would not fit.

Islands of a row are spaced by 2.5 um when either holds thick devices, 0.8 um from a substrate tap, 0.5 um between strips of one type and body, and 1.5 um otherwise. Rows are spaced by the same well distances or by their channel, whichever is larger.

Wiring
------

First metal stays inside the devices and rings. Each source, drain and gate gets a pin on third metal, and the pins of one device keep a 0.7 um pitch. A pin rises or falls on third metal into a channel, and the channel's horizontal tracks run on second metal.

A net takes a channel by the rows its pins are in.

.. list-table::
   :header-rows: 1

   * - pins in
     - channel
   * - one row
     - the channel above it, or below it if you name the net in ``below``
   * - one pair of aligned rows
     - the channel between the two rows of the pair
   * - several rows, some of them aligned
     - the channel below the lower row of a pair and the channel above its upper row, so the channel inside a pair carries only that pair's own nets
   * - two neighbouring rows, neither aligned
     - the channel between them
   * - rows further apart
     - neighbouring rows pairwise share the channel between them, a row next to a channel the net already uses joins it, and the channels are joined by a vertical fourth-metal spine

Aligned rows are given as pairs of row indices in ``aligned``. The first islands of the two rows are placed device by device, so that the gate columns of the nth device of each island line up. This is how you draw a row of logic gates: the nMOS strip in one row and the pMOS strip of the same gates in the row above, in the same order.

A net gets a track only from its leftmost to its rightmost pin, and nets whose spans are at least 0.51 um apart share a track (left-edge assignment in ``kisquench/tracks.py``). Where a pin from above and a pin from below of different nets fall within a pitch of each other, the upper net's track is placed above the lower's. If those constraints form a cycle, the placer moves one net of the cycle to the channel above its upper row and gives it a spine. A net with a single pin gets no track.

Tracks are 0.2 um wide. ``widths`` maps a net that carries current to a wider track, in um. The wider width applies only in channels where the net reaches a source, drain or tap, since a gate draws no current, and each track of a channel is as tall as its widest net. A wide net is labelled on its longest wide track, at the left end, or at the middle if you name the net in ``centred``.

Every port is labelled as a pin on its spine, its track or its single pin's pad, and you can label inner nets that a bench probes with ``labels``. The placer refuses a floorplan that names a device twice or leaves one out, an island with mixed devices, and a netlist with subcircuit instances. Read such a netlist with ``netlist.read(path, flat=True)``, which expands each instance into its devices with the instance name as a prefix.

Areas
-----

``signoff run`` prints each cell's area as ``area_um2``. The pixel (``python -m kisquench.blocks.pixel NETLIST GDS``) is placed from its flattened netlist, and ``tests/test_placer.py`` also prints its area against the 1000 um2 stretch target.
