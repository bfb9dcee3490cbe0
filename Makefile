CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSED = $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossed/lunet_crossed.toml | paste -sd, -)
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout model sim test unit signoff cputime review range crossed yield pdcap records plots clean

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

layout: $(DRAWN:%=build/gds/%.gds)

# MODEL
build/lunet_channel.osdi: model/lunet_channel.va
	mkdir -p build
	openvaf $< -o $@

model: build/lunet_channel.osdi

# MAIN JOB
sim: logic layout
	signoff sim signoff/lunet.toml channel --corner tt

# WHAT CI RUNS
test:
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

# CPU TIME OF EACH CHANNEL BENCH
# One run of each at tt, without mismatch, side by side; the cal row runs 100 of these.
CPUTIME_BENCHES := ac loop noise power channel model
cputime: logic model
	@printf '%s\n' $(CPUTIME_BENCHES) cal track | xargs -P 8 -I{} sh -c \
	  'case {} in cal) at="--at iamb=4e-6";; track) at="--at drift=0.5e-6";; *) at="";; esac; \
	  /usr/bin/time -f "cpu_s {} %U" signoff sim signoff/lunet.toml {} --corner tt --samples 0 $$at \
	  --out build/cputime/{} >/dev/null'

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
	  --corner $(CROSSED) --samples 0 -j 4 --out build/crossed/blocks
	signoff sim crossed/lunet_crossed.toml cal --corner $(CROSSED) --samples 0 --at iamb=0,4e-6 -j 4 \
	  --out build/crossed/cal

# MISMATCH BEYOND THE CI SEEDS
# Seed 1 draws samples 10001 to 10040, apart from the ten that CI runs.
yield: logic layout
	signoff sim signoff/lunet.toml cal --corner ss_hot,ff_hot --at iamb=0,4e-6 --samples 40 --seed 1 -j 4 \
	  --out build/yield

# PHOTODIODE CAPACITANCE FOR STABILITY
pdcap: layout
	signoff sim signoff/lunet.toml tia --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --at cpd=0,0.05p,0.1p,0.2p,0.3p,0.5p,1p,2p,5p,10p -j 4 --out build/pdcap

# MODEL RECORDS
# Pulse trains, ambient steps, calibration over seeded offsets and drift with re-trim on the Verilog-A model, at every corner.
records: logic layout model
	python3 model/records.py pulses
	python3 model/records.py ambient
	python3 model/records.py calibration
	python3 model/records.py drift

# DATASHEET PLOTS
plots: logic layout
	python3 doc/plots.py

clean:
	rm -rf build
