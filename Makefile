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

.PHONY: all netlists check-netlists layout picture model sim lot datasheet test pytest signoff clean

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
# Production lot, outside CI
# -----------------------------------------------------------------------------
# The trim bench over 300 mismatch samples at tt on the extracted core, and its
# report in doc/lot_report.rst.

LOT_DIR  ?= build/lot
LOT_JOBS ?= 8
LOT_SIM   = $(SIGNOFF) sim signoff/pentatrim.toml trim --corner tt --samples 300 -j $(LOT_JOBS) --out $(LOT_DIR)

lot: netlists layout
	@mkdir -p build; date=$$(date -u +%F); commit=$$(git describe --always --dirty); \
	$(LOT_SIM) > build/lot.log 2>&1; status=$$?; tail -n 5 build/lot.log; \
	$(PYTHON) -m trim.lot $(LOT_DIR) --corner tt --samples 300 --core extracted \
		--command "$(LOT_SIM)" --commit $$commit --date $$date > doc/lot_report.rst.new \
		&& mv doc/lot_report.rst.new doc/lot_report.rst || { rm -f doc/lot_report.rst.new; exit 1; }; \
	exit $$status

# -----------------------------------------------------------------------------
# Tests, as CI runs them
# -----------------------------------------------------------------------------

test: netlists check-netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

# The second line of times is the CPU time of every simulation so far, which
# must stay under 200 minutes for a 2-core machine to finish CI in 120.
signoff: layout
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== CPU time of this shell and of the signoff runs, user and system"; times; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Datasheet plots, outside CI (needs matplotlib)
# -----------------------------------------------------------------------------
# RUN is a folder of signoff run signoff/pentatrim.toml and LOT one of
# signoff sim ... trim --samples N --out LOT; each label names the run and its
# commit on the plots. LOT defaults to RUN, whose tt samples then stand for the
# lot, so that a CI run's folder alone draws every plot; make lot writes
# build/lot. A lot run with failed parts stops the plots unless LOT_FAILED=1,
# which draws the parts that ran and names the others.

COMMIT       := $(shell git rev-parse --short HEAD 2>/dev/null)
RUN          ?= build/signoff/pentatrim
RUN_LABEL    ?= run of commit $(COMMIT)
LOT          ?= $(RUN)
LOT_LABEL    ?= $(RUN_LABEL)
LOT_SAMPLES  ?=
LOT_FAILED   ?=
LAYOUT_LABEL ?= layout/bandgap_core.py of commit $(COMMIT)

datasheet: layout
	$(PYTHON) -m datasheet.plots --run '$(RUN)' --run-label '$(RUN_LABEL)' \
		--lot '$(LOT)' --lot-label '$(LOT_LABEL)' $(if $(LOT_SAMPLES),--lot-samples $(LOT_SAMPLES)) \
		$(if $(LOT_FAILED),--lot-with-failed) \
		--picture doc/bandgap_core.png --gds build/gds/bandgap_core.gds \
		--layout-label '$(LAYOUT_LABEL)' --out doc/plots

clean:
	rm -rf build
