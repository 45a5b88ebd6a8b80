# revealchannel

revealchannel is the passive detection channel of a Ka-band satellite terminal on IHP SG13G2. A matched pair of npn13G2 square-law detectors rectifies 35 GHz power, a DC-coupled chain carries the rectified difference to a differential video output, and the channel nulls its own offset at start-up. A successive-approximation search, steered by a StrongARM comparator at the output, sets an 8-bit current-steering trim DAC at the detector loads, then holds the code and stops its clock.

```
 50 ohm port, L-match of Q 15 (bench)
        |
      RFIN
 +------|------------------- core --------------------+
 |  Q_RF x4 ---- DETN --+                             |
 |  Q_DUM x4 --- DETP --+--> preamp --> PREP, PREN ---+--> gain2 --> followers --> VOUTP, VOUTN
 |  Q_REF x4, R_B, R_E  |                             |                              |
 +----^-----------------|-----------------------------+                              |
      |                 +<-- trimdac <-- CODE, HALF <-- sar <-- DEC <-- comparator <--+
    IREF                                 CLK, RST_N --> sar --> DONE, LIMIT, CKC, SLOW
          bias (constant-gm) --> tails of preamp, gain2, followers; ITRIM --> trimdac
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

RESULTS_TABLE

## Using it

Two commands set up and check a fresh machine of this project's kind (with ngspice, Icarus, Verilator, the IHP SG13G2 kit and `signoff` on the path):

    make channel        # the whole channel at typical: calibration, held code and offset, 35 GHz burst
    bash .ci/run        # the tests: logic and measurement tests, then signoff run on signoff/channel.toml

`signoff` is a required tool. It is the project's sign-off command and is installed on every machine of this kind. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

Other targets: `make op CORNER=slow_cold` prints the headroom of every chain node, `make trimdac SAMPLES=20` the trim DAC's steps and mid-scale transition, `make comparator` the comparator's offset, decision time and filter, `make logic` the search logic's benches, and `make gmid` regenerates the gm/ID tables in model/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and channel.spice, which wires them |
| rtl/ | the search logic in SystemVerilog, its co-simulation wrapper and its benches |
| benches/ | ngspice decks, one a figure of the specification, and the block benches |
| model/ | gm/ID tables and their generator |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet, design review and design failures |
