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
  then carries a single 4 nm width draw. A single 4 um wide device in place of
  four 1 um segments was no better, because at L = 10 um it carries 5 % more
  current per width than a 1 um device at typical and 17 % more at slow_cold.
  Fix: every element is now built of one 1 um / 12 um finger. Parallel
  segments are fingers of one device (ng), which keeps the 1 um width of
  every other element and takes one width draw on the whole width, so the
  ladder has 91 devices instead of 324.

Trim DAC ladder of double-length segments
  To cut the channel's simulation time, each pair of series 1 um / 12 um
  segments was drawn as one 1 um / 24 um device, which left the ladder with
  40 devices instead of 91. In 20 typical samples the mid-scale transition
  moved by 9 steps and the largest DNL reached 18 steps, because the kit's
  24 um device carries about 6 % more current than two 12 um segments in
  series. Fix: reverted, so every element is still built of 12 um fingers.

Trim DAC ladder out of saturation at slow_cold
  The first merged ladder used 1 um / 20 um fingers and a reference of seven
  segments for the wider trim range. Its gate rose to 0.64 V at slow_cold,
  where the outputs sit near 0.34 V, and the top segments left saturation,
  so the carries of bits 2 to 5 were 0.2 step off. Fix: 12 um fingers, which
  bring the gate back to 0.57 V at slow_cold, and steering switches of equal
  0.525 um fingers scaled with the bit current.

Trim DAC lower ladder area moved the mid-scale transition at fast_hot
  Doubling the area of the s6 element and of bit 5 lowered the random carry
  errors, but the gate leakage into the lower ladder then moved the
  mid-scale transition by 0.71 step at fast_hot. Fix: s6 and the lower bits
  keep small elements, which gives 0.14 step at fast_hot.

Trim DAC recovers slowly from a large code change
  In the whole-channel calibration at slow_cold, DETP - DETN barely moved at
  each code change and drifted through the run. The steering switches were
  not the cause: with an operating point that converges, the error 0.5 us
  after a change of code 128 to 64, 64 to 96, 127 to 128 or 128 to 127 is
  below 0.04 step at every corner. The operating point of the whole channel
  failed at slow_cold, and the transient
  fallback of ngspice runs for 10 us only. The trim reference node carries
  about 24 pF of ladder gate against 1.7 uS and settles with a time constant
  of about 14 us (19 us at slow_cold), so it started the run at 0.34 V
  instead of 0.54 V, with the DAC at a small fraction of its current. Fix:
  the failed operating point came from the comparator's floating slow
  capacitor (the entry "Operating point aborted in one cold sample"), now
  held at VSS, so every whole-channel bench starts from a converged
  operating point with the reference settled.

Trim range short of four sigma
  With a unit of ITRIM / 128 the range from code 128 to the nearer end was
  17.0 mV at typical, 12.5 mV at slow_cold and 19.3 mV at fast_hot against
  19.6 mV. Fix: the reference has seven segments against the ladder's leg of
  two, so the ladder sinks 3.5 ITRIM, and the range is 29.8, 21.8 and
  34.2 mV.

Operating point lost in the cold
  One mismatch sample of the calibration bench at slow_cold aborted its
  operating point, and the others reached it only through ngspice's transient
  fallback. Two causes were found. The npn13G2 self-heating node returned NaN
  in its temperature limit, and the comparator's NOR latch is bistable while
  the StrongARM rests in reset. Fix: self-heating is off in the detector and
  reference devices (it is 0.01 K at 1.3 uW a device). A nodeset on the latch
  helped only in part, because the real cause was the comparator's slow
  capacitor (the entry "Operating point aborted in one cold sample"), and it
  was removed with that fix.

Burst lost in the noise at slow_cold
  The function bench at slow_cold held its code but read the 100 ns burst at
  -50 dBm as -0.04 MV/W. The match is tuned at typical, so the settled
  responsivity there is 1.65 MV/W, and in 100 ns the output reaches about a
  third of its settled step, which the injected chain noise exceeds. Fix: a
  50 ns burst at -35 dBm, read in the 40 ns after it ends, with breakpoints
  every picosecond while it is on. A 100 ns burst at -40 dBm without them
  read 0.19 MV/W at typical, because larger steps aliased the 35 GHz, and a
  30 ns burst at -36 dBm gave only 6.7 standard deviations of the window
  noise at slow_cold. The breakpoints later proved to read the burst low,
  and were removed (the entry "Burst read low with the drawn core").

Operating point aborted in one cold sample
  Sample 16 at slow_cold aborted its first operating point after the latch
  nodeset and with self-heating off, so its calibration run gave no value, and
  the other samples reached their operating points only through the transient
  fallback. With the search logic replaced by fixed code inputs the operating
  point still failed gmin and source stepping, and 1 TOhm from the comparator's
  slow capacitor plate to ground was enough to make it converge. The cause is
  the slow capacitor: while SLOW is low its two plates were shorted to each
  other but connected to nothing else, only to off switches whose leakage at
  -40 C is far below the solver's tolerances. Fix: both plates are held at VSS
  through their own switches while SLOW is low, which keeps the capacitor free
  of differential charge as before.

Decision noise estimate at a stale bandwidth
  The calibration bench took the chain's noise bandwidth from a 1.7 MHz pole,
  the video bandwidth before the preamplifier and gain2 pairs were made
  smaller, so its fast-filter decision noise read 0.74 step at typical instead
  of 0.97. Fix: the bench uses the bandwidth of the present chain, now 3.2 MHz, and the
  0.7 us of the present slow filter.

Wide single fingers outside the model range
  A sg13_lv_pmos of 40 um in one finger carried a twelfth of the current of
  four 10 um fingers at the same bias, and a 75 um sg13_lv_nmos finger carried
  2.8 times as much. The kit's models are fitted for fingers up to about
  10 um, and the bias core, tails, sinks and both gain pairs used single
  fingers of 20 to 75 um. A first bleed of 28 um gave less current than one
  of 20 um. Fix: every device of the bias, core preamplifier and gain2 has
  fingers of 10 um or less (ng), with junction areas for the fingered layout.

Preamplifier Miller capacitance set the video bandwidth
  With the bleed loads the gain of each stage rose to about 12, and the
  Miller capacitance of the preamplifier pair put the DETP pole at 3.0 MHz and
  the chain bandwidth at 2.2 MHz. Fix: a cmim from each input to the output
  in phase with it cancels most of that capacitance in both stages, which
  gives 4.6 to 5.8 MHz with no peaking.

Chain gain spread over supply and temperature
  The bleed loads raise the chain gain to 117 at typical, but it runs from 94
  at 85 C to 157 at -40 C with 1.32 V. Each pair's output conductance is about
  half its load conductance, and since both scale with the PTAT drain current
  the stage gain falls as the current rises. The tails also carry 13 % more
  current at 1.32 V than at 1.08 V, 5 % from the reference and the rest from
  the tails' drain voltage, which follows DETP and so VDD. Longer pairs
  (L = 4 um) lowered the output conductance by a quarter only. A cascoded
  preamplifier kept its gain within 15 % but left its bleed with 20 mV at
  slow_cold. Fix: a cascoded preamplifier that carries most of the gain,
  thick-oxide tail units, a cascoded bias core and bleeds fed from a tail unit,
  as the entries below describe. The gain now runs from 110 to 134.

Thin-oxide tails followed the supply
  A sg13_lv_nmos tail unit of 20/10 um carried 10 % more current at 0.6 V of
  drain than at 0.3 V, because its halo implants keep the output conductance
  high even at L = 10 um. The tails' drains follow DETP and the gain2 inputs,
  so both follow VDD, while the reference diode sits at its own V_GS. A
  sg13_hv_nmos unit of 20/5 um gains 1.5 % over the same range and is 3 % short
  at 0.15 V. Fix: the tail reference, every tail and every follower sink are
  thick-oxide units.

Bias core current followed the supply
  The drains of xm2 and xm4 in the constant-gm core follow VDD, and the core
  current rose by 7 % from 1.08 to 1.32 V. Fix: an NMOS cascode on xm2 from a
  diode stacked on xm1, and a PMOS cascode on xm4 whose gate is a diode fed by
  a copy of xm1. The core now moves by 1 %.

Cascoded bias core lost its PTAT slope
  The first NMOS cascode used the same 10/1 um device for the diode and the
  cascode, which held the drain of xm2 at the V_GS of xm1. That is only 0.1 V
  at 85 C, so xm2 left saturation, the core current rose by 1.39 times from
  -40 to 85 C instead of 1.53 and the stage gains fell by 8 and 14 %.
  Fix: a 2/2 um diode over a 20/1 um cascode, which gives xm2 0.2 V of drain
  at 85 C. The cascoded core also lost the 20 % of current that
  drain-induced barrier lowering had added to xm2, so rb was shortened to
  115 um to keep 2.1 uA and the trim unit current.

Bleeds at the edge of saturation
  The bleeds, mirrored from xm3 at gm/ID 12, had 0.16 to 0.19 V at slow_cold
  and their output conductance was a fifth of the load's, so the preamplifier
  gain rose by 6 % from 1.08 to 1.32 V. Their current also came from the PMOS
  mirror while the tails came from the thick-oxide units, and the 1.8 uA left
  in each load is a small difference of the two. Fix: each bleed mirrors a
  gm/ID 18 diode fed by one tail unit, which keeps the bleed saturated and its
  current in a fixed ratio to the tail.

Preamplifier cascode out of saturation at fast_hot
  With 30 um cascodes the cascode drain had 4 kT/q less 5 to 10 mV at 85 C at
  fast_hot, and the stage gain fell by 8 %. Fix: 20 um cascodes, whose V_GS is
  20 mV higher, and 35 mV more drop in the common-mode resistor above the
  detector loads.

Thick-oxide followers
  NMOS followers of sg13_hv_nmos put VOUT at 0.13 V at slow_cold, where their
  sinks left saturation and the follower gain fell to 0.71. Fix: sg13_lv_nmos
  followers of 1/1 um, which hold VOUT at 0.26 to 0.65 V.

Preamplifier output pole after the cascode
  With the preamplifier cascoded, its neutralisation capacitors would have
  fed a large negative capacitance to DETP and were removed. Its 150 kOhm
  loads and the 40/2 um gain2 pair then put the PREP pole near 3.5 MHz, and
  with 0.5/1 um followers at 5 uA into 1 pF the chain bandwidth was 2.3 MHz.
  Fix: a 20/1 um gain2 pair with 15 fF neutralisation and 8.4 uA followers,
  which give 3.1 to 3.3 MHz with no peaking.

Match detuned by the drawn input
  The extracted core has about 30 fF at RFIN at 35 GHz, where the schematic
  with its 3 fF wire estimate at brf has 19 fF. Most of the difference is the
  brf wiring in the npn array and its spine, which couples to the substrate and
  to erf and bdum, both grounded at 35 GHz by their bypass capacitors. With the
  match tuned on the schematic, a small-signal estimate put 2 % of the
  available power into the core instead of 67 %. Fix: the base feeds were
  turned so that their brf ends face the array, which took brf from 9.4 to
  7.3 fF to ground, and the shared match in benches/port.inc is tuned on the
  extracted core, which brings the estimate to 73 %.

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
  fallback. Fix: 0.1 Ohm in series with the retuning coil. The coil has since
  been removed, because the shared match is now tuned on the extracted core.

Self-heating back on after extraction
  Magic's netlist of the core carries only nx for each npn13G2, so the
  schematic's selft=0 was lost and the thermal node returned NaN in the
  operating point again. Fix: layout/simulation_netlist.py turns self-heating off in the
  extracted netlist, and signoff/core.toml signs off on that netlist.

Layout extraction refused on a changed port list
  After the core gained the port VBL, ``signoff extract signoff/core.toml``
  stopped because the configured extracted netlist still had the old ports,
  and on a clean build it stops because that netlist does not exist yet, so
  ``make layout`` could never write it. Fix: the make target extracts through
  a copy of the configuration without its extracted key.

Bleed well too far from its ties
  The first bleed row had n-well ties only at its two ends, and the kit's
  latch-up rule (LU.a) found PMOS active at the row's centre more than 20 um
  from a tie. Fix: the two inner halves are 2.6 um apart with a VDD tie
  between them, joined on Metal1 to their own sources.

Tail's lower row far from its ties
  The preamplifier tail's two thick-oxide rows had substrate ties only above
  the upper row. The centre and both ends of the lower row lay 20 to 22 um
  from the nearest tie, which breaks the latch-up rule LU.b for those parts of
  the active. The kit's deck did not report it, because it flags an active
  shape only where none of it is within 20 um of a tie. Fix: five more ties
  on the ground channel between the two rows, one over each unit's centre,
  with their active 0.5 um clear of the lower row's thick oxide, and the
  layout script checks the distance from each point of the active.

Tail ties merged with source vias
  The tail's substrate ties were placed 2.5 um right of each unit's centre,
  0.19 um from the unit's source pin on the same ground channel, and the two
  Via3 cuts overlapped into a shape that V3.a refused. Fix: each tie sits over
  its unit's centre, where no other pin of that channel lies.

Held offset read with the injected noise on
  The calibration bench averaged the held output over 1.5 us while the
  injected chain noise still ran, which added about 4 mV sigma to each
  offset_after figure. Fix: the injected noise stops at 19.2 us, after DONE,
  in the calibration and drift benches.

Planted fault lost with the drawn core
  The circuit fault made the detector's load capacitors ten times too large
  in the core's schematic. Once the channel simulates the extracted core, a
  change to that schematic no longer reaches any channel bench. Fix: the fault
  now makes the gain2 neutralisation capacitors a hundred times too large,
  which takes the video bandwidth to 0.22 to 0.36 MHz.

Calibration stopped in two samples of the extracted core
  With the drawn core in the channel, the calibration transient of
  slow_cold sample 20 and fast_hot sample 6 stopped at its first clock edge
  (0.5 us) with "timestep too small" in a dummy npn13G2, after the operating
  point had reported a singular matrix at the joint of the two segments of the
  reference's R_E. Neither the default trtol nor a larger itl4 helped. A 1 TOhm
  shunt from every node (rshunt) let both run, and a gmin of 1e-13 also
  worked. With the shunt, typical sample 3 then stopped at 10.5 us. It ran
  once the calibration and drift benches used reltol 1e-3 in place of 1e-4,
  which left the codes of all twenty typical samples unchanged and their held
  offsets within 0.3 uV. With the MOS fingers of the extracted core merged,
  slow_cold sample 10 stopped at 7.5 us in the same way. Fix: the channel
  configuration sets both rshunt and gmin 1e-13, with which that sample runs.
  The failures move between samples with any change of the netlist, so the
  extracted core leaves the transient close to the solver's limits, and every
  clean-clone run is read for samples without a value.

Burst read low with the drawn core
  With the channel on the extracted core and the match retuned for it, the
  50 ns burst read 0.309 MV/W at 9.8 standard deviations of the window noise
  at -35 dBm and 0.295 MV/W at 11.8 at -34 dBm at typical, and 0.22 MV/W at
  slow_cold. The loss was first put down to the burst overdriving the chain,
  but a DC sweep showed the chain within 10 % of its slope for -133 to
  +163 mV at typical, -94 to +118 mV at slow_cold and -172 to +210 mV at
  fast_hot, so the steps read (102, 72 and 167 mV at -34 dBm) were linear.
  The bench read its own burst wrong. It integrated with gear at reltol
  1e-3 and held the 35 GHz part with breakpoints every picosecond under a
  10 ns maximum step. A deck of the core, chain and trim DAC at typical with
  the same burst read the detector rise over 40 to 50 ns as 19.3 mV with
  trap at a fixed 1 ps step, 12.7 mV with gear at a fixed 1 ps step, and
  1.40 mV with gear and the breakpoints. Breakpoints restart the
  integration at first order and are no maximum step. Fix: the entries
  "Function burst at one truncation tolerance" and "Burst passed over by
  large steps".

Match detuned by the integration step
  Steps longer than 1 ps were tried in the 35 GHz benches to save time, with
  the drive at 35 GHz and the default tolerances. 1.5 ps read 18 % low, and
  at 2 ps the trapezoidal rule read the rectified voltage 37 % under its
  value at 0.5 ps, because it shifts the resonance of the match by 1.6 %, a
  large part of the bandwidth of a Q 15 section. Those figures also carry
  the tolerance error of the entry "35 GHz transients unconverged in
  tolerance". Fix: the drive is set for the step (the entry "35 GHz
  transients answered at 35.14 GHz"), and with the tight tolerances 2 ps
  reads the rise within 0.3 % of 1 ps at every corner, so the benches run
  at 2 ps.

Model short of the transistors
  The first model read the responsivity 9.8 %, 8.6 % and 24.5 % under the
  transistors at -40 dBm at typical, slow_cold and fast_hot, and a later one
  12.0, 19.2 and 13.1 % under. The transistors' transients ran at the
  default reltol of 1e-3 and read the rise 18 to 29 % high, so the gap was
  the reference's, not the model's (the entry "35 GHz transients
  unconverged in tolerance"). A fall of the RF group's DC base current
  under drive, 38 nA at -40 dBm at typical in those runs, was taken first
  for a property of the kit's npn13G2 and then for an error of the
  trapezoidal rule. At the tight tolerances it moves the rise by a few uV,
  so it was a tolerance artefact too, and no model term stands for it.
  Fix: the model bench compares the model with the converged transient.
  The model then reads 3 to 4 % over the transistors at every corner.

Trim DAC slow at fast transistors with slow passives
  With ff transistors, wcs resistors and capacitors, 85 C and 1.08 V
  (make crossings), DETP - DETN was still 0.55 step from its settled value
  0.5 us after the code stepped from 128 to 64, against 0.1. It creeps over
  about 0.2 us while the bit 6 output node rises by 3 mV. The same step
  settles to 0.084 step with the fast_hot passives at 1.08 V, and to 0.076
  with the wcs passives at 1.32 V, so the low supply in the heat with the
  slow passives is the cause. There DETP sits at 0.434 V, and the steering
  switches, whose gates are at VDD, carry the ladder currents with 1.7 mV
  across them, in triode. The ladder outputs then follow DETP and DETN,
  which move by 8 mV when the code changes, and the ladder settles to its
  new division through its long segments. Two changes were tried and
  reverted: steering buffers of cross-coupled NAND gates, so that both
  switches of a pair conduct through a change (0.55 step), and switches of
  1 um in place of 0.45 um (0.57 step). A fix needs a switch gate level
  that follows the detector's common mode, which lowers the ladder outputs
  at slow_cold as well, where the ladder's top segments need them.
  crossing-trim-settling stands in signoff/pending.

Start-up from a 1 ms ramp at slow_cold
  The startup bench with its ramp at 1 ms stopped at 0.6 ms (VDD near
  0.65 V) with "timestep too small" in an npn13G2 of the detector at
  slow_cold. A 300 us ramp there, and 1 ms ramps at typical and fast_hot,
  gave the 10 us figures. The stop came from the step limit of a
  five-hundredth of the ramp, 2 us. Fix: steps of at most 0.2 us as well,
  with which 1 ms ramps at every corner give the 10 us figures (1.059,
  0.724 and 1.472) and the 10 us ramps of CI are unchanged.

Trim DAC output resistance read to six digits
  The trimdac bench kept the DETP current of its first operating point in a
  string, which ngspice writes to six digits, 10 pA apart near 1 uA, against
  the 10 to 15 pA that 1 uA more collector current moves it. Its known-answer
  test read 1626 MOhm for 2000 MOhm. Fix: one dc sweep of the collector
  source keeps both readings as vectors, and the test reads 2000 MOhm.

35 GHz transients answered at 35.14 GHz
  The 35 GHz benches run the trapezoidal rule at fixed 1 ps steps, which
  answers a drive at f as the circuit would at tan(pi f h) / (pi h), here
  35.14 GHz. With the match tuned at typical and detuned elsewhere, a -50 dBm
  drive gave a junction swing 6.9 % over the .ac figure at fast_hot (match
  peak near 36.4 GHz) and 2.0 % under it at typical, so the transistors'
  responsivity at fast_hot read about 14 % high. At 0.5 ps the fast_hot
  swing was 1.6 % over, a quarter as expected. Fix: benches/rf.inc drives
  at atan(pi 35 GHz h) / (pi h), 34.86 GHz for 1 ps, at which the steps
  answer at 35 GHz. The swing then reads 0.4 % under .ac at both corners.
  At the tight tolerances of the entry "35 GHz transients unconverged in
  tolerance", 2 ps steps with their own drive read the rise 0.23, 0.27 and
  0.19 % over 1 ps steps with theirs (typical, slow_cold, fast_hot), where
  the match's slope against frequency is steep at slow_cold and fast_hot,
  so the correction holds.

35 GHz transients unconverged in tolerance
  The 35 GHz transients ran at ngspice's default reltol of 1e-3, which lets
  every Newton solve err by about 0.6 mV on nodes near 0.6 V, while the
  rectified rise at the detector is 0.7 mV at -50 dBm and 2 to 7 mV at
  -40 dBm. At typical and -50 dBm the rise read 0.881, 0.803 and 0.745 mV
  at 1, 0.5 and 0.25 ps, which was taken for an error of the integration.
  At 1 ps it read 0.881 mV at the default tolerances, 0.723 mV at reltol
  1e-4 and 0.683 mV at 1e-5 and 1e-6, the same within 0.25 % from 1 to
  0.25 ps once the tolerances were tight, and at -40 dBm the responsivity
  read 18 to 29 % high at the three corners. Fix: benches/rf.inc sets reltol 1e-5, vntol 1e-9,
  abstol 1e-15 and chgtol 1e-18, scaled together from one parameter, with
  trtol raised in proportion so that the step stays fixed, and the
  measurement voids a run whose step was cut. make rf-convergence runs the
  core's transient at typical at 2, 1 and 0.5 ps and at reltol 1e-5 and
  1e-6. CI's 2 ps at 1e-5 read 6.663 mV at -40 dBm, 2 ps at 1e-6 the same,
  1 ps 6.648 mV at both tolerances, and 0.5 ps 6.643 and 6.640 mV, so the
  rise is converged within 0.34 %.

Fixed step cut at the finer tolerance
  At reltol 1e-6 with trtol 700, the core's transient at 2 ps read the rise
  9 % under the same run at reltol 1e-5 (6.07 against 6.66 mV at typical).
  The truncation-error control cut the step below 2 ps, where the drive
  set for 2 ps is off 35 GHz and detunes the match. Fix: trtol follows the
  tolerance (700 at 1e-5, 7000 at 1e-6), which gave 6.66 mV again, and the
  measurement in benches/rectified.inc voids a run with more points than
  the fixed step gives.

Function burst at one truncation tolerance
  With the tolerances of the 35 GHz benches from the start of the run and
  no breakpoints, the truncation-error control was left to place small
  steps in the burst. For a 50 ns burst at -38 dBm at typical, against
  7.784 mV at the detector from a fixed 1 ps step, xtrtol 7 read 7.843 mV
  but took 34 CPU-minutes, and xtrtol 70 read 7.394 mV in 13.5 minutes,
  because the 20 us calibration paid for the small steps too and the
  1.2 ps steps of the burst detuned the match at an uncorrected 35 GHz. At
  xtrtol 700 the steps grew to 3.6 ps and the rise read 76 % low. Fix: the
  function bench keeps xtrtol 700, and three 1 fF capacitors driven at
  134 GHz, 60 degrees apart, hold the steps near 1 ps while the burst is
  on, with the drive set for 1 ps as in benches/rf.inc. The burst is 20 ns
  at -35 dBm. The bench voids a run whose mean step in the burst leaves 0.8
  to 1.2 ps, because means of 0.85 ps read the rise 4 % high at slow_cold
  and 3 % low at fast_hot, which lie on opposite slopes of the match. Each
  corner's run takes about 4.3 CPU-minutes. ``make burst-check`` compares
  the rise that the bench reads with a fixed 1 ps run of the same burst on
  the core with its real loads (benches/burst.sp).

Burst passed over by large steps
  Without breakpoints a trial run took 14 time points across a 50 ns burst
  and read 0.002 mV at the detector, because the delay of a sine source
  sets no breakpoint and the 10 ns maximum step passed over the burst's
  start. One PWL corner at the start, or corners 47 ns apart, did not help.
  The earlier bench saw its burst only because a breakpoint of the injected
  noise, every 40 ns, fell on 20.2 us. Fix: a PWL source with two corners
  1 ps apart at the burst's start.

Finer tolerance stops the whole-channel calibration
  The function bench at rf_tolerance 1e-6 stopped with "timestep too
  small" at 1 us, in the calibration. Its convergence in tolerance was
  checked at 3e-6 instead, where no figure at typical moved by more than
  0.13 %. With the step halved the detector rise moved by -0.1, -1.3 and
  +1.3 % at typical, slow_cold and fast_hot, and the output step by -0.02,
  -0.8 and +1.1 % (runs with the decks of commit e0d32d0).

Detector collectors below the model's fitted range
  At ss, 85 C and 1.08 V with wcs resistors DETP sat at 0.439 V, so the
  npn13G2 V_CE was 0.34 V, under the 0.4 V down to which the kit's HBT
  model is fitted. The common-mode drop of 0.26 V and the load drop of 0.3 V
  are both IREF times an rppd resistor, so they grow together with slow
  resistors. Fix: a 70 um common-mode resistor (0.18 V), which raises DETP
  by 0.086 V and leaves V_CE at least 0.417 V, and a collector margin in the
  op bench.

Preamplifier cascode without drain room at fast_hot
  With DETP raised, the cascode margin at ff, 85 C and 1.08 V with bcs
  resistors fell to -1.6 mV with the 20 um cascodes, because their gates
  ride on the detector's common node and the loads' drop is proportional to
  temperature. 10 um cascodes moved 60 mV to the cascode and starved the
  pair (2 mV of margin, chain gain 98). Fix: 15 um cascodes, which leave
  the pair 41 mV and the cascode 25 mV there, with a chain gain of 104.6.

Trim DAC switch gates on a tracking rail
  A switch gate level taken from the detector common mode through a
  4 pF rail of about 1.6 MOhm dipped about 15 mV whenever a code change
  charged the switch gates. The ladder outputs followed and the long
  segments resettled, so the DAC was 0.25 step off 0.5 us after a change at
  tt, 85 C and 1.08 V, 0.54 at ss and 0.36 at ff with wcs passives. Fix: the
  switches stay on VDD as thin-oxide devices in triode, and a hv cascode on
  each ladder output, with a static gate, holds the outputs whatever DETP
  and DETN do (0.044 step at the worst crossed corner).

Trim DAC gate follower offset by its drain voltage
  With its drain at VDD, the follower that drives the ladder gates put them
  5 to 12 mV above the reference leg, so the unit was 5 to 15 % high and
  moved with the supply. Fix: its drain through a PMOS diode, which brings it
  near the drain of the diode above the reference (-1.5 to +9 mV).

Trim DAC carries spread by 10 um fingers
  With the ladder rebuilt of 1.2 um by 10 um fingers, the largest carry
  error rose from 0.19 to 0.29 step at typical and from 0.04 to 0.11 at
  slow_cold with the outputs near 0.6 to 0.7 V, because the shorter fingers'
  current moves more with drain voltage. A cascode level from a two-finger
  diode put the outputs at 0.18 to 0.24 V, where the ladder is in moderate
  inversion, and took the error to 0.46 step at typical and 1.2 at
  fast_hot. Doubled cascode widths gave no range. Fix: the cascode gate takes
  the lower of a level derived from the ladder gate itself, 60 to 90 mV
  above the outputs, and one derived from DETP and DETN (0.157, 0.128 and
  0.132 step at typical, slow_cold and fast_hot, no mismatch).

Trim DAC bias pin broke the benches that place it
  Taking the cascode level's bias from the bias block's VBN changed the
  trim DAC's pins, which benches/rf.inc and benches/burst.sp instantiate
  directly. Fix: the level's currents are mirrored from the gate follower's
  own current, and the pins stay as they were.

Weaker start-up pull-up delayed the bias core
  Bringing the 0.3 um by 40 um pull-up inside the models' length range as
  a pull-up of about 25 nA (twenty 0.15 um by 10 um devices in series)
  delayed the start-up at slow_cold, where no leakage starts the core, from
  2 to 11 us after a 10 us ramp. Fix: four 0.3 um by 10 um in series, which
  draw what the single device drew, 150 to 460 nA.
