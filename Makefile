# retime-sigma

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/retime_sigma.toml
VIN ?= 0.35
export PYTHONPATH := $(CURDIR)/python

.PHONY: all build layout layout-plots main rtl-test loop loop-health crossed crossed-all charge-codes charge-span charge-mismatch test clean

all: build

# Compile the calibration RTL for d_cosim and for its own test, and draw the core
build: build/rs_digital.vvp build/tb_sar.vvp layout

# Draw the laid-out blocks into build/layout
layout:
	$(PYTHON) layout/draw.py

# Refresh the pictures of the drawn blocks in doc/
layout-plots: layout
	for cell in rs_dacsw rs_dline; do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/$$cell.png; done

build/rs_digital.vvp: rtl/rs_digital.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/tb_sar.vvp: rtl/rs_digital.sv tests/rtl/tb_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Run the whole circuit at typical for one DC input and plot its codes and integrators
main: build
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical --at vin=$(VIN)
	$(PYTHON) -m retime_sigma.plot build/signoff/retime_sigma.sim.modulator/spec/modulator/typical_vin_$(VIN) build/modulator_typical.png

# Run the whole circuit at 0 and +-0.7 FS at every corner and tabulate its code sequences, outside CI
loop-health: build
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical,slow_hot,slow_cold,fast_cold --at vin=-0.7,0.0,0.7 -j 8 --out build/loop-health
	$(PYTHON) -m retime_sigma.health build/loop-health

# Run one bench at one crossed corner, outside CI
crossed: build
	$(SIGNOFF) sim sweeps/crossed.toml $(BENCH) --corner $(CORNER)

# Run every block bench and the drawn blocks' own benches at every crossed corner, outside CI, and tabulate
# their figures into build/crossed/table.rst (never yet run as one command; its parts took several core-hours,
# the charge bench alone 25 to 35 CPU minutes at each crossing)
CROSSED_CORNERS = slow_cold_vdda_low,slow_cold_vddd_low,fast_hot_low,slow_cold_short_rc,fast_cold_long_rc
CROSSED_BENCHES = ota1 ota2 tri cmp dline dline_taps tdc early pulse startup cal charge
crossed-all: build
	mkdir -p build/crossed
	$(SIGNOFF) sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 8 \
	  --out build/crossed/core > build/crossed/core.log 2>&1 || true
	$(SIGNOFF) sim sweeps/crossed_rs_dline.toml dline_span --corner $(CROSSED_CORNERS) -j 5 \
	  --out build/crossed/rs_dline > build/crossed/rs_dline.log 2>&1 || true
	$(SIGNOFF) sim sweeps/crossed_rs_dacsw.toml dacsw --corner $(CROSSED_CORNERS) -j 5 \
	  --out build/crossed/rs_dacsw > build/crossed/rs_dacsw.log 2>&1 || true
	$(PYTHON) -m retime_sigma.crossed build/crossed/core build/crossed/rs_dline build/crossed/rs_dacsw \
	  > build/crossed/table.rst

# Record every code's charge at the four corners, outside CI (12 to 13 CPU minutes a corner for that record)
charge-codes: build
	$(SIGNOFF) sim $(CONFIG) charge --corner typical,slow_hot,slow_cold,fast_cold --samples 0 --at codes=1 -j 4 \
	  --out build/charge-codes

# Record every code with the trim forced to spans 3% long and 3% short, outside CI
charge-span: build
	$(SIGNOFF) sim $(CONFIG) charge --corner typical,slow_hot --samples 0 --at span_aim=0.97,1.03 --at codes=1 -j 4 \
	  --out build/charge-span

# Record every code over the mismatch samples at typical, outside CI
charge-mismatch: build
	$(SIGNOFF) sim sweeps/charge_mismatch.toml charge --corner typical --samples 8 --at codes=1 -j 8 \
	  --out build/charge-mismatch

rtl-test: build/tb_sar.vvp
	vvp -n $<

# Print the loop study's figures
loop:
	$(PYTHON) -m retime_sigma.study

# Sign off every configuration in signoff/, then run the project's own tests
test: build
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; done; \
	$(PYTHON) -m pytest -q tests || status=1; exit $$status

clean:
	rm -rf build
