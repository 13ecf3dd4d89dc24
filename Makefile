# Gralp: one channel of a log-feedback patch-clamp front end on IHP SG13G2.
#   make test       Python tests, then the sign-off of every configuration in signoff/
#   make trim       the production trim procedure (with the references) against the simulated
#                   macro at tt, then readings decoded with the references
#   make reading    the reading over temperature under mismatch and with ibias off its trim value
#   make sim BENCH=noise CORNER=ss   one bench at one corner, while designing
#   make layout     draws the drawn cells (klayout.db scripts) into build/layout/*.gds
#   make review     the design-review runs outside the rows (OTA open loop, logel alone, the loop
#                   probe's known answer) at the three corners, and the state after power-up at
#                   -10 pA and -1 pA at ss; signoff run runs only the rows
#   make transient-trim   the trim search read with the tester's wait per point, beside the DC one
#   make crossings  the shortest benches at the crossings outside CI (results recorded in doc/)
#   make temperature  the model bench at 0, 27, 35 and 70 C per process corner, and the model's
#                   record over 0-70 C in 5 C steps (doc/temperature.md), outside CI
#   make plots      the datasheet's plots (doc/plots.py) from a sign-off run's folder (RUN=...)
#   make records    the long step-protocol records on cell model 2 from the model at tt, ss, ff,
#                   outside CI (results recorded in doc/records.md)
# bash: its `time` prints a configuration's CPU time
SHELL := /bin/bash
PYTHON ?= python3
# a Python with the klayout module (.ci/run sees to it)
LAYOUT_PYTHON ?= python3
CELLS_DRAWN := ota_pair logel
comma := ,
empty :=
space := $(empty) $(empty)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= conformity
CORNER ?= tt

.PHONY: test pytest layout signoff trim reading sim review transient-trim crossings temperature plots records clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the verdict is the last line of each run: only SIGNOFF PASS is signed off; OPEN means that all
# that failed stands in signoff/pending
layout:
	@for c in $(CELLS_DRAWN); do $(LAYOUT_PYTHON) layout/$$c.py || exit $$?; done

# each configuration's wall and CPU time (user + sys of signoff and every simulation under it)
signoff: layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  TIMEFORMAT="== $$c took %R s wall, %U s user + %S s sys"; time signoff run $$c || exit $$?; done
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

TRIMDIR := build/trim/spec/reading_temp/tt
trim: layout
	signoff sim signoff/gralp.toml reading_temp --corner tt --out build/trim
	@echo "== trim record"; cat $(TRIMDIR)/trim.json
	@echo "== readings at Vclamp 0 against true currents, decoded with the references read with them"
	@$(PYTHON) -c "import csv; rows = [r for r in csv.DictReader(open('$(TRIMDIR)/reading_temp_points.csv')) if r.get('stage') == 'read' and float(r['vclamp']) == 0.0]; [print(f\"  I = {float(r['i_true']):+.4e} A   reading = {float(r['reading']):+.5f} V   V_s = {float(r['v_p'] if float(r['reading']) > 0 else r['v_n']):.5f} V   read {float(r['i_read']):+.4e} A   error {float(r['err_pct']):+.2f} %\") for r in rows[::4]]"

# the reading over temperature outside CI: 10 fixed-seed mismatch samples at ss and ff (each trimmed
# at 27 C), and the readings with ibias 0.3 % off the trim's (design review R9, R10; doc/reading.md)
reading: layout
	signoff sim signoff/gralp.toml reading_temp --corner ss,ff --samples 10 -j 8 --out build/reading/mismatch
	signoff sim signoff/gralp.toml reading_ibias_hi reading_ibias_lo --corner tt,ss,ff -j 6 --out build/reading/ibias

sim: layout
	signoff sim signoff/gralp.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

review: layout
	@mkdir -p build/review; for r in ota_ac:tt ota_ac:ss ota_ac:ff logel:tt logel:ss logel:ff \
	  loop_known:tt loop_known:ss loop_known:ff powerup_state:ss; do b=$${r%:*}; c=$${r#*:}; \
	  signoff sim signoff/gralp.toml $$b --corner $$c --out build/review/$$b-$$c \
	    > build/review/$$b-$$c.txt || { cat build/review/$$b-$$c.txt; exit 1; }; \
	  head -1 build/review/$$b-$$c.txt; done

transient-trim: layout
	for b in trim_dc trim_transient; do signoff sim signoff/gralp.toml $$b --corner tt --out build/review/$$b || exit $$?; done

# the crossings (review/crossings.toml): slow and hot, fast and cold, fast and hot at 3.0 V, and the
# passives at the opposite corner to the transistors; each block's shortest bench and the macro's
# conformity, and the offset bench over its samples at fast and hot at 3.0 V (doc/crossings.md)
CROSSINGS := ss_hot ff_cold_lv ff_hot_lv ss_cold_passives_bcs ff_hot_passives_wcs
crossings: layout
	for c in $(CROSSINGS); do signoff sim review/crossings.toml logel ota_ac loop startup conformity --corner $$c -j 4 --out build/crossings/$$c || exit $$?; done
	signoff sim review/crossings.toml offset --corner ff_hot_lv -j 4 --out build/crossings/ff_hot_lv-offset

# the model bench at the nodes and the middle of 0-70 C (review/temperature.toml), then the record
TEMPERATURE_CORNERS := $(foreach p,tt ss ff,$(foreach t,0 27 35 70,$(p)_$(t)c))
temperature: layout
	signoff sim review/temperature.toml model --corner $(subst $(space),$(comma),$(TEMPERATURE_CORNERS)) -j 4 --out build/temperature
	$(PYTHON) -m gralp.temperature build/temperature/spec --out doc/temperature.md \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist benches gralp signoff || echo +changes)"

# from the last signoff run of gralp.toml by default, or a signoff sim's spec folder (the plots of
# benches that it did not run are left as they were); the script needs matplotlib
RUN ?= build/signoff/gralp/spec
plots:
	$(PYTHON) doc/plots.py $(RUN)

# the model bench at the three corners (its model_params.json in each corner's folder), then the
# records from each with one seed; the plot of tt's record. A corner whose bench gave no
# parameters fails the target after the others are written
RECORDS_SEED ?= 1
records: layout
	-signoff sim signoff/gralp.toml model --corner tt,ss,ff -j 2 --out build/records
	@fail=0; for c in tt ss ff; do \
	  $(PYTHON) -m gralp.records build/records/spec/model/$$c/model_params.json \
	    --out build/records --seed $(RECORDS_SEED) || fail=1; done; \
	$(PYTHON) doc/records_plot.py build/records/spec/model/tt/model_params.json \
	  --seed $(RECORDS_SEED) || fail=1; exit $$fail

clean:
	rm -rf build
