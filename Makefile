# ----------------------------------------------------------------------------
# Makefile: FOLIO library build, sign-off and tests
# ----------------------------------------------------------------------------

# The logic layouts repeat under one interpreter only: the system python3 that .ci/run
# installs, because a fresh machine has no other
PYTHON3 := /usr/bin/python3
PYTHON  := .venv/bin/python
VENV    := .venv/installed
BUILD   := build
DRIVERS := OUTDRV_S_4MA OUTDRV_T_4MA OUTDRV_S_16MA OUTDRV_T_16MA OUTDRV_S_30MA OUTDRV_T_30MA
LOGIC   := INV_X4 PREDRV PREDRV_X2
PREDRIVERS := PREDRV PREDRV_X2
FILLERS := FILL2 FILL3 FILL4
AREA_REPORT := doc/area_report.md
BBM_DIR     := build/predrv_bbm
RACE_DIR    := build/predrv_race
RACE_DECKS  := build/race_decks
CHAR_DIR    := build/char
BENCH_DIR   := build/benches
DRIVE_REPORT := doc/drive_report.md
SIGNOFF_REPORT := build/signoff/folio/report.json
BLOCK_DIR   := build/block

export PDK_ROOT ?= /opt/pdk

# the prefix of a driver's rows in the drive bench: its style letter, and its class but
# for the 16 mA one (s, t, s4, t30)
prefix = $(shell echo $(1) | sed -E 's/^OUTDRV_([ST])_16MA$$/\1/; s/^OUTDRV_([ST])_([0-9]+)MA$$/\1\2/' | tr A-Z a-z)

.PHONY: library interpreter gds views g0-check comb-check shapes current-density extract area-check drain-cap area-report predrv-bbm predrv-race race-decks characterise liberty pad-cap disable-check block sizing signoff sta drive-report test clean

library: gds g0-check comb-check area-check drain-cap predrv-bbm predrv-race race-decks characterise pad-cap disable-check block signoff sta current-density

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV): requirements.txt
	$(PYTHON3) -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# lclayout in an environment of its own, with the klayout it runs under
LCVENV := .venv-lclayout/installed

$(LCVENV): requirements-lclayout.txt
	$(PYTHON3) -m venv .venv-lclayout
	.venv-lclayout/bin/python -m pip install --quiet -r requirements-lclayout.txt
	touch $@

interpreter: $(VENV) $(LCVENV)
	$(PYTHON3) -m folio.interpreter .venv .venv-lclayout

# ----------------------------------------------------------------------------
# Layouts and views
# ----------------------------------------------------------------------------

gds: interpreter
	$(PYTHON) -m folio.driver $(BUILD)/gds --lef $(BUILD)/lef $(DRIVERS)
	$(PYTHON) -m folio.logic $(BUILD)/gds --lef $(BUILD)/lef $(LOGIC)
	$(PYTHON) -m folio.logic.filler $(BUILD)/gds --lef $(BUILD)/lef $(FILLERS)

# copy rebuilt abstracts over the committed ones, after a layout change
views: gds
	cp $(BUILD)/lef/*.lef lef/

g0-check: $(VENV)
	$(PYTHON) -m folio.driver.g0check $(foreach cell,$(DRIVERS),$(BUILD)/gds/$(cell).gds $(BUILD)/gds/$(cell).g0.json)

# gate comb from pin to farthest gate, within 50 ohm and covered by the route of the
# bench of the driver's predriver
comb-check: $(VENV)
	$(PYTHON) -m folio.driver.comb $(foreach cell,$(filter-out %_30MA,$(DRIVERS)),$(BUILD)/gds/$(cell).gds) \
	    --deck benches/predrv_bbm.sp --json $(BUILD)/comb/comb.json
	$(PYTHON) -m folio.driver.comb $(foreach cell,$(filter %_30MA,$(DRIVERS)),$(BUILD)/gds/$(cell).gds) \
	    --deck benches/predrv_x2_bbm.sp --json $(BUILD)/comb/comb_x2.json

# the finger shapes of least driver height, which folio/driver/cells.py must hold, and
# those of least slice area
shapes: $(VENV)
	$(PYTHON) -m folio.driver.shapes $(DRIVERS) --json $(BUILD)/shapes/shapes.json

# netlists of signoff extract, one run per driver so that each keeps its Magic folder
extract: gds
	for cell in $(DRIVERS); do signoff extract signoff/folio.toml $$cell || exit 1; done

area-check: extract
	$(PYTHON) -m folio.area.area_check $(DRIVERS)

drain-cap: extract
	$(PYTHON) -m folio.area.drain_cap $(DRIVERS)

area-report: area-check drain-cap shapes
	$(PYTHON) -m folio.area.area_report --out $(AREA_REPORT)

# break before make of both predrivers at the corners outside the sign-off's, into
# build; the sign-off compares the results with the committed ones in benches/
predrv-bbm: gds
	for cell in $(PREDRIVERS) OUTDRV_S_4MA OUTDRV_T_4MA OUTDRV_S_16MA OUTDRV_T_16MA OUTDRV_S_30MA OUTDRV_T_30MA; do \
	    signoff extract signoff/folio.toml $$cell || exit 1; done
	$(PYTHON) -m folio.logic.bbm --cell PREDRV --output $(BBM_DIR)/predrv_bbm.result & \
	$(PYTHON) -m folio.logic.bbm --cell PREDRV_X2 --output $(BBM_DIR)/predrv_x2_bbm.result; \
	second=$$?; wait $$!; first=$$?; test $$first -eq 0 -a $$second -eq 0

# the input race sweep of both predrivers at ff, 10 ps steps, split across the cores;
# the sign-off compares the results with benches/race/*_ff.result
predrv-race: gds
	for cell in $(PREDRIVERS) OUTDRV_S_4MA OUTDRV_S_16MA OUTDRV_T_30MA; do signoff extract signoff/folio.toml $$cell || exit 1; done
	for cell in $(PREDRIVERS); do \
	    $(PYTHON) -m folio.logic.race $$cell --output $(RACE_DIR)/$$(echo $$cell | tr A-Z a-z)_ff.result \
	        > /dev/null || exit 1; done

# the sign-off's race decks, 20 ps steps, into build; RACE_DECKS=benches/race rewrites the
# committed ones, which the sign-off compares with these
race-decks: $(VENV)
	for cell in $(PREDRIVERS); do $(PYTHON) -m folio.logic.race $$cell --decks $(RACE_DECKS) \
	    --step 20 --parts 12 > /dev/null || exit 1; done

# Liberty and Verilog of every cell into build; CHAR_DIR=. rewrites the committed
# lib/ and verilog/, which the sign-off compares with the ones built here
characterise: gds
	for cell in $(DRIVERS) $(LOGIC) $(FILLERS); do signoff extract signoff/folio.toml $$cell || exit 1; done
	$(PYTHON) -m folio.characterise --lib-dir $(CHAR_DIR) --verilog-dir $(CHAR_DIR)/verilog

# the views again from the figures that the last characterisation saved in build/char,
# without simulating
liberty: $(VENV)
	$(PYTHON) -m folio.characterise --from-results --lib-dir $(CHAR_DIR) --verilog-dir $(CHAR_DIR)/verilog

# driver-off PAD capacitance by AC admittance, against the PAD capacitance of each
# Liberty file under CHAR_DIR, within 5 %
pad-cap: $(VENV)
	$(PYTHON) -m folio.bench benches/pad_cap.sp --cells $(DRIVERS) --output $(BENCH_DIR)/pad_cap.json
	$(PYTHON) -m folio.characterise.check pad-cap $(BENCH_DIR)/pad_cap.json --lib-dir $(CHAR_DIR)

# one point of each three_state_disable table under CHAR_DIR against a deck of its own
disable-check: $(VENV)
	$(PYTHON) -m folio.bench benches/disable_arcs.sp --cells $(DRIVERS) --output $(BENCH_DIR)/disable_arcs.json
	$(PYTHON) -m folio.characterise.check disable $(BENCH_DIR)/disable_arcs.json --lib-dir $(CHAR_DIR)

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# padctl: Yosys on the committed Liberty, OpenROAD on the committed LEF, the cell GDS
# merged by KLayout, then the rows and the driver gate routes checked. OpenROAD
# writes its errors to the log only, so the log's tail is printed when it fails.
block: gds
	mkdir -p $(BLOCK_DIR)
	yosys -q -l $(BLOCK_DIR)/synth.log -s block/synth.ys
	openroad -exit -no_init -log $(BLOCK_DIR)/padctl.log block/padctl.tcl > /dev/null || \
	    { tail -n 40 $(BLOCK_DIR)/padctl.log; exit 1; }
	$(PYTHON) -m folio.block.merge $(BLOCK_DIR)/6_final.def $(BLOCK_DIR)/6_final.gds
	$(PYTHON) -m folio.block $(BLOCK_DIR)/6_final.def --lef lef/folio_site.lef \
	    $(foreach cell,$(DRIVERS) $(LOGIC) $(FILLERS),lef/$(cell).lef) \
	    --nets pg_s4 ng_s4 pg_t4 ng_t4 pg_s16 ng_s16 pg_t16 ng_t16 pg_s30 ng_s30 pg_t30 ng_t30 \
	    --report $(BLOCK_DIR)/padctl.rpt

sizing: $(VENV)
	for class in 4MA 16MA 30MA; do $(PYTHON) benches/sizing/run_sizing.py --class $$class || exit 1; done

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/folio.toml

# whole-path timing of PREDRV into each driver with OpenSTA on the committed Liberty,
# against the break-before-make bench's figures in the sign-off's report
sta: $(VENV)
	$(PYTHON) -m folio.sta $(SIGNOFF_REPORT) --output $(BENCH_DIR)/sta

# current density of the drawn drivers at the rated sink and source of the drive bench
current-density: $(VENV)
	$(PYTHON) -m folio.driver.density $(dir $(SIGNOFF_REPORT))spec/values.csv \
	    $(foreach cell,$(DRIVERS),$(cell)=$(BUILD)/gds/$(cell).gds=$(call prefix,$(cell))) \
	    --json $(BENCH_DIR)/current_density.json

# the drive report from the sign-off's report and the kit's Liberty
drive-report: $(VENV)
	$(PYTHON) -m folio.drive_report $(SIGNOFF_REPORT) --out $(DRIVE_REPORT)

test: interpreter
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
