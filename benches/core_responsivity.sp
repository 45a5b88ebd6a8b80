* responsivity at 35 GHz and -40 dBm, with the core drawn and the other blocks as schematics
* the windows are the noise bench's, because the drawn core's transient takes about 30 s of cpu a ns
.include cells/bias.spice
.include cells/gain2.spice
.include cells/trimdac.spice
.include cells/comparator.spice
.control
set rf_start = 30e-9
set rf_window = 10e-9
.endc
.include benches/rf.inc

* the drawn core's wiring adds about 11 fF at RFIN to the schematic's estimate, so the match
* tuned on the schematic passes only 2 % of the available power at 35 GHz (small-signal
* estimate); this coil beside the shunt coil retunes it to 72 %, against 67 % for the schematic.
* Its 0.1 ohm keeps the two coils from forming a loop at dc, which left the operating point singular.
lretune RFIN retune 1.9n
rretune retune 0 0.1
.control
echo "rv = $rv"
.endc
.end
