SIGNOFF ?= signoff
CONFIG := signoff/diabec.toml
CORE := signoff/core.toml
DECKS := tests/cases/coil_q.sp tests/cases/bias_ctrl_truth.sp

.PHONY: typical test unit signoff steplength layout gds corners rtl flow datasheet model curves rating

typical: layout
	$(SIGNOFF) sim $(CONFIG) top sparam drive startup --corner tt

test: unit layout model
	@status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo; echo "Open items (signoff/pending):"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

unit:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider trim/test_trim.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/test_merge.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/test_latchup.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/test_datasheet_plots.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/test_model_fit.py
	tclsh tests/test_drive_post.tcl
	tclsh tests/test_settle_post.tcl
	tclsh tests/test_rating_post.tcl
	tests/run_decks.sh $(DECKS)
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/test_flow_reports.py tests/test_equiv.py

model: build/model/diabec_pa.osdi

build/model/diabec_pa.osdi: model/diabec_pa.va
	mkdir -p build/model
	openvaf $< -o $@

signoff: layout model
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

# Step length of the drive staircase against steps four times longer, at tt.
steplength:
	tclsh benches/steplength.tcl

# Core layout: Magic draws it from the kit's devices and KLayout adds what Magic leaves out, then
# checks the substrate ties' latch-up reach part by part (the kit's deck judges whole regions). The
# simulated netlist is Magic's extraction with the parallel MOS units merged, because ngspice takes
# far longer over hundreds of separate PSP instances.
layout: gds
	$(SIGNOFF) extract signoff/core.toml core --to build/magic -D merged=
	python3 layout/merge.py build/magic/core.spice build/extracted/core.merged.spice
	klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/plots/core.png

gds:
	mkdir -p build/gds build/extracted
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null >build/gds/core.log
	grep -q "^core written" build/gds/core.log
	klayout -zz -r layout/finish.py -rd gds=build/gds/core.gds
	klayout -zz -r layout/latchup.py -rd gds=build/gds/core.gds

# Each block's shortest bench once at the corners that cross process, passives, supply and
# temperature, outside the sign-off run.
CROSSED := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
corners:
	$(SIGNOFF) sim studies/crossed_corners.toml study_output_stage study_driver startup sparam kick --corner $(CROSSED) -j 2

# bias_ctrl: the Icarus bench alone, and the stock flow with its timing, routing and equivalence checks.
rtl:
	mkdir -p build/rtl
	sh rtl/logic.sh build/rtl | tee build/rtl/bench.log
	grep -q '^failures = 0$$' build/rtl/bench.log

flow:
	sh flow/flow.sh build/flow

# Datasheet plots from the sparam bench at every corner and the dac bench on the drawn core alone
# (nominal sample), outside the sign-off. The extracted core must exist (make layout).
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
datasheet:
	@test -f build/extracted/core.merged.spice || { echo "Error: build/extracted/core.merged.spice is missing, run make layout" >&2; exit 1; }
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(CORNERS) -j 2 --out build/datasheet/sparam
	$(SIGNOFF) sim $(CORE) dac --corner $(CORNERS) --samples 0 -j 2 --out build/datasheet/dac
	python3 doc/plots/datasheet_plots.py --runs build/datasheet --out doc/plots

# Gain and output-stage current against output power at every corner, from the model bench's runs,
# outside the sign-off run. The curves are the compiled model's, the dots the whole amplifier's steps.
MODEL_RUNS := build/signoff/diabec.sim.model/spec/model
curves: model
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do \
	  mkdir -p build/curves/$$corner && \
	  cp $(MODEL_RUNS)/$$corner/whole/whole.txt $(MODEL_RUNS)/$$corner/model/model_sweep.txt \
	    $(MODEL_RUNS)/$$corner/model/model.txt $(MODEL_RUNS)/$$corner/characterise.log build/curves/$$corner/ || exit 1; \
	done
	python3 doc/plots/curves.py build/curves doc/plots/gain_current.png

# Rated input power: the rating staircase at the fast corners, outside the sign-off. Each corner's
# post prints its levels and the highest available input power at which every stress row holds. The
# folder is emptied first, so that a failed run cannot leave an old rating behind.
RATING_CORNERS := ff_cold,ff_hot
RATING_RUNS := build/rating/spec/rating
rating: layout
	rm -rf build/rating
	$(SIGNOFF) sim $(CONFIG) rating --corner $(RATING_CORNERS) -j 2 --out build/rating
	@for corner in $$(echo $(RATING_CORNERS) | tr , ' '); do \
	  echo; echo "rating at $$corner"; \
	  cat $(RATING_RUNS)/$$corner/post.log || exit 1; \
	  grep -q '^rated_pin_dbm = ' $(RATING_RUNS)/$$corner/post.log || { echo "Error: no rating at $$corner" >&2; exit 1; }; \
	done
