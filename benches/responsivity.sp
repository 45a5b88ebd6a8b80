* responsivity at 35 GHz and -40 dBm
.control
set rf_start = 30e-9
set rf_window = 10e-9
.endc
.include benches/rf.inc
.control
echo "rv = $rv"
.endc
.end
