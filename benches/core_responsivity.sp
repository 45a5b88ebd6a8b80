* responsivity at 35 GHz and -40 dBm, with the core drawn and the other blocks as schematics
* shorter windows than the channel bench's 30 ns and 10 ns, which at typical read 2.7 % low
* (9.20 against 9.45 MV/W) and took 7.6 minutes of cpu against 8.5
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
