# ------------------------------------------------------------------------------
# Makefile  Bohvane benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/bohvane.toml
BENCHES := dc sp noise tran p1db

export PDK_ROOT ?= /opt/pdk

.PHONY: sim test measure-test signoff noise-load plots gds layout-image clean

# every bench at the typical corner, then the results table
sim: gds
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -v '^row .*mismatch' || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/bohvane.sim.dc/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/bohvane.sim.$$bench/spec/table.md; done

test: measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run $(CONFIG)

# NF with the load noiseless and with its noise, one netlist
noise-load:
	signoff sim $(CONFIG) noise --corner tt --at loadnoise=0,1

# curves for the README, from the typical runs of make sim
plots:
	$(PYTHON) doc/plots.py build/signoff doc/img

# drawn core from the kit's PCells; rebuilt every time, since a fault patches its script
gds:
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds

# picture of the drawn core
layout-image: gds
	$(PYTHON) layout/image.py build/gds/lna_core.gds doc/img/layout.png

clean:
	rm -rf build
