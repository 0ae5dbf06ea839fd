CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/nb_cap.spice cells/nb_mim.spice cells/nb_gm_fixed.spice cells/nb_gm_resistor.spice cells/nb_gm_tuned.spice cells/nb_gm_tuned_steady.spice cells/nb_gm_tuned_double.spice cells/nb_bias.spice

.PHONY: sim check layout pins plots test generated noise supply offset dcgain-corners trim-mismatch crossings trim-headroom trimmed-band sections model-records signoff clean

sim:
	signoff sim signoff/biquad.toml ac codes tran power --corner tt $(JOBS)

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

# f0 and the worst function error at code 15 for every TRIM code, at tt and at the headroom corner of lp_thd_ss_hot,
# for the datasheet's process trim. signoff sim exits 1 where function_typical misses at 85 C, so each log is
# checked for its 16 figures instead. bp_q_ss_hot adds tt at 85 C to the first run.
TRIM_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
trim-headroom:
	mkdir -p build/trim_headroom
	-signoff sim signoff/biquad.toml ac --corner tt --at trim=$(TRIM_CODES) -j 3 --out build/trim_headroom/tt > build/trim_headroom/tt.log
	-signoff sim signoff/biquad.toml ac --corner slow_cold --at temp=85 --at trim=$(TRIM_CODES) -j 3 --out build/trim_headroom/slow_cold_85 > build/trim_headroom/slow_cold_85.log
	for run in tt slow_cold_85; do \
	  test $$(grep -c '^ac .* worst_error_db=' build/trim_headroom/$$run.log) -ge 16 || { echo "build/trim_headroom/$$run.log lacks figures"; exit 1; }; \
	done
	grep -h '^ac ' build/trim_headroom/tt.log build/trim_headroom/slow_cold_85.log

# The band of a trimmed part at the passive extremes of ss and ff (tests/cases/passive_corners.toml). Each part takes
# the trim bench's code at 27 C and 1.8 V and holds it from -40 C to 85 C and from 1.6 V to 2.0 V.
# As in trim-headroom, a row that misses at these corners does not stop the run, and each log is checked for its figures.
TRIMMED_BAND := ss_passives_high,ss_passives_low,ff_passives_high,ff_passives_low
trimmed-band:
	mkdir -p build/trimmed_band
	cat signoff/biquad.limits.toml tests/cases/passive_corners.toml > build/trimmed_band/biquad.limits.toml
	sed 's#signoff/biquad.limits.toml#build/trimmed_band/biquad.limits.toml#' signoff/biquad.toml > build/trimmed_band/biquad.toml
	-signoff sim build/trimmed_band/biquad.toml trim --corner $(TRIMMED_BAND) -j 3 --out build/trimmed_band/trim > build/trimmed_band/trim.log
	for corner in $$(echo $(TRIMMED_BAND) | tr , ' '); do \
	  code=$$(sed -n 's/^trim_code = //p' build/trimmed_band/trim/spec/trim/$$corner/run.log); \
	  test -n "$$code" || { echo "no trim code at $$corner"; exit 1; }; \
	  signoff sim build/trimmed_band/biquad.toml ac --corner $$corner --at trim=$$code --at temp=-40,27,85 --at vdd=1.6,1.8,2.0 -j 3 --out build/trimmed_band/held_$$corner > build/trimmed_band/held_$$corner.log; \
	  test $$(grep -c '^ac .* bp_f0_khz=' build/trimmed_band/held_$$corner.log) -ge 9 || { echo "build/trimmed_band/held_$$corner.log lacks figures"; exit 1; }; \
	done
	grep 'trim_code\|trim_f0_khz' build/trimmed_band/trim/spec/trim/*/run.log
	grep -h '^ac ' build/trimmed_band/held_*.log

# each cascade section alone and the tuned OTAs alone at codes 0 and 15, which no row runs
# (doc/notes/section-a.md, section-c.md and cascade-tracking.md)
sections:
	signoff sim signoff/cascade.toml section_b section_a section_c tuned_gm --corner tt --at code=0,15 $(JOBS) --out build/sections

# f0 at every code from -40 C to 85 C, the five responses and THD against amplitude on the model,
# recorded in doc/notes/model.md
model-records:
	signoff sim signoff/biquad.toml model_records --corner tt,slow_cold,fast_hot -j 3 --out build/model_records

# The filter's and the cascade's runs take most of the time, so the small configurations, and the targets in BESIDE,
# run beside them on two of the cores.
BESIDE :=
LONG_CONFIGS := signoff/biquad.toml signoff/cascade.toml
signoff:
	@mkdir -p build
	@{ signoff run signoff/biquad.toml -j 5 > build/signoff-biquad.log 2>&1; echo $$? > build/signoff-biquad.status; } & \
	{ signoff run signoff/cascade.toml -j 2 > build/signoff-cascade.log 2>&1; echo $$? > build/signoff-cascade.status; } & \
	status=0; \
	$(if $(BESIDE),$(MAKE) --no-print-directory $(BESIDE) || status=1;) \
	for config in $(filter-out $(LONG_CONFIGS),$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config -j 2 || status=1; \
	done; \
	wait; \
	for name in biquad cascade; do \
	  echo "signoff run signoff/$$name.toml"; cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status)" = 0 || status=1; \
	done; \
	test $$status = 0

clean:
	rm -rf build

include model/Makefile.inc benches/linearity.mk doc/datasheet.mk
