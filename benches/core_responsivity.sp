* responsivity at 35 GHz and -40 dBm, with the core drawn and the other blocks as schematics
.include cells/bias.spice
.include cells/gain2.spice
.include cells/trimdac.spice
.include cells/comparator.spice
.control
set rf_start = 45e-9
set rf_window = 15e-9
.endc
.include benches/rf.inc

* the drawn core's wiring adds about 11 fF at RFIN to the schematic's estimate, so the match
* tuned on the schematic passes only 2 % of the available power at 35 GHz (small-signal
* estimate); this coil beside the shunt coil retunes it to 72 %, against 67 % for the schematic
lretune RFIN 0 1.9n
.control
echo "rv = $rv"
.endc
.end
