# ==========================================================================
# Makefile : crux-shunt build, benches and sign-off
# ==========================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIG     := signoff/crux_shunt.toml
CORNER     ?= tt

LEAVES     := chop_hv cap_bridge pseudo_res ota_pair ota_stage1 chop_lv \
              ota_stage2 ota_out ota_cmfb rrl bias clk_drv cm_det crux_front
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist seq casecheck build layout picture typ wake sim mc crossings tcltest signoff test clean
.PHONY: plots datasheet
.PHONY: modes

all: build

build: netlist seq casecheck layout

# --------------------------------------------------------------------------
# Leaf netlists from xschem
# --------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/xschem $< > build/xschem/$*.netlist.log 2>&1
	@test -s $@ || { cat build/xschem/$*.netlist.log; exit 1; }

build/xschem/crux_front.spice: $(foreach leaf,chop_hv cap_bridge ota_pair,xschem/$(leaf).sch xschem/$(leaf).sym)

# --------------------------------------------------------------------------
# Sequencer: Yosys to kit cells, then a SPICE subcircuit
# --------------------------------------------------------------------------

seq: build/seq/seq.spice build/seq/seq_cosim.vvp

build/seq/seq_gl.v: rtl/seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/seq.spice: build/seq/seq_gl.v scripts/gl2spice.tcl
	tclsh scripts/gl2spice.tcl $< $@

# the same gate netlist for d_cosim in Icarus (dc and cmrr)
build/seq/seq_cosim.vvp: build/seq/seq_gl.v scripts/build_cosim.tcl
	tclsh scripts/build_cosim.tcl $< $@

# SPICE is case-insensitive, so no two nets of one subcircuit may differ only in case.
casecheck: netlist seq
	tclsh scripts/check_case.tcl $(NETLISTS) build/seq/seq.spice $(wildcard spice/*.spice)

# --------------------------------------------------------------------------
# Drawn front end in Magic, and its picture for the documents
# --------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/crux_front.mag

build/layout/crux_front.mag: scripts/layout_front.tcl scripts/extract_front.tcl scripts/vg_coupling.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout_front.tcl build/layout \
	    < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_front.tcl build/layout \
	    < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/crux_front.ext.spice || { tail -20 build/layout/extract.log; exit 1; }
	tclsh scripts/vg_coupling.tcl build/layout/crux_front.ext.spice

picture: build/layout/crux_front.mag scripts/layout_picture.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout_picture.tcl build/layout \
	    < /dev/null > build/layout/picture.log 2>&1
	$(PYTHON_EXE) scripts/render_layout.py build/layout/crux_front.gds doc/crux_front_layout.png

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

typ: build
	signoff sim $(CONFIG) typ --corner $(CORNER) | grep -E 'step_gain|row'

wake: build
	signoff sim $(CONFIG) wake --corner $(CORNER) | grep -E 'wake_us|row'

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 30 mismatch draws of dc at tt and 2.5 V, beyond the five of CI
mc: build
	@mkdir -p runs
	signoff sim $(CONFIG) dc --corner tt --samples 30 --seed 6 --at vcm=2.5 --out runs/mc | tee runs/mc.log
	tclsh scripts/record_mc.tcl runs/mc/spec/values.csv doc/mc_record.rst

# each block's shortest bench at the corners between the locked ones
CROSSINGS  := ss_cold_high_supply,ff_hot_low_supply,ss_cold_fast_passives,ff_hot_slow_passives

crossings: build
	@mkdir -p runs
	signoff sim bench/crossings.toml gm1 loop rrl noise typ --corner $(CROSSINGS) --samples 0 \
	    --out runs/crossings | tee runs/crossings.log

# --------------------------------------------------------------------------
# Datasheet curves and row table
# --------------------------------------------------------------------------

plots: build
	@mkdir -p runs
	signoff sim $(CONFIG) typ --corner tt --samples 0 --out runs/plots/typ > runs/plots_typ.log
	signoff sim $(CONFIG) wake --corner tt --samples 0 --at vcm=0 --out runs/plots/wake > runs/plots_wake.log
	signoff sim $(CONFIG) loop --corner tt --samples 0 --out runs/plots/loop > runs/plots_loop.log
	tclsh scripts/plot_curves.tcl step runs/plots/typ/spec/typ/tt doc/typ_step.png
	tclsh scripts/plot_curves.tcl wake runs/plots/wake/spec/wake/tt_vcm_0.0 doc/wake_ready.png
	tclsh scripts/plot_curves.tcl loop runs/plots/loop/spec/loop/tt doc/loop_gain.png

# RUN names the sign-off run whose figures fill the table (a commit, say).
VALUES     ?= build/signoff/crux_shunt/spec/values.csv

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN=name of the sign-off run"; exit 1; }
	tclsh scripts/datasheet_table.tcl $(RUN) doc/datasheet_rows.rst \
	    $(VALUES) signoff/crux_shunt.limits.toml signoff/crux_shunt.toml

# --------------------------------------------------------------------------
# Sequencer testbench in Icarus, and its OpenROAD flow
# --------------------------------------------------------------------------

.PHONY: seq_tb seq_flow

seq_tb:
	tclsh scripts/seq_tb.tcl

seq_flow:
	tclsh scripts/seq_flow.tcl

# --------------------------------------------------------------------------
# Real-number model
# --------------------------------------------------------------------------

.PHONY: model

MODEL_RUN  := runs/model_make

# the model bench at tt, then the one-second record from its parameters
model: build
	@mkdir -p runs
	set -o pipefail; signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) | tee runs/model_make.log
	tclsh scripts/model_record.tcl $(MODEL_RUN)/spec/model/tt

# --------------------------------------------------------------------------
# Mode changes of the whole amplifier, outside CI
# --------------------------------------------------------------------------

MODES      := pd_short pd_long supply_ramp cm_small cm_ramp overload overload_transistor clock_stop

modes: build
	@mkdir -p runs
	signoff sim bench/modes/modes.toml $(addprefix mode_,$(MODES)) --corner tt -j 2 \
	    --out runs/modes | tee runs/modes.log
	tclsh scripts/record_modes.tcl runs/modes doc/modes.rst

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

tcltest:
	@mkdir -p build/tests
	tclsh tests/all.tcl -tmpdir build/tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: build tcltest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
