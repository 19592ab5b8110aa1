# Hanvex build, simulation and test targets

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

TEMP ?= 27
SEED ?= 7
MC_SAMPLES ?= 12
TC_SAMPLES ?= 5

CELLS := npn_array res_array ota_trim ota mirror startup bias latch level_up level_down
GENERATED := npn_array res_array mirror
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS := npn_array res_array ota_trim
RPPD_LAYOUTS := res_array ota_trim
NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN := $(LAYOUTS)
NPLUS_CELLS := npn_array ota_trim
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
REPORT ?= build/signoff/hanvex
VENV := build/venv

.PHONY: build netlists cosim schematics typ unit blocks review crossings test_select test rules layout layout_plots corners mc pex model model_fits cal datasheet clean

build: netlists cosim

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and parallel runs need the in-memory undo
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# regular arrays are typed out by their generators, which are committed beside them
schematics:
	for cell in $(GENERATED); do tclsh cells/gen_$$cell.tcl || exit 1; done
	python3 cells/gen_bias.py

cosim: build/cosim/hanvex_cal.vvp

build/cosim/hanvex_cal.vvp: rtl/hanvex_cal_cosim.sv rtl/hanvex_cal.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s hanvex_cal_cosim -o $@ rtl/hanvex_cal_cosim.sv rtl/hanvex_cal.sv

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/npn_array.spice

# Magic does not exit with an error when its script stops, so a missing GDS is the failure.
# It also leaves EXTBlock out of rppd, without which the kit sees no resistor.
$(LAYOUTS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -f $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }
	$(if $(filter $*,$(RPPD_LAYOUTS)),$(PYTHON_EXE) layout/extblock.py $@ $*)

build/layout/npn_array.gds: cells/npn_array_table.tcl
build/layout/res_array.gds: cells/res_array_table.tcl layout/extblock.py
build/layout/ota_trim.gds: layout/extblock.py

# npn_array's own extraction (doc/layout.rst)
build/layout/npn_array.spice: build/layout/npn_array.gds build/cells/npn_array.spice \
  layout/npn_array_extract.tcl layout/npn_array_netlist.tcl
	@rm -rf build/layout/extract $@
	@mkdir -p build/layout/extract
	cd build/layout/extract && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/npn_array_extract.tcl </dev/null >npn_array.log 2>&1
	@test -s build/layout/extract/npn_array.spice || { echo "magic extracted no npn_array; see build/layout/extract/npn_array.log"; exit 1; }
	tclsh layout/npn_array_netlist.tcl build/layout/extract/npn_array.spice build/cells/npn_array.spice $@
	@test -s $@ || { echo "no $@"; exit 1; }

layout_plots: layout
	$(PYTHON_EXE) tools/plot_layout.py doc/plots $(LAYOUTS:%=build/layout/%.gds)

typ: build
	tclsh tools/typ.tcl $(TEMP)

unit:
	tclsh tests/unit/run.tcl

blocks: build
	tclsh tests/blocks/run.tcl

# design review runs (doc/review_runs.rst): ota_trim at the slow and fast corners, powerup variants;
# CASES picks cases by glob patterns, JOBS sets the runs at once (2 unless given)
review: build
	JOBS=$${JOBS:-2} tclsh tests/blocks/run.tcl -cases tests/cases/review.tcl $(CASES)

# the test select on transistors: powerup at typical with TEST_SHORT low and high, on a planted
# amplifier offset and a planted core offset (doc/test_select.rst), outside CI
test_select: build
	JOBS=$${JOBS:-4} tclsh tests/blocks/run.tcl -cases tests/cases/test_select.tcl $(CASES)

# each block's shortest bench at the crossings of the ranges (doc/crossings.rst), outside CI;
# CASES and JOBS as for review
crossings: build
	JOBS=$${JOBS:-2} tclsh tests/blocks/run.tcl -cases tests/cases/crossings.tcl $(CASES)

test: build layout unit blocks rules
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# LU.b and wide-metal spacing on every drawn cell, whose GDS must exist.
# Cells with nMOS or npn13G2 must show N+, so that a wrong layer map can't pass as clean.
rules: layout
	@status=0; for cell in $(DRAWN); do \
	  echo "== layout rules $$cell"; \
	  case " $(NPLUS_CELLS) " in *" $$cell "*) nplus=-nplus;; *) nplus=;; esac; \
	  tclsh tools/layout_rules.tcl $$nplus build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

corners: build
	tclsh tools/corners.tcl

mc: build
	tclsh tools/mc.tcl $(SEED) $(MC_SAMPLES) $(TC_SAMPLES)

# tc and psrr on the drawn cells' extraction, with signoff's own row lines and exit status; the
# six runs go at once, one thread each
PEX_RUNS := $(foreach bench,tc psrr,$(foreach corner,typical slow fast,$(bench)-$(corner)))
pex: build layout
	@mkdir -p build/pex; rm -f build/pex/*.status; for run in $(PEX_RUNS); do \
	  bench=$${run%%-*}; corner=$${run#*-}; \
	  ( signoff sim signoff/hanvex.toml $$bench --corner $$corner --out build/pex/$$run \
	    >build/pex/$$run.log 2>&1; echo $$? >build/pex/$$run.status ) & \
	done; wait; status=0; for run in $(PEX_RUNS); do \
	  grep -E '^row' build/pex/$$run.log || status=1; \
	  test "$$(cat build/pex/$$run.status 2>/dev/null)" = 0 || { echo "$$run failed"; status=1; }; \
	done; exit $$status

# The model bench at typical: block runs, the fit, the model in Icarus and its VREF against the
# transistors'. model_fits runs it at every corner and keeps each corner's fit for the logic bench.
model: build layout
	@mkdir -p build/model; log=build/model/typical.log; \
	signoff sim signoff/hanvex.toml model --corner typical --out build/model/typical >$$log 2>&1; status=$$?; \
	grep -E '^(model|row)' $$log || status=1; exit $$status

model_fits: build layout
	@mkdir -p build/model; status=0; for corner in typical slow fast; do \
	  log=build/model/$$corner.log; \
	  signoff sim signoff/hanvex.toml model --corner $$corner --out build/model/$$corner >$$log 2>&1 || status=1; \
	  grep -E '^(model|row)' $$log || status=1; \
	  cp build/model/$$corner/spec/model/$$corner/model_fit.svh tests/cases/model_fit_$$corner.svh || status=1; \
	done; exit $$status

# the calibration logic: its bench around the model, its reset test, and the OpenROAD flow
cal: build
	tclsh tests/logic/run.tcl
	tclsh flow/run.tcl

# doc/datasheet.md and its plots from the signoff report in REPORT; the plots need matplotlib,
# which goes into a virtual environment under build/ so that a fresh machine can draw them
datasheet: netlists layout $(VENV)/matplotlib.stamp
	tclsh tools/datasheet.tcl -python $(VENV)/bin/python $(REPORT)

$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check --no-cache-dir --quiet matplotlib
	touch $@

clean:
	rm -rf build
