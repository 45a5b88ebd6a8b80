* 50 ohm port and l-section of loaded q 15, tuned once at typical for the extracted core
* the series arm is 750 ohm at 35 GHz and the shunt coil leaves 1.33 mS of the core's 6.58 mS input
* susceptance, so the core's 0.28 mS input conductance takes 73 % of the available power
rport port src 50
lmatch src RFIN 3.410n
lshunt RFIN 0 0.867n
