PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
TABLES := build/tables
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot,ff_hot_low,ff_cold_highr
comma := ,

.PHONY: setup tables sizes wake model derivation trim-design trim-codes datasheet-trim plots margins area spread-groups spread-long crossings layout macro antenna layout-plot test signoff run-time pending clean

# SET-UP
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@

# TABLES AND SIZES
tables: $(TABLES)/done

$(TABLES)/done: sizing/tables.py sizing/mos_tables.py sizing/bjt_tables.py sizing/ngspice.py | setup
	$(VENV_PYTHON) -m sizing.tables --out $(TABLES)

sizes: $(TABLES)/done
	$(VENV_PYTHON) -m sizing.size --tables $(TABLES)

# MAIN JOB
wake: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap.toml wake --corner $(CORNER)

# MODEL
model: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap.toml model --corner $(CORNERS) -j 3 --out build/model

# The table of doc/model.md, from the parameters that the model bench wrote at each corner.
derivation: model
	$(VENV_PYTHON) -m armgap.stable_point $(foreach corner,$(subst $(comma), ,$(CORNERS)),build/model/spec/model/$(corner)/parameters.json)

# TRIMMED VARIANT
# Design figures of armgap_trim, the branch, the tap string and the divider, on the model that the
# model bench of armgap fits at each corner.
trim-design: model
	$(VENV_PYTHON) -m armgap.trim_design $(foreach corner,$(subst $(comma), ,$(CORNERS)),build/model/spec/model/$(corner))

# The full set of code cases that CI shortens: both end codes at every corner, and the 30 samples
# swept every 5 C. signoff sim judges the rows of the benches that it runs at the given corners.
trim-codes: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap_trim.toml wake loop_buffer \
	  --corner $(CORNERS) --at code=0,127 --samples 0 -j 3 --out build/trim_codes
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap_trim.toml trim \
	  --corner tt --samples 30 --at full_sweep=1 -j 3 --out build/trim_samples

# DATASHEET PLOTS
# The run folder is cleared first, so that no file of an earlier run reaches the plots. signoff run
# judges each row at its own corners, so the target fails only when a bench fails or a row is missed.
# The datasheet of armgap_trim, from the extracted macro: the trim bench at every corner and over
# 30 samples, the transfer of every code, a code change, rejection and wake. Only the trim bench takes
# full_sweep, and signoff refuses a deck parameter that a bench does not use, so it runs on its own.
DATASHEET_TRIM := build/datasheet_trim
DATASHEET_TRIM_CONFIG := benches/trim/armgap_trim_datasheet.toml

datasheet-trim: setup macro
	rm -rf $(DATASHEET_TRIM)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(DATASHEET_TRIM_CONFIG) trim \
	  --corner $(CORNERS) --samples 0 --at full_sweep=1 -j 6 --out $(DATASHEET_TRIM)/corners
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(DATASHEET_TRIM_CONFIG) wake psrr \
	  --corner $(CORNERS) --samples 0 -j 6 --out $(DATASHEET_TRIM)/wake
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(DATASHEET_TRIM_CONFIG) transfer code_step \
	  --corner tt --samples 0 -j 2 --out $(DATASHEET_TRIM)/typical
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(DATASHEET_TRIM_CONFIG) trim \
	  --corner tt --samples 30 -j 6 --out $(DATASHEET_TRIM)/samples
	$(VENV_PYTHON) -m armgap.trim_plots $(DATASHEET_TRIM)/corners/spec $(DATASHEET_TRIM)/typical/spec \
	  $(DATASHEET_TRIM)/samples/spec doc

plots: setup layout
	rm -rf build/plots
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/armgap.toml --only spec -j 3 --out build/plots
	$(VENV_PYTHON) -m armgap.plots build/plots/spec doc

# PULSE AND LINE
# No row uses these two benches, so signoff sim judges nothing and fails only when a bench fails.
# The wake, ramp and dropout figures of the datasheet come from the signoff run of make test.
margins: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap.toml pulse line \
	  --corner $(CORNERS) --samples 0 -j 3 --out build/margins

# DEVICE AREA BY BLOCK
area: setup
	$(VENV_PYTHON) -m armgap.area

# SPREAD BY DEVICE GROUP
spread-groups: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV_PYTHON) -m armgap.spread_groups --seed 0 --samples 30 -j 3

# LONG MISMATCH RUN
# 200 samples put the spread within about 5 % of its sigma, against about 13 % for the 30 of the row.
spread-long: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap.toml wake --corner tt --samples 200 -j 6 --out build/spread_long
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/armgap_trim.toml wake --corner tt --samples 200 -j 6 \
	  --out build/trim_spread_long

# CORNERS OUTSIDE CI
# The crossing configurations add corners to the locked five, three for armgap and ss_cold_lowr for
# armgap_trim. signoff run judges every row at all of them, and the benches that no row uses run at
# the three crossings of armgap alone.
crossings: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run benches/crossings/armgap_crossings.toml --only spec -j 3 \
	  --out build/crossings
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run benches/crossings/armgap_trim_crossings.toml --only spec -j 6 \
	  --out build/crossings_trim
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/crossings/armgap_crossings.toml pulse line \
	  --corner ss_cold_lowr,ss_hot_low,tt_hot_low --samples 0 -j 3 --out build/crossings_margins

# LAYOUT
BLOCKS := bg_core bg_mirror bg_sense bg_amp bg_buffer bg_startup bg_pdctl bg_core_trim bg_trim bg_curv bg_divider
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: setup
	for block in $(BLOCKS); do $(VENV_PYTHON) layout/$$block.py --out build/layout || exit 1; done

# The LEF comes from Magic's writer, read from the GDS that the script has just written.
macro: layout
	for macro in armgap armgap_trim; do \
	  $(VENV_PYTHON) layout/armgap.py --macro $$macro --blocks build/layout --out build/macro || exit 1; \
	  GDS=build/macro/$$macro.gds CELL=$$macro LEF=build/macro/$$macro.lef \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/macro/$$macro.lef.log 2>&1 || exit 1; \
	  grep -q "^END $$macro" build/macro/$$macro.lef || exit 1; \
	done

# Magic's antenna check of each macro, which signoff does not run. It takes about three minutes a
# macro, so the signoff target runs it beside the configurations.
ANTENNA_LOGS := build/macro/armgap.antenna.log build/macro/armgap_trim.antenna.log

antenna: macro
	rm -f $(ANTENNA_LOGS)
	$(MAKE) --no-print-directory -j 2 $(ANTENNA_LOGS)

build/macro/%.antenna.log: build/macro/%.gds
	rm -rf build/macro/$*.antenna
	mkdir -p build/macro/$*.antenna
	cd build/macro/$*.antenna && GDS=$(CURDIR)/$< CELL=$* \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/antenna.tcl > run.log 2>&1
	grep -q "antennacheck finished" build/macro/$*.antenna/run.log || { echo "$*: antenna check did not finish"; exit 1; }
	if grep -q "Antenna violation" build/macro/$*.antenna/run.log; then \
	  grep -A2 "Antenna violation" build/macro/$*.antenna/run.log; echo "$*: antenna violations"; exit 1; fi
	echo "$*: no antenna violation" > $@

# The plot needs the klayout module, which the EDA Python has and the venv does not.
layout-plot: macro
	$(or $(PYTHON_EXE),$(PYTHON)) layout/plot.py build/layout/bg_core.gds doc/bg_core_layout.png
	for block in $(filter-out bg_core,$(BLOCKS)); do \
	  $(or $(PYTHON_EXE),$(PYTHON)) layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png --width 900 || exit 1; \
	done
	$(or $(PYTHON_EXE),$(PYTHON)) layout/plot.py build/macro/armgap.gds doc/armgap_layout.png --width 1200
	$(or $(PYTHON_EXE),$(PYTHON)) layout/plot.py build/macro/armgap_trim.gds doc/armgap_trim_layout.png --width 1400

# TESTS AND SIGN-OFF
# Each stage prints its own time, so that a slow stage shows in the CI log.
# A stage that fails still prints its time, and then fails the target with its own status.
STAGE = start=$$(date +%s); echo "=== $(1)"; $(2); status=$$?; echo "=== $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

test: tables
	@$(call STAGE,pytest,$(VENV_PYTHON) -m pytest -q tests)
	@$(call STAGE,signoff,$(MAKE) --no-print-directory signoff)
	@$(call STAGE,run time,$(MAKE) --no-print-directory run-time)
	@$(call STAGE,pending,$(MAKE) --no-print-directory pending)

# The configurations run side by side on eleven processes at the start: the trimmed variant on six,
# armgap on two, the blocks of the variant one after another on two, and armgap's blocks one after
# another on one and then the antenna checks. The trimmed variant holds the most runs and ends last,
# so it has the most. Thirteen processes on the eight cores slowed every run by up to 2.4 times. Each
# run writes its own log, and every log is printed in the order of the list once all have ended.
CONFIGS := armgap_trim armgap $(filter-out armgap_trim armgap,$(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))
TRIM_BLOCKS := armgap_trim_macro armgap_core_trim armgap_curv armgap_taps armgap_divider
SIGNOFF_LOGS := build/signoff_logs
JOBS_armgap_trim := 6
JOBS_armgap := 2
$(foreach config,$(TRIM_BLOCKS),$(eval JOBS_$(config) := 2))

signoff: setup macro
	rm -rf $(SIGNOFF_LOGS)
	mkdir -p $(SIGNOFF_LOGS)
	rm -f $(ANTENNA_LOGS)
	status=0; $(MAKE) --no-print-directory -j 4 -k $(SIGNOFF_LOGS)/armgap_trim.log $(SIGNOFF_LOGS)/armgap.log \
	  $(SIGNOFF_LOGS)/trim_blocks $(SIGNOFF_LOGS)/blocks || status=1; \
	for config in $(CONFIGS); do cat $(SIGNOFF_LOGS)/$$config.log; done; \
	for log in $(ANTENNA_LOGS); do cat $$log 2>/dev/null || echo "$$log: antenna check failed"; done; exit $$status

$(SIGNOFF_LOGS)/trim_blocks:
	status=0; for config in $(filter $(TRIM_BLOCKS),$(CONFIGS)); do \
	  $(MAKE) --no-print-directory $(SIGNOFF_LOGS)/$$config.log || status=1; \
	done; exit $$status

$(SIGNOFF_LOGS)/blocks:
	status=0; for config in $(filter-out armgap_trim armgap $(TRIM_BLOCKS),$(CONFIGS)); do \
	  $(MAKE) --no-print-directory $(SIGNOFF_LOGS)/$$config.log || status=1; \
	done; \
	$(MAKE) --no-print-directory -j 2 -k $(ANTENNA_LOGS) || status=1; exit $$status

$(SIGNOFF_LOGS)/%.log:
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/$*.toml -j $(or $(JOBS_$*),1) > $@ 2>&1 \
	  || { echo "signoff run signoff/$*.toml failed" >> $@; exit 1; }

# CPU minutes by configuration and bench, from the run folders of the last signoff runs.
run-time:
	@$(VENV_PYTHON) -m armgap.run_time build/signoff

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
