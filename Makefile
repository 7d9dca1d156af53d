# ------------------------------------------------------------------------------
# Makefile  Bohvane benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/bohvane.toml
CONFIGS := signoff/lna_core.toml $(CONFIG)
BENCHES := dc sp noise pd kick tran p1db wiring wired
CORNER  ?= ss_cold

export PDK_ROOT ?= /opt/pdk

.PHONY: sim test measure-test signoff noise-load p1db-steps overdrive touchstone crossings plots gds layout-image linearity datasheet clean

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

# every configuration, each run even when one before it fails
signoff: gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# NF with the load noiseless and with its noise, one netlist
noise-load:
	signoff sim $(CONFIG) noise --corner tt --at loadnoise=0,1

# settled tones from -21 to -11 dBm against the ramp's P1dB, outside CI
p1db-steps:
	signoff sim $(CONFIG) p1db --corner $(CORNER) --samples 0 --at steps=1 --out build/signoff/p1db-steps-$(CORNER)

# held tones from -36 to +5 dBm at the corners of most swing and least P1dB,
# outside CI. signoff judges the P1dB rows from the held tones, and the tables
# are printed from the overdrive.csv of each corner's run.
OVERDRIVE_CORNERS := ff_hot,ss_cold
OVERDRIVE_OUT     := build/signoff/overdrive
overdrive:
	@signoff sim $(CONFIG) p1db --corner $(OVERDRIVE_CORNERS) --samples 0 --at overdrive=1 --out $(OVERDRIVE_OUT); \
	status=$$?; echo; \
	$(PYTHON) measure/overdrive.py --corners $(OVERDRIVE_CORNERS) $(OVERDRIVE_OUT)/spec/p1db/*/overdrive.csv && exit $$status

# one Touchstone file a corner from the sp runs of a sign-off, outside CI
RUN        ?= build/signoff/bohvane
SP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_rcbcs
touchstone:
	$(PYTHON) measure/touchstone.py $(RUN) build/touchstone --corners $(SP_CORNERS)

# every bench once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_cold,ss_cold_rcbcs,ff_hot_low,ss_rcbcs_hot,ff_rcwcs_hot
crossings:
	signoff sim benches/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# curves for the README, from the corner runs of make signoff
plots:
	$(PYTHON) doc/plots.py build/signoff doc/img

# datasheet tables from the last make signoff; DATASHEET passes options such as --no-model
datasheet:
	$(PYTHON) doc/datasheet_tables.py build/signoff/bohvane $(DATASHEET)

# model two-tone sweep, -40 to 0 dBm per tone, at every corner of the last
# make signoff, outside CI; MODEL_PARAMS=model/sample_params.txt runs the sample
MODEL_PARAMS ?= $(wildcard build/signoff/bohvane/spec/model/*/model_params.txt)
linearity:
	@test -n "$(MODEL_PARAMS)" || { echo "linearity: no model_params.txt under build/signoff/bohvane/spec/model; run make signoff or give MODEL_PARAMS" >&2; exit 1; }
	$(PYTHON) model/linearity.py build/linearity $(MODEL_PARAMS)

# drawn core from the kit's PCells; rebuilt every time, since a fault patches its script
gds:
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds

# picture of the drawn core
layout-image: gds
	$(PYTHON) layout/image.py build/gds/lna_core.gds doc/img/layout.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet runs, outside CI
# ------------------------------------------------------------------------------

.PHONY: esd temperature supply

# sp at tt with the pad pair and without it, one Touchstone file each
ESD_OUT := build/signoff/esd
esd: gds
	signoff sim $(CONFIG) sp -j 2 --corner tt --samples 0 --at esd=0,1 --out $(ESD_OUT)
	$(PYTHON) measure/touchstone.py $(ESD_OUT) build/touchstone --corners tt_esd_0.0,tt_esd_1.0

# gain, NF and P1dB at tt and 1.2 V from -40 to 85 C, and their curves. The
# rows judge every point, and s21_peak, a 27 C row, misses below about 10 C,
# so the curves are drawn whatever the status and the status is kept.
TEMPERATURES    := -40,-20,0,27,45,65,85
TEMPERATURE_OUT := build/signoff/temperature
temperature: gds
	@signoff sim $(CONFIG) sp noise p1db -j 2 --corner tt --samples 0 --at temp=$(TEMPERATURES) --out $(TEMPERATURE_OUT); \
	status=$$?; \
	$(PYTHON) -c 'import sys; sys.path.insert(0, "doc"); import plots; plots.temperature("$(TEMPERATURE_OUT)", "doc/img")' \
	  && exit $$status

# mu over the supply inductance and a common ground inductance, tt and ff_cold
SUPPLY_INDUCTANCE := 0,0.5n,1n,1.5n,2n,2.5n,3n
GROUND_INDUCTANCE := 0,0.1n,0.2n,0.3n,0.4n,0.45n,0.5n
SUPPLY_OUT        := build/signoff/supply
supply: gds
	@mkdir -p build/signoff; signoff sim $(CONFIG) sp -j 2 --corner tt,ff_cold --samples 0 --at lsupply=$(SUPPLY_INDUCTANCE) \
	  --at lground=$(GROUND_INDUCTANCE) --out $(SUPPLY_OUT) > $(SUPPLY_OUT).log; \
	status=$$?; \
	for point in $(SUPPLY_OUT)/spec/sp/*/; do \
	  mu=$$(grep -h '^mu_min =\|^mu_min_ghz =' $$point/post.log 2>/dev/null | tr '\n' ' '); \
	  test -n "$$mu" || { mu="no mu_min printed"; status=1; }; \
	  printf '%-36s %s\n' "$$(basename $$point)" "$$mu"; \
	done; exit $$status
