PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# layout/vcbuf_common.tcl is sourced by the two control buffers' scripts, and draws no cell of its own
LAYOUTS := $(filter-out vcbuf_common,$(basename $(notdir $(wildcard layout/*.tcl))))
DRAWN := $(LAYOUTS) core

.PHONY: all cells layout model pngs plots test signoff crossings records clean
all: cells layout model

cells: $(NETLISTS)

# xschem needs a ~/.xschem and a private undo store when several run at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $< >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/cells/$*.raw.spice > $@
	@rm -f build/cells/$*.raw.spice
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# each drawn cell: its Magic Tcl script run in its own folder writes CELL.gds, then EXTBlock goes over the rppd
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/core_nets.txt

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > ../$*.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { echo "layout/$*.tcl wrote no $*.gds (build/layout/$*.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*.gds $@

build/layout/vcbufp.gds build/layout/vcbufn.gds: layout/vcbuf_common.tcl

# the core's floorplan places the drawn cells and reports its net lengths (netlist/core.spice's wire loads)
build/layout/core.gds build/layout/core_nets.txt: layout/core.py $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/core.py build/layout > build/layout/core_nets.txt
	@cat build/layout/core_nets.txt

# small views of each drawn cell and of the floorplan, committed in doc/
pngs: $(DRAWN:%=build/layout/%.gds) layout/png.py
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/png.py doc/layout_$$cell.png build/layout/$$cell.gds 640 || exit 1; done

test: cells
	$(PYTHON) -m pytest -q tests

# the Verilog-A model, compiled for ngspice; the model bench loads build/winquad.osdi
model: build/winquad.osdi

build/winquad.osdi: model/winquad.va
	@mkdir -p build
	openvaf model/winquad.va -o $@

signoff: cells layout model
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || status=1;; esac; done; exit $$status

# the crossings of the ranges, outside ci; the summary is committed
crossings: cells layout
	@mkdir -p build
	status=0; signoff sim signoff/crossings/crossings.toml trim bias startup isplit modvcc vcbuf eres agnd xloop \
		--out build/crossings -j 4 > build/crossings.log 2>&1 || status=$$?; \
	$(PYTHON) tools/crossings.py build/crossings build/crossings.log $$status > doc/crossings.md

# the datasheet's plots from transistor runs, outside ci (about 15 min on 3 cores; matplotlib from pypi);
# only the PNGs are committed
plots: cells layout
	@mkdir -p build/plots
	$(PYTHON) tools/plots.py config signoff/winquad.toml > build/plots/plots.toml
	signoff sim build/plots/plots.toml plots --corner typical,slow,fast,slow_hot,fast_cold --samples 0 \
		--out build/plots/run -j 3 > build/plots/run.log 2>&1 || { tail -20 build/plots/run.log; exit 1; }
	$(PYTHON) tools/plots.py draw build/plots/run doc

# the records too long for ci: the model at every code and corner and over temperature, THD against
# amplitude on transistors; the summary is committed
records: cells layout model
	@mkdir -p build
	status=0; { signoff sim signoff/records/records.toml model_records --corner typical,slow,fast,slow_hot,fast_cold \
		--samples 0 -j 5 --out build/records/codes && \
	signoff sim signoff/records/records.toml model_records --corner typical --at temp=-40,0,27,85,125 \
		--samples 0 -j 5 --out build/records/temp && \
	signoff sim signoff/records/records.toml thd_sweep --corner typical --samples 0 --out build/records/thd; } \
		> build/records.log 2>&1 || status=$$?; \
	$(PYTHON) tools/records.py build/records $$status > doc/model_records.md

clean:
	rm -rf build
