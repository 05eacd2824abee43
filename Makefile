# Alert-Bridge: simulation, tests and sign-off. Every target runs from the project's root.
#   make rectifier                 the whole receiver at tt: efficiency, output, control current, loss split
#   make sim BENCH=pll CORNER=ss_cold   one bench at one corner (signoff sim)
#   make layout                    ab_zcd's layout (build/gds/ab_zcd.gds), by layout/ab_zcd.tcl in Magic; the targets
#                                  that simulate make it first
#   make test                      what CI runs: pytest, then signoff run on each configuration in signoff/
#   make step | make startup | make ovp   runs outside CI, recorded in docs/outside_ci.md (the load step;
#                                  start-up from an empty C_OUT; the OVP run of DR3)
#   make presets [CORNERS="tt ss_cold"]   the rectifier bench's whole-state presets: bench/snap.sp at each corner
#                                  (from EN through the hand-off, then 16 periods at the corner's code), then
#                                  tools/presets.py writes that corner's column of bench/rectifier_presets.spice
#                                  with the checksum of its sources
#   make resnap [CORNERS=...]      after make trim: 16 periods from each trimmed column (bench/resnap.sp), then
#                                  the column remade from that run's last point: a whole state at the operating point
#   make taps-states [CORNERS=...] the taps bench's states, 8 codes a corner (tools/taps_states.sh)
#   make states                    the settled code-1 state at ss_cold (bench/snap_code.sp) for the code-0 case
#   make cases [CORNER=tt]         the receiver's disturbance and bad-input cases (bench/case_*.sp), from the presets
#   make crossings                 each block's shortest deck at the corner crossings (bench/crossings.toml)
#   make rest [CORNERS=ss_cold]    the rectifier deck from each column, then the column's output nodes moved to where
#                                  the EA's integrator rests and C1's plate to VERR (tools/presets.py rest); then
#                                  make trim and make resnap
#   make trim [CORNERS=...] [DVERR=a,b,c]   bench/trim.sp at each corner with VERR's preset moved by each
#                                  dverr, then VERR's preset moved to the interpolated zero of C_OUT's mean
#                                  current between the two points that bracket it (tools/presets.py scan)
SHELL := /bin/bash
CONFIG := signoff/alert_bridge.toml
BENCH ?= rectifier
CORNER ?= tt
JOBS ?= $(shell nproc)
CORNERS ?= tt ss_cold ss_hot ff_cold
PDK_ROOT ?= /opt/pdk
DVERR ?= -0.04,0,0.04
SCANJOBS ?= 3

.PHONY: rectifier sim test pytest signoff layout step startup ovp presets rest trim resnap taps-states states cases crossings clean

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

# ss_cold locks later (LOCK at 7.3 us) than the hand-off time that snap.sp assumes, so its snapshot is later
presets: layout
	for c in $(CORNERS); do \
	  case $$c in ss_cold) at="--at tsnap=10.62e-6";; *) at=;; esac; \
	  signoff sim bench/presets.toml snap --corner $$c $$at --out build/presets/snap_$$c \
	    > build/presets_$$c.log 2>&1 & \
	done; wait
	for c in $(CORNERS); do \
	  python3 tools/presets.py snap $$(ls -d build/presets/snap_$$c/spec/snap/*/ | head -n 1) $$c \
	    --source "make presets ($$c)" || exit 1; \
	done

# after make trim: each column snapped again at the operating point (bench/resnap.sp), a whole state there
resnap: layout
	for c in $(CORNERS); do \
	  signoff sim bench/presets.toml resnap --corner $$c --out build/presets/resnap_$$c > build/resnap_$$c.log 2>&1 & \
	done; wait
	for c in $(CORNERS); do \
	  python3 tools/presets.py snap $$(ls -d build/presets/resnap_$$c/spec/resnap/*/ | head -n 1) $$c \
	    --source "make presets, make trim, then make resnap ($$c)" || exit 1; \
	done

rest: layout
	for c in $(CORNERS); do \
	  signoff sim bench/presets.toml trim --corner $$c --out build/presets/rest_$$c > build/rest_$$c.log 2>&1 & \
	done; wait
	for c in $(CORNERS); do \
	  python3 tools/presets.py rest $$(ls -d build/presets/rest_$$c/spec/trim/*/ | head -n 1) $$c \
	    --source "make rest ($$c)" || exit 1; \
	done

trim: layout
	for c in $(CORNERS); do \
	  signoff sim bench/presets.toml trimscan --corner $$c --at dverr=$(DVERR) -j $(SCANJOBS) \
	    --out build/presets/scan_$$c > build/scan_$$c.log 2>&1 & \
	done; wait
	for c in $(CORNERS); do \
	  python3 tools/presets.py scan build/presets/scan_$$c/spec/trimscan $$c \
	    --source "make trim ($$c, dverr $(DVERR))" || exit 1; \
	done

# Outside CI: the taps bench's 32 states (bench/taps_presets.spice), by tools/taps_states.sh at each corner:
# the corner's own code from its rectifier preset with the duty at its floor, then one code at a time up to 7
# and down to 0 (code table on emf: tt 3, ss_cold 2, ss_hot and ff_cold 4)
taps-states: layout
	pids=; for c in $(CORNERS); do \
	  case $$c in tt) k=3;; ss_cold) k=2;; *) k=4;; esac; \
	  tools/taps_states.sh $$c $$k & pids="$$pids $$!"; \
	done; s=0; for p in $$pids; do wait $$p || s=1; done; exit $$s

# Outside CI: the settled code-1 state at ss_cold with the duty at its floor, for the code-0 case (DR19)
states: layout
	signoff sim bench/presets.toml snapcode --corner ss_cold --out build/presets/code1_ss_cold > build/code1_ss_cold.log 2>&1
	python3 tools/presets.py snap build/presets/code1_ss_cold/spec/snapcode/ss_cold ss_cold \
	  --out bench/code1_presets.spice --sources base --source "make states (ss_cold, code 1, VREF 1.3 V)"

# Outside CI: the receiver's disturbance and bad-input cases at CORNER (bench/cases.toml), from the presets
CASES ?= lockloss late early noref enlow tmode ph9
cases: layout
	for k in $(CASES); do \
	  signoff sim bench/cases.toml $$k --corner $(CORNER) --out build/cases/$$k > build/cases_$$k.log 2>&1 & \
	done; wait; grep -h "^[a-z_]* = " build/cases/*/spec/*/$(CORNER)/run.log

# Outside CI: each block's shortest deck at the corner crossings (bench/crossings.toml), two runs at a time,
# pll_core last; logs and runs in build/crossings/
CROSSINGS ?= ff_hot_lv ss_rclow ff_rchigh
CROSS_BENCHES ?= zcd zcd_blank ea_ac ramp pwm ovpblk pfdcp pll_vco pll_tapmux lockdet timing driver pll_core
crossings: layout
	@mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do echo "$$b $$c"; done; done | \
	  xargs -P 2 -L 1 sh -c 'signoff sim bench/crossings.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/crossings/$${0}_$$1 > build/crossings/$${0}_$$1.log 2>&1 || echo "$$0 $$1: failed"'

clean:
	rm -rf build
