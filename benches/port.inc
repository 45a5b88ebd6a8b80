* 50 ohm port and l-section of loaded q 15, tuned once at typical
* the series arm is 750 ohm at 35 GHz and the shunt coil cancels the core's 4.2 mS input susceptance
rport port src 50
lmatch src RFIN 3.410n
lshunt RFIN 0 1.581n
