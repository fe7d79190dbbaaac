# ---------------------------------------------------------------------------
# Makefile  netlists, simulations, layout, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG      := signoff/thaquadexciter.toml
CORE_TOML   := signoff/core.toml
CORNER      ?= tt
PYTHON      ?= python3

include cells/netlist.mk
include layout/layout.mk

.PHONY: all setup sim pex mc test rules signoff crossings pending sweep-tune datasheet clean

all: netlist layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
sim: netlist build/netlist/core.spice
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0 --schematic

pex: netlist layout build/netlist/core.spice
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0

mc: netlist build/netlist/core.spice
	signoff sim $(CONFIG) rx capratio rect --samples 30

# ---------------------------------------------------------------------------
# Tests, layout rules and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest tests -q

rules: layout
	$(PYTHON) layout/rules.py $(CORE_GDS) --cell core

signoff: netlist layout build/netlist/core.spice
	signoff run $(CORE_TOML)
	signoff run $(CONFIG)

# Slow and cold at both supplies, fast and hot at 3.0 V, MOS against MIM
# corners; results go to doc/crossings.md by hand.
crossings: netlist layout build/netlist/core.spice
	signoff run crossings/crossings.toml

pending:
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Not built yet
# ---------------------------------------------------------------------------
sweep-tune datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
