LINEARITY := build/linearity
LINEARITY_CODES := 0,5,10,15

# sigma of the DC current at V0 at code 0 in nA, from doc/notes/offset-code0.md
LINEARITY_SIGMA_tt := 110
LINEARITY_SIGMA_slow_cold := 134
LINEARITY_SIGMA_fast_hot := 93.6

.PHONY: linearity linearity-test

# THD against amplitude at four codes, the usable input, and the usable input with 3 sigma forced into V0.
linearity: linearity-test
	mkdir -p $(LINEARITY)
	{ cat signoff/biquad.toml; printf '\n[[bench]]\nname = "linearity"\ndeck = "benches/linearity.sp"\n'; } > $(LINEARITY)/biquad.toml
	signoff sim $(LINEARITY)/biquad.toml linearity --corner tt,slow_cold,fast_hot --at code=$(LINEARITY_CODES) -j 2 --out $(LINEARITY)/sweep
	python3 benches/linearity_tables.py sweep $(LINEARITY) tt=$(LINEARITY_SIGMA_tt) slow_cold=$(LINEARITY_SIGMA_slow_cold) fast_hot=$(LINEARITY_SIGMA_fast_hot)
	for corner in tt slow_cold fast_hot; do \
	  set -- $$(awk -F, -v corner=$$corner '$$1 == 0 && $$2 == corner {printf "%.4e %.4e", $$5*1e-9, 3*$$4*1e-9}' $(LINEARITY)/usable.csv); \
	  test $$# -eq 2 || { echo "no usable input at code 0 and $$corner"; exit 1; }; \
	  signoff sim $(LINEARITY)/biquad.toml linearity --corner $$corner --at code=0 --at steps=0 --at amplitude=$$1 --at forced=$$2,-$$2 -j 2 --out $(LINEARITY)/forced/$$corner || exit 1; \
	done
	python3 benches/linearity_tables.py forced $(LINEARITY)

# the deck on the ideal biquad, with known distortion, a known bias, a known DC current and missing parts
linearity-test:
	rm -rf $(LINEARITY)/tests
	mkdir -p $(LINEARITY)/tests/cases
	cp tests/cases/ideal_top.spice $(LINEARITY)/tests/cases/ideal_top.spice
	sed '/^\.ends nb_top/d' tests/cases/ideal_top.spice > $(LINEARITY)/tests/cases/ideal_top_bias.spice
	{ echo 'Ibias VDD IB 800n'; \
	  for diode in 1 2 3 4 5 6 7 8; do echo "Xdiode$$diode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"; done; \
	  echo '.ends nb_top'; } >> $(LINEARITY)/tests/cases/ideal_top_bias.spice
	python3 tests/linearity_cases.py $(LINEARITY)/tests
	mkdir -p $(LINEARITY)/tests/empty/sweep
	! python3 benches/linearity_tables.py sweep $(LINEARITY)/tests/empty tt=1 slow_cold=1 fast_hot=1
