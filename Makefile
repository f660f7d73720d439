PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
HOME_DIR := $(if $(HOME),$(HOME),/tmp)

CELLS := bail_bias bail_vtoi bail_ring bail_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/bail.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := bail_ring bail_buf bail_bias bail_vtoi
GDS := $(LAYOUTS:%=build/layout/%.gds)
PLOTS := $(LAYOUTS:%=doc/%.png)
PEX := $(LAYOUTS:%=build/pex/%.spice)

.PHONY: all netlists layout pex model plots curves test signoff osc ties phases review crossings study clean

all: netlists layout pex model build/substrate.spice

netlists: $(NETLISTS)

# xschem can exit 0 without a netlist, so the subcircuit line is checked
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME_DIR)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; exit 1; }

# each drawn cell from its script in batch mode; the script also writes CELL.wells, the n-wells and
# isolation boxes it drew, for the substrate model. Magic leaves out the rppd's EXTBlock, added after.
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.wells
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || true
	@test -s $@ -a -s build/layout/$*.wells || { echo "Magic wrote no $@; see build/layout/$*.log"; tail -20 build/layout/$*.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

# the extraction that every simulation uses: the cell flattened by KLayout, then Magic with parallel
# fingers merged; signoff matches it against the schematic and Magic's own capacitance
pex: $(PEX)

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/flatten.py layout/extract.tcl
	@mkdir -p build/pex
	klayout -zz -r layout/flatten.py -rd gds=$< -rd out=build/pex/$*.gds
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/pex/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ 2>/dev/null || { echo "Magic wrote no $@; see build/pex/$*.log"; tail -20 build/pex/$*.log; exit 1; }

model: build/model/bail_vco.osdi

build/model/bail_vco.osdi: model/bail_vco.va
	@mkdir -p build/model
	openvaf $< -o $@

# pictures of the drawn cells for the documentation
plots: $(PLOTS)

# the datasheet's curves, from the last sign-off run of the whole VCO and the last make ties (gnuplot)
curves:
	tclsh bench/plot.tcl build/signoff/bail build/ties.txt doc

doc/%.png: build/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd size=900

# the committed substrate values must equal a fresh run of their generator
build/substrate.spice: layout/substrate.tcl layout/floorplan.tcl $(GDS)
	@mkdir -p build
	tclsh layout/substrate.tcl > $@

test:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

osc: all
	signoff sim $(CONFIG) osc --corner tt

ties: all
	tclsh bench/ties.tcl $(CONFIG) > build/ties.txt; status=$$?; cat build/ties.txt; exit $$status

# sixteen aggressor delays over one ring period at the typical corner
phases: all
	BAIL_DELAYS="$$(tclsh bench/delays.tcl 16 1.25e-9)" signoff sim $(CONFIG) jitter --corner tt

# runs of the design review, each at the condition its case names
review: all
	signoff sim $(CONFIG) ring_sweep --corner ss_cold
	signoff sim $(CONFIG) headroom --corner ff_hot
	signoff sim $(CONFIG) headroom --corner ss_cold
	signoff sim $(CONFIG) tracking --corner ss_cold
	signoff sim $(CONFIG) vpstep --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) finger --corner tt
	signoff sim $(CONFIG) pmos_cost --corner tt,ss_cold,ff_hot

# each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI
crossings: all
	tclsh bench/crossings.tcl

# lock of a charge-pump PLL around the model in every band, the model fitted by its bench at tt
study: all
	signoff sim $(CONFIG) model --corner tt --out build/study/fit
	tclsh bench/model_study.tcl build/study/fit build/study

clean:
	rm -rf build
