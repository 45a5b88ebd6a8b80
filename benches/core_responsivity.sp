* responsivity at 35 GHz and -40 dBm, with the core drawn and the other blocks as schematics
* these short windows read about 6 % low against longer ones but keep the cpu time near a third,
* because the drawn core's transient takes about 30 s of cpu a ns
.include cells/bias.spice
.include cells/gain2.spice
.include cells/trimdac.spice
.include cells/comparator.spice
.control
set rf_start = 20e-9
set rf_window = 8e-9
.endc
.include benches/rf.inc

.control
echo "rv = $rv"
.endc
.end
