# ============================================================
# netlist.mk   xschem netlists of the leaf cells
# ============================================================

XSCHEMRC   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELL_SCH   := $(wildcard cells/*.sch)
CELL_NET   := $(CELL_SCH:cells/%.sch=build/netlist/%.spice)

.PHONY: netlist
netlist: $(CELL_NET)

# PDK is set for xschem alone, because the kit rc sources its helper files
# from $PDK_ROOT/$PDK and stops early when the shell selects another kit.
# The old netlist is removed first so that a failed run cannot leave a
# stale file behind. A missing symbol is only flagged inside the netlist.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -n -s -q -x -o $(abspath $(@D)) -N $(@F) $<
	@grep -qs '^\.subckt ' $@ && ! grep -q 'IS MISSING' $@ || \
	  { echo "$@: netlist missing, empty or incomplete" >&2; exit 1; }
