# ============================================================================
# Makefile                 kisteer build, tests and sign-off
# ============================================================================

SHELL     := /bin/bash
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := cb_pairs steer_quad ctrl_driver base_bias bias_gen
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
LEAVES    := cb_pairs steer_quad ctrl_driver base_bias bias_gen
DRAWN     := $(LEAVES) kisteer_active
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)
DRAWN_CONFIG := signoff/kisteer_drawn.toml
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG    := signoff/kisteer.toml
BENCH     ?= wavelet
CORNER    ?= tt

.PHONY: all kit netlist layout model model-params splice views test signoff sim crossings spectra plots figures clean
.DELETE_ON_ERROR:

all: netlist layout model splice

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

# Magic, xschem and the sign-off read the kit through the environment, so
# an unset PDK_ROOT is stopped here rather than deep in a tool's log.
export PDK_ROOT
export PDK := ihp-sg13g2

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: export PDK_ROOT as the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit (no $(PDK_ROOT)/ihp-sg13g2)"; exit 1; }

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem may exit 0 on a missing symbol and only mark it in the netlist, or
# fail on the nets that the missing device leaves undriven, and exits 1 with
# an empty log when the kit is absent, so the mark is checked first.
build/netlist/%.spice: cells/%.sch | kit
	@test -r $(XSCHEMRC) || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $(XSCHEMRC) is missing"; exit 1; }
	@mkdir -p $(HOME)/.xschem build/netlist
	@status=0; xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || status=$$?; \
	! grep -i 'IS MISSING' $@ || { echo "netlist of $* refers to a missing symbol"; exit 1; }; \
	test $$status -eq 0 || { echo "xschem failed on $* with status $$status"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }
	@! grep -i 'not found\|error' build/netlist/$*.log || { echo "xschem reported a problem with $*"; exit 1; }

# ----------------------------------------------------------------------------
# Drawn cells from Magic
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic leaves EXTBlock out of its GDS, so layout/extblock.py adds it.
# The top cell reads its leaves' GDS and writes its LEF abstract beside
# its own.
build/layout/kisteer_active.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/kisteer_active.lef: build/layout/kisteer_active.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py | kit
	@test -r $(MAGICRC) || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $(MAGICRC) is missing"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "Magic wrote no GDS of $*"; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py

# ----------------------------------------------------------------------------
# Route and strap inductances spliced into the drawn macro
# ----------------------------------------------------------------------------

splice: build/spliced/kisteer_active.spice

# Magic extracts no inductance, so the estimates of layout/kisteer_active.splice
# are added to sign-off's flat extraction of the macro for every bench. Magic
# also writes each MOS finger as a device, and PSP costs the same for one
# finger as for sixteen, so the fingers of each device are joined again.
build/extracted/kisteer_active.spice: $(LAYOUTS) $(NETLISTS) spice/kisteer_active.spice
	signoff extract $(DRAWN_CONFIG) kisteer_active

build/spliced/kisteer_active.spice: build/extracted/kisteer_active.spice layout/kisteer_active.splice tcl/splice.tcl tcl/fingers.tcl
	tclsh tcl/splice.tcl layout/kisteer_active.splice $< $@.fingers
	tclsh tcl/fingers.tcl $@.fingers $@
	rm -f $@.fingers

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

model: build/model/kisteer.osdi

build/model/kisteer.osdi: model/kisteer.va | kit
	@mkdir -p build/model
	openvaf -o $@ $< > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# ----------------------------------------------------------------------------
# Model parameter sets
# ----------------------------------------------------------------------------

# Outside CI: the model bench's parameters at every corner, written to
# model/kisteer_params.lib for parent decks.
model-params: kit netlist layout model splice
	tclsh tcl/model_params.tcl

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# GDS and LEF of the macro in build/layout, and its picture in doc/
views: build/layout/kisteer_active.gds build/layout/kisteer_active.lef doc/kisteer_active_layout.png

doc/kisteer_active_layout.png: build/layout/kisteer_active.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

signoff: kit netlist layout model splice
	signoff run $(CONFIG)
	signoff run $(DRAWN_CONFIG)

sim: kit netlist layout model splice
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the shortest bench of each block at the corner crossings,
# written to doc/crossings.rst, failures too.
crossings: kit netlist layout model splice
	tclsh tcl/crossings.tcl sparam rise_fast supply bias

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Pulse-train spectra
# ----------------------------------------------------------------------------

# Outside CI: long CTRL pulse trains on the Verilog-A model at tt, with
# parameters from a fresh model bench, written to doc/spectra.rst, failures
# too. They are run again only when a source is newer than their outputs.
SPECTRA_SOURCES := tcl/spectra.tcl tcl/model.tcl tcl/envelope.tcl $(wildcard benches/*.sp) \
                   $(wildcard spice/*.spice) model/kisteer.spice $(NETLISTS) $(LAYOUTS) \
                   build/model/kisteer.osdi build/spliced/kisteer_active.spice

spectra: doc/spectra.rst build/spectra/spectrum_fast.dat

doc/spectra.rst build/spectra/spectrum_fast.dat &: $(SPECTRA_SOURCES) | kit
	tclsh tcl/spectra.tcl

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# Outside CI: bench runs into build/plots, curves into doc/plots, the
# spectrum from make spectra.
plots: kit netlist layout model splice views spectra
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }
	tclsh tcl/plots.tcl

# ----------------------------------------------------------------------------
# Figure tables of the datasheet
# ----------------------------------------------------------------------------

# Outside CI: every bench at every corner, JOBS runs at a time (three by
# default), written to doc/figures.rst, failures too.
figures: kit netlist layout model splice
	tclsh tcl/figures.tcl
