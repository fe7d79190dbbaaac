# ---------------------------------------------------------------------------
# layout.mk  core layout, its LVS schematic, DRC and LVS
# ---------------------------------------------------------------------------

MAGICRC     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/core.toml
CORE_GDS    := build/layout/core.gds

.PHONY: layout drc lvs

layout: $(CORE_GDS)

# Magic exits 0 after a Tcl error in its script, so the old GDS is removed
# first and the run passes only if the script got to its last line.
$(CORE_GDS): layout/core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/core.log 2>&1
	@grep -q '^core: ' $(@D)/core.log && test -s $@ || \
	  { grep -A3 -i 'error' $(@D)/core.log >&2; rm -f $@; \
	    echo "$@: Magic stopped early, see $(@D)/core.log" >&2; exit 1; }
	@grep '^core: ' $(@D)/core.log

# ---------------------------------------------------------------------------
# LVS schematic
# ---------------------------------------------------------------------------
build/netlist/core.spice: build/netlist/exccii_a.spice build/netlist/exccii_b.spice spice/core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
drc: $(CORE_GDS)
	signoff run $(CORE_CONFIG) --only drc

lvs: $(CORE_GDS) build/netlist/core.spice
	signoff run $(CORE_CONFIG) --only lvs
