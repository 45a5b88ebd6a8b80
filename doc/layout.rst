Core layout
===========

The core (cells/core.spice) is the one drawn block of the channel. The script
layout/core.py draws it with gdstk into build/layout/core.gds. The npn13G2
devices are instances of the kit's own cell from sg13g2_pr.gds, and every
rppd, cap_cmim, MOS and substrate or well tie is a KLayout PCell of the kit's
SG13_dev library. layout/pcell.py generates one PCell a KLayout run into
build/layout/pcells, where the gdstk script reads it.

.. image:: core_layout.png
   :width: 240

Floorplan
---------

The block is 92.7 um wide and 196.4 um tall. From the bottom up it contains:

* substrate ties, the degeneration resistors R_E and base feeds R_B, and the
  emitter bypass capacitors, with the ground bus above them,
* the npn array, with the coupling capacitor and RFIN on its left and the
  dummy base bypass on its right,
* the detector output capacitors and the common-mode bypass,
* the resistor bank: detector loads, common-mode resistor and preamplifier
  loads,
* the preamplifier pair as a cross-quad with dummies, its tail row and the
  tail's ties.

The RF side (DETN, brf, erf) is drawn on the left and the dummy side (DETP,
bdum, edum) mirrors it on the right. RFIN enters on TopMetal1 at the left edge
and reaches the top plate of the coupling capacitor directly. The bottom plate
joins the brf spine on Metal5 4.4 um away, beside the array.

The npn array is three rows of four devices, in common centroid for all three
groups:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - top
     - Q_RF, Q_DUM, Q_DUM, Q_RF
   * - middle
     - Q_REF, Q_REF, Q_REF, Q_REF
   * - bottom
     - Q_DUM, Q_RF, Q_RF, Q_DUM

Resistors
---------

Every resistor of more than 10 kOhm is drawn as straight series segments,
interdigitated with its partner and in common centroid about the block's
centre line. Each joint adds two rppd contact heads, about 35 Ohm um / w each
in the kit's model, so a drawn resistor is slightly above its schematic value.
LVS merges the segments and compares the summed length.

.. list-table::
   :header-rows: 1

   * - Instance
     - Segments (w x l, um)
     - Added by the joints
   * - xrlp, xrln (loads)
     - 4 of 1 x 28.75
     - 210 Ohm, 0.7 %
   * - xrcm (common mode)
     - 4 of 2 x 31.75
     - 105 Ohm, 0.6 %
   * - xrpp, xrpn (preamplifier loads)
     - 4 of 1 x 42.75
     - 210 Ohm, 0.5 %
   * - xrer, xrer2, xred (R_E)
     - 2 of 1 x 18.75
     - 70 Ohm, 0.7 %
   * - xrbr, xrbd (R_B)
     - 1 of 0.5 x 9.5
     - none

Routing
-------

Inside the npn array the collectors and bases run on Metal1 stubs to Metal2
tracks between the rows, and the emitters on Metal3 tracks over the device
centres. Each array net leaves on its own Metal4 spine at the side of its
group. Elsewhere the pins rise to Metal4, run vertically on Metal4 and join
along Metal3 channels between the rows of devices. The MIM plates use Metal5
and TopMetal1. Before it writes the GDS, the script checks every metal for
shorts and spacing between nets and for gaps within a net, and stops on any
finding.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RFIN
     - TopMetal1
     - left edge, beside the coupling capacitor
   * - IREF
     - Metal4
     - spine right of the array
   * - DETP, DETN
     - Metal4
     - spines beside the output capacitors
   * - PREP, PREN
     - Metal4
     - spines beside the cross-quad
   * - VBN
     - Metal3
     - channel below the tail row
   * - VDD
     - Metal4
     - rail on the right of the resistor bank
   * - VSS
     - Metal3
     - ground bus above the degeneration

Preamplifier
------------

The pair, tail and loads of the preamplifier are drawn from the table PREAMP
at the top of layout/core.py: device type, W, L and fingers of each drawn pair
half and tail device, the number of tail devices, the load segments, the rail
of the loads, the rail of the tail and the tail's gate net. A pmos pair gets
one n-well with its dummies and ties on the pair's source, and a pmos tail its
own well with ties above and below it. A variant with a pmos pair and tail,
loads to VSS and a tail gate VBP was drawn from a matching scratch schematic
and passed DRC and LVS. It is not part of the project.

Building and checks
-------------------

``make layout`` builds build/layout/core.gds and the netlist that the
simulations use, and ``make picture`` renders doc/core_layout.png from the
GDS. The netlist is Magic's extraction from ``signoff extract`` with
self-heating turned off in every npn13G2 by layout/thermal.py, because the
extraction drops the schematic's ``selft=0`` and the thermal node then
returns NaN in the operating point. signoff checks that this netlist matches
the schematic and holds Magic's capacitance.

``signoff run signoff/core.toml`` checks the block in its own analog
configuration: DRC in the kit's KLayout deck, LVS against cells/core.spice,
extraction, and the responsivity row with the extracted core inside the
channel, whose other blocks stay schematic (benches/core_responsivity.sp). The
core's schematic carries no estimated wire loads, because the extraction
supplies them.

The drawn core has about 11 fF more at RFIN than the schematic with its wire
estimate, mostly the brf wiring. The bench's match, tuned on the schematic,
would then pass only about 2 % of the available power. The core's
responsivity deck therefore adds a 1.9 nH coil, with 0.1 Ohm in series, beside
the match's shunt coil, which restores a small-signal estimate of 72 %
against 67 % for the schematic. The deck uses the noise bench's settling
windows (60 ns of 35 GHz transient), because the whole channel with the
drawn core takes about 30 s of CPU a nanosecond at the 0.5 ps step.

The planted fault tests/faults/npn_pattern_typo.patch draws one RF device of
the bottom row as a dummy, which LVS must refuse.

Results
-------

From ``signoff run signoff/core.toml -j 2`` at commit 6849bb2, whose last line
was SIGNOFF PASS. Area is 18210 um2.

.. list-table::
   :header-rows: 1

   * - Check
     - typical
     - slow_cold
     - fast_hot
   * - DRC errors
     - 0
     -
     -
   * - LVS
     - match
     -
     -
   * - Responsivity, extracted core (MV/W, at least 0.3)
     - 3.91
     - 1.62
     - 1.05
   * - Responsivity, schematic core, for comparison (MV/W)
     - 3.79
     - 1.65
     - 1.08

The schematic figures are the channel configuration's from the README, taken
with the earlier 45 ns and 15 ns windows and the schematic's wire estimates.
