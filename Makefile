# lemgen: set-up, build, tests and sign-off.
#   make         set-up, build, sign-off of every block (each step timed)
#   make test    all tests; the last line is "N passed, N failed"
#   make build   sample layouts and netlists into build/
#   make signoff every `signoff run` (prims, ls, ldo)
# Nothing here writes outside the project folder but the kit's tools' caches.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL    := /bin/bash
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= python3
VENV     := .venv
CACE_VERSION ?= 2.13.0

LEMGEN   := $(wildcard lemgen/*.tcl)
SAMPLES  := $(wildcard tests/cases/prims/*.txt)

# Run a step and print its wall time.
timed = start=$$(date +%s); $(1); rc=$$?; \
        echo "make: step $(2) took $$(( $$(date +%s) - start )) s"; exit $$rc

.PHONY: all setup build test signoff signoff-prims signoff-ls signoff-ldo clean

all:
	@$(call timed,$(MAKE) --no-print-directory setup,setup)
	@$(call timed,$(MAKE) --no-print-directory build,build)
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff)

# ---- set-up: cace in a project-local virtual environment ---------------------
setup: $(VENV)/.stamp

$(VENV)/.stamp:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check cace==$(CACE_VERSION)
	$(VENV)/bin/cace --help >/dev/null
	touch $@

# ---- build -------------------------------------------------------------------
build: build/prims.stamp

build/prims.stamp: $(LEMGEN) layout/prims.tcl layout/benches.tcl $(SAMPLES)
	rm -rf build/mag build/netlist build/bench
	mkdir -p build
	$(MAGIC) layout/prims.tcl </dev/null > build/prims.log 2>&1 || { tail -n 20 build/prims.log; exit 1; }
	grep '^lemgen: drew' build/prims.log | wc -l | xargs echo "make: samples drawn:"
	tclsh layout/benches.tcl build
	touch $@

# ---- tests -------------------------------------------------------------------
test: build
	tclsh tests/all.tcl

# ---- sign-off ----------------------------------------------------------------
signoff: signoff-prims signoff-ls signoff-ldo

signoff-prims: build
	signoff run signoff/prims.toml

signoff-ls: build
	signoff run signoff/ls.toml

signoff-ldo: build
	signoff run signoff/ldo.toml

clean:
	rm -rf build

# ---- design studies (design review record): small ngspice decks, tt 27 C ------
STUDIES := $(wildcard sizing/studies/*.sp)
.PHONY: studies
studies:
	mkdir -p build/studies
	cp sizing/studies/spiceinit build/studies/.spiceinit
	for f in sizing/studies/*.sp sizing/studies/*.inc; do \
	  sed 's#@PDK_ROOT@#$(PDK_ROOT)#g' $$f > build/studies/$$(basename $$f); done
	cd build/studies && for f in $(notdir $(STUDIES)); do \
	  echo "== $$f"; ngspice -b $$f > $${f%.sp}.out 2>&1 || { tail -n 20 $${f%.sp}.out; exit 1; }; \
	  grep -E '^(ratio|i_|out|OUT|I\(|case|[a-z0-9_]+ *=)' $${f%.sp}.out | head -n 40; done

# ---- a wider size sweep: a score, not a gate (not run by CI) ------------------
.PHONY: sweep
sweep:
	$(MAGIC) layout/sweep.tcl </dev/null > build/sweep.log 2>&1 || { tail -n 20 build/sweep.log; exit 1; }
	grep '^lemgen: sweep' build/sweep.log
	signoff run build/sweep/prims-sweep.toml --only drc,lvs
