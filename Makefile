# ------------------------------------------------------------------------------
# Makefile  Bohvane benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG      := signoff/bohvane.toml
CONFIGS     := signoff/lna_core.toml $(CONFIG)
BENCHES     := dc sp noise pd kick tran p1db wiring wired
SIM_BENCHES := $(BENCHES) model
SIM_OUT     := build/signoff/bohvane.sim
CORES       ?= $(shell nproc)
CORNER      ?= ss_cold

export PDK_ROOT ?= /opt/pdk

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# The venv goes first on PATH for every recipe, because the benches' post
# scripts and commands call plain python3. A nested make (a fault's build in
# signoff's copy of the tree) inherits BOHVANE_VENV and uses the venv of the
# tree that started it, since the copy may leave out large built files.

export BOHVANE_VENV ?= $(CURDIR)/build/venv
VENV_DONE := $(BOHVANE_VENV)/installed
PACKAGES  := numpy scikit-rf pytest klayout matplotlib
HOST_PATH := $(PATH)

export PATH := $(BOHVANE_VENV)/bin:$(HOST_PATH)
PYTHON      ?= python3

.DEFAULT_GOAL := sim

.PHONY: setup tools sim test measure-test signoff noise-load p1db-steps overdrive touchstone crossings plots gds layout-image linearity datasheet clean

setup: tools $(VENV_DONE)

# machine tools, which no registry provides
tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH; it comes with the machine image" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || \
	  { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }

# A venv without its stamp, left by an interrupted install, is made again.
# Any other folder in its place is left alone.
$(VENV_DONE): | tools
	@echo "setup: Python packages into $(BOHVANE_VENV): $(PACKAGES)"
	@if [ -e "$(BOHVANE_VENV)" ] && [ ! -e "$(BOHVANE_VENV)/pyvenv.cfg" ]; then \
	  echo "setup: $(BOHVANE_VENV) exists and is not a venv" >&2; exit 1; \
	fi
	@rm -rf "$(BOHVANE_VENV)"
	@PATH='$(HOST_PATH)' python3 -m venv "$(BOHVANE_VENV)" || \
	  { echo "setup: python3 -m venv failed; Python 3 with its venv module is needed" >&2; exit 1; }
	@"$(BOHVANE_VENV)/bin/python" -m pip install -q --no-cache-dir --disable-pip-version-check $(PACKAGES) || \
	  { echo "setup: pip could not install $(PACKAGES)" >&2; exit 1; }
	@touch "$@"

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

# every bench at the typical corner, side by side on every core, then the
# results table
sim: setup gds
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner tt -j $(CORES) --out $(SIM_OUT)
	@echo
	@cat $(SIM_OUT)/spec/table.md

test: measure-test signoff

measure-test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, each run even when one before it fails
signoff: gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# NF with the load noiseless and with its noise, one netlist
noise-load: setup
	signoff sim $(CONFIG) noise --corner tt --at loadnoise=0,1

# settled tones from -21 to -11 dBm against the ramp's P1dB, outside CI
p1db-steps: setup
	signoff sim $(CONFIG) p1db --corner $(CORNER) --samples 0 --at steps=1 --out build/signoff/p1db-steps-$(CORNER)

# held tones from -36 to +5 dBm at the corners of most swing and least P1dB,
# outside CI. signoff judges the P1dB rows from the held tones, and the tables
# are printed from the overdrive.csv of each corner's run.
OVERDRIVE_CORNERS := ff_hot,ss_cold
OVERDRIVE_OUT     := build/signoff/overdrive
overdrive: setup
	@signoff sim $(CONFIG) p1db --corner $(OVERDRIVE_CORNERS) --samples 0 --at overdrive=1 --out $(OVERDRIVE_OUT); \
	status=$$?; echo; \
	$(PYTHON) measure/overdrive.py --corners $(OVERDRIVE_CORNERS) $(OVERDRIVE_OUT)/spec/p1db/*/overdrive.csv && exit $$status

# every bench once at the crossings of the ranges, and iref 5 % low, nominal
# and 5 % high where each row is least, then held tones at the cold corners,
# outside CI. Each corner and point runs on its own, so that its table gives
# the status of that point, and doc/crossings.rst is written from the runs
# whatever their status. The exit status is kept.
CROSSINGS      := ss_cold ff_cold ss_cold_rcbcs ff_hot_low ss_rcbcs_hot ff_rcwcs_hot
CROSSINGS_IREF := p1db:ss_cold p1db:ff_cold p1db:ss_cold_rcbcs sp,noise,wired:ss_hot sp:ff_hot sp:ff_cold dc:tt dc:ff_hot
CROSSINGS_HELD := ss_cold ff_cold ss_cold_rcbcs
CROSSINGS_OUT  := build/signoff/crossings
CROSSINGS_JOBS ?= 2
crossings: setup gds
	@rm -rf $(CROSSINGS_OUT); status=0; start=$$(date +%s); \
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(BENCHES) --corner $$corner --samples 0 -j $(CROSSINGS_JOBS) \
	    --out $(CROSSINGS_OUT)/$$corner || status=1; \
	done; \
	for case in $(CROSSINGS_IREF); do \
	  benches=$${case%%:*}; corner=$${case#*:}; \
	  for scale in 0.95 1 1.05; do \
	    signoff sim benches/crossings.toml $$(echo $$benches | tr , ' ') --corner $$corner --samples 0 -j $(CROSSINGS_JOBS) \
	      --at iref_scale=$$scale --out $(CROSSINGS_OUT)/iref_$${corner}_$$(echo $$benches | tr , _)_$$scale || status=1; \
	  done; \
	done; \
	for corner in $(CROSSINGS_HELD); do \
	  signoff sim benches/crossings.toml p1db --corner $$corner --samples 0 --at steps=1 \
	    --out $(CROSSINGS_OUT)/held_$$corner || status=1; \
	done; \
	$(PYTHON) doc/crossings_table.py $(CROSSINGS_OUT) doc/crossings.rst --seconds $$(( $$(date +%s) - start )) \
	  --cores $(CROSSINGS_JOBS) --design "the circuit and layout of commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" \
	  && exit $$status

# ------------------------------------------------------------------------------
# Files from the last run
# ------------------------------------------------------------------------------
# These read the newer of the runs that make test and make sim leave, or the
# folder that RUN names. A make sim run has the typical corner alone.

RUN ?=

# one Touchstone file a corner from the sp runs, outside CI; SP_CORNERS picks some
SP_CORNERS ?=
touchstone: setup
	$(PYTHON) measure/touchstone.py $(RUN) build/touchstone $(if $(SP_CORNERS),--corners $(SP_CORNERS))

# curves for the README
plots: setup
	$(PYTHON) doc/plots.py $(RUN) doc/img

# datasheet tables; DATASHEET passes options such as --no-model
datasheet: setup
	$(PYTHON) doc/datasheet_tables.py $(RUN) $(DATASHEET)

# model two-tone sweep, -40 to 0 dBm per tone, at every corner of the run,
# outside CI; MODEL_PARAMS=model/sample_params.txt runs the sample instead
MODEL_PARAMS ?=
linearity: setup
	$(PYTHON) model/linearity.py build/linearity $(if $(RUN),--run $(RUN)) $(MODEL_PARAMS)

# drawn core from the kit's PCells; rebuilt every time, since a fault patches its script
gds: setup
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

# mu over the supply inductance and over the inductance of each ground pin,
# tt and ff_cold. The ground pins are inductors in every bench, so their sweep
# starts at 0.1 nH. A point that printed no mu fails.
SUPPLY_INDUCTANCE := 0,0.5n,1n,1.5n,2n,2.5n,3n
GROUND_INDUCTANCE := 0.1n,0.2n,0.3n,0.4n,0.5n,0.6n
SUPPLY_FIGURES    := mu_min mu_min_ghz mu_wide_min mu_wide_min_ghz s11_max_db
SUPPLY_OUT        := build/signoff/supply
supply: gds
	@mkdir -p $(SUPPLY_OUT); status=0; \
	signoff sim $(CONFIG) sp -j $(CORES) --corner tt,ff_cold --samples 0 --at lsupply=$(SUPPLY_INDUCTANCE) \
	  --out $(SUPPLY_OUT)/supply > $(SUPPLY_OUT)/supply.log || status=1; \
	signoff sim $(CONFIG) sp -j $(CORES) --corner tt,ff_cold --samples 0 --at lground=$(GROUND_INDUCTANCE) \
	  --at lground_in=$(GROUND_INDUCTANCE) --out $(SUPPLY_OUT)/ground > $(SUPPLY_OUT)/ground.log || status=1; \
	for point in $(SUPPLY_OUT)/supply/spec/sp/*/ $(SUPPLY_OUT)/ground/spec/sp/*/; do \
	  line=""; \
	  for figure in $(SUPPLY_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" $$point/post.log 2>/dev/null | head -n 1); \
	    test -n "$$value" || { value="none"; status=1; }; \
	    line="$$line  $$figure $$value"; \
	  done; \
	  printf '%-44s%s\n' "$$(basename $$point)" "$$line"; \
	done; exit $$status
