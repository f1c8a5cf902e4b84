# ==============================================================================
# Makefile  Build every primitive layout and netlist from source
# ==============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TABLE       := layout/cells.toml
TEMPLATES   := build/templates
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(TABLE))
GDS   := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells templates test signoff clean

all: cells

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Kit PCells to templates, then the cells
# ------------------------------------------------------------------------------

templates: $(TEMPLATES)/templates.json

$(TEMPLATES)/templates.json: flowquad/kit_templates.py $(TABLE) | $(VENV)/ready
	@test -d "$(KIT_KLAYOUT)" || { echo "PDK_ROOT must hold ihp-sg13g2 (no $(KIT_KLAYOUT))"; exit 2; }
	nx=$$($(PYTHON) -m flowquad nx --table $(TABLE)) && \
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd out=$(TEMPLATES) -rd nx=$$nx -r flowquad/kit_templates.py

cells: $(GDS)

build/gds/%.gds: $(TEMPLATES)/templates.json $(TABLE) $(wildcard flowquad/*.py flowquad/primitives/*.py) | $(VENV)/ready
	$(PYTHON) -m flowquad build --table $(TABLE) --templates $(TEMPLATES) --out build --cell $*

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: cells
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/mixer.toml

clean:
	rm -rf build
