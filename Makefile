CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all logic sim test unit signoff review clean

all: logic

# LOGIC
build/lunet_cal.vvp: rtl/lunet_cal.sv rtl/lunet_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/lunet_cal_cosim.sv rtl/lunet_cal.sv

logic: build/lunet_cal.vvp

# MAIN JOB
sim: logic
	signoff sim signoff/lunet.toml channel --corner tt

# WHAT CI RUNS
test: logic unit signoff

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# DESIGN REVIEW RUNS
review: logic
	for corner in $(CORNERS); do \
	  for bench in bias opamp tia postamp buffer comparator dac; do \
	    signoff sim signoff/lunet.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
