PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV     := .venv
CACE_VERSION ?= 2.13.0

LEMGEN   := $(wildcard lemgen/*.tcl)
SAMPLES  := $(wildcard tests/cases/prims/*.txt)

# every layout: gates, MiM plates and resistor bars are checked
CHECKED  := prim_mos_ prim_ccpair_ prim_mirror_ prim_resarray_ prim_caparray_ ls ldo

timed = start=$$(date +%s); $(1); rc=$$?; \
        echo "make: step $(2) took $$(( $$(date +%s) - start )) s"; exit $$rc

.PHONY: all setup build test check-layout signoff signoff-prims signoff-ls signoff-ldo-parts signoff-ldo cace cace-typical clean studies sweep crossings sketch sketch-parts parts-runs

all:
	@$(call timed,$(MAKE) --no-print-directory setup,setup)
	@$(call timed,$(MAKE) --no-print-directory build,build)
	@$(call timed,$(MAKE) --no-print-directory check-layout,check-layout)
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff)

# set-up
setup: $(VENV)/.stamp

$(VENV)/.stamp:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check cace==$(CACE_VERSION)
	$(VENV)/bin/cace --help >/dev/null
	touch $@

# build
build: build/prims.stamp build/sizing/sized.sp build/mag/ls.mag build/ldo_parts.stamp

build/prims.stamp: $(LEMGEN) layout/prims.tcl layout/benches.tcl $(SAMPLES)
	rm -rf build/mag
	rm -f build/netlist/prim_*.spice build/bench/res.sp build/bench/cap.sp
	mkdir -p build
	$(MAGIC) layout/prims.tcl </dev/null > build/prims.log 2>&1 || { tail -n 20 build/prims.log; exit 1; }
	grep '^lemgen: drew' build/prims.log | wc -l | xargs echo "make: samples drawn:"
	tclsh layout/benches.tcl build
	touch $@

# the prims rule empties build/mag, so the level shifter is drawn after it
build/mag/ls.mag: build/prims.stamp build/netlist/ls.spice layout/ls.tcl $(LEMGEN)
	$(MAGIC) layout/ls.tcl </dev/null > build/ls.log 2>&1 || { tail -n 20 build/ls.log; exit 1; }
	grep '^ls: drew' build/ls.log

# the regulator's parts, one cell each, from the netlist of the size table
build/ldo_parts.stamp: build/prims.stamp build/netlist/ldo.spice layout/ldo.tcl $(LEMGEN)
	$(MAGIC) layout/ldo.tcl </dev/null > build/ldo.log 2>&1 || { tail -n 20 build/ldo.log; exit 1; }
	grep '^ldo: ' build/ldo.log
	touch $@

build/sizing/kit_params.txt: sizing/kit_params.sp sizing/studies/spiceinit
	rm -rf build/sizing
	mkdir -p build/sizing
	cp sizing/studies/spiceinit build/sizing/.spiceinit
	cd build/sizing && ngspice -D pdk=$(PDK_ROOT) -b ../../sizing/kit_params.sp > kit_params.log 2>&1 \
	  || { tail -n 20 kit_params.log; exit 1; }
	grep -c . $@ | xargs echo "make: kit parameter lines:"

build/sizing/sized.sp: build/sizing/kit_params.txt sizing/size_ldo.tcl sizing/targets.txt
	tclsh sizing/size_ldo.tcl build/sizing/kit_params.txt sizing/targets.txt build/sizing > build/sizing/size_ldo.log \
	  || { cat build/sizing/size_ldo.log; exit 1; }

include xschem/Makefile.inc

# tests
test: build
	tclsh tests/all.tcl

# layout checker
check-layout: build
	rm -rf build/gds
	$(MAGIC) checker/gds.tcl </dev/null > build/gds.log 2>&1 || { tail -n 20 build/gds.log; exit 1; }
	@fail=0; n=0; \
	for prefix in $(CHECKED); do \
	  ls build/gds/$$prefix*.gds >/dev/null 2>&1 || { echo "check-layout: no layout build/gds/$$prefix*.gds"; fail=1; continue; }; \
	  for f in build/gds/$$prefix*.gds; do \
	    n=$$((n + 1)); cell=$$(basename "$$f" .gds); \
	    $(PYTHON_EXE) checker/check_layout.py "$$f" > "build/gds/$$cell.check" 2>&1; rc=$$?; \
	    echo "$$cell: $$(tail -n 1 "build/gds/$$cell.check")"; \
	    [ $$rc -eq 0 ] || { cat "build/gds/$$cell.check"; fail=1; }; \
	  done; \
	done; \
	echo "make: check-layout: $$n layouts checked, $$([ $$fail -eq 0 ] && echo 'no finding' || echo 'FAILED')"; \
	exit $$fail

# sign-off
signoff: signoff-prims signoff-ls signoff-ldo-parts signoff-ldo

signoff-prims: build
	signoff run signoff/prims.toml

signoff-ls: build
	signoff run signoff/ls.toml

signoff-ldo-parts: build
	signoff run signoff/ldo_parts.toml

signoff-ldo: build
	signoff run signoff/ldo.toml

# cace datasheet of ldo on the schematic: four ngspice runs at a time, the
# report in build/cace/runs and, committed, in doc/cace_ldo.md. It runs every
# corner, outside CI; make test runs the rows that it compares with signoff at
# tt 27 C alone (cace-typical). cace exits 0 when it cannot read its
# datasheet, so a run that leaves no summary fails here. One parameter at a
# time: while a parameter runs its user script (cace/figures.py), cace swaps
# the process's sys.stdout for an object that logs what it is given, and
# cace's console writes to sys.stdout, so a line that a second parameter logs
# in that time logs itself again without end (seen on 2026-12-25 with two
# parameters at a time; the threads' stacks are in the Design review record,
# Review of the plan, R10). cace/watch.py stops a run that has run no process
# and written nothing for 5 minutes, with its threads' stacks in the log, and
# starts it once more; a second such run fails.
CACE_TYPICAL := dropout line_reg load_reg iq pm

define cacerun
	COLUMNS=160 $(VENV)/bin/python cace/watch.py --idle 300 --tries 2 --log $(1)/cace.log -- \
	  $(VENV)/bin/python cace/run.py $(2) -s schematic -j 4 --parallel-parameters 1 --max-runs 1 \
	  --no-plot --no-progress-bar $(3); status=$$?; \
	[ $$status -ne 124 ] || { tail -n 40 $(1)/cace.log; echo "make: cace stopped working twice"; exit 1; }; \
	summary=$$(ls $(1)/runs/RUN_*/summary.md 2>/dev/null); \
	[ -n "$$summary" ] || { tail -n 20 $(1)/cace.log; echo "make: cace left no summary"; exit 1; }; \
	cat $$summary; \
	[ $$status -eq 0 ] || { tail -n 20 $$(dirname $$summary)/error.log; echo "make: cace exit status $$status"; exit 1; }
endef

cace: setup build/gen_ldo.stamp
	rm -rf build/cace
	$(VENV)/bin/python cace/benches.py build/cace
	@$(call cacerun,build/cace,cace/ldo.yaml,)
	summary=$$(ls build/cace/runs/RUN_*/summary.md); \
	{ echo "<!-- generated by make cace from $$summary, at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem cace signoff/ldo.limits.toml || echo ' with changes'), $$(date -u +%Y-%m-%d) -->"; \
	  echo; echo "# cace datasheet of ldo on the schematic"; echo; \
	  echo "Every row of cace/ldo.yaml at every corner, run by \`make cace\` ($$(basename $$(dirname $$summary)), cace $(CACE_VERSION))."; \
	  echo "A stretch row is reported only: cace marks it Pass whatever its value, and signoff/pending holds each one missed."; \
	  echo; cat $$summary; } > doc/cace_ldo.md

cace-typical: setup build/gen_ldo.stamp
	rm -rf build/cace-typical
	$(VENV)/bin/python cace/benches.py build/cace-typical --typical $(CACE_TYPICAL)
	@$(call cacerun,build/cace-typical,build/cace-typical/ldo.yaml,)

clean:
	rm -rf build

# design studies of the review record
STUDIES := $(wildcard sizing/studies/*.sp)
studies:
	mkdir -p build/studies
	cp sizing/studies/spiceinit build/studies/.spiceinit
	for f in sizing/studies/*.sp sizing/studies/*.inc; do \
	  sed 's#@PDK_ROOT@#$(PDK_ROOT)#g' $$f > build/studies/$$(basename $$f); done
	cd build/studies && for f in $(notdir $(STUDIES)); do \
	  echo "== $$f"; ngspice -b $$f > $${f%.sp}.out 2>&1 || { tail -n 20 $${f%.sp}.out; exit 1; }; \
	  grep -E '^(ratio|i_|out|OUT|I\(|case|[a-z0-9_]+ *=)' $${f%.sp}.out | head -n 40; done

# vout at the crossings the corner list does not name, outside CI
crossings: build
	tclsh tools/ldo_op.tcl crossings build/netlist/ldo.spice -dir build/crossings

# the loop's small-signal sketch at tt 27 C, VIN 3.7 V, outside CI
sketch: build
	mkdir -p build/sketch
	tclsh sizing/loop_sketch.tcl op build/netlist/ldo.spice -dir build/sketch > build/sketch/params.txt
	tclsh sizing/loop_sketch.tcl loop build/sketch/params.txt -dir build/sketch

# the sketch with the wiring capacitance of the extracted parts added, at
# tt 27 C and at the corners where the pm, pm_no_load, pm_vddl and
# gain_margin rows are least on the schematic, outside CI
SKETCH_POINTS := tt_27:3.7:1.8 fs_m40:4.3:1.8 fs_125:4.3:1.8 fs_125:4.3:1.62 sf_m40:3.0:1.8

sketch-parts: build
	signoff extract signoff/ldo_parts.toml ldo_ota ldo_comp ldo_pass ldo_zero ldo_ss > /dev/null
	@add="$$(python3 tools/wiring_caps.py build/extracted)" || { echo "$$add"; exit 1; }; \
	echo "sketch-parts: added from the extracted parts: $$add"; \
	for point in $(SKETCH_POINTS); do \
	  IFS=: read corner vin vddl <<< "$$point"; dir=build/sketch_parts/$$corner-$$vin-$$vddl; mkdir -p $$dir; \
	  tclsh sizing/loop_sketch.tcl op build/netlist/ldo.spice -corner $$corner -vin $$vin -vddl $$vddl \
	    -loads "0 1e-4 0.02" -dir $$dir > $$dir/params.txt || exit 1; \
	  echo "schematic:"; tclsh sizing/loop_sketch.tcl loop $$dir/params.txt -dir $$dir | grep pm_deg || exit 1; \
	  echo "with the parts' wiring:"; tclsh sizing/loop_sketch.tcl loop $$dir/params.txt -dir $$dir -add "$$add" | grep pm_deg || exit 1; \
	done

# the regulator's benches at tt 27 C with the extracted parts in place of
# their subcircuits, and their CPU seconds; reads the run folders of the
# last signoff run of signoff/ldo.toml, outside CI (each run takes minutes)
parts-runs: build
	@test -d build/signoff/ldo/spec || { echo "parts-runs: no build/signoff/ldo/spec: run signoff run signoff/ldo.toml first"; exit 1; }
	signoff extract signoff/ldo_parts.toml > /dev/null
	python3 tools/parts_runs.py build/signoff/ldo/spec build/extracted build/parts_runs

# size sweep, a score and not a gate
sweep:
	$(MAGIC) layout/sweep.tcl </dev/null > build/sweep.log 2>&1 || { tail -n 20 build/sweep.log; exit 1; }
	grep '^lemgen: sweep' build/sweep.log
	signoff run build/sweep/prims-sweep.toml --only drc,lvs
