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

RST_N must stay low for at least 100 us after VDD and IREF are valid, because the trim DAC's reference node settles with a time constant of about 14 us. RF must be idle during a calibration.

## Results

Figures from `bash .ci/run` (`signoff run signoff/channel.toml`) on a clean clone at commit 286a0c8, 2026-12-19, whose last line was SIGNOFF OPEN: everything that failed stands in signoff/pending. Every figure of that run comes from the schematic, and the Python model is not built yet.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Responsivity at 35 GHz, -40 dBm (MV/W) | at least 0.3 | 3.79 | 1.65 | 1.08 |
| NEP at 100 kHz (pW/rtHz) | at most 50, stretch 20 | 0.93 | 2.17 | 2.88 |
| Video bandwidth (MHz) | at least 1 | 2.90 | 2.68 | 3.12 |
| Offset after calibration, 20 samples (mV) | -40 to 40 | -8.0 to 7.7 | -10.6 to 31.7 (19 runs, one gave no value, open) | -6.1 to 6.5 |
| Offset before calibration at DETP - DETN, sigma of 20 samples (mV) | reported | 2.65 | 2.25 | 2.97 |
| Calibration time after reset release (us) | at most 20 | 17.75 | 17.75 | 17.75 |
| Supply current in hold (uA) | at most 150 at typical | 77.9 | 60.6 | 101.4 |
| Offset drift -40 to 85 C after a 27 C calibration, 10 samples (mV) | stretch, -40 to 40 | -25.0 to 23.2 | | |
| Whole channel calibrates, holds and detects a burst | works = 1 | 1 (burst 1.11 MV/W) | 0 (burst -0.04 MV/W, open) | 1 (burst 0.51 MV/W) |
| Bias start-up, preamp tail over 2 IREF | at least 0.5 | 0.88 | 0.53 | 1.36 |
| Smallest headroom margin (mV, project row) | at least 0 | 87.2 | 2.9 | 28.3 |
| Trim DAC mid-scale transition, sigma of 20 samples (steps, project row) | at most 0.15 | 0.149 | | |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |

The drawn core's own configuration passed whole (`signoff run signoff/core.toml -j 2` in a working tree at commit 6849bb2, last line SIGNOFF PASS): zero DRC errors, an LVS match, the planted layout fault caught by LVS, and the responsivity row on the extracted core inside the schematic channel at 3.91 MV/W (typical), 1.62 (slow_cold) and 1.05 (fast_hot), against at least 0.3. That deck retunes the bench's match for the drawn input (doc/layout.rst). The channel configuration still simulates the core's schematic.

The chain gain is about 53 at typical (47 at fast_hot, 56 at slow_cold), less than the plan's 125: with resistive loads from VDD, more gain would take the preamplifier pair out of saturation at fast_hot. The responsivity, noise and offset limits hold at this gain. Rows not met yet, and parts not built yet, are listed in signoff/pending.

## Using it

Two commands set up and check a fresh machine of this project's kind (with ngspice, Icarus, Verilator, the IHP SG13G2 kit and `signoff` on the path):

    make channel        # the whole channel at typical: calibration, held code and offset, 35 GHz burst
    bash .ci/run        # the tests: logic, measurement and layout-check tests, then signoff run on signoff/channel.toml and signoff/core.toml

`signoff` is a required tool. It is the project's sign-off command and is installed on every machine of this kind. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

Other targets: `make op CORNER=slow_cold` prints the headroom of every chain node, `make trimdac SAMPLES=20` the trim DAC's steps and mid-scale transition, `make comparator` the comparator's offset, decision time and filter, `make logic` the search logic's benches, and `make gmid` regenerates the gm/ID tables in model/. `make layout` draws the core into build/layout/core.gds (gdstk from PyPI, KLayout for the kit's PCells), and `signoff run signoff/core.toml` checks it with DRC, LVS and its extracted responsivity. doc/layout.rst describes the drawing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and channel.spice, which wires them |
| layout/ | the gdstk script that draws the core, its PCell generator and its picture generator |
| rtl/ | the search logic in SystemVerilog, its co-simulation wrapper and its benches |
| benches/ | ngspice decks, one a figure of the specification, and the block benches |
| model/ | gm/ID tables and their generator |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet, design review and design failures |
