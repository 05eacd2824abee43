# Alert-Bridge: simulation, tests and sign-off. Every target runs from the project's root.
#   make rectifier                 the whole receiver at tt: efficiency, output, control current, loss split
#   make sim BENCH=pll CORNER=ss_cold   one bench at one corner (signoff sim)
#   make layout                    ab_zcd's layout (build/gds/ab_zcd.gds), by layout/ab_zcd.tcl in Magic; the targets
#                                  that simulate make it first
#   make test                      what CI runs: pytest, then signoff run on each configuration in signoff/
#   make step | make startup | make ovp   runs outside CI, recorded in docs/outside_ci.md (the load step;
#                                  start-up from an empty C_OUT; the OVP run of DR3)
#   make presets CORNER=tt [SETTLE=24]  the rectifier bench's presets at a corner: the pll deck to tsweep (and
#                                  SETTLE more periods in RUN at the corner's code, VREF and PH held), then
#                                  tools/presets.py writes that corner's column of bench/rectifier_presets.spice
#   make trim CORNER=tt            a rectifier run at a corner, then VERR's preset moved so that C_OUT's mean
#                                  current is zero
SHELL := /bin/bash
CONFIG := signoff/alert_bridge.toml
BENCH ?= rectifier
CORNER ?= tt
JOBS ?= $(shell nproc)
SETTLE ?= 0
PDK_ROOT ?= /opt/pdk

.PHONY: rectifier sim test pytest signoff layout step startup ovp presets trim clean

rectifier: layout
	signoff sim $(CONFIG) rectifier --corner tt

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

# Drawn blocks' layouts (build/gds/), made before the configurations that judge them.
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ab_zcd.tcl

signoff: layout
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q 'SIGNOFF FAIL\|SIGNOFF ERROR' && exit 1; \
	done; true

test: pytest
	@mkdir -p build
	@echo "Pending (signoff/pending):"; sed 's/^/  /' signoff/pending
	$(MAKE) signoff

# Outside CI: the rectifier with its load step (pm_deg), start-up from an empty C_OUT, and the OVP run of
# DR3 (EN low, then high, 9 V, 210 Ohm).
step: layout
	signoff sim bench/outside_ci.toml step --corner $(CORNER)

startup: layout
	signoff sim bench/outside_ci.toml startup --corner tt

ovp: layout
	for corner in ss_hot ff_cold; do signoff sim bench/outside_ci.toml ovp --corner $$corner; done

presets: layout
	sed -e 's/ snap=0$$/ snap=1/' -e 's/ tend={tup+64\*tper}$$/ tend={tsweep+$(SETTLE)*tper}/' \
	  -e 's/^.param tvref={tsweep} /.param tvref=1 /' -e 's/ code1=0 code2=7 tph1={tsweep} tph2={tup}$$/ code1={code} code2={code} tph1=1 tph2=1/' \
	  bench/pll.sp > bench/presets_run.sp
	grep -q ' snap=1$$' bench/presets_run.sp && grep -q ' tend={tsweep+$(SETTLE)\*tper}$$' bench/presets_run.sp
	grep -q '^.param tvref=1 ' bench/presets_run.sp && grep -q ' tph1=1 tph2=1$$' bench/presets_run.sp
	signoff sim bench/presets.toml snap --corner $(CORNER) --out build/presets/snap_$(CORNER)
	python3 tools/presets.py build/presets/snap_$(CORNER)/spec/snap/$(CORNER) $(CORNER) --source "make presets CORNER=$(CORNER)"

trim: layout
	signoff sim bench/presets.toml trim --corner $(CORNER) --out build/presets/trim_$(CORNER)
	python3 tools/presets.py --trim build/presets/trim_$(CORNER)/spec/trim/$(CORNER) $(CORNER) --source "make trim CORNER=$(CORNER)"

clean:
	rm -rf build
