Design failures
===============

Each entry gives what failed, its cause and the fix now in the design.

Preamplifier pair in triode at fast_hot
  With 30 kOhm detector loads to VDD and a 0.5 V preamplifier load drop, the
  pair's drain-source voltage was 2 mV at typical and 1 mV at fast_hot, and the
  chain gain fell to about 1 at fast_hot. The detector and preamplifier drops
  both hang from VDD, so the pair's margin is the detector drop plus its V_GS
  less its own load drop, and the weak-inversion V_GS is only 0.1 to 0.3 V.
  Fix: a shared 16 kOhm resistor above both detector loads lowers DETP and DETN
  by 0.33 V in common mode, and the preamplifier and gain2 drops were cut to
  0.44 V and 0.41 V. The chain gain is about 62 instead of the plan's 125.

Tail mirror ratio moved with corners
  The tails carried 8.1 to 10.1 times the bias diode current between
  slow_cold and fast_hot with L = 2 um and 4 um devices, because drain-induced
  barrier lowering raised the tails, whose V_DS is 0.3 to 0.6 V, above the
  diode, whose V_DS is its own V_GS of 0.13 to 0.25 V. Fix: L = 10 um for the
  diode and every tail and sink unit.

Preamplifier gain lost to output conductance
  With L = 0.5 um the pair's gm/ID was 30 but r_o was 63 kOhm against a
  44 kOhm load, so the stage gain was 8.4 where gm R_L gave 14. Fix: L = 2 um.

Icarus model ran once in an ngspice process
  The calibration bench sizes its injected noise from .noise before the
  transient. With the Icarus co-simulation, every analysis after the first
  printed "This VVP simulation has already run and can not be reused" and the
  search logic stayed silent in the transient. Fix: the search logic is
  verilated with ngspice's vlnggen, whose model restarts with each analysis.

Logic outputs low in the operating point
  In the operating point the co-simulated outputs are low, so the trim code is
  0 and the chain clips. Noise sized through the clipped chain was wrong by
  several times. Fix: the whole-channel benches size their noise at
  DETP - DETN, where the detector is linear at every code.

A vector named time
  The calibration bench named its result vector time, which replaced the
  transient's scale, so every later measure read the last point. Fix: the
  vector is named duration.

Measure lines read as figures
  A meas result named supply printed a line that signoff read as a second
  supply figure. Fix: the measure is named supply_mean.

Comparator offset followed the held state
  The NOR latch driven straight from the StrongARM outputs loaded them with a
  capacitance that depended on the held state, which gave a 0.6 mV offset that
  followed the last decision. Fix: a two-inverter buffer on each StrongARM
  output, so the latch load is the same in every reset.

Comparator offset of 5.6 mV sigma
  The first sizing ran the input pair near gm/ID 3 with a fully-on 2/0.13 um
  tail, so latch mismatch reached the input almost unreduced. Fix: a 16 uA
  tail (gm/ID 13 in the pair), NMOS latch 8/2 um and PMOS latch 4/1 um, which
  gave 1.4 mV sigma.

Trim DAC ladder disturbed by gate leakage
  The first ladder was off by up to 2 steps at fast_hot, because thin-oxide
  gate leakage of 4 to 20 pA/um2 entered the branches. Fix: smaller area in
  bits 6 to 0 relative to bit 7. The remaining leakage lowers the unit current
  by 5 % at typical and 20 % at fast_hot.

Trim DAC branches at different drain voltages
  The ladder was off by 0.5 to 2 steps with its outputs at DETP, because
  branches at different current densities move differently with drain
  voltage. Fix: thick-oxide steering switches sized for equal current density,
  which hold every ladder output at the same voltage.

Search logic reset not seen by the testbench
  The logic testbench declared rst_n as 0 at time 0, which gives Icarus no
  falling edge, so the asynchronous reset never fired. Fix: rst_n starts
  unknown and is driven low at 1 ns.

Co-simulation output scheduled too early
  d_cosim warned of an output scheduled with an impossible delay when its
  delay was 10 ps. Fix: a d_cosim delay of 100 ps.

Trim DAC ladder merged into long devices
  To cut simulation time, each series and parallel group of the ladder's
  1 um / 10 um segments was replaced by one device of the summed length and
  width. The mid-scale transition moved by 12 steps at typical, because the
  kit's threshold depends on length, so elements of 40 um to 320 um no longer
  divide in exact ratios. With one 1 um / 40 um device in every leg the ratios
  held, but the mid-scale sigma rose from 0.15 to 0.18 step, because each leg
  then carries a single 4 nm width draw. Fix: the segmented ladder was kept.

Trim DAC recovers slowly from a large code change
  In the whole-channel calibration at typical, setting and clearing bit 6 one
  microsecond apart left DETP - DETN 4.6 mV away from its final value after
  1 us and 0.5 mV after 5 us. The likely cause is that the steering pair of a
  bit is briefly off at a transition, so the ladder nodes, restored only by
  nA-level currents, recover over microseconds. Not fixed yet. The fine and
  redundant trials, which settle over 1.5 us with the slow filter, still hold
  offset_after within 11 mV at every corner over 20 samples.

Operating point lost in the cold
  One mismatch sample of the calibration bench at slow_cold aborted its
  operating point, and the others reached it only through ngspice's transient
  fallback. Two causes were found. The npn13G2 self-heating node returned NaN
  in its temperature limit, and the comparator's NOR latch is bistable while
  the StrongARM rests in reset. Fix: self-heating is off in the detector and
  reference devices (it is 0.01 K at 1.3 uW a device), and every bench starts
  the latch from a held low decision by a nodeset.

Burst lost in the noise at slow_cold
  The function bench at slow_cold held its code but read the 100 ns burst at
  -50 dBm as -0.04 MV/W. The match is tuned at typical, so the settled
  responsivity there is 1.65 MV/W, and in 100 ns the output reaches about a
  third of its settled step, which the injected chain noise exceeds. Not fixed
  yet. The row stands in signoff/pending.

Operating point aborted in one cold sample
  Sample 16 at slow_cold still aborts its first operating point after the
  latch nodeset and with self-heating off, so its calibration run gives no
  value. Not fixed yet. The row stands in signoff/pending.

Decision noise estimate at a stale bandwidth
  The calibration bench took the chain's noise bandwidth from a 1.7 MHz pole,
  the video bandwidth before the preamplifier and gain2 pairs were made
  smaller, so its fast-filter decision noise read 0.74 step at typical instead
  of 0.97. Fix: the bench uses the 2.9 MHz of the present chain.

Match detuned by the drawn input
  The extracted core has about 30 fF at RFIN at 35 GHz, where the schematic
  with its 3 fF wire estimate at brf has 19 fF. Most of the difference is the
  brf wiring in the npn array and its spine, which couples to the substrate and
  to erf and bdum, both grounded at 35 GHz by their bypass capacitors. With the
  match tuned on the schematic, a small-signal estimate put 2 % of the
  available power into the core instead of 67 %. Fix: the base feeds were
  turned so that their brf ends face the array, which took brf from 9.4 to
  7.3 fF to ground, and the core's responsivity deck adds a 1.9 nH coil beside
  the match's shunt coil, which brings the estimate back to 72 %.

Latch-up distance in a pmos tail
  A pmos variant of the preamplifier, drawn to test the script's table, had
  well ties only above its 20 um tail fingers, and the kit's rule LU.a (P+
  active at most 20 um from an n-well tie) failed. Fix: a pmos tail also gets
  one tie below each device, and its well keeps 1.8 um of p-well from the
  pair's well.

Buried layer of close well ties
  Two ntap1 ties a tail device, 2.3 um apart, broke the nBuLay space rule
  NBL.b, because each ntap1 carries a 1.48 um nBuLay square. Fix: one tie a
  device, placed away from the device's pins.

Notch between two tie stacks
  Via stacks of two ground ties 0.59 um apart left a Metal3 and Metal4 notch
  on one net, which the script's own check did not see because it compared
  only different nets. Fix: the ties above and below the tail share their
  x positions, and the check now also reports gaps inside a net.

Responsivity runs of the drawn core timed out
  The first runs of the core's responsivity deck, with the channel benches'
  90 ns of 35 GHz transient at a 0.5 ps step, were stopped by signoff's 30
  minute limit at every corner. Short runs measured about 31 s of CPU a
  nanosecond with the drawn core and 26 s with the schematic core, so a full
  run takes about 47 minutes. Fix: the deck uses the noise bench's windows
  (30 ns, then three of 10 ns), and its bench may take 60 minutes.

Coil loop in the retuned match
  The retuning coil was first placed straight beside the match's shunt coil.
  The two coils formed a loop at dc, so the operating point was singular at
  the shunt coil's branch and went on only through ngspice's transient
  fallback. Fix: 0.1 Ohm in series with the retuning coil.

Self-heating back on after extraction
  Magic's netlist of the core carries only nx for each npn13G2, so the
  schematic's selft=0 was lost and the thermal node returned NaN in the
  operating point again. Fix: layout/thermal.py turns self-heating off in the
  extracted netlist, and signoff/core.toml signs off on that netlist.
