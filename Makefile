# Alert-Bridge: simulation, tests and sign-off. Every target runs from the project's root.
#   make rectifier                 the whole receiver at tt: efficiency, output, control current, loss split
#   make sim BENCH=pll CORNER=ss_cold   one bench at one corner (signoff sim)
#   make test                      what CI runs: pytest, then signoff run on each configuration in signoff/
#   make step | make startup | make ovp   runs outside CI, recorded in docs/outside_ci.md (the load step
#                                  for pm_deg; start-up from an empty C_OUT; the OVP run of DR3)
SHELL := /bin/bash
CONFIG := signoff/alert_bridge.toml
BENCH ?= rectifier
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: rectifier sim test pytest signoff step startup ovp clean

rectifier:
	signoff sim $(CONFIG) rectifier --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff:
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
step:
	signoff sim bench/outside_ci.toml step --corner $(CORNER)

startup:
	signoff sim bench/outside_ci.toml startup --corner tt

ovp:
	for corner in ss_hot ff_cold; do signoff sim bench/outside_ci.toml ovp --corner $$corner; done

clean:
	rm -rf build
