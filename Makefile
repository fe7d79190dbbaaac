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
# Model
# ---------------------------------------------------------------------------
# The model bench fits the Verilog-A model at every corner, runs it at all
# 16 codes and the extracted core at codes 0, 4 and 15.
MODEL_RUNS := build/signoff/thaquadexciter.sim.model/spec/model

sweep-tune: netlist layout build/netlist/core.spice
	signoff sim $(CONFIG) model --samples 0
	$(PYTHON) -m model table $(MODEL_RUNS) doc/sweep_tune

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------
# The datasheet is written from the last whole sign-off run, which is made
# first where build/signoff holds none. LABEL names the run.
RUN_REPORTS := build/signoff/core/report.json build/signoff/thaquadexciter/report.json
COMMIT      := $(shell git rev-parse --short HEAD 2>/dev/null)
DIRTY       := $(shell git status --porcelain --untracked-files=no 2>/dev/null)
LABEL       ?= $(if $(COMMIT),sign-off run of $(COMMIT)$(if $(DIRTY), with local changes))

$(RUN_REPORTS):
	$(MAKE) signoff

datasheet: $(RUN_REPORTS)
	$(PYTHON) doc/datasheet.py build/signoff --label "$(LABEL)"

clean:
	rm -rf build
