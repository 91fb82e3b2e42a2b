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

.PHONY: all test deps unit signoff lock block crossings crossing-runs rtl rebuild clean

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

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------
# Every block's shortest bench at tt and the four crossings, then the judged
# table in doc/crossings.rst. The records are cleared first, so that a stale
# run is never judged.
CROSSING_CORNERS := tt ss_cold_typ ff_hot_low ss_bcs ff_wcs
CROSSING_BLOCKS   = $(shell $(PYTHON) tools/crossings.py blocks)
CROSSING_RUNS     = $(foreach block,$(CROSSING_BLOCKS),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(block).$(corner).txt))

crossings:
	rm -rf build/crossings
	$(MAKE) -j $(JOBS) crossing-runs
	$(PYTHON) tools/crossings.py report

crossing-runs: $(CROSSING_RUNS)

build/crossings/lock.%.txt:
	@mkdir -p $(@D)
	$(PYTHON) tools/crossings.py lock $* > $@.tmp && mv $@.tmp $@

build/crossings/%.txt:
	@mkdir -p $(@D)
	$(PYTHON) tools/crossings.py run $(basename $*) $(patsubst .%,%,$(suffix $*))

# the slave and master benches run at the corner's own lock current
$(foreach corner,$(CROSSING_CORNERS),$(foreach block,gmc_core cmfb_amp amp_loop,$(eval build/crossings/$(block).$(corner).txt: build/crossings/lock.$(corner).txt)))

clean:
	rm -rf build
