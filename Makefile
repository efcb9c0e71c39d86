# =============================================================================
# Makefile   build, main simulation and tests of pentatrim
# =============================================================================

PYTHON        ?= python3
SIGNOFF       ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KLAYOUT       ?= klayout
OPENVAF       ?= openvaf
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GENERATED := cells/bandgap_core_units.spice cells/trim_network.spice

.PHONY: all netlists check-netlists layout picture model sim test pytest signoff clean

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

all: netlists layout

netlists: $(GENERATED)

cells/%.spice: cells/%.py
	$(PYTHON) $<

# -----------------------------------------------------------------------------
# Layout of the core
# -----------------------------------------------------------------------------

layout: build/gds/bandgap_core.gds

build/gds/bandgap_core.gds: layout/bandgap_core.py
	$(LAYOUT_PYTHON) layout/bandgap_core.py

picture: doc/bandgap_core.png

doc/bandgap_core.png: build/gds/bandgap_core.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

check-netlists:
	$(PYTHON) cells/bandgap_core_units.py --check
	$(PYTHON) cells/trim_network.py --check

# -----------------------------------------------------------------------------
# Behavioural model
# -----------------------------------------------------------------------------

model: build/model/pentatrim.osdi

build/model/pentatrim.osdi: model/pentatrim.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# -----------------------------------------------------------------------------
# Main job: the reference at the typical corner
# -----------------------------------------------------------------------------

sim: netlists
	$(SIGNOFF) sim signoff/pentatrim.toml vref psr loop --corner tt

# -----------------------------------------------------------------------------
# Tests, as CI runs them
# -----------------------------------------------------------------------------

test: netlists check-netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

signoff: layout
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
