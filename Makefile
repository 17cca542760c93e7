# kutsel build, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
CELLS := puf6t
BENCHES := snm
CONFIG := signoff/puf.toml

# the specification's corners and largest sample count
LOCKED_CORNERS := tt ss ff
LOCKED_MC := 40
CORNERS ?= $(LOCKED_CORNERS)
MC ?= $(LOCKED_MC)

export PATH := $(BIN):$(PATH)

.PHONY: all install layouts test unit checks signoff pending clean

all: layouts

$(BIN)/kutsel: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check --editable '.[test]'
	touch $@

install: $(BIN)/kutsel

layouts: $(CELLS:%=build/%.gds)

# redraw a cell only when the library has changed since
build/%.gds: $(shell find kutsel -name '*.py') | install
	@echo "== kutsel cell $*"
	kutsel cell $* -o $@

test: layouts unit checks signoff pending

unit: install
	@echo "== unit tests"
	pytest -q -p no:cacheprovider tests

checks: layouts
	@echo "== symmetry of the extracted bitcell"
	signoff extract $(CONFIG) puf6t
	python checks/symmetry.py build/extracted/puf6t.spice

signoff: layouts
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG)
	@if [ "$(strip $(CORNERS))" != "$(LOCKED_CORNERS)" ] || [ "$(strip $(MC))" != "$(LOCKED_MC)" ]; then \
	  echo "== signoff sim at corners '$(strip $(CORNERS))' with $(MC) samples: this part is no sign-off"; \
	  signoff sim $(CONFIG) $(BENCHES) --out build/signoff/puf.extra \
	    --corner "$$(echo $(CORNERS) | tr ' ' ',')" --samples $(MC) || exit 1; \
	fi

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build
