VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kg_bias kg_reg kg_ring kg_vcp kg_pfd kg_cp kg_lf kg_div23 kg_obuf kg_edge kg_strobe
NETLISTS := $(patsubst %,build/sch/%.spice,$(LEAVES))
OSDI := build/osdi/kg_vco_va.osdi build/osdi/kg_cplf_va.osdi
CONFIG := signoff/kagelo.toml
CONFIGS := signoff/kagelo.toml signoff/kagelo_ring.toml
CORNER ?= tt_1v80_27C

.PHONY: all setup netlists models loop test check signoff clean

all: setup netlists models

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and several at once must keep undo in memory
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/sch $<
	@test -s $@

models: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the long loop runs through the sign-off command, one corner a process, each with its log in build/
LONG := runs/kagelo_long.toml
LONG_CORNERS ?= tt_1v80_27C ss_1v71_m40C ff_1v89_105C
comma := ,
space := $(subst ,, )
.PHONY: loop-full loop-step modes fastlock
loop-full: all
	@mkdir -p build/loop_full
	@pids=""; for corner in $(LONG_CORNERS); do \
		signoff sim -j 1 $(LONG) loop_full --corner $$corner --out build/loop_full/$$corner \
			> build/loop_full/$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LONG_CORNERS); do \
		echo "$$corner"; cat build/loop_full/$$corner.txt; done; exit $$status

# the supply step in the whole transistor loop at tt_1v80_27C, against the same deck without it
loop-step: all
	@mkdir -p build/loop_step
	@signoff sim -j 1 $(LONG) loop_step --corner tt_1v80_27C --out build/loop_step/tt_1v80_27C \
		> build/loop_step/tt_1v80_27C.txt 2>&1; status=$$?; cat build/loop_step/tt_1v80_27C.txt; exit $$status

# the vco bench with every band started from a held node and after a band change, at the three corners
modes: all
	@mkdir -p build/modes
	signoff sim -j 3 $(LONG) vco_modes --corner $(subst $(space),$(comma),$(LONG_CORNERS)) --out build/modes \
		> build/modes/vco.txt 2>&1; status=$$?; cat build/modes/vco.txt; exit $$status

# the wake bench with the fast-lock study in the loop model, at the three corners
fastlock: all
	@mkdir -p build/fastlock
	signoff sim -j 3 $(LONG) wake_fastlock --corner $(subst $(space),$(comma),$(LONG_CORNERS)) --out build/fastlock \
		> build/fastlock/wake.txt 2>&1; status=$$?; cat build/fastlock/wake.txt; exit $$status

test: all rtl
	$(PYTHON) -m pytest -q tests

# every configuration runs, and a failure of the first does not hide the second. At most six
# simulations at once: an ngspice run's CPU time grows with the load on the machine, and on 8 cores
# the sign-off run of kagelo took 113.2 CPU minutes in 20.8 minutes with eight at once and 93.6 in
# 28.1 minutes with four (README, CPU time and CI)
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 6 ]; then n=6; fi; echo $$n)
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build

.PHONY: rtl logic

RTL := $(wildcard rtl/*.sv)

# yosys must infer no latch in the logic
rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p 'read_slang $(RTL) --top kg_ctrl; synth -top kg_ctrl; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_*; tee -q -o build/rtl/stat.txt stat'

logic: setup models
	signoff sim $(CONFIG) logic --out build/signoff/logic

.PHONY: views views-reference
# the IP symbol through xschem and into the model, then the model against the logic bench
views: setup
	$(PYTHON) views/symbol.py --folder build/views
	$(PYTHON) -m pytest -q tests/test_views.py

# after a change of kg_ctrl, the logic bench or ModelParams.typical(), from a logic bench run
LOGIC_RUN ?= build/signoff/kagelo/spec/logic/tt_1v80_27C
views-reference: setup
	$(PYTHON) views/reference.py $(LOGIC_RUN)

# the model bench at every corner, then the loop-parameter table from its figures
.PHONY: model-table
model-table: all
	signoff sim -j 1 $(CONFIG) model --out build/signoff/model-table; status=$$?; \
	$(PYTHON) benches/loopgain.py build/signoff/model-table && exit $$status

# each block's shortest bench at the corners beside the sign-off's three, one run each without mismatch, outside CI
CROSSINGS := ss_1v71_105C,ff_1v89_m40C,ff_1v71_105C,ss_1v71_m40C_rlow,ff_1v89_105C_rhigh
CROSSING_BENCHES := vco pfdcp bias model window strobe reg reg_sweep
JOBS ?= 3
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim -j $(JOBS) crossings/kagelo_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
			--out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
		cat build/crossings/$$bench.txt; done; \
	signoff sim -j $(JOBS) crossings/kagelo_ring_crossings.toml ring --corner $(CROSSINGS) \
		--out build/crossings/ring > build/crossings/ring.txt 2>&1 || status=1; \
	cat build/crossings/ring.txt; exit $$status
include flow/flow.mk
include layout/layout.mk
