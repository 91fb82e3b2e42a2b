# ============================================================================
# Makefile   Build, test and sign off ifbpf
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
RANGE   ?= 1

# At most four runs at once. On an 8-core machine, eight copies of the same
# lock run each took 25% more CPU time than one alone, and four took none more.
JOBS    ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all test deps unit signoff lock block rtl rebuild clean

all: rebuild

# generated netlists of the controller; signoff compares the rebuilt copies
rtl: ip/tune_ctrl.spice

# rebuilt views, and the controller compiled for the whole-IP d_cosim runs
rebuild: build/ip/tune_ctrl.spice build/tune_ctrl/tune_ctrl.vvp

ip/tune_ctrl.spice build/ip/tune_ctrl.spice: rtl/tune_ctrl.sv tools/synth_tune_ctrl.sh tools/verilog_to_spice.py
	@mkdir -p $(dir $@)
	tools/synth_tune_ctrl.sh $@

build/tune_ctrl/tune_ctrl.vvp: ip/tune_ctrl.v benches/cosim/tune_ctrl_cosim.sv tools/build_cosim.sh
	tools/build_cosim.sh $@

# unit tests of the measurement scripts, then every configuration
test: deps unit signoff

# Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: rebuild
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

# main job: the whole IP locking at one corner
lock: build/tune_ctrl/tune_ctrl.vvp
	signoff sim signoff/ifbpf.toml lock --corner $(CORNER) --at range=$(RANGE)

# one block bench outside sign-off:
# make block DECK=benches/blocks/tunectrl.sp CORNER=ss_cold PARAMS="rngv=0 mclk_on=1"
block:
	tools/blocksim $(DECK) $(CORNER) $(PARAMS)

clean:
	rm -rf build
