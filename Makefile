VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kg_bias kg_ring kg_vcp kg_pfd kg_cp kg_lf kg_div23 kg_obuf
NETLISTS := $(patsubst %,build/sch/%.spice,$(LEAVES))
OSDI := build/osdi/kg_vco_va.osdi build/osdi/kg_cplf_va.osdi
CONFIG := signoff/kagelo.toml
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

# the whole loop on transistors at every corner, one thread each, about an hour of CPU a corner
.PHONY: loop-full
loop-full: all
	@mkdir -p build/loop_full
	@pids=""; for corner in tt_1v80_27C ss_1v71_m40C ff_1v89_105C; do \
		$(PYTHON) benches/loop.py --full --corner $$corner --folder build/loop_full/$$corner \
			> build/loop_full/$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt_1v80_27C ss_1v71_m40C ff_1v89_105C; do \
		echo "$$corner"; cat build/loop_full/$$corner.txt; done; exit $$status

test: all rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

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

# the model bench at every corner, then the loop-parameter table from its figures
.PHONY: model-table
model-table: all
	signoff sim -j 1 $(CONFIG) model --out build/signoff/model-table; status=$$?; \
	$(PYTHON) benches/loopgain.py build/signoff/model-table && exit $$status
