Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. They worked concrete cases through it by
reading and arithmetic, without simulation. A second review of the plan added
the last two cases of the table below. Each row gives the failing case, its
severity, the fix or the reason for none, and the bench or test that covers it.
No limit of the specification was eased.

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
     - The ITRIM node of the trim DAC settles with a 14 us time constant,
       so RST_N must stay low for at least 100 us after VDD and IREF are
       valid. The datasheet states it.
     - powerup bench (make powerup, not in CI, about ten minutes a run):
       supply and IREF ramp in 10 us, RST_N released 100 us later. Two
       samples at typical, with -4.0 mV and -1.9 mV at the detector before,
       held 0.97 mV and 1.23 mV at the output, without injected noise.
