SIGNOFF ?= signoff
CONFIG := signoff/diabec.toml
DECKS := tests/cases/coil_q.sp tests/cases/bias_ctrl_truth.sp

.PHONY: typical test unit signoff steplength corners

typical:
	$(SIGNOFF) sim $(CONFIG) top sparam drive startup --corner tt

test: unit
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

unit:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider trim/test_trim.py
	tclsh tests/test_drive_post.tcl
	tests/run_decks.sh $(DECKS)

signoff:
	$(SIGNOFF) run $(CONFIG)

# Step length of the drive staircase against steps four times longer, at tt.
steplength:
	tclsh benches/steplength.tcl

# Each block's shortest bench once at the corners that cross process, passives, supply and
# temperature, outside the sign-off run.
CROSSED := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
corners:
	$(SIGNOFF) sim studies/crossed_corners.toml study_output_stage study_driver startup sparam kick --corner $(CROSSED) -j 2
