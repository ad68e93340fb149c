# palmic-preamp build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_ref gain_dac input_stage gm_stage2 gm_stage3 servo
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlist rtl gds model model-thd model-levels test signoff devices wake-glitch duty-cycle layout crossings blocks ib-spread flow clean headroom supply gain-mismatch

all: netlist rtl gds model

rtl: $(BUILD)/wake_sequencer.vvp

$(BUILD)/wake_sequencer.vvp: rtl/wake_sequencer.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

netlist: $(NETLISTS)

model: $(BUILD)/palmic_preamp.osdi

$(BUILD)/palmic_preamp.osdi: model/palmic_preamp.va | $(BUILD)
	openvaf $< -o $@

# xschem needs a writable config folder, and runs started together can clash
$(BUILD)/%.spice: cells/%.sch cells/%.sym | $(BUILD)
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(abspath $(BUILD)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

$(BUILD):
	mkdir -p $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/palmic_preamp.toml

# input_stage drawn by the Magic script; the picture in doc/plots is committed, the GDS is not
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout

gds: $(LAYOUT)/input_stage.gds

layout: $(LAYOUT)/input_stage.gds doc/plots/input_stage.png

$(LAYOUT)/input_stage.gds: layout/input_stage.tcl
	@mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl > $(LAYOUT)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT)/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS; see $(LAYOUT)/magic.log"; exit 1; }

doc/plots/input_stage.png: $(LAYOUT)/input_stage.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

devices:
	$(PYTHON) -m palmic.devices $(BUILD)/devices

# The sequencer through the stock OpenROAD flow, run in build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf $(BUILD)

# The wake bench at typical with a 5 us drop of enable after ready, outside signoff.
WAKE_GLITCH := $(BUILD)/wake-glitch
wake-glitch: all
	rm -rf $(WAKE_GLITCH) && mkdir -p $(WAKE_GLITCH)
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option seed=1 gmin=1e-15\n.temp 27\n.param vdd=1.8\n' > $(WAKE_GLITCH)/header.spice
	sed 's/^\*\*\.\(subckt\|ends\)/.\1/' $(NETLISTS) > $(WAKE_GLITCH)/cells.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(WAKE_GLITCH)/.spiceinit
	SIGNOFF_DIR=$(abspath $(WAKE_GLITCH)) SIGNOFF_HEADER=$(abspath $(WAKE_GLITCH))/header.spice \
	SIGNOFF_NETLIST=$(abspath $(WAKE_GLITCH))/cells.spice SPICE_USERINIT_DIR=$(abspath $(WAKE_GLITCH)) \
	$(PYTHON) -m palmic.wakebench glitch | tee $(WAKE_GLITCH)/result.txt

# Twenty duty-cycled wakes of the Verilog-A model with the sequencer, outside CI; writes doc/duty_cycle.rst
DUTY_CYCLE := $(BUILD)/duty-cycle
duty-cycle: rtl model
	rm -rf $(DUTY_CYCLE) && mkdir -p $(DUTY_CYCLE)
	$(PYTHON) -m palmic.dutycycle $(DUTY_CYCLE) doc/duty_cycle.rst

# Each block's shortest bench at the range crossings, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) -m palmic.crossings $(BUILD)/crossings

# Block testbenches outside signoff: make blocks DECK=chain_gain_tb CORNER=ss_1v62_0c [SEED=1 MISMATCH=0]
DECK ?= chain_gain_tb
CORNER ?= tt_1v80_27c
SEED ?= 1
MISMATCH ?= 0
BLOCK_RUN := $(BUILD)/blocks/$(DECK)/$(CORNER)_$(SEED)_$(MISMATCH)
blocks: netlist
	rm -rf $(BLOCK_RUN) && mkdir -p $(BLOCK_RUN)
	benches/blocks/header.sh $(CORNER) $(SEED) $(MISMATCH) > $(BLOCK_RUN)/header.spice
	sed 's/^\*\*\.\(subckt\|ends\)/.\1/' $(NETLISTS) > $(BLOCK_RUN)/cells.spice
	cp benches/drivers.spice benches/sources.spice benches/blocks/$(DECK).spice $(BLOCK_RUN)/
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BLOCK_RUN)/.spiceinit
	cd $(BLOCK_RUN) && SPICE_USERINIT_DIR=$(abspath $(BLOCK_RUN)) ngspice -b $(DECK).spice > run.log 2>&1
	grep -c "source stepping failed" $(BLOCK_RUN)/run.log || true

# Spread of the reference current over 30 fixed-seed mismatch samples at tt
IB_RUN := $(BUILD)/blocks/ib_spread
ib-spread: netlist
	rm -rf $(IB_RUN) && mkdir -p $(IB_RUN)
	for seed in $$(seq 1 30); do \
	  $(MAKE) --no-print-directory blocks DECK=ib_spread_tb CORNER=tt_1v80_27c SEED=$$seed MISMATCH=1 > /dev/null && \
	  grep -h "_ua =\|_per_ib =" $(BUILD)/blocks/ib_spread_tb/tt_1v80_27c_$${seed}_1/run.log | tr '\n' ' ' | sed "s/^/seed $$seed: /" && echo; \
	done | tee $(IB_RUN)/samples.txt
	awk '{ib[NR] = $$5; sum += $$5} END {mean = sum / NR; for (i = 1; i <= NR; i++) {d = 100 * (ib[i] - mean) / mean; if (d < 0) d = -d; if (d > worst) worst = d} \
	  printf "ib over %d samples: mean %.4f uA, worst %.2f %% from the mean\n", NR, mean, worst}' $(IB_RUN)/samples.txt | tee $(IB_RUN)/result.txt

# The fitted model's distortion against level, outside signoff, on the schematics: make model-thd [CORNER=...]
# and make model-levels, which fits and checks the model at each of MODEL_CORNERS
MODEL_CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c
MODEL_DOC := $(BUILD)/model-doc
model-thd: doc/model_thd.rst
model-levels: doc/model_levels.rst

doc/model_thd.rst: palmic/modeldoc.py palmic/modelbench.py $(NETLISTS) $(BUILD)/palmic_preamp.osdi
	rm -rf $(MODEL_DOC)/thd && mkdir -p $(MODEL_DOC)/thd
	benches/blocks/header.sh $(CORNER) 1 0 > $(MODEL_DOC)/thd/header.spice
	sed 's/^\*\*\.\(subckt\|ends\)/.\1/' $(NETLISTS) > $(MODEL_DOC)/thd/cells.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(MODEL_DOC)/thd/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(MODEL_DOC)/thd) $(PYTHON) -m palmic.modeldoc thd $(MODEL_DOC)/thd $@ $(CORNER)

doc/model_levels.rst: palmic/modeldoc.py palmic/modelbench.py $(NETLISTS) $(BUILD)/palmic_preamp.osdi
	rm -rf $(MODEL_DOC)/levels
	for corner in $(MODEL_CORNERS); do \
	  mkdir -p $(MODEL_DOC)/levels/$$corner && \
	  benches/blocks/header.sh $$corner 1 0 > $(MODEL_DOC)/levels/$$corner/header.spice && \
	  sed 's/^\*\*\.\(subckt\|ends\)/.\1/' $(NETLISTS) > $(MODEL_DOC)/levels/$$corner/cells.spice || exit 1; \
	done
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(MODEL_DOC)/levels/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(MODEL_DOC)/levels) $(PYTHON) -m palmic.modeldoc levels $(MODEL_DOC)/levels $@ $(MODEL_CORNERS)

# Stage 3 headroom at ss and ff: every device's least V_SD over the swing at rated levels, with its V_DSsat
HEADROOM := $(BUILD)/blocks/headroom
headroom: netlist
	rm -rf $(HEADROOM) && mkdir -p $(HEADROOM)
	for corner in ss_1v62_0c ff_1v98_70c; do \
	  $(MAKE) --no-print-directory blocks DECK=headroom_tb CORNER=$$corner > /dev/null && \
	  ! grep -q "Error\|stepping failed" $(BUILD)/blocks/headroom_tb/$${corner}_1_0/run.log && \
	  grep "^code" $(BUILD)/blocks/headroom_tb/$${corner}_1_0/run.log | sed "s/^/$$corner /" || exit 1; \
	done > $(HEADROOM)/result.txt; status=$$?; cat $(HEADROOM)/result.txt; exit $$status
	@test $$(grep -c swing $(HEADROOM)/result.txt) -eq 8 || { echo "headroom: a case did not finish"; exit 1; }

# out's quiescent level at every code and the supply rejection at codes 0 and 31, at each corner
supply: netlist
	for corner in tt_1v80_27c ss_1v62_0c ff_1v98_70c; do \
	  $(MAKE) --no-print-directory blocks DECK=supply_tb CORNER=$$corner > /dev/null && \
	  ! grep -q "Error\|stepping failed" $(BUILD)/blocks/supply_tb/$${corner}_1_0/run.log || exit 1; \
	done
	$(PYTHON) -m palmic.supplydoc $(BUILD)/blocks/supply_tb doc/output_level.rst

# 30 fixed-seed mismatch samples, the gain bench at tt and ff and the points bench at ss, outside CI;
# writes doc/gain_mismatch.rst
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 6
gain-mismatch: all
	$(PYTHON) -m palmic.mismatch $(BUILD)/gain-mismatch --samples $(MISMATCH_SAMPLES) --jobs $(MISMATCH_JOBS)
