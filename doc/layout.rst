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

The block is 97.9 um wide and 260.8 um tall. From the bottom up it contains:

* substrate ties, the degeneration resistors R_E and base feeds R_B, and the
  emitter bypass capacitors, with the ground bus above them,
* the npn array, with the coupling capacitor and RFIN on its left and the
  dummy base bypass on its right,
* the detector output capacitors and the common-mode bypass,
* the resistor bank: detector loads, common-mode resistor and preamplifier
  loads,
* the preamplifier: bleed sources in their n-well, cascodes, the pair as a
  cross-quad, two rows of thick-oxide tail units and the tail's ties.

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
     - 4 of 2 x 17.5
     - 105 Ohm, 1.2 %
   * - xrpp, xrpn (preamplifier loads)
     - 8 of 1 x 73.75
     - 490 Ohm, 0.3 %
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
shorts and spacing between nets and for gaps within a net, and checks that
every part of N+ active outside the n-well lies within 20 um of a substrate
tie, measured from each point of the active as the kit's rule LU.b states it.
It stops on any finding. The kit's KLayout deck, which signoff runs, flags an
active shape under LU.b only where no part of it comes within 20 um of a tie,
so it does not see a far part of an active that is near a tie elsewhere.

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
     - spines beside the bleed and cascode rows
   * - VBL
     - Metal3
     - channel below the bleed row
   * - VBN
     - Metal3
     - channel below the first tail row
   * - VDD
     - Metal4
     - rail on the right of the resistor bank
   * - VSS
     - Metal3
     - ground bus above the degeneration

Preamplifier
------------

The devices of the preamplifier are drawn from the table PREAMP at the top of
layout/core.py, which gives the device, W, L and fingers of each drawn half,
the number of tail units and rows, and the load segments. Every matched device
is split into two halves, and each row is centred on the block's centre line
with a one-finger dummy and a tie at each end.

.. list-table::
   :header-rows: 1

   * - Row, bottom up
     - Drawn devices, left to right
     - Each half (W / L, fingers)
   * - bleeds (xmbp, xmbn)
     - dummy, P, N, tie, N, P, dummy
     - 33 / 2 um, 4
   * - cascodes (xmcb, xmca)
     - dummy, B, A, A, B, dummy
     - 7.5 / 2 um, 1
   * - pair, lower (xmb, xma)
     - dummy, B, A, dummy
     - 37.5 / 2 um, 4
   * - pair, upper (xma, xmb)
     - dummy, A, B, dummy
     - 37.5 / 2 um, 4
   * - tail (xmt), two rows
     - five units a row
     - 20 / 5 um, 2, sg13_hv_nmos

Every half of a row has the same orientation. The bleeds share one n-well
with VDD ties at both ends and one at the centre, which keeps every PMOS
active within the 20 um of the latch-up rule. The tail units sit under one
ThickGateOx shape a row, which also covers their gate contacts. The tail's
substrate ties lie on the ground channel between its two rows and above its
upper row, one over each unit's centre, so that every part of its active is
within the 20 um of the latch-up rule LU.b. The preamplifier loads are
eight segments each, interdigitated in pairs outside the detector loads, with
both signal ends on the left and both supply ends on the right beside the VDD
rail.

Building and checks
-------------------

``make layout`` builds build/layout/core.gds and the netlist that the
simulations use, and ``make picture`` renders doc/core_layout.png from the
GDS. The netlist is Magic's extraction from ``signoff extract``, copied by
layout/simulation_netlist.py with two changes. Self-heating is turned off in every
npn13G2, because the extraction drops the schematic's ``selft=0`` and the
thermal node then returns NaN in the operating point. Magic writes every
drawn MOS finger as a device of its own (64 in the core), and the fingers
that share all four nets and their sizes are written as one instance with m
(10 in the core). The extraction is of capacitance only, so such fingers are
in parallel, and the kit scales the threshold and mobility mismatch of an
instance by 1 / sqrt(m w l), which keeps their spread. The npn13G2 stay one
instance each, because the kit draws their area mismatch once an instance.
The merge took about an eighth from each whole-channel time step. signoff checks that this netlist matches
the schematic and holds Magic's capacitance. The extraction runs on a copy of
signoff/core.toml without its extracted key, because signoff refuses that
configuration while the netlist is missing or has other ports.

``signoff run signoff/core.toml`` checks the block in its own analog
configuration: DRC in the kit's KLayout deck, LVS against cells/core.spice,
extraction, and the responsivity row with the extracted core inside the
channel, whose other blocks stay schematic (benches/core_responsivity.sp). The
core's schematic carries no estimated wire loads, because the extraction
supplies them.

The 35 GHz match in benches/port.inc is tuned for the extracted core at
typical. Its input there is 0.28 mS in parallel with 6.58 mS of capacitive
susceptance (the schematic core alone gives 0.34 mS and 3.68 mS), and the
shunt coil of 0.867 nH leaves the 1.33 mS that the series arm of the Q 15
section needs. The core then takes 73 % of the available power in a
small-signal run. Every 35 GHz bench, including the core's own, uses this
match alone, and the same windows (benches/rf.inc).

The channel configuration (signoff/channel.toml) simulates the same extracted
netlist in every bench through its own entry for the core.

The planted fault tests/faults/npn_pattern_typo.patch draws one RF device of
the bottom row as a dummy, which LVS must refuse.

Results
-------

From ``bash .ci/run`` on a clean clone at commit 9a2d603, whose core
configuration ended with SIGNOFF PASS. LVS matched 36 devices and 10 ports,
the planted layout fault was caught by LVS, and Magic extracted 827 fF of
wiring. Area is 25287 um2.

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
     - 8.15
     - 3.65
     - 2.25
   * - Rectified voltage at DETP - DETN (mV)
     - 6.71
     - 2.90
     - 2.03

No mismatch was simulated in this configuration. The channel configuration of
the same run simulates every channel bench with the extracted core, and the
README gives its figures.
