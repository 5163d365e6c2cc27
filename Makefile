# ------------------------------------------------------------------------------
# Makefile   MASTIC build, simulation and checks
# ------------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

SIGNOFF ?= signoff
PYTHON  ?= python3
CORNER  ?= tt

SETUP     := build/python.stamp
BLOCKS    := mastic_input mastic_gain mastic_core mastic_bias mastic_pulser
GDS       := $(BLOCKS:%=build/gds/%.gds)
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/mastic_cal_cosim.so
MODEL     := build/model/mastic_channel.osdi
RTL       := rtl/mastic_cal.sv rtl/mastic_cal_cosim.sv
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all setup layout picture cosim model sim check test signoff power-up crossings rate records tot-table clean

all: setup layout cosim model

# ------------------------------------------------------------------------------
# Python packages of the measurement code
# ------------------------------------------------------------------------------

$(SETUP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

setup: $(SETUP)

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

build/gds/%.gds: layout/%.py layout/devices.py | $(SETUP)
	$(PYTHON) $<

layout: $(GDS)

# The committed picture is made here, never by CI.
picture: $(GDS)
	$(PYTHON) layout/picture.py doc/mastic_layout.png $(GDS)

# ------------------------------------------------------------------------------
# Calibration logic for d_cosim
# ------------------------------------------------------------------------------

# vlnggen names its library after the first .v source, so the SystemVerilog
# files are joined into one .v file, whose uninstantiated module is the top.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cat $(RTL) > $(COSIM_DIR)/mastic_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen mastic_cal_cosim.v < /dev/null > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	test -f $(COSIM_LIB) || (cat $(COSIM_DIR)/vlnggen.log; exit 1)

cosim: $(COSIM_LIB)

# ------------------------------------------------------------------------------
# Behavioural channel model
# ------------------------------------------------------------------------------

$(MODEL): model/mastic_channel.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(MODEL)

# ------------------------------------------------------------------------------
# Simulation and checks
# ------------------------------------------------------------------------------

# The function bench reads every drawn leaf and the logic.
sim: setup layout cosim
	$(SIGNOFF) sim signoff/mastic.toml function --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q

# Every configuration is run whole, all of them at once, and SIGNOFF FAIL or
# ERROR in any stops the build. The block configurations are small, so they
# share the machine with the channel's rather than waiting for it. The pending
# list is printed whatever the verdicts.
signoff: setup layout cosim model
	status=0; runs=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( started=$$(date +%s); rc=0; $(SIGNOFF) run $$config || rc=$$?; \
	    echo "wall time of $$name: $$(( $$(date +%s) - started )) s"; exit $$rc ) \
	    > build/$$name.signoff.log 2>&1 & runs+=($$!); \
	done; \
	for run in "$${runs[@]}"; do wait $$run || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "---- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# ------------------------------------------------------------------------------
# Power-up run, outside CI
# ------------------------------------------------------------------------------

# The leaves are simulated as extracted from their layouts, each by its own
# configuration.
power-up: setup layout cosim
	rm -rf build/power_up
	mkdir -p build/power_up
	for cell in $(BLOCKS); do $(SIGNOFF) extract signoff/$$cell.toml $$cell; done
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/power_up/.spiceinit
	sed -e 's#$$ROOT#$(CURDIR)#g' benches/channel.inc > build/power_up/channel.inc
	sed -e 's#$$ROOT#$(CURDIR)#g' -e 's#$$KIT_LIB#$(KIT_LIB)#' -e 's#$$KIT_CELLS#$(KIT_CELLS)#' \
	  benches/power_up.sp > build/power_up/power_up.sp
	cd build/power_up && ngspice -b power_up.sp > power_up.log 2>&1 || (tail -20 power_up.log; exit 1)
	SIGNOFF_DIR=build/power_up $(PYTHON) -m mastic.power_up

# ------------------------------------------------------------------------------
# Block benches at the crossing corners, outside CI
# ------------------------------------------------------------------------------

# The configuration stays out of signoff/ because CI runs every file there.
CROSSING_CONFIG  := benches/crossings.toml
CROSSING_CORNERS := fast_cold_high_rc,fast_hot_low_vdd,slow_hot_high_rc,typical_cold,typical_hot
CROSSING_BENCHES := block_input block_bias block_gain block_comparator core_step

crossings: setup layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) -j 2 \
	    --out build/crossings/$$bench | tee build/crossings/$$bench.log; \
	done

# ------------------------------------------------------------------------------
# Delay shift under pulse trains, outside CI
# ------------------------------------------------------------------------------

# The configuration stays out of signoff/ because CI runs every file there.
# The bench runs its three trains as ngspice runs, two at once, and the plot
# doc/rate_shift.png is made here.
RATE_CONFIG := benches/rate.toml

rate: setup layout cosim
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	rm -rf build/rate
	$(SIGNOFF) sim $(RATE_CONFIG) rate --corner tt --out build/rate | tee build/rate.log
	$(PYTHON) -m mastic.rate_plot build/rate doc/rate_shift.png

# ------------------------------------------------------------------------------
# Model records and datasheet plots, outside CI
# ------------------------------------------------------------------------------

# The model bench fits the model at each corner, and the sweeps then run on
# the fitted model. doc/model_records.rst and the PNG plots are written here.
RECORD_CORNERS := tt,slow,slow_hot,fast

records: setup layout cosim model
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[plots]"
	rm -rf build/records
	mkdir -p build/records
	$(SIGNOFF) sim signoff/mastic.toml model --corner $(RECORD_CORNERS) -j 4 \
	  --out build/records/fit | tee build/records/fit.log
	$(SIGNOFF) sim signoff/mastic.toml input_ac --corner $(RECORD_CORNERS) -j 4 \
	  --out build/records/input_ac | tee build/records/input_ac.log
	$(PYTHON) -m mastic.records build/records/fit build/records/input_ac build/records doc \
	  | tee build/records/records.log

# ------------------------------------------------------------------------------
# ToT correction table and its plot, outside CI
# ------------------------------------------------------------------------------

# The walk bench reads the committed table before it runs, so a table that
# cannot be read must be restored from git first. Only the delays and ToTs
# that it prints go into the new table.
tot-table: setup layout cosim
	rm -rf build/tot-table
	mkdir -p build/tot-table
	$(SIGNOFF) sim signoff/mastic.toml walk --corner tt --out build/tot-table/run \
	  | tee build/tot-table/walk.log
	$(PYTHON) -m mastic.tot_fit build/tot-table/run tt mastic/tot_table.csv doc/tot_curve.png

clean:
	rm -rf build
