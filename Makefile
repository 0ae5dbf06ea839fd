CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/nb_cap.spice cells/nb_mim.spice cells/nb_gm_fixed.spice cells/nb_gm_resistor.spice cells/nb_gm_tuned.spice cells/nb_gm_tuned_steady.spice cells/nb_gm_tuned_double.spice cells/nb_bias.spice

.PHONY: sim check layout pins plots test generated noise supply offset dcgain-corners trim-mismatch crossings model-records signoff clean

sim:
	signoff sim signoff/biquad.toml ac --corner tt
	signoff sim signoff/biquad.toml codes --corner tt
	signoff sim signoff/biquad.toml tran --corner tt
	signoff sim signoff/biquad.toml power --corner tt

# The tests, the noise estimate and the supply rejection run beside the filter's sign-off.
check: layout generated
	$(MAKE) --no-print-directory signoff BESIDE="test noise supply"

# Magic draws each block from the kit's generators, and the GDS stays under build/.
LAYOUT_CELLS := nb_core nb_bias nb_decode nb_top
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no GDS"; exit 1; }; \
	done

# The datasheet's plots read the data that make datasheet-data leaves under build/datasheet.
plots: layout datasheet-plots
	$(PYTHON_EXE) layout/plot.py build/layout/nb_core.gds layout/nb_core.png 1200
	$(PYTHON_EXE) layout/plot.py build/layout/nb_top.gds layout/nb_top.png 1200

# the macro's outline and pin table for the datasheet, from the LEF that Magic writes
pins: layout
	python3 layout/pins.py build/layout/nb_top.lef

# regenerate the typed-out netlists and insist they match what is committed
generated:
	python3 cells/gen_nb_cap.py > cells/nb_cap.spice
	python3 cells/gen_nb_mim.py > cells/nb_mim.spice
	python3 cells/gen_units.py
	python3 cells/gen_nb_bias.py
	git diff --exit-code -- $(GENERATED)

test: model-test linearity-test datasheet-test
	python3 tests/model_bench_tests.py
	python3 tests/run_measure_tests.py
	python3 layout/pins.py test

# The noise estimate gates nothing, so no row makes signoff run it.
noise:
	signoff sim signoff/biquad.toml noise --corner tt,slow_cold,fast_hot -j 2 --out build/noise

# Supply rejection is a datasheet figure, and no row makes signoff run it.
supply:
	signoff sim signoff/biquad.toml supply --corner tt,slow_cold,fast_hot -j 3 --out build/supply

# each corner's trimmed code, the TRIM code whose f0 at code 15 is nearest 100 kHz (doc/notes/offset-code0.md)
TRIMMED := tt=9 slow_cold=1 fast_hot=9
DEFAULT_TRIM := 9
JOBS :=

# Gm3's code-0 range against the sigma of the DC current it must cancel at V0, recorded in doc/notes/offset-code0.md,
# at the default trim and at each corner's trimmed code.
offset:
	signoff sim signoff/biquad.toml offset --corner tt,slow_cold,fast_hot --samples 200 $(JOBS) --out build/offset
	signoff sim signoff/biquad.toml offset_range --corner tt,slow_cold,fast_hot $(JOBS) --out build/offset_range
	for pair in $(TRIMMED); do \
	  corner=$${pair%=*}; trim=$${pair#*=}; \
	  signoff sim signoff/biquad.toml offset --corner $$corner --samples 200 --at trim=$$trim $(JOBS) --out build/offset_trimmed/$$corner || exit 1; \
	  signoff sim signoff/biquad.toml offset_range --corner $$corner --at trim=$$trim $(JOBS) --out build/offset_range_trimmed/$$corner || exit 1; \
	done

# The 200 samples of lp_dc_gain_200 at the corners that signoff draws no mismatch at, and at each corner's trimmed code.
# A trimmed code that is the default is the run above, or lp_dc_gain_200 itself at tt.
dcgain-corners:
	signoff sim signoff/biquad.toml dcgain --corner slow_cold,fast_hot --samples 200 $(JOBS) --out build/dcgain_corners
	for pair in $(TRIMMED); do \
	  corner=$${pair%=*}; trim=$${pair#*=}; \
	  test $$trim = $(DEFAULT_TRIM) && continue; \
	  signoff sim signoff/biquad.toml dcgain --corner $$corner --samples 200 --at trim=$$trim $(JOBS) --out build/dcgain_trimmed/$$corner || exit 1; \
	done

# the trim bench's chosen code and residual over 40 mismatch samples at the corners that signoff draws no mismatch at,
# recorded in doc/notes/trim.md
trim-mismatch:
	signoff sim signoff/biquad.toml trim --corner slow_cold,fast_hot --samples 40 -j 2 --out build/trim_mismatch

# The crossings run once outside CI, on a copy of the limits with the corners of tests/cases/crossing_corners.toml added.
CROSSINGS := ss_cold_high,ff_hot_low_supply,ff_cold,ss_passives_high,ff_passives_low
crossings:
	mkdir -p build/crossings
	cat signoff/biquad.limits.toml tests/cases/crossing_corners.toml > build/crossings/biquad.limits.toml
	sed 's#signoff/biquad.limits.toml#build/crossings/biquad.limits.toml#' signoff/biquad.toml > build/crossings/biquad.toml
	signoff sim build/crossings/biquad.toml ac tran startup --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim build/crossings/biquad.toml dcgain --corner $(CROSSINGS) --samples 40 --out build/crossings/mismatch

# f0 at every code from -40 C to 85 C, the five responses and THD against amplitude on the model,
# recorded in doc/notes/model.md
model-records:
	signoff sim signoff/biquad.toml model_records --corner tt,slow_cold,fast_hot -j 3 --out build/model_records

# The filter's run takes most of the time, so the small configurations, and the targets in BESIDE, run beside it
# on two of the cores.
BESIDE :=
signoff:
	@mkdir -p build
	@{ signoff run signoff/biquad.toml -j 6 > build/signoff-biquad.log 2>&1; echo $$? > build/signoff-biquad.status; } & \
	status=0; \
	$(if $(BESIDE),$(MAKE) --no-print-directory $(BESIDE) || status=1;) \
	for config in $(filter-out signoff/biquad.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config -j 2 || status=1; \
	done; \
	wait; \
	echo "signoff run signoff/biquad.toml"; cat build/signoff-biquad.log; \
	test "$$(cat build/signoff-biquad.status)" = 0 && test $$status = 0

clean:
	rm -rf build

include model/Makefile.inc benches/linearity.mk doc/datasheet.mk
