# revealchannel

revealchannel is the passive detection channel of a Ka-band satellite terminal on IHP SG13G2. A matched pair of npn13G2 square-law detectors rectifies 35 GHz power, a DC-coupled chain carries the rectified difference to a differential video output, and the channel nulls its own offset at start-up. A successive-approximation search, steered by a StrongARM comparator at the output, sets an 8-bit current-steering trim DAC at the detector loads, then holds the code and stops its clock.

```
 50 ohm port, L-match of Q 15 (bench)
        |
      RFIN
 +------|------------------- core --------------------+
 |  Q_RF x4 ---- DETN --+                             |
 |  Q_DUM x4 --- DETP --+--> cascoded preamp with     |
 |  Q_REF x4, R_B, R_E  |    bleed loads -> PREP, PREN +--> gain2 --> followers --> VOUTP, VOUTN
 +----^-----------------|-----------------------------+                              |
      |                 +<-- trimdac <-- CODE, HALF <-- sar <-- DEC <-- comparator <--+
    IREF                                 CLK, RST_N --> sar --> DONE, LIMIT, CKC, SLOW
          bias (cascoded constant-gm) --> tails, bleeds, sinks; ITRIM --> trimdac
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | 35 GHz from the match, AC-coupled inside the core |
| IREF | input | 10 uA reference current, sunk into Q_REF (pin at 0.8 to 0.9 V) |
| CLK | input | 1 MHz calibration clock, full swing |
| RST_N | input | asynchronous reset, active low; its release starts a calibration |
| VOUTP, VOUTN | output | video output, rises with RF power, rated into 1 pF each |
| DONE | output | high while the code is held and the clock is stopped |
| LIMIT | output | high when the held code is 0 or 255 |
| CODE[7:0] | output | held trim code |

RST_N must stay low for at least 10 us after VDD and IREF are valid, by when the trim DAC's unit current is within 1 % of its settled value at every corner. RF must be idle during a calibration, because RF present then is nulled as offset. doc/datasheet.rst gives the largest power allowed at each corner.

## Results

Figures from `bash .ci/run` on a clean clone at commit 9a2d603, 2026-12-24, with an empty HOME and nothing beside the clone (so signoff's lock comparison read N/A). Every channel figure comes from the channel with the drawn core extracted (capacitance only, parallel MOS fingers as one instance) and the other blocks as schematics. The run ended with exit 0 and SIGNOFF PASS on both the channel and the core. It took 19.0 minutes on 8 cores and 120.9 CPU-minutes (user 120.1, system 0.9), within the 150 that a 2-core machine allows. The last clean-clone run, at 5d7edd0, which changes only the layout script's form (the same GDS), its tests and documents, gave the same figures to every digit and SIGNOFF PASS on both in 20.6 minutes and 131.1 CPU-minutes (user 130.2, system 1.0). Earlier clean-clone runs at d4603d0 (with other simulations sharing the machine), 1cbb3bc, 9ebb5f7, ef6c43b, 793d3e2, 7b349c7, 8a36a31, da27cf6 and 1d03705 took 126.7, 118.9, 117.9, 124.6, 135.5, 121.7, 129.1, 127.6 and 116.6 CPU-minutes.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Responsivity at 35 GHz, -40 dBm (MV/W) | at least 0.3 | 8.15 | 3.65 | 2.25 |
| NEP at 100 kHz (pW/rtHz) | at most 50, stretch 20 | 0.99 | 2.18 | 3.29 |
| Video bandwidth (MHz) | at least 1 | 2.99 | 2.86 | 3.03 |
| Offset after calibration, 20 samples (mV) | -40 to 40 | -29.2 to 17.6 | -14.1 to 13.1 | -24.0 to 22.0 |
| Offset before calibration at DETP - DETN, standard deviation of the samples (mV) | reported | 6.61 | 5.52 | 7.40 |
| Calibration time after reset release (us) | at most 20 | 17.75 | 17.75 | 17.75 |
| Supply current in hold (uA) | at most 150 at typical | 92.4 | | |
| Offset drift -40 to 85 C after a 27 C calibration, 10 samples (mV) | stretch, -40 to 40 | -94.0 to 95.2 (8 of its 20 values, two a sample, outside) | | |
| Whole channel calibrates, holds and detects a burst | works = 1 | 1 (burst 0.85 MV/W, 22.1 noise sigma) | 1 (0.47 MV/W, 13.1 sigma) | 1 (0.38 MV/W, 10.5 sigma) |
| Bias start-up, preamp tail over 2 IREF | at least 0.5 | 1.06 | 0.72 | 1.47 |
| Model against transistors on responsivity (%) | at most 10 | 3.60 | 3.87 | 4.88 |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Search logic flow: routing violations, setup and hold slack slow and fast (ns), derate (%) | 0, at least 0, 5 | 0; 0.000, 0.327; 0.000, 0.079; 5 | | |
| Chain gain, 4 supply and temperature points a corner (project row) | 100 to 150 | 110.3 to 133.5 | 110.6 to 134.4 | 104.6 to 132.9 |
| Smallest headroom margin, same points (mV, project row) | at least 0 | 17.7 | 2.2 | 24.6 |
| Video bandwidth, same points (MHz, project row) | at least 1 | 2.82 to 3.14 | 2.60 to 2.88 | 2.95 to 3.43 |
| Trim DAC mid-scale transition, sigma of 20 samples (steps, project row) | at most 0.15 | 0.095 | | |
| Trim DAC error 0.5 us after a code change, same points (steps, project row) | at most 0.1 | 0.032 | 0.038 | 0.023 |
| Trim range from code 128 (mV, project row) | at least 19.6 | 30.2 | 20.8 | 39.6 |
| Trim unit 10 us after the supply ramp, of its settled value (project row) | at least 0.99 | 1.000 | 0.997 | 1.000 |

The chain gain is about 121 at typical. The 35 GHz transients run the trapezoidal rule at fixed 2 ps steps, with the drive at the frequency that those steps answer as 35 GHz, at reltol 1e-5, vntol 1e-9, abstol 1e-15 and chgtol 1e-18 (benches/rf_settings.inc), because at the default reltol of 1e-3 the Newton error is as large as the rectified rise. All three planted faults were caught: the gain2 neutralisation capacitors a hundred times too large failed video_bandwidth, the RF group's emitter resistor drawn at half length failed headroom, and the redundant trial that steps the held code the wrong way failed logic_bench. The core's configuration passed with zero DRC errors, an LVS match, the planted layout fault caught by LVS, and the responsivity row on the extracted core at 8.15 MV/W (typical), 3.65 (slow_cold) and 2.25 (fast_hot). The model bench reads its Dicke resolution for a 100 K scene in 1 ms as 1567, 1227 and 1841 K at typical, slow_cold and fast_hot, set by the detector's NEP at the 1 kHz switching frequency (1.50, 3.25 and 5.21 pW/rtHz). Both setup slacks of the flow read zero because OpenSTA reports the CKC latch, which borrows time, at zero slack.

`make rf-convergence` ran the core's 35 GHz transient at typical and -40 dBm at 2, 1 and 0.5 ps and at reltol 1e-5 and 1e-6, with the drawn core extracted, at commit cf5d055 (30.4 CPU-minutes). The detector rise read 6.663 mV at CI's 2 ps and 1e-5, 6.663 mV at 2 ps and 1e-6, 6.648 mV at 1 ps at both tolerances, and 6.643 and 6.640 mV at 0.5 ps, so CI's figure is converged within 0.34 %. Runs of the core's responsivity bench at 2 and 1 ps at slow_cold and fast_hot, with the decks of the same commit, agreed within 0.27 % (2.707 against 2.700 mV and 2.108 against 2.104 mV).

The function bench calibrates the whole channel from reset, holds the code, and drives a 20 ns burst at -35 dBm through the port and match. It reads the output step in the 40 ns after the burst against 25 windows of 40 ns in the hold, with the chain's noise injected. The bench runs at the tolerances of the 35 GHz benches, and three paced capacitors hold its steps near 1 ps while the burst is on (doc/failures.rst, "Function burst at one truncation tolerance"). At commit 9a2d603 the function bench of the clean-clone CI run read a detector rise of 8.495 mV at typical against 8.455 mV from a fixed 1 ps run of the same burst on the core with its real loads (the burst run of `make burst-check`), a ratio of 1.005. The same comparison at slow_cold and fast_hot (the burst run with the corner changed, and benches/burst_check.py on the CI run's logs) gave 3.668 against 3.720 mV (0.986, with the bench's steps at 1.06 ps in the burst) and 2.733 against 2.713 mV (1.007). At the same commit and at slow_cold, the function bench with half its step (`--at rf_step=0.5p`) read a step of 149.1 mV, 13.10 noise sigma and a detector rise of 3.691 mV, against 148.7 mV, 13.06 and 3.668 mV in CI; at rf_tolerance 3e-6 alone the bench voids its run, because its steps then leave the band that its drive is set for. The fixed-step burst run there read 3.7203 mV at half its step and 3.7195 mV at rf_tolerance 3e-6, against 3.7197 mV. With the decks of commit e0d32d0, halving the function bench's step (`--at rf_step=0.5p`) moved the output step by -0.02, -0.8 and +1.1 % and the detector rise by -0.1, -1.3 and +1.3 % at typical, slow_cold and fast_hot, and rf_tolerance 3e-6 at typical moved no figure by more than 0.13 %; works stayed 1 and the ratio to the noise at least 12.7.

`make calibration-sweep` ran the calibration bench on 100 mismatch samples at slow_cold with seed 7 (samples 70001 to 70100, none of them CI's) at commit 6ad8983, with the drawn core extracted. Every sample ran and held its offset within -21.9 to +19.8 mV. The offset before calibration had a sigma of 3.84 mV (-9.7 to +9.0 mV), and the held codes ran from 69 to 174. The run took 72 CPU-minutes.

`signoff sim signoff/channel.toml startup --corner C --at ramp=1m` starts the channel from a slower supply ramp. At commit 1cbb3bc, 1 ms ramps gave the bias currents of the 10 us ramp of CI at every corner (1.059, 0.724 and 1.472 at typical, slow_cold and fast_hot), with the trim unit at its settled value 10 us after the ramp.

`make crossings` (outside CI) ran the short benches with the passives and the transistors at opposite corners at commit 1cbb3bc, and every row held at both, with the trim settling at 0.029 and 0.056 step at worst over the supply and temperature ends. doc/datasheet.rst has its figures.

`make calibration-slow-hot` (outside CI) calibrated ten mismatch samples with slow transistors and passives at 85 C and 1.08 V, where the chain's bandwidth is lowest (2.59 MHz), at commit 1cbb3bc. Every sample held its offset within -13.2 to +14.9 mV, and every calibration ended 17.75 us after reset. Two of its samples rerun at reltol 1e-5 with half the step held the same codes and offsets within 1 uV, and two `make powerup` samples at slow_cold rerun the same way gave the same held offsets. The function bench at fast_hot with half its step (`--at rf_step=0.5p`, at commit 1cbb3bc) read a step of 121.9 mV and 10.66 noise sigma against 120.0 mV and 10.48 in CI.

`make powerup CORNER=slow_cold SAMPLES=2` and `CORNER=fast_hot` (outside CI) calibrated from a 10 us supply and IREF ramp with RST_N released 10 us after it, at commit 1cbb3bc. The held offsets were -3.4 and +10.0 mV at slow_cold and +9.7 and +13.2 mV at fast_hot, with every calibration ending 17.75 us after reset.

## Using it

Two commands set up and check a fresh machine of this project's kind (with ngspice, Icarus, Verilator, the IHP SG13G2 kit and `signoff` on the path):

    make channel        # the whole channel at typical: calibration, held code and offset, 35 GHz burst
    bash .ci/run        # the tests: logic, measurement and layout-check tests, then signoff run on signoff/channel.toml and signoff/core.toml

`signoff` is a required tool. It is the project's sign-off command and is installed on every machine of this kind. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

Other targets: `make op CORNER=slow_cold` prints the headroom of every chain node, `make trimdac SAMPLES=20` the trim DAC's steps and mid-scale transition, `make comparator` the comparator's offset, decision time and filter, `make logic` the search logic's benches, `make flow` takes the search logic through the kit's OpenROAD flow, `make crossings` runs the short benches with the passives and the transistors at opposite corners, `make calibration-slow-hot` the calibration with slow transistors and passives at 85 C and 1.08 V, `make powerup` a calibration from the supply ramp, `make rf-convergence` runs the core's 35 GHz transient at finer steps and tolerances, `make burst-check` compares the function bench's detector rise with a fixed-step run of the core, `make plots RUN=DIR COMMIT=HASH` redraws the datasheet's plots and its results table from the signoff run in DIR (the build/signoff folder of a clean clone) made at HASH, and `make gmid` regenerates the gm/ID tables in model/. `make layout` draws the core into build/layout/core.gds (gdstk from PyPI, KLayout for the kit's PCells), and `signoff run signoff/core.toml` checks it with DRC, LVS and its extracted responsivity. doc/layout.rst describes the drawing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and channel.spice, which wires them |
| layout/ | the gdstk script that draws the core, its PCell generator, its picture generator and the copy of the extracted netlist for simulation |
| rtl/ | the search logic in SystemVerilog, its co-simulation wrapper and its benches |
| benches/ | ngspice decks, one a figure of the specification, and the block benches |
| model/ | the channel model and its bench, and the gm/ID tables with their generator |
| flow/ | the OpenROAD flow script, configuration and constraints of the search logic |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | datasheet, design review and design failures |
