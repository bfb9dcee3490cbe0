CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSED = $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossed/lunet_crossed.toml | paste -sd, -)
PYTHON_EXE ?= /opt/eda/bin/python3
# parallel runs of the targets outside CI
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all setup setup-plots logic layout model sim test unit signoff cputime review range crossed yield comparator-seeds pdcap records plots clean

all: logic layout model

# LOGIC
build/lunet_cal.vvp: rtl/lunet_cal.sv rtl/lunet_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s lunet_cal_cosim -o $@ rtl/lunet_cal_cosim.sv rtl/lunet_cal.sv

logic: build/lunet_cal.vvp

# LAYOUT
DRAWN := $(basename $(notdir $(filter-out layout/draw.py,$(wildcard layout/*.py))))

build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# The op-amp of lunet_tia, drawn alone for the block benches
build/gds/lunet_opamp.gds: layout/lunet_tia.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@ opamp

layout: $(DRAWN:%=build/gds/%.gds) build/gds/lunet_opamp.gds

# MODEL
build/lunet_channel.osdi: model/lunet_channel.va
	mkdir -p build
	openvaf $< -o $@

model: build/lunet_channel.osdi

# SET-UP
# Installs what the targets below use where the machine lacks it: Python with pip, NumPy for the
# model bench, the klayout module for the layout scripts and matplotlib for the plots.
APT_GET := DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends

setup:
	@command -v python3 >/dev/null || { apt-get update && $(APT_GET) python3 python3-pip; }
	@python3 -m pip --version >/dev/null 2>&1 || { apt-get update && $(APT_GET) python3-pip; }
	@python3 -c "import numpy" 2>/dev/null || python3 -m pip install numpy
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install klayout

setup-plots: setup
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	@python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install klayout

# MAIN JOB
sim: setup
	$(MAKE) --no-print-directory logic layout
	signoff sim signoff/lunet.toml channel --corner tt

# WHAT CI RUNS
test: setup
	@for stage in logic layout model unit signoff cputime; do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: logic layout model
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# CPU TIME OF EACH BENCH
# Every deck prints the CPU time of its own ngspice process, so the runs of the last signoff
# are read rather than run again.
cputime:
	python3 benches/cpu_report.py build/signoff

# DESIGN REVIEW RUNS
review: logic layout
	for corner in $(CORNERS); do \
	  for bench in bias opamp tia postamp buffer comparator dac; do \
	    signoff sim signoff/lunet.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# DAC RANGE
# ff_cold, 4 uA of ambient and 1.2 uA more for a 4 sigma offset, without mismatch.
range: logic layout
	signoff sim signoff/lunet.toml cal --corner ff_cold --samples 0 --at iamb=5.2e-6

# CROSSED CORNERS
# Block benches and the short channel benches once at each crossing, then calibration at both ambients.
crossed: logic layout
	signoff sim crossed/lunet_crossed.toml bias opamp tia postamp buffer comparator dac ac loop noise \
	  --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed/blocks
	signoff sim crossed/lunet_crossed.toml cal --corner $(CROSSED) --samples 0 --at iamb=0,4e-6 -j $(JOBS) \
	  --out build/crossed/cal

# MISMATCH BEYOND THE CI SEEDS
# Seed 1 draws samples 10001 to 10040, apart from the ten that CI runs.
yield: logic layout
	signoff sim signoff/lunet.toml cal --corner ss_hot,ff_hot --at iamb=0,4e-6 --samples 40 --seed 1 -j $(JOBS) \
	  --out build/yield

# COMPARATOR OFFSET BEYOND THE CI SEEDS
# Seed 1 draws samples 10001 to 10020 of the drawn comparator, apart from the ten that CI runs.
comparator-seeds: logic layout
	signoff sim signoff/lunet_comparator.toml comparator --corner tt --samples 20 --seed 1 -j $(JOBS) \
	  --out build/comparator_seeds

# PHOTODIODE CAPACITANCE FOR STABILITY
pdcap: layout
	signoff sim signoff/lunet.toml tia --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --at cpd=0,0.05p,0.1p,0.2p,0.3p,0.5p,1p,2p,5p,10p -j $(JOBS) --out build/pdcap

# MODEL RECORDS
# Pulse trains, ambient steps, calibration over seeded offsets and drift with re-trim on the Verilog-A model, at every corner.
records: setup logic layout model
	python3 model/records.py pulses
	python3 model/records.py ambient
	python3 model/records.py calibration
	python3 model/records.py drift

# DATASHEET PLOTS
# PLOTS = "modes track" makes only those
plots: setup-plots logic layout
	python3 doc/plots.py $(PLOTS)

clean:
	rm -rf build
