CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout sim test unit signoff cputime review range plots clean

all: logic layout

# LOGIC
build/lunet_cal.vvp: rtl/lunet_cal.sv rtl/lunet_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s lunet_cal_cosim -o $@ rtl/lunet_cal_cosim.sv rtl/lunet_cal.sv

logic: build/lunet_cal.vvp

# LAYOUT
build/gds/lunet_tia.gds: layout/lunet_tia.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/lunet_tia.py $@

layout: build/gds/lunet_tia.gds

# MAIN JOB
sim: logic
	signoff sim signoff/lunet.toml channel --corner tt

# WHAT CI RUNS
test: logic layout unit signoff cputime

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: logic layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CPU TIME OF EACH CHANNEL BENCH
# One run of each at tt, without mismatch; the cal row runs 100 of these.
cputime: logic
	@for bench in ac loop noise power channel; do \
	  /usr/bin/time -f "cpu_s $$bench %U" signoff sim signoff/lunet.toml $$bench --corner tt --samples 0 >/dev/null || exit 1; \
	done
	@/usr/bin/time -f "cpu_s cal %U" signoff sim signoff/lunet.toml cal --corner tt --samples 0 --at iamb=4e-6 >/dev/null

# DESIGN REVIEW RUNS
review: logic
	for corner in $(CORNERS); do \
	  for bench in bias opamp tia postamp buffer comparator dac; do \
	    signoff sim signoff/lunet.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# DAC RANGE
# ff_cold, 4 uA of ambient and 1.2 uA more for a 4 sigma offset, without mismatch.
range: logic
	signoff sim signoff/lunet.toml cal --corner ff_cold --samples 0 --at iamb=5.2e-6

# DATASHEET PLOTS
plots: logic
	python3 doc/plots.py

clean:
	rm -rf build
