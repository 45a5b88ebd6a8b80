* tolerances and drive of the 35 GHz transients, for the including deck's rf_step
* at the default reltol of 1e-3 each Newton solve may err by about 0.6 mV on nodes near 0.6 V, the
* size of the rectified rise; trtol follows the tolerance so that the truncation-error control
* keeps off the fixed step
.param rf_tolerance = 1e-5
.param rf_truncation = {7e-3 / rf_tolerance}
.options method=trap reltol={rf_tolerance} vntol={rf_tolerance * 1e-4} abstol={rf_tolerance * 1e-10}
+ chgtol={rf_tolerance * 1e-13} trtol={rf_truncation}

* at fixed steps h the trapezoidal rule answers a drive at f as the circuit would at
* tan(pi f h) / (pi h), 35.57 GHz for 35 GHz at 2 ps, which detunes the match of loaded q 15;
* the drive below 35 GHz makes the steps answer at 35 GHz
.param rf_drive = {atan(3.141592653589793 * 35g * rf_step) / (3.141592653589793 * rf_step)}
