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
              ota_stage2 ota_out ota_cmfb rrl bias clk_drv
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist seq casecheck build typ wake sim tcltest signoff test clean

all: build

build: netlist seq casecheck

# --------------------------------------------------------------------------
# Leaf netlists from xschem
# --------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.netlist.log 2>&1
	@test -s $@ || { cat build/xschem/$*.netlist.log; exit 1; }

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
# Benches
# --------------------------------------------------------------------------

typ: build
	signoff sim $(CONFIG) typ --corner $(CORNER) | grep -E 'step_gain|row'

wake: build
	signoff sim $(CONFIG) wake --corner $(CORNER) | grep -E 'wake_us|row'

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
