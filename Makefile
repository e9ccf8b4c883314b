# The Python packages live in a virtual environment under build/, because a system Python may refuse pip
# (PEP 668). signoff's post and command scripts call python3, so every run puts the environment first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_PACKAGES := numpy pytest matplotlib
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNERS := tt sf_cold ss_cold_lowbias fs_hot ff_hot_highbias
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv build layout model picture test signoff check op-table pending crossings mismatch modcheck model-thd \
	model-yield ground-mismatch servo-cmrr datasheet clean

all: check

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

build: venv layout model

# Every block with a script in layout/ is drawn. layout-BLOCK draws one while working on it.
BLOCKS := $(basename $(notdir $(wildcard layout/ina_*.py)))

layout: $(BLOCKS:%=layout-%)

layout-%: venv
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	$(PYTHON) layout/$*.py > build/layout/$*.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $*.tcl > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s build/layout/$*.gds

# The file is removed first and checked after, so that a failed link never leaves an old or empty model.
model:
	mkdir -p build/model
	rm -f build/model/ina_dda.osdi
	openvaf model/ina_dda.va -o build/model/ina_dda.osdi
	test -s build/model/ina_dda.osdi

# KLayout's Python, not the project's, renders the picture.
picture: layout
	@for block in $(BLOCKS); do $$PYTHON_EXE layout/picture.py $$block || exit 1; done

test: venv
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: test signoff pending

# Operating-point margins of every device at every corner and both ends of the input range.
op-table: build
	@for corner in $(CORNERS); do \
		signoff sim signoff/ina.toml op --corner $$corner --schematic --at vcm=0.3,0.75 >/dev/null || exit 1; \
		for log in build/signoff/ina.sim.op/spec/op/*/run.log; do \
			echo "== $$(basename $$(dirname $$log))"; sed -n '/^device/,/^dn_gn_mv/p' $$log; \
		done; \
	done

# RECORD RUNS
# Outside CI. signoff sim exits 1 when a row is missed, which these runs expect, and 2 when it cannot run.
# The scripts fail on any missing figure, and every run folder is emptied first so no old figure is read.
# Lists with commas go in variables, because $(call) splits its arguments at commas.
CROSSING_CONFIG := crossings/ina_crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot,sf_hot,fs_cold,ss_hot,ff_cold,sf_cold_highrc,fs_hot_highrc,tt_1v62,tt_1v98
LOCKED_CORNERS := tt,sf_cold,ss_cold_lowbias,fs_hot,ff_hot_highbias
MISMATCH_CORNERS := fs_hot,ff_hot_highbias
VCM_ENDS := 0.3,0.75
SAMPLES := 30
SIM = signoff sim -j 2
RECORD = $(1) > $(2) 2>&1; status=$$?; [ $$status -le 1 ] || { cat $(2); exit $$status; }

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	@$(call RECORD,$(SIM) $(CROSSING_CONFIG) op --corner $(CROSSING_CORNERS) --schematic --at vcm=$(VCM_ENDS) --out build/crossings/op,build/crossings/op.log)
	@$(call RECORD,$(SIM) $(CROSSING_CONFIG) ac --corner $(CROSSING_CORNERS) --at vcm=$(VCM_ENDS) --out build/crossings/ac,build/crossings/ac.log)
	@$(call RECORD,$(SIM) $(CROSSING_CONFIG) loop --corner $(CROSSING_CORNERS) --at vcm=$(VCM_ENDS) --out build/crossings/loop,build/crossings/loop.log)
	@$(call RECORD,$(SIM) $(CROSSING_CONFIG) startup --corner $(CROSSING_CORNERS) --at ramp=1u --out build/crossings/startup,build/crossings/startup.log)
	@$(PYTHON) scripts/crossings.py --corners $(CROSSING_CORNERS) --vcm $(VCM_ENDS) --ramp 1u \
		build/crossings/op/spec/values.csv build/crossings/ac/spec/values.csv \
		build/crossings/loop/spec/values.csv build/crossings/startup/spec/values.csv

mismatch: build
	@rm -rf build/mismatch && mkdir -p build/mismatch
	@$(call RECORD,$(SIM) signoff/ina.toml cmrr --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --out build/mismatch/cmrr,build/mismatch/cmrr.log)
	@$(call RECORD,$(SIM) signoff/ina.toml ac --corner $(LOCKED_CORNERS) --at vcm=$(VCM_ENDS) --out build/mismatch/ac_nominal,build/mismatch/ac_nominal.log)
	@worst=$$($(PYTHON) scripts/mismatch.py worst --corners $(LOCKED_CORNERS) --vcm $(VCM_ENDS) \
		build/mismatch/ac_nominal/spec/values.csv) || exit 1; \
	set -- $$worst; \
	echo "Nominal gain furthest from 10: $$3 at $$1, vcm $$2"; \
	$(call RECORD,$(SIM) crossings/ina_mismatch.toml ac --corner $$1 --samples $(SAMPLES) --at vcm=$$2 --out build/mismatch/ac_samples,build/mismatch/ac_samples.log); \
	$(PYTHON) scripts/mismatch.py summary --samples $(SAMPLES) \
		--group cmrr cmrr build/mismatch/cmrr/spec/values.csv $(MISMATCH_CORNERS) $(VCM_ENDS) \
		--group gain_samples gain build/mismatch/ac_samples/spec/values.csv $$1 $$2

# The ground rejection rests on the cancelling capacitor matching Cc and on the mirror, so its spread is
# recorded over the same fixed-seed samples.
ground-mismatch: build
	@rm -rf build/ground_mismatch && mkdir -p build/ground_mismatch
	@$(call RECORD,$(SIM) crossings/ina_mismatch.toml psrr --corner tt --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --out build/ground_mismatch/psrr,build/ground_mismatch/psrr.log)
	@$(PYTHON) scripts/mismatch.py summary --samples $(SAMPLES) --limits signoff/ina.toml \
		--group psrr_vss_50hz_samples psrr_vss_50hz build/ground_mismatch/psrr/spec/values.csv tt $(VCM_ENDS) \
		--group psrr_vss_1khz_samples psrr_vss_1khz build/ground_mismatch/psrr/spec/values.csv tt $(VCM_ENDS)

# The servo's common-mode rejection with 100 mV of electrode offset rests on how equal pair A's two halves stay
# while they carry the difference, so its spread is recorded over the same fixed-seed samples.
SERVO_DIFFS := -0.1,0.1

servo-cmrr: build
	@rm -rf build/servo_cmrr && mkdir -p build/servo_cmrr
	@$(call RECORD,$(SIM) crossings/ina_mismatch.toml servo --corner tt --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --at diff=$(SERVO_DIFFS) --out build/servo_cmrr/servo,build/servo_cmrr/servo.log)
	@$(PYTHON) scripts/mismatch.py summary --samples $(SAMPLES) --limits signoff/ina.toml --diff=$(SERVO_DIFFS) \
		--group servo_cmrr_samples servo_cmrr_50hz build/servo_cmrr/servo/spec/values.csv tt $(VCM_ENDS)

# BSIM's parameter check depends on size, corner and temperature, not on bias, so one common mode serves.
MODCHECK_VCM := 0.3
modcheck: build
	@rm -rf build/modcheck && mkdir -p build/modcheck
	@$(call RECORD,$(SIM) signoff/ina.toml op --corner $(LOCKED_CORNERS) --schematic --at vcm=$(MODCHECK_VCM) --out build/modcheck/sim,build/modcheck/sim.log)
	@$(PYTHON) scripts/modcheck.py --corners $(LOCKED_CORNERS) --vcm $(MODCHECK_VCM) --init build/modcheck/sim/spice/.spiceinit \
		build/modcheck/sim/spec/op build/modcheck/check

# Each model record fits the model afresh into its own folder, so neither target reads the other's runs.
# The yield sweep takes its spreads from the extracted core's mismatch runs at tt. The ac samples need the
# record row of crossings/ina_mismatch.toml.
MODEL_VCM := 0.75
THD_LEVELS := 1,2,5,10,20,50,100
YIELD_SAMPLES := 200
YIELD_SEED := 1308

model-thd: build
	@rm -rf build/records/model build/records/thd build/records/thd_model && mkdir -p build/records doc/records
	@$(call RECORD,$(SIM) signoff/ina.toml model --corner $(LOCKED_CORNERS) --out build/records/model,build/records/model.log)
	@$(call RECORD,$(SIM) signoff/ina.toml thd --corner $(LOCKED_CORNERS) --at vcm=$(MODEL_VCM) --out build/records/thd,build/records/thd.log)
	@$(PYTHON) scripts/model_fit.py --corners $(LOCKED_CORNERS) --fits build/records/model --record doc/records/model_fit.csv
	@$(PYTHON) scripts/thd_level.py -j 2 --corners $(LOCKED_CORNERS) --levels $(THD_LEVELS) --vcm $(MODEL_VCM) \
		--fits build/records/model --transistors build/records/thd --out build/records/thd_model \
		--record doc/records/thd_level.csv

model-yield: build
	@rm -rf build/records/yield && mkdir -p build/records/yield doc/records
	@$(call RECORD,$(SIM) signoff/ina.toml model --corner $(LOCKED_CORNERS) --out build/records/yield/model,build/records/yield/model.log)
	@$(call RECORD,$(SIM) signoff/ina.toml offset --corner tt --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --out build/records/yield/offset,build/records/yield/offset.log)
	@$(call RECORD,$(SIM) signoff/ina.toml cmrr --corner tt --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --out build/records/yield/cmrr,build/records/yield/cmrr.log)
	@$(call RECORD,$(SIM) crossings/ina_mismatch.toml ac --corner tt --samples $(SAMPLES) --at vcm=$(VCM_ENDS) --out build/records/yield/ac,build/records/yield/ac.log)
	@$(PYTHON) scripts/model_yield.py -j 2 --corners $(LOCKED_CORNERS) --vcm $(VCM_ENDS) \
		--samples $(YIELD_SAMPLES) --seed $(YIELD_SEED) --spread-samples $(SAMPLES) \
		--offset build/records/yield/offset/spec/values.csv --cmrr build/records/yield/cmrr/spec/values.csv \
		--gain build/records/yield/ac/spec/values.csv --fits build/records/yield/model \
		--out build/records/yield/decks --record doc/records/yield.csv

# The range runs sweep the DC difference at one common mode on a coarse grid, then in fine steps between the
# last pass and the first failure of each corner and sign. Both targets extract the core from build/layout as
# it stands, so make build must run first after a change to the layout.
.PHONY: servo-range servo-settle
SERVO_CONFIG := crossings/ina_servo.toml
SERVO_SIM = signoff sim -j 3
SERVO_VCM := 0.75
SERVO_GRID := 0,0.05,-0.05,0.1,-0.1,0.15,-0.15,0.2,-0.2,0.25,-0.25,0.3,-0.3
SERVO_STEP := 0.01
SERVO_RANGE = --corners $(LOCKED_CORNERS) --vcm $(SERVO_VCM) --grid $(SERVO_GRID) --step $(SERVO_STEP) \
	--runs build/servo_records/range
SETTLE_CORNERS := tt,ss_cold_lowbias
SETTLE_CASES := 1,2,3

servo-range: venv
	@rm -rf build/servo_records/range && mkdir -p build/servo_records/range doc/records
	@$(call RECORD,$(SERVO_SIM) $(SERVO_CONFIG) servo --corner $(LOCKED_CORNERS) --at vcm=$(SERVO_VCM) --at diff=$(SERVO_GRID) --out build/servo_records/range/coarse,build/servo_records/range/coarse.log)
	@$(PYTHON) scripts/servo_records.py refine $(SERVO_RANGE) > build/servo_records/range/refine.txt
	@while read corner differences; do \
		$(call RECORD,$(SERVO_SIM) $(SERVO_CONFIG) servo --corner $$corner --at vcm=$(SERVO_VCM) --at diff=$$differences --out build/servo_records/range/refine_$$corner < /dev/null,build/servo_records/range/refine_$$corner.log); \
	done < build/servo_records/range/refine.txt
	@$(PYTHON) scripts/servo_records.py edges $(SERVO_RANGE) > build/servo_records/range/edges.txt
	@while read corner differences; do \
		$(call RECORD,$(SERVO_SIM) $(SERVO_CONFIG) servo_thd --corner $$corner --at vcm=$(SERVO_VCM) --at diff=$$differences --out build/servo_records/range/thd_$$corner < /dev/null,build/servo_records/range/thd_$$corner.log); \
	done < build/servo_records/range/edges.txt
	@$(PYTHON) scripts/servo_records.py range $(SERVO_RANGE) --record doc/records/servo_range.csv

servo-settle: venv
	@rm -rf build/servo_records/settle && mkdir -p build/servo_records/settle doc/records
	@$(call RECORD,$(SERVO_SIM) $(SERVO_CONFIG) servo_settle --corner $(SETTLE_CORNERS) --at vcm=$(SERVO_VCM) --at case=$(SETTLE_CASES) --out build/servo_records/settle/sim,build/servo_records/settle/sim.log)
	@$(PYTHON) scripts/servo_records.py settle-record --corners $(SETTLE_CORNERS) --vcm $(SERVO_VCM) \
		--record doc/records/servo_settle.csv build/servo_records/settle/sim/spec/values.csv

# Reads the last whole run and the model records, and starts no simulation.
datasheet: venv
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
