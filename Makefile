CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/nb_cap.spice cells/nb_gm_fixed.spice cells/nb_gm_resistor.spice cells/nb_gm_tuned.spice cells/nb_bias.spice

.PHONY: sim check test generated noise signoff clean

sim:
	signoff sim signoff/biquad.toml ac --corner tt
	signoff sim signoff/biquad.toml codes --corner tt
	signoff sim signoff/biquad.toml tran --corner tt
	signoff sim signoff/biquad.toml power --corner tt

check: generated test noise signoff

# regenerate the typed-out netlists and insist they match what is committed
generated:
	python3 cells/gen_nb_cap.py > cells/nb_cap.spice
	python3 cells/gen_units.py
	python3 cells/gen_nb_bias.py
	git diff --exit-code -- $(GENERATED)

test:
	python3 tests/run_measure_tests.py

# The noise estimate gates nothing, so no row makes signoff run it.
noise:
	@for corner in tt slow_cold fast_hot; do signoff sim signoff/biquad.toml noise --corner $$corner --out build/noise/$$corner || exit 1; done

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
