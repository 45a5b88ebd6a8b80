Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. They worked concrete cases through it by
reading and arithmetic, without simulation. A second review of the plan added
cases 10 and 11 of the table below. Cases 12 to 19 come from a review of the
first transistor-level channel at its specified gain, corners and mismatch, and
cases 20 to 25 from a review of the changed plan (cascoded preamplifier with
bleed loads, cascoded bias, new trim DAC ladder, slower fine filter), made by
a reviewer who had only the specification and the plan. Case 26 comes from
the short benches run with the passives and the transistors at opposite
corners. Cases 27 to 29 come from a review of the landed channel, which ran
its own decks beside a clean-clone CI, cases 30 to 33 from a review of
the channel over the whole supply and temperature range, and case 34 from a
DRC run of the drawn core that measures the latch-up rule LU.b from each
part of an active. Each row gives the
failing case, its severity, the fix or the reason for none, and the bench or
test that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model took degeneration as small-signal at a large-signal drive.
       With two devices a side at -40 dBm the linear form read 13 % high
       (24 % at slow_cold), and gear integration damped the Q-15 match.
     - serious
     - The model is to solve 1 + y = I0(a) exp(-g y). Four devices a side
       lower a to about 0.5. The 35 GHz transients use trapezoidal
       integration with a maximum step of 0.5 ps.
     - responsivity bench (trapezoidal, 0.5 ps). The model and its
       agreement row are not built yet and stand in signoff/pending.
   * - 2
     - No margin for the held offset at slow_cold. The gain rose about two
       times in the cold, and 3 % unit cells gave the mid-scale transition
       0.48 step sigma.
     - serious
     - Constant-gm reference for the gain stages, four devices a side with
       100 mV of degeneration, a PTAT unit of 2.5 nA and a mid-scale
       transition within 0.15 step sigma from a current divider.
     - calibration bench (offset_after, 20 samples at each corner),
       startup bench (bias_startup), trimdac bench with the project's
       trim_midscale row (20 samples).
   * - 3
     - Comparator decisions made on chain noise of about one step, which a
       silent transient never shows.
     - serious
     - Slow comparator filter for the fine trials, two redundant trials,
       R_B of 5 kOhm, and chain noise injected as seeded trrandom currents
       sized from the bench's own .noise.
     - calibration and function benches, which print the decision noise in
       steps as an estimate (0.97 fast, 0.36 slow at typical).
   * - 4
     - Drift after a 27 C calibration reached -245 mV and +100 mV with a
       fixed trim current.
     - serious (stretch row)
     - PTAT trim unit from the constant-gm reference, preamplifier pair of
       large area. The row is not expected to hold for every sample.
     - drift bench (10 samples, printed, gates nothing).
   * - 5
     - Headroom at slow_cold ignored the resistor corner, leaving VOUT at
       0.115 V against a 0.1 V floor.
     - minor
     - rppd for every signal-path resistor and PTAT tails. The operating
       point is printed at every corner.
     - op bench with the project's headroom row at every corner.
   * - 6
     - A PMOS-input StrongARM feeding a NAND latch loses DEC when its
       outputs rest low in reset.
     - minor
     - NOR latch after the StrongARM.
     - function bench (DEC valid 100 ns before every sampling edge),
       comparator bench (hold_ok).
   * - 7
     - offset_before read a clipped output.
     - minor
     - offset_before is DETP - DETN at the reset code with HALF off.
     - calibration bench.
   * - 8
     - Nominal runs decide on exactly zero input and can stay metastable.
     - minor
     - Injected noise breaks the tie, and a held code of 127 or 128 is
       accepted without mismatch.
     - function bench (the held output is judged, not the code).
   * - 9
     - LIMIT flagged in-range trims.
     - minor
     - LIMIT is the held code being 0 or 255.
     - logic bench.
   * - 10
     - The preamplifier pair leaves saturation at fast_hot while every row
       still passes. The load drop rises with temperature while the
       detector's does not, and the chain gain halves.
     - serious
     - A 0.33 V common-mode drop above the detector loads, and load drops
       of 0.44 V and 0.41 V in the two stages. Every pair keeps
       V_DS above 4 kT/q and every tail 0.15 V. The chain gain is about 62,
       not 125.
     - op bench and the headroom row at every corner.
   * - 11
     - Nothing says when RST_N may be released after power-up. With the trim
       current at half its final value the search picks twice the
       correction.
     - serious
     - RST_N may rise 10 us after VDD and IREF are valid (case 31). The
       datasheet states it.
     - powerup bench (make powerup, not in CI): supply and IREF ramp in
       10 us, RST_N released 10 us later. Two samples each at slow_cold and
       fast_hot held -3.4 and +10.0 mV, and +9.7 and +13.2 mV, at the
       output, without injected noise.
   * - 12
     - The chain gain was 53 at typical (47 at fast_hot), not the specified
       125, because the resistively loaded NMOS preamplifier kept its pair
       saturated only with small load drops.
     - serious
     - A cascoded preamplifier with PMOS bleed sources that carry 83 % of
       each drain current, so its 152 kOhm loads drop 0.28 V at a stage gain
       of about 32. Thick-oxide tails and a cascoded constant-gm core keep
       the currents off the supply. The gain is 105 to 134 (CI at 9a2d603).
     - op bench, project row chain_gain (100 to 150) at every corner and at
       1.08 and 1.32 V with -40 and 85 C.
   * - 13
     - The corners never combine the low supply with heat, where the PTAT
       load drops are largest.
     - serious
     - The headroom and chain_gain rows also run at 1.08 and 1.32 V with
       -40 and 85 C at each corner. The smallest margin is the IREF pin at
       slow_cold, 2.9 mV.
     - op bench, rows headroom and chain_gain.
   * - 14
     - At slow_cold a code change of 128 to 64 moved DETP - DETN by 0.18 mV
       within 1 us where 6.4 mV was due, so the search read the previous
       codes.
     - serious
     - The steering switches were not the cause. The operating point failed
       at slow_cold and ngspice's transient fallback left the DAC's 14 us
       reference node far from its value. The comparator's slow capacitor,
       whose plates floated between off switches, was the cause. Both plates
       are now held at VSS while SLOW is low. The ladder is rebuilt from
       91 devices instead of 324.
     - trimsettle bench, project row trim_settling (at most 0.1 step
       0.5 us after 128 to 64, 64 to 96, 127 to 128 and 128 to 127, every
       corner).
   * - 15
     - Three of 40 slow_cold samples on other seeds held -145, +55 and
       +145 mV at codes 253, 0 and 255, and offset_before had a sigma of
       4.9 mV against 2.3 to 3.0 mV in the 20 samples of the row.
     - serious
     - The trim range covers 21 mV (4.3 sigma of 4.9 mV) at slow_cold,
       where the PTAT unit is smallest. The fine and redundant trials use a
       0.7 us filter. The held offset is read once the injected noise has
       stopped. The residual aimed for is 30 mV. It is about 30 mV at
       typical but 34 to 40 mV at fast_hot, where the step is 1.5 times the
       slow_cold step (case 20). Not closed.
     - trimsettle bench, project row trim_range. calibration bench,
       offset_after (20 samples at each corner). make calibration-sweep
       (100 samples at slow_cold on seed 7, recorded in the README).
   * - 16
     - One slow_cold sample aborted its operating point and the others
       reached it only through the transient fallback.
     - serious
     - Same cause and fix as case 14.
     - every whole-channel bench, whose logs no longer note the fallback.
   * - 17
     - The function bench read a 100 ns burst at -50 dBm while the output
       had reached a third of its step, which the injected noise exceeded at
       slow_cold.
     - serious
     - A 50 ns burst at -35 dBm, read in the 40 ns after it ends, must give
       at least 0.3 MV/W and ten standard deviations of 40 ns averages of the
       output over 1 us of hold. The 35 GHz part was held by breakpoints,
       which read it low (case 28).
     - function bench, rows function_typical and function, and the test of
       its measurement on known waveforms.
   * - 18
     - bias_startup read 0.53 at slow_cold against 0.5.
     - minor
     - Ten tail units in the preamplifier. It reads 0.70 at slow_cold.
     - startup bench, row bias_startup.
   * - 19
     - A whole CI took 282 core-minutes, more than a 2-core machine can run
       in its 120 minutes.
     - serious
     - ngspice keeps trtol at 7 with the event-driven bridges (0.4 uV change
       at the detector), the 35 GHz transients use 2 ps steps and windows
       from 12 ns of 6 ns and leave out the comparator, the trim DAC has 91
       ladder devices, the calibration and drift benches use reltol 1e-3
       (unchanged codes) and end at 20.4 us, the injected noise steps every
       40 ns, and the extracted core's parallel MOS fingers are one instance
       each. The clean-clone runs at da27cf6, 1d03705, 8a36a31, 7b349c7 and
       793d3e2, with the model and the logic flow, took 127.6, 116.6, 129.1,
       121.7 and 135.5 CPU-minutes, and the run at ef6c43b, with the 35 GHz
       transients at tight tolerances and the function bench's paced burst,
       124.6, at 9ebb5f7 117.9, and at 1cbb3bc, with the trim start-up
       row and the trim settling and bandwidth rows at the supply and
       temperature ends, 118.9, at d4603d0 126.7 with other simulations
       sharing the machine, at 9a2d603, with the tail's added substrate
       ties, 120.9, and at 5d7edd0 131.1.
     - the timed clean-clone CI run named in the README.
   * - 20
     - At fast_hot the trim step is 245 uV and the gain 117, so half a step
       is 14 mV at the output. With half the 0.36 step DNL, three sigma of
       decision noise and comparator offset, the residual reaches 34 to
       40 mV against the 30 mV aim.
     - serious
     - A unit current flat over temperature would make every corner's step
       the slow_cold one. It is not adopted yet, because the PTAT unit is
       what keeps the drift after a 27 C calibration small. Open.
     - offset_after rows and the calibration sweep.
   * - 21
     - The held offset was read while the injected noise ran, adding about
       4 mV sigma to a 1.5 us average.
     - serious
     - The injected noise stops at 19.2 us, after DONE, in the calibration
       and drift benches. The function bench keeps it, because it judges the
       burst against it.
     - calibration bench.
   * - 22
     - The cascoded constant-gm core could stay off, and a 10 us supply ramp
       could start it through device capacitance alone.
     - serious
     - The start-up device feeds the cascode node, so both cascodes turn on
       with the core. The startup bench takes its ramp as a parameter, and
       1 ms ramps gave the 10 us figures at every corner once its steps were
       held to 0.2 us. Every bench's operating point, which ngspice starts
       from zero node voltages, finds the core on.
     - startup bench (10 us ramp in CI, ``--at ramp=1m`` recorded in the
       README).
   * - 23
     - Headroom is judged without mismatch.
     - serious
     - Ten samples at code 128, before calibration, gave IREF pin and
       preamplifier tail margins down to -0.1 and -0.6 mV at slow_cold, and
       the uncalibrated offset took the preamplifier cascode and bleed
       margins to -62 and -46 mV. With DETP raised (case 32) the tail keeps
       87 mV at slow_cold over ten samples. The IREF pin keeps 0.3 mV,
       because it sits at V_BE plus the drop across R_E, and the
       uncalibrated offset still takes the bleed, the cascode and the gain2
       pair below zero until the calibration removes it. Both stand in
       signoff/pending.
     - op bench with --samples 10, run outside CI.
   * - 24
     - The chain's bandwidth after the cascode was not measured.
     - minor
     - Measured at 3.1 to 3.3 MHz, above the 2.5 MHz that the coarse
       trials need.
     - video bench, row video_bandwidth.
   * - 25
     - A 35 GHz burst much larger than the chain's input range reads the
       clip level.
     - minor
     - The chain's gain stays within 10 % of its small-signal value for
       -94 to +118 mV at the output at slow_cold, -133 to +163 mV at
       typical and -172 to +210 mV at fast_hot (a DC sweep of the idle
       channel with the circuits of commit ef6c43b, run outside CI). The
       20 ns burst at -35 dBm steps the output by 149 mV at slow_cold and
       120 mV at fast_hot, inside that range, and by 269 mV at typical,
       where the chain compresses it (CI at commit 9a2d603). The function row
       asks for 0.3 MV/W and ten standard deviations, which the compressed
       step meets, and the responsivity row carries the linearity.
     - function bench, which prints the step and its ratio to the noise.
   * - 26
     - The locked corners never pair slow transistors with fast passives, or
       fast transistors with slow passives.
     - serious
     - ``make crossings`` runs the op, video, start-up, trim settling and
       comparator benches at ss, -40 C, 1.08 V with bcs resistors and
       capacitors, and at ff, 85 C, 1.08 V with wcs ones (benches/crossings.toml).
       The trim DAC at ff, 85 C and 1.08 V with wcs passives was 0.55 step
       from its settled value 0.5 us after the code stepped from 128 to 64,
       against 0.1, and every other row held. Since case 30 every row holds
       at both crossings, the trim settling at 0.029 and 0.056 step at
       worst over the supply and temperature ends.
     - make crossings, outside CI (recorded in the datasheet).
   * - 27
     - The 35 GHz transients were not converged in tolerance. At the default
       reltol of 1e-3 each Newton solve may err by about 0.6 mV near 0.6 V,
       and the core's rise at typical and -50 dBm read 0.881 mV against
       0.683 mV at reltol 1e-5 or 1e-6. At -40 dBm CI's rises were 18 to
       29 % high at the three corners.
     - serious
     - benches/rf.inc sets reltol 1e-5, vntol 1e-9, abstol 1e-15 and chgtol
       1e-18 with trtol raised so that the step stays fixed, and the
       measurement voids a run whose step was cut. The steps are 2 ps with
       the drive set for them, and the windows end at 30 ns. The rise is
       within 0.34 % over 2, 1 and 0.5 ps and reltol 1e-5 and 1e-6.
     - make rf-convergence (recorded in doc/failures.rst), rows
       responsivity, nep and model_agreement, and the core's responsivity.
   * - 28
     - The function bench read its burst wrong. With gear, reltol 1e-3 and
       1 ps breakpoints under a 10 ns maximum step, the detector rise over
       40 to 50 ns of a -34 dBm, 50 ns burst read 1.40 mV, against 19.3 mV
       with trap at a fixed 1 ps step, so function and function_typical
       failed on the bench and not on the channel.
     - serious
     - Trap at the tolerances of the 35 GHz benches from the start of the
       run, no breakpoints in the burst, steps held near 1 ps by pacing
       capacitors with the drive set for them, and a 20 ns burst at -35 dBm
       for ten standard deviations and 0.3 MV/W at every corner. The rise
       that the bench reads agreed with a fixed 1 ps run of the core within
       1 % at every corner at ef6c43b. At 9a2d603 it agrees within 1 % at
       typical and fast_hot and reads 1.4 % low at slow_cold, where the
       steps averaged 1.06 ps, inside the bench's 0.8 to 1.2 ps band.
     - rows function_typical and function, ``make burst-check`` (recorded
       in the README).
   * - 29
     - The model was compared with an unconverged reference. It read 12 to
       19 % under the transistors, but against converged transients it
       reads 3 to 4 % over. Its Dicke resolution held the detector's noise
       alone, at 100 kHz, over a band that missed about 6 % in the skirts.
     - serious
     - The model bench compares with the converged transient at -40 dBm
       alone. The Dicke resolution adds the radiometric and gain-fluctuation
       terms as a root-sum-square and takes the NEP at the 1 kHz switching
       frequency, and the noise bandwidth is integrated from 0.5 to
       140.5 GHz.
     - model bench, row model_agreement, and the model's tests.
   * - 30
     - The trim DAC's steering switches had their gates at VDD. Where DETP
       and DETN sit low, they were in triode and the ladder outputs followed
       the detector nodes, so the DAC crept after a code change: 0.24 step
       0.5 us after 128 to 64 at tt, 85 C and 1.08 V and 0.51 at ss with wcs
       passives, against 0.1, inside the specified range.
     - serious
     - A thick-oxide cascode on every ladder output, whose static gate takes
       the lower of a level from the ladder gate and one from DETP and
       DETN, with thin-oxide switches in triode on VDD. The worst figure
       over the three corners at 1.08 and 1.32 V, -40 and 85 C is
       0.038 step.
     - row trim_settling at every corner and at the supply and temperature
       ends, and make crossings.
   * - 31
     - The trim DAC's ITRIM node charged about 24 pF of ladder gate through
       about 1.7 uS, a 14 us time constant (19 us at slow_cold). Released
       20 us after the supply, a calibration held a correction about a
       third too small.
     - serious
     - A follower of about 0.85 uA drives the ladder gates, and the
       reference leg keeps its diode. The trim unit is at least 0.997 of
       its settled value 10 us after the ramp, so RST_N may rise 10 us after
       VDD and IREF are valid.
     - row trim_startup (startup bench) at every corner, and make powerup
       at slow_cold and fast_hot (case 11).
   * - 32
     - Devices outside the ranges their models are fitted for: the trim
       DAC's lv ladder segments (1 by 12 um), the bias block's xm12 (1 by
       15 um) and xm8 (0.3 by 40 um) against the lv model's 0.13 to 10 um of
       length, and the npn13G2 V_CE of 0.33 to 0.35 V at ss and 1.08 V
       against the 0.4 V down to which the HBT model is fitted.
     - serious
     - Ladder fingers of 1.2 by 10 um, with trim_midscale at 0.094 sigma.
       xm12 as two 1 by 7.5 um in series and xm8 as four 0.3 by 10 um. A
       70 um common-mode resistor raises DETP by 0.086 V, and 15 um
       cascodes share the room left at ff, 85 C and 1.08 V between the
       pair and the cascode. V_CE is at least 0.417 V over the supply and
       temperature ends, and 0.408 V at the crossed corner of ff, 85 C,
       1.08 V with wcs passives.
     - op bench (collector margin in the headroom row, at every corner and
       at the supply and temperature ends), rows trim_midscale and
       bias_startup.
   * - 33
     - The chain's bandwidth at ss, wcs passives, 85 C and 1.08 V was
       2.39 MHz, under the 2.5 MHz that a coarse trial needs to settle a
       full-range step in 0.5 us, and the locked video_bandwidth row sees
       the three corners only.
     - serious
     - A project row on the same figure at the supply and temperature ends
       with the specification's 1 MHz. With the 15 um cascodes the
       bandwidth there is 2.59 MHz. Ten mismatch samples calibrate there to
       -13.2 to +14.9 mV at the output in 17.75 us.
     - row video_bandwidth_range, make calibration-slow-hot (recorded in
       the README).
   * - 34
     - Parts of the preamplifier tail's lower row, at its centre and both
       ends, lay 20 to 22 um from the nearest substrate tie, against the
       20 um of the kit's latch-up rule LU.b. The kit's deck flags an active
       shape only where none of it comes within 20 um of a tie, so signoff's
       DRC passed.
     - serious
     - Five substrate ties on the ground channel between the two tail rows,
       one over each unit's centre. The block's outline is unchanged, DRC
       finds nothing and LVS matches, and the extracted core's responsivity
       reads 8.15, 3.65 and 2.25 MV/W at typical, slow_cold and fast_hot
       (CI at 9a2d603).
     - layout/core.py's latch-up check, which stops the drawing on any part
       of N+ active outside the n-well over 20 um from a tie, and its tests
       in tests/test_layout_check.py.
