# zarqbp

CONFIG := signoff/zarqbp.toml
VENV := build/venv

# the measurement code runs from signoff's post commands, which find python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ test signoff check corners crossings mc model layout layout-png datasheet

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# the section's benches run the leaves as signoff extracts them from these GDS, built here when
# one is missing or older than the scripts
LAYOUT_CELLS := ota bias dac_fc dac_q damping_select cb
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

$(LAYOUT_GDS) &: $(wildcard layout/*.tcl)
	$(MAKE) layout

typ: $(VENV)/installed $(LAYOUT_GDS)
	signoff sim $(CONFIG) typ --corner tt

test: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed $(LAYOUT_GDS)
	signoff run $(CONFIG)

# every configuration in signoff/, each run whole; the worst verdict is kept and the
# pending list is printed whatever it was
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The section's run is the long one, so pytest and the drawn cells' runs (on two cores) go
# beside it, each into its own log, printed in turn once all have ended
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# signoff shares its cores evenly among the faults, which then run two jobs each on 8 cores and
# leave the model's six corners to three rounds, so the run gets one core more than the machine
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

check: $(VENV)/installed layout
	mkdir -p build/check
	status=0; \
	python3 -m pytest -q tests > build/check/pytest.log 2>&1 & tests_pid=$$!; \
	( cells=0; for config in $(CELL_CONFIGS); do \
		signoff run -j 2 $$config > build/check/$$(basename $$config .toml).log 2>&1 || cells=1; done; \
		exit $$cells ) & cells_pid=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG) || status=$$?; \
	wait $$cells_pid || { [ $$status -ne 0 ] || status=1; }; \
	wait $$tests_pid || { [ $$status -ne 0 ] || status=1; }; \
	for config in $(CELL_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "--- pytest"; cat build/check/pytest.log; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

corners: signoff

# the datasheet runs only the sign-off runs whose report is missing; a failed run loses its
# report, so that the next make runs it again, and fails the target
SIGNOFF_REPORTS := $(patsubst signoff/%.toml,build/signoff/%/report.json,$(CONFIGS))

$(SIGNOFF_REPORTS) &: | $(VENV)/installed
	$(MAKE) $(LAYOUT_GDS)
	status=0; for config in $(CONFIGS); do \
		report=build/signoff/$$(basename $$config .toml)/report.json; \
		[ -f $$report ] && continue; \
		signoff run $$config || { status=$$?; rm -f $$report; }; done; \
	exit $$status

# make model writes the model's tables into build/model
MODEL_AGREEMENT := build/model/agreement.csv

$(MODEL_AGREEMENT):
	$(MAKE) model

datasheet: $(VENV)/installed $(SIGNOFF_REPORTS) $(MODEL_AGREEMENT)
	python3 doc/datasheet.py

# crossings of the specification's ranges, one sample each, outside CI
BENCHES := typ tune offset headroom gateoffset hd3 tone noise cmfb power coupler startup dac_fc bp4 bp4_tune
COLD_CROSSINGS := ss_cold,ss_cold_mim_low,sf_cold_mim_low,sf_cold_mim_high,ff_cold_mim_high
FF_HOT_CROSSINGS := ff_hot_1v7_mim_low,ff_hot_1v7_mim_high,ff_hot_1v9_mim_low,ff_hot_1v9_mim_high
FS_HOT_CROSSINGS := fs_hot,fs_hot_1v7_mim_high,fs_hot_1v9_mim_low,fs_hot_1v9_mim_high
CROSSINGS := $(COLD_CROSSINGS),$(FF_HOT_CROSSINGS),$(FS_HOT_CROSSINGS)
CROSSINGS_RUN = signoff sim crossings/zarqbp.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

# the table is written whatever signoff sim returned, and the target keeps its status
crossings: $(VENV)/installed $(LAYOUT_GDS)
	mkdir -p build
	started="$$(python3 doc/runs.py)"; status=0; \
	timeout 7200 $(CROSSINGS_RUN) > build/crossings.log 2>&1 || status=$$?; \
	python3 doc/crossings.py --config crossings/zarqbp.toml --log build/crossings.log --benches "$(BENCHES)" \
		--corners $(CROSSINGS) --command "$(CROSSINGS_RUN)" --started "$$started" --status $$status \
		--output doc/crossings.md || status=1; \
	exit $$status

# mismatch seeds at typical, the coupler at 85 C, outside CI; the f_c steps of the dac_fc seeds
# go through make model's f_c at tt
SAMPLES := 300
MC_BENCHES := offset headroom gateoffset typ
MC_RUN = signoff sim $(CONFIG) $(MC_BENCHES) --corner tt --samples $(SAMPLES) -j 3 --out build/mc
MC_DAC_RUN = signoff sim signoff/dac_fc.toml dac_fc --corner tt --samples $(SAMPLES) -j 3 --out build/mc_dac
MC_HOT_RUN = signoff sim $(CONFIG) coupler --corner tt --at temp=85 --samples $(SAMPLES) -j 3 --out build/mc_hot

mc: $(VENV)/installed $(LAYOUT_GDS) $(MODEL_AGREEMENT)
	mkdir -p build
	started="$$(python3 doc/runs.py)"; status=0; dac=0; hot=0; \
	timeout 7200 $(MC_RUN) > build/mc.log 2>&1 || status=$$?; \
	timeout 3600 $(MC_DAC_RUN) > build/mc_dac.log 2>&1 || dac=$$?; \
	timeout 3600 $(MC_HOT_RUN) > build/mc_hot.log 2>&1 || hot=$$?; \
	python3 doc/mismatch.py --samples $(SAMPLES) --started "$$started" --output doc/mismatch.md --seeds doc/mismatch_seeds.csv \
		--model build/model/fc_codes.csv \
		--run "$(MC_RUN)" build/mc.log build/mc $$status \
		--run "$(MC_DAC_RUN)" build/mc_dac.log build/mc_dac $$dac \
		--run "$(MC_HOT_RUN)" build/mc_hot.log build/mc_hot $$hot || status=1; \
	[ $$dac -eq 0 ] || status=$$dac; [ $$hot -eq 0 ] || status=$$hot; exit $$status

# the fitted model at every corner over every code, beside transistor points at tt, outside CI
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold,fs_hot,sf_cold
AMPLITUDES := 0.1,0.2,0.4,0.6,0.8,1.0,1.2
MODEL_RUN = signoff sim $(CONFIG) model_notes --corner $(MODEL_CORNERS) --samples 0 -j 3 --out build/model/sim
POINTS_RUN = signoff sim $(CONFIG) hd3 tone --corner tt --samples 0 --at amplitude=$(AMPLITUDES) -j 3 --out build/model/transistor
NOISE_RUN = signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/model/transistor_noise

# signoff sim also judges the rows at each amplitude, so the status of the transistor points is
# kept in their log, and the tables fail the target where a figure is missing
model: $(VENV)/installed $(LAYOUT_GDS)
	rm -rf build/model
	mkdir -p build/model
	started="$$(python3 doc/runs.py)"; status=0; \
	timeout 3600 $(MODEL_RUN) > build/model/sim.log 2>&1 || status=$$?; \
	timeout 3600 $(POINTS_RUN) > build/model/transistor.log 2>&1 || echo "signoff sim exited $$? on the transistor points" >> build/model/transistor.log; \
	timeout 1800 $(NOISE_RUN) > build/model/transistor_noise.log 2>&1 || echo "signoff sim exited $$? on the noise run" >> build/model/transistor_noise.log; \
	printf 'command = %s\nstarted = %s\nstatus = %s\n' "$(MODEL_RUN)" "$$started" "$$status" > build/model/run.txt; \
	[ $$status -eq 0 ] || echo "make model: signoff sim exited $$status on the model bench, see build/model/sim.log"; \
	python3 -m model.sweep --started "$$started" --command "$(MODEL_RUN)" --command "$(POINTS_RUN)" --command "$(NOISE_RUN)" \
		|| status=1; exit $$status

# the cascade's codes for each target centre, searched on the model fitted at tt, with the
# transistor cascade at three of them, outside CI
.PHONY: cascade-codes
CASCADE_CODES_RUN = signoff sim $(CONFIG) model --corner tt --samples 0 --out build/cascade_codes/sim
CASCADE_CODES_JOBS := 3

# the table is written whatever signoff sim returned, as long as the bench left its fit, and the
# target keeps signoff sim's status
cascade-codes: $(VENV)/installed $(LAYOUT_GDS)
	rm -rf build/cascade_codes
	mkdir -p build/cascade_codes
	started="$$(python3 doc/runs.py)"; status=0; \
	timeout 1800 $(CASCADE_CODES_RUN) > build/cascade_codes/sim.log 2>&1 || status=$$?; \
	python3 -m model.cascade_codes --sim build/cascade_codes/sim --jobs $(CASCADE_CODES_JOBS) --started "$$started" \
		--command "$(CASCADE_CODES_RUN)" --status $$status --output doc/cascade_codes.md --table doc/cascade_codes.csv \
		|| status=1; \
	exit $$status

# HD3 at the cascade's output and mid, and its tone gain, against amplitude at tt, outside CI
.PHONY: cascade-range
CASCADE_RANGE_AMPLITUDES := 0.02,0.05,0.1,0.15,0.2,0.3,0.4,0.6
CASCADE_RANGE_RUN = signoff sim $(CONFIG) bp4_hd3 --corner tt --samples 0 --at amplitude=$(CASCADE_RANGE_AMPLITUDES) -j 3 --out build/cascade_range/sim

# signoff sim judges bp4_hd3 at every amplitude and exits 1 where the row misses, so the status is
# recorded beside the log for the datasheet, which fails where a figure is missing; a run that
# stopped before its closing line fails the target
cascade-range: $(VENV)/installed $(LAYOUT_GDS)
	rm -rf build/cascade_range
	mkdir -p build/cascade_range
	started="$$(python3 doc/runs.py)"; status=0; \
	timeout 3600 $(CASCADE_RANGE_RUN) > build/cascade_range/sim.log 2>&1 || status=$$?; \
	printf 'command = %s\nstarted = %s\nstatus = %s\n' "$(CASCADE_RANGE_RUN)" "$$started" "$$status" > build/cascade_range/run.txt; \
	grep -q '^Not a sign-off\. ' build/cascade_range/sim.log || { \
		echo "make cascade-range: signoff sim exited $$status before its last line, see build/cascade_range/sim.log"; exit 1; }; \
	[ $$status -eq 0 ] || echo "make cascade-range: signoff sim exited $$status, see the row lines of build/cascade_range/sim.log"

# linear range and noise at both Q settings at tt, outside CI
# SIM_FLAGS=--schematic simulates the OTA from its schematic, with no layout needed
.PHONY: range
SIM_FLAGS :=
RANGE_AMPLITUDES := 0.01,0.02,0.05,0.1,0.15,0.2,0.25,0.3,0.35,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.4,1.6
RANGE_Q_SETTING1 = $(shell sed -n 's/^\.param.* q_setting1=\([0-9][0-9]*\).*/\1/p' benches/codes.spice)
RANGE_RUN = signoff sim $(CONFIG) tone hd3 --corner tt --samples 0 --at amplitude=$(RANGE_AMPLITUDES) -j 3 --out build/range/amplitude $(SIM_FLAGS)
RANGE_NOISE_RUN = signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/range/noise_q2 $(SIM_FLAGS)
RANGE_NOISE_Q1_RUN = signoff sim $(CONFIG) noise --corner tt --samples 0 --at q_code=$(RANGE_Q_SETTING1) --out build/range/noise_q1 $(SIM_FLAGS)

# signoff sim judges the rows at every amplitude and exits non-zero where one misses, so its
# status goes into the table, and doc/range.py fails the target where a figure is missing
range: $(VENV)/installed $(if $(findstring --schematic,$(SIM_FLAGS)),,$(LAYOUT_GDS))
	test -n "$(RANGE_Q_SETTING1)" || { echo "make range: benches/codes.spice gives no q_setting1"; exit 1; }
	rm -rf build/range
	mkdir -p build/range
	started="$$(python3 doc/runs.py)"; amplitude=0; noise_q2=0; noise_q1=0; \
	timeout 3600 $(RANGE_RUN) > build/range/amplitude.log 2>&1 || amplitude=$$?; \
	timeout 600 $(RANGE_NOISE_RUN) > build/range/noise_q2.log 2>&1 || noise_q2=$$?; \
	timeout 600 $(RANGE_NOISE_Q1_RUN) > build/range/noise_q1.log 2>&1 || noise_q1=$$?; \
	python3 doc/range.py --started "$$started" --amplitudes $(RANGE_AMPLITUDES) \
		--run amplitude "$(RANGE_RUN)" build/range/amplitude.log $$amplitude \
		--run noise_q2 "$(RANGE_NOISE_RUN)" build/range/noise_q2.log $$noise_q2 \
		--run noise_q1 "$(RANGE_NOISE_Q1_RUN)" build/range/noise_q1.log $$noise_q1 \
		--output doc/range.md --table doc/range.csv

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic returns 0 after a script error, so each GDS is removed first and must come back
layout:
	rm -rf build/layout
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
		timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; done

layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
		timeout 300 $${PYTHON_EXE:-python3} layout/png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done
