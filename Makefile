# ---------------------------------------------------------------------------
# Makefile  Build and sign-off of the lectern-flip blocks
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
export PDK_ROOT PDK

DESIGN   := design/biasflip
PARAMS   := $(DESIGN)/params.tcl
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LAID_OUT := bridge lx_clamp flip_switch body_select power_switch
CONTROL  := inv_hv nand2_hv nor2_hv nor3_hv sr_hold reader bias_ref zc_side zc_comp lx_damp \
            zero_current flip_pulse blanking gate_driver restart ov_detect biasflip
CELLS    := $(LAID_OUT) $(CONTROL)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(LAID_OUT:%=build/gds/%.gds)

.PHONY: all run test unit install size compare standin standin-full netlist layout extract wells signoff clean

all: netlist layout

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

build/.installed: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	@mkdir -p build $(HOME)/.xschem
	@touch $@

install: build/.installed

# ---------------------------------------------------------------------------
# Sizes and the proof of the power model
# ---------------------------------------------------------------------------

# the pulse and blanking widths end at the reader's threshold, which the
# tool reads from a bench of the reader and bias_ref netlists
size: install build/netlist/reader.spice build/netlist/bias_ref.spice
	$(PYTHON) -m lectern_flip.cli size

# lectern-flip compare exits 1 when a point differs or its run stops, and 2
# when it cannot run at all. A difference is a listed miss while its row is
# in signoff/pending; a run that cannot start always fails.
compare: install netlist
	@status=0; $(PYTHON) -m lectern_flip.cli compare || status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^lectern:proof:compare ' signoff/pending; then \
	  echo "compare: listed miss lectern:proof:compare"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

# ---------------------------------------------------------------------------
# Transient rows on the stand-in
# ---------------------------------------------------------------------------

# The CI form runs tt, ss_cold and ff_hot at both amplitudes and the first 8
# mismatch seeds, each bench short. The full form runs every corner, the 40
# seeds and the long benches, and is met before a release.
standin: install netlist
	$(PYTHON) -m lectern_flip.rows

standin-full: install netlist
	$(PYTHON) -m lectern_flip.rows --full

# ---------------------------------------------------------------------------
# Schematic netlists
# ---------------------------------------------------------------------------

# xschem exits without a netlist when HOME has no .xschem, and its exit
# status is non-zero even on success, so the netlist itself is checked
build/netlist/%.spice: $(DESIGN)/xschem/%.sch $(PARAMS) $(wildcard $(DESIGN)/xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; source $(PARAMS); set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(DESIGN)/xschem" \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.xschem.txt 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@ has a missing symbol"; exit 1; }

# rebuilt on any schematic edit because the netlist carries every child cell
$(CONTROL:%=build/netlist/%.spice): $(wildcard $(DESIGN)/xschem/*.sch)

netlist: $(NETLISTS)

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

build/gds/%.gds: $(DESIGN)/layout/%.tcl $(DESIGN)/layout/lib.tcl $(DESIGN)/layout/mos.tcl $(PARAMS)
	@mkdir -p build/gds build/mag
	$(MAGIC) $< < /dev/null > build/mag/$*.magic.txt 2>&1 || { tail -20 build/mag/$*.magic.txt; exit 1; }
	@test -s $@ || { tail -20 build/mag/$*.magic.txt; echo "magic wrote no $@"; exit 1; }
	@grep -h "^lf::finish" build/mag/$*.magic.txt

build/gds/power_switch.gds: build/gds/flip_switch.gds build/gds/body_select.gds

layout: $(LAYOUTS)

# ---------------------------------------------------------------------------
# Extracted netlists for the project's own benches
# ---------------------------------------------------------------------------

EXTRACTED := $(addprefix build/extracted/,bridge.spice lx_clamp.spice power_switch.spice)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/biasflip.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

extract: $(EXTRACTED)

# ---------------------------------------------------------------------------
# Well ties, which no netlist carries
# ---------------------------------------------------------------------------

wells: install layout
	$(PYTHON) -m lectern_flip.wells

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: netlist layout
	@start=$$(date +%s); status=0; \
	for config in signoff/biasflip.toml signoff/ssadc.toml; do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

run: install size netlist layout wells signoff

# The tests and the proof each run one process at a time, so they share the
# cores with the stand-in's workers; each prints its output when it ends.
# signoff runs after them: beside them its spec check slowed, and its fault
# check, which ends on one long run, started late.
unit: install netlist layout extract
	$(PYTHON) -m pytest -q tests

test: install netlist layout extract
	$(MAKE) --no-print-directory -j3 --output-sync=target unit compare standin
	$(MAKE) signoff

clean:
	rm -rf build
