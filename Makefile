# ==============================================================================
# Makefile  Build every primitive layout and netlist from source
# ==============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
TABLE       := layout/cells.toml
TEMPLATES   := build/templates
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_XSCHEM  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem

CELLS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(TABLE))
GDS   := $(CELLS:%=build/gds/%.gds)

SCHEMATIC_CELLS := mixer_bias mixer_core
SCHEMATIC_FILES := $(foreach cell,$(SCHEMATIC_CELLS),schematic/$(cell).sch schematic/$(cell).sym)

.PHONY: all cells templates schematic symbols merged rings spacing pins extracted legs analysis test signoff clean

all: cells schematic merged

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
	strips=$$($(PYTHON) -m flowquad strips --table $(TABLE)) && \
	mos=$$($(PYTHON) -m flowquad mos --table $(TABLE)) && \
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd out=$(TEMPLATES) -rd nx=$$nx -rd resistors=$$strips \
	  -rd mos=$$mos -r flowquad/kit_templates.py

cells: $(GDS)

build/gds/%.gds: $(TEMPLATES)/templates.json $(TABLE) $(wildcard flowquad/*.py flowquad/primitives/*.py) | $(VENV)/ready
	$(PYTHON) -m flowquad build --table $(TABLE) --templates $(TEMPLATES) --out build --cell $*

# ------------------------------------------------------------------------------
# Merged netlists
# ------------------------------------------------------------------------------

# signoff simulates the tail array from its Magic netlist with every set of
# parallel fingers merged into one device
MERGED := tail_array_core

merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds flowquad/merge.py signoff/mixer.toml | $(VENV)/ready
	signoff extract signoff/mixer.toml -D merged_tail= $*
	$(PYTHON) -m flowquad.merge build/extracted/$*.spice --out $@

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

schematic: build/spice/mixer_core.spice build/benches/headroom_probes.inc

# Every symbol must list exactly the ports of its schematic, in the same order,
# because the symbol fixes the .subckt port order that xschem writes.
symbols:
	@for cell in $(SCHEMATIC_CELLS); do \
	  sym=$$(echo $$(sed -n 's/^B 5 .*[{ ]name=\([^ }]*\).*/\1/p' schematic/$$cell.sym)); \
	  sch=$$(echo $$(sed -n 's/^C {[io]*pin\.sym} .*[{ ]lab=\([^ }]*\).*/\1/p' schematic/$$cell.sch)); \
	  test -n "$$sym" && test "$$sym" = "$$sch" || \
	    { echo "schematic/$$cell.sym pins ($$sym) differ from schematic/$$cell.sch ports ($$sch)"; exit 1; }; \
	done

# xschem can exit 0 with a symbol missing, so its output is checked before the
# netlist is moved into place.
build/spice/mixer_core.spice: $(SCHEMATIC_FILES) | symbols
	@test -f "$(KIT_XSCHEM)/xschemrc" || { echo "PDK_ROOT must hold ihp-sg13g2 (no $(KIT_XSCHEM)/xschemrc)"; exit 2; }
	mkdir -p "$(HOME)/.xschem" build/spice
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH="$(CURDIR)/schematic" \
	  xschem -n -s -q -x --rcfile "$(KIT_XSCHEM)/xschemrc" \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o "$(CURDIR)/build/spice" -N mixer_core.spice.new schematic/mixer_core.sch
	@grep -q '^\.subckt mixer_core ' $@.new && grep -q '^\.subckt mixer_bias ' $@.new && ! grep -q 'IS MISSING' $@.new || \
	  { echo "$@.new: xschem wrote an incomplete netlist"; exit 1; }
	mv $@.new $@

# The headroom bench probes every npn13G2 that the netlist holds
build/benches/headroom_probes.inc: build/spice/mixer_core.spice flowquad/hbt_probes.py | $(VENV)/ready
	mkdir -p build/benches
	$(PYTHON) -m flowquad.hbt_probes write $< --top mixer_core --prefix xdut \
	  --nets vcc,0,rfp,rfn,lop,lon,ifp,ifn --out $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Every ring drawn, closed in each of its layers, from the GDS and the record
rings: cells
	$(PYTHON) -m flowquad.ring_check $(CELLS:%=build/json/%.json)

# Wide-line metal spacing (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck
# does not report between two wide lines
spacing: cells
	$(PYTHON) -m flowquad.metal_space $(CELLS)

# Every port shape in the GDS against the pin list and the .subckt ports
pins: cells
	$(PYTHON) -m flowquad.pin_check $(CELLS)

# Magic's netlists with wiring R and C, which the leg check reads; a cell
# whose record names no leg group is left to signoff's own extraction
# (mixer_bias is extracted too, for the test of its start-up sense labels)
extracted: cells
	signoff extract signoff/mixer.toml $$(grep -l '"group"' $(CELLS:%=build/json/%.json) | sed 's#.*/##; s#\.json$$##') mixer_bias

# Differential legs equal in R and C; pytest runs the same check cell by cell
legs: extracted
	$(PYTHON) -m flowquad.leg_check $(CELLS)

# Hand analysis of the core: gain, bandwidths, poles and zeros at each corner
analysis: schematic
	for corner in tt slow_hot fast_cold; do $(PYTHON) -m flowquad.analysis.report --corner $$corner || exit 1; echo; done

test: cells schematic merged rings spacing extracted
	$(PYTHON) -m pytest -q

signoff: cells schematic merged
	signoff run signoff/mixer.toml

clean:
	rm -rf build
