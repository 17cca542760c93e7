# kutsel build, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
CELLS := puf6t
ARRAYS := puf8x8
PRIMS := pair_n pair_n_ptap pair_p_cc_ntap mirror_n_1x4_ptap
PASSIVES := mim_8 mim_5p res_6 res_2meg pnp_1x8
# blocks whose layout is not drawn yet, as netlists alone
BLOCKS := rampgate
BENCHES := snm fingerprint
CONFIG := signoff/puf.toml
SHELL := /bin/bash
JOBS ?= $(shell nproc)
NOISE_TABLES := studies/noise/tt.tsv studies/noise/ss.tsv studies/noise/ff.tsv

# the specification's corners and largest sample count
LOCKED_CORNERS := tt ss ff
LOCKED_MC := 40
CORNERS ?= $(LOCKED_CORNERS)
MC ?= $(LOCKED_MC)

# make fingerprint: chips, power-ups a chip, corner and noise scale of the study
CHIPS ?= 20
POWERUPS ?= 3
CORNER ?= tt
NOISE_SCALE ?= 1
FINGERPRINT_ARGS = --chips '$(CHIPS)' --power-ups '$(POWERUPS)' --corner '$(CORNER)' --jobs '$(JOBS)' \
	--noise-scale '$(NOISE_SCALE)'

export PATH := $(BIN):$(PATH)

.PHONY: all install layouts extracted test unit checks check-symmetry-cell check-symmetry-array check-noise-tables \
	check-matching check-passives check-ramp check-implants prims-pictures \
	signoff pending study-cell study-steps fingerprint noise-tables clean

all: layouts

$(BIN)/kutsel: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check --editable '.[test]'
	touch $@

install: $(BIN)/kutsel

LIBRARY := $(shell find kutsel -name '*.py')

layouts: $(CELLS:%=build/%.gds) $(ARRAYS:%=build/%.gds) $(PRIMS:%=build/%.gds) $(PASSIVES:%=build/%.gds) \
	$(BLOCKS:%=build/%.spice)

# Draw from the sources in this folder with python -m, not the kutsel script,
# because a copied .venv (as in a fault run) still points at the tree it was
# installed from.
KUTSEL := $(BIN)/python -m kutsel.cli

# redraw a cell only when the library has changed since
$(CELLS:%=build/%.gds): build/%.gds: $(LIBRARY) | install
	@echo "== kutsel cell $*"
	$(KUTSEL) cell $* -o $@

build/puf8x8.gds: $(LIBRARY) | install
	@echo "== kutsel array puf6t --rows 8 --cols 8"
	$(KUTSEL) array puf6t --rows 8 --cols 8 -o $@

# the ramp gate of the macro, at tau = 10 us and C = 5 pF
build/rampgate.spice: $(LIBRARY) | install
	@echo "== kutsel block rampgate --tau 10u --cap 5p"
	$(KUTSEL) block rampgate --tau 10u --cap 5p -o $@

# sign-off fixtures of the primitives
PRIM_pair_n := pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated
PRIM_pair_n_ptap := $(PRIM_pair_n) --ring ptap
PRIM_pair_p_cc_ntap := pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap
PRIM_mirror_n_1x4_ptap := mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap

PRIM_mim_8 := mim cap_mim_m3_1 --units 8
PRIM_mim_5p := mim cap_mim_m3_1 --units 16 --w 12.35 --l 12.35 --no-dummies
PRIM_res_6 := res res_xhigh_po_0p35 --segments 6
PRIM_res_2meg := res res_xhigh_po_0p35 --segments 16 --length 16.975
PRIM_pnp_1x8 := pnp pnp_05v5_W0p68L0p68 --ratio 1:8

$(PRIMS:%=build/%.gds) $(PASSIVES:%=build/%.gds): build/%.gds: $(LIBRARY) | install
	@echo "== kutsel $(PRIM_$*)"
	$(KUTSEL) $(PRIM_$*) -o $@

# previews of the fixtures for doc/prims.rst
prims-pictures: $(PRIMS:%=build/%.gds) $(PASSIVES:%=build/%.gds)
	for cell in $(PRIMS) $(PASSIVES); do cp build/$$cell.png doc/prims_$$cell.png; done

# one stage of make test, with its wall time
stage = start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
	echo "== stage $(strip $(1)) took $$(( $$(date +%s) - start )) s"

# the stages one after another; the unit tests use two workers, and the own checks run two at a time
test: layouts
	@$(call stage,unit)
	@$(call stage,-j2 checks)
	@$(call stage,signoff)
	@$(call stage,pending)

# the netlists that signoff simulates, which the studies, checks and tests read
extracted: $(CELLS:%=build/extracted/%.spice) $(ARRAYS:%=build/extracted/%.spice) \
	$(PRIMS:%=build/extracted/%.spice) $(PASSIVES:%=build/extracted/%.spice)

build/extracted/%.spice: build/%.gds
	@echo "== signoff extract $(CONFIG) $*"
	signoff extract $(CONFIG) $*

unit: install extracted
	@echo "== unit tests"
	pytest -q -p no:cacheprovider -n 2 tests

checks: check-symmetry-cell check-symmetry-array check-noise-tables check-matching check-passives check-ramp \
	check-implants

check-symmetry-cell: layouts extracted
	@echo "== symmetry of the extracted bitcell"
	python checks/symmetry.py build/extracted/puf6t.spice

check-symmetry-array: layouts extracted
	@echo "== symmetry of the extracted array"
	python checks/symmetry.py build/extracted/puf8x8.spice --rows 8 --cols 8

check-matching: layouts extracted
	@echo "== matching of the primitives' devices"
	python checks/matching.py $(PRIMS)

check-passives: layouts extracted
	@echo "== values of the capacitor, resistor and pnp arrays"
	python checks/passives.py $(PASSIVES)

check-implants: layouts
	@echo "== source and drain implants against the kit's n/psd rules"
	python checks/implants.py $(CELLS) $(ARRAYS) $(PRIMS) $(PASSIVES)

check-ramp: layouts extracted
	@echo "== ramp gate with the resistor's temperature coefficient, at the corners, crossings and a 70 ns pulse"
	python checks/ramp.py --netlist build/rampgate.spice --array build/extracted/puf8x8.spice --jobs 2

check-noise-tables: layouts
	@echo "== noise tables against hand calculations"
	python checks/noise_table.py $(NOISE_TABLES)

signoff: layouts
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG)
	@echo "== fingerprint figures recomputed from the exported power-up states"
	python checks/fingerprint_states.py build/signoff/puf/spec/fingerprint
	@if [ "$(strip $(CORNERS))" != "$(LOCKED_CORNERS)" ] || [ "$(strip $(MC))" != "$(LOCKED_MC)" ]; then \
	  echo "== signoff sim at corners '$(strip $(CORNERS))' with $(MC) samples: this part is no sign-off"; \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --out build/signoff/puf.extra.$$bench \
	      --corner "$$(echo $(CORNERS) | tr ' ' ',')" --samples $(MC) || exit 1; \
	  done; \
	fi

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# studies, outside CI
noise-tables: layouts
	@echo "== noise density tables from .noise at the trip point"
	python studies/noise_sizing.py

study-cell: layouts extracted
	@echo "== noise tables, their hand check, floating nodes and the cell offset study"
	python studies/noise_sizing.py --out build/study/noise_tables
	@# the whole file, so the settings in the header lines are compared as well as the data
	for corner in tt ss ff; do \
	  cmp -s build/study/noise_tables/$$corner.tsv studies/noise/$$corner.tsv \
	    || { echo "studies/noise/$$corner.tsv differs from a fresh run; run make noise-tables"; exit 1; }; \
	done
	python checks/noise_table.py $(NOISE_TABLES)
	python studies/floating.py
	python studies/cell_study.py --jobs $(JOBS)

# the step and flip tests that chose NT and tmax of each corner's table
study-steps: layouts extracted
	@echo "== step and flip tests of the fingerprint bench"
	python studies/bench_steps.py --jobs $(JOBS)

# CHIPS one-chip decks of the extracted puf8x8 with POWERUPS power-ups each, JOBS at a time; the bits are kept
# in studies/fingerprint and the report goes to build/fingerprint/report.md. The call is checked before anything
# is built or run.
fingerprint: install
	@$(BIN)/python studies/fingerprint_study.py --check $(FINGERPRINT_ARGS)
	@$(MAKE) --no-print-directory layouts extracted
	@echo "== make fingerprint CHIPS=$(CHIPS) POWERUPS=$(POWERUPS) CORNER=$(CORNER) NOISE_SCALE=$(NOISE_SCALE)"
	$(BIN)/python studies/fingerprint_study.py $(FINGERPRINT_ARGS)

clean:
	rm -rf build
