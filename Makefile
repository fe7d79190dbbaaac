# ---------------------------------------------------------------------------
# Makefile  netlists, simulations, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/thaquadexciter.toml
CORNER  ?= tt
PYTHON  ?= python3

include cells/netlist.mk

.PHONY: all sim mc test signoff pending layout drc lvs pex sweep-tune datasheet clean

all: netlist

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
sim: netlist
	signoff sim $(CONFIG) osc --corner $(CORNER)

mc: netlist
	signoff sim $(CONFIG) rx capratio rect --samples 30

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest tests -q

signoff: netlist
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Not built yet
# ---------------------------------------------------------------------------
layout drc lvs pex sweep-tune datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
