CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/nb_cap.spice cells/nb_gm_fixed.spice cells/nb_gm_resistor.spice cells/nb_gm_tuned.spice cells/nb_bias.spice

.PHONY: sim check test generated signoff clean

sim:
	signoff sim signoff/biquad.toml ac --corner tt
	signoff sim signoff/biquad.toml codes --corner tt
	signoff sim signoff/biquad.toml tran --corner tt
	signoff sim signoff/biquad.toml power --corner tt

check: generated test signoff

# regenerate the typed-out netlists and insist they match what is committed
generated:
	python3 cells/gen_nb_cap.py > cells/nb_cap.spice
	python3 cells/gen_units.py
	python3 cells/gen_nb_bias.py
	git diff --exit-code -- $(GENERATED)

test:
	python3 tests/run_measure_tests.py

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
