# ==========================================================================
# Makefile : crux-shunt build, benches and sign-off
# ==========================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/crux_shunt.toml

LEAVES     := chop_hv cap_bridge pseudo_res ota_pair ota_stage1 chop_lv \
              ota_stage2 ota_out ota_cmfb rrl bias clk_drv
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist
all: netlist

# --------------------------------------------------------------------------
# Leaf netlists from xschem
# --------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.netlist.log 2>&1
	@test -s $@ || { cat build/xschem/$*.netlist.log; exit 1; }
