# ============================================================================
# Makefile                 kisteer build, tests and sign-off
# ============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := cb_pairs steer_quad ctrl_driver base_bias bias_gen
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
DRAWN     := cb_pairs steer_quad
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG    := signoff/kisteer.toml
BENCH     ?= wavelet
CORNER    ?= tt

.PHONY: all netlist layout model splice views test signoff sim crossings spectra plots figures clean
.DELETE_ON_ERROR:

all: netlist layout model splice

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol and only marks it in the netlist, and
# exits 1 with an empty log when the kit is absent, so both are checked here.
build/netlist/%.spice: cells/%.sch
	@test -r $(XSCHEMRC) || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $(XSCHEMRC) is missing"; exit 1; }
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@! grep -i 'IS MISSING' $@ || { echo "netlist of $* refers to a missing symbol"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -i 'not found\|error' build/netlist/$*.log || { echo "xschem reported a problem with $*"; exit 1; }

# ----------------------------------------------------------------------------
# Drawn core from Magic
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic leaves EXTBlock out of its GDS, so layout/extblock.py adds it.
$(LAYOUTS) &: layout/kisteer_core.tcl layout/extblock.py
	@test -r $(MAGICRC) || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $(MAGICRC) is missing"; exit 1; }
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kisteer_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "Magic wrote no GDS of $$cell"; exit 1; }; done
	for cell in $(DRAWN); do klayout -zz -rd gds=build/layout/$$cell.gds -r layout/extblock.py || exit 1; done

# ----------------------------------------------------------------------------
# Strap inductances spliced into the drawn pairs
# ----------------------------------------------------------------------------

splice: build/spliced/cb_pairs.spice

# Magic extracts no inductance, so the estimates of layout/cb_pairs.splice
# are added to sign-off's extraction for the benches of kisteer.toml.
build/extracted/cb_pairs.spice: build/layout/cb_pairs.gds build/netlist/cb_pairs.spice
	signoff extract signoff/kisteer_core.toml cb_pairs

build/spliced/cb_pairs.spice: build/extracted/cb_pairs.spice layout/cb_pairs.splice tcl/splice.tcl
	tclsh tcl/splice.tcl layout/cb_pairs.splice $< $@

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

model: build/model/kisteer.osdi

build/model/kisteer.osdi: model/kisteer.va
	@mkdir -p build/model
	openvaf -o $@ $< > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views: doc/kisteer_core_layout.png

doc/kisteer_core_layout.png: $(LAYOUTS) layout/picture.py
	klayout -zz -rd cells="$(LAYOUTS)" -rd png=$@ -r layout/picture.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

signoff: netlist layout model splice
	signoff run $(CONFIG)
	signoff run signoff/kisteer_core.toml

sim: netlist layout model splice
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the shortest bench of each block at the corner crossings,
# written to doc/crossings.rst, failures too.
crossings: netlist layout model
	tclsh tcl/crossings.tcl sparam rise_fast supply bias

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Pulse-train spectra
# ----------------------------------------------------------------------------

# Outside CI: long CTRL pulse trains on the Verilog-A model at tt, with
# parameters from a fresh model bench, written to doc/spectra.rst, failures too.
spectra: netlist layout model
	tclsh tcl/spectra.tcl

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# Outside CI: bench runs into build/plots, curves into doc/plots, the
# spectrum from make spectra.
plots: netlist layout model views spectra
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh tcl/plots.tcl

# ----------------------------------------------------------------------------
# Figure tables of the datasheet
# ----------------------------------------------------------------------------

# Outside CI: every bench at every corner, three runs at a time, written
# to doc/figures.rst, failures too.
figures: netlist layout model
	tclsh tcl/figures.tcl
