CORNER ?= typical
SAMPLES ?= 0
JOBS ?= 2
CONFIG := signoff/channel.toml

.PHONY: all deps rtl layout picture plots logic flow gmid channel burst-check check test signoff op trimdac comparator powerup calibration-sweep calibration-slow-hot crossings rf-convergence model-test clean

all: rtl layout

rtl: build/rtl/sar_cosim.so

# vlnggen names its output after the first file's stem, which comes out empty for .sv
build/rtl/sar_cosim.so: rtl/sar.sv rtl/sar_cosim.sv
	rm -rf build/rtl/verilate
	mkdir -p build/rtl/verilate
	cp rtl/sar_cosim.sv rtl/sar.sv build/rtl/verilate/
	cd build/rtl/verilate && ngspice vlnggen sar_cosim.sv sar.sv > vlnggen.log 2>&1
	test -s build/rtl/verilate/.so
	cp build/rtl/verilate/.so $@

layout: build/layout/core_extracted.spice

# gdstk comes from PyPI
deps:
	python3 -m pip install --quiet pytest gdstk

build/layout/core.gds: layout/core.py layout/pcell.py | deps
	python3 layout/core.py

# extract through a copy of the configuration without its extracted key, because signoff refuses a
# configuration whose extracted netlist is missing or has other ports, as it has on a clean build
build/layout/core_extracted.spice: build/layout/core.gds cells/core.spice layout/simulation_netlist.py
	grep -v '^extracted' signoff/core.toml > build/layout/extract.toml
	signoff extract build/layout/extract.toml core
	python3 layout/simulation_netlist.py build/extracted/core.spice $@

picture: build/layout/core.gds
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# the datasheet's plots and results table from the signoff run in RUN at COMMIT (matplotlib from PyPI)
RUN ?= build/signoff
plots: rtl
	test -n "$(COMMIT)"
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py $(RUN)/channel/spec
	python3 doc/results.py $(RUN) $(COMMIT)

logic:
	bash rtl/tb/run_logic.sh build/logic

flow:
	bash flow/run.sh

gmid:
	python3 model/gmid.py model

# the whole channel at one corner: calibration, held code and offset, burst
channel: rtl layout
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0

# the function bench's detector rise at typical against the core's at fixed 1 ps steps, outside CI
# the function run may miss its own rows and still give the rise, so only an error or the
# comparison fails the target
BURST_OUT ?= build/burst-check
burst-check: rtl layout
	-signoff sim $(CONFIG) function --corner typical --samples 0 --out $(BURST_OUT)/function
	signoff sim benches/burst.toml burst --corner typical --out $(BURST_OUT)/burst
	python3 benches/burst_check.py $(BURST_OUT)/function/spec/function/typical/run.log \
	  $(BURST_OUT)/burst/spec/burst/typical/run.log

op: rtl layout
	signoff sim $(CONFIG) op --corner $(CORNER) --samples $(SAMPLES)

trimdac: layout
	signoff sim $(CONFIG) trimdac --corner $(CORNER) --samples $(SAMPLES)

comparator: layout
	signoff sim $(CONFIG) comparator --corner $(CORNER) --samples $(SAMPLES)

# a calibration from the supply ramp, reset released 10 us after it
powerup: rtl layout
	signoff sim $(CONFIG) powerup --corner $(CORNER) --samples $(SAMPLES) -j 2

# the calibration over 100 mismatch samples at slow_cold, on seeds that CI never draws
SWEEP_SEED ?= 7
calibration-sweep: rtl layout
	signoff sim $(CONFIG) calibration --corner slow_cold --samples 100 --seed $(SWEEP_SEED) -j $(JOBS) --out build/sweep/calibration

# the calibration over 10 mismatch samples where the chain is slowest, outside CI
calibration-slow-hot: rtl layout
	signoff sim benches/crossings.toml calibration --corner slow_hot --samples 10 -j $(JOBS) --out build/slow-hot/calibration

# the short benches with passives and transistors at opposite corners, outside CI
CROSSINGS := slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := op video startup trimsettle comparator
crossings: rtl layout
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench || status=1; \
	done; done; exit $$status

# the core's 35 GHz rise at typical, at CI's 2 ps step and tolerance of 1e-5 and the finer
# steps and tolerance, about 30 CPU-minutes
rf-convergence: layout
	signoff sim signoff/core.toml responsivity --corner typical --at rf_step=2p,1p,0.5p --at rf_tolerance=1e-5,1e-6 -j $(JOBS) --out build/convergence

model-test: deps
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

check: rtl model-test signoff

test: check

clean:
	rm -rf build
