DATASHEET := build/datasheet
DATASHEET_CONFIG := $(DATASHEET)/biquad.toml
DATASHEET_CORNERS := tt,slow_cold,fast_hot
DATASHEET_SIM := signoff sim $(DATASHEET_CONFIG) -j 2

.PHONY: datasheet-config datasheet-data datasheet-plots datasheet-test

# signoff sim exits 1 when a row set at tt alone misses at another corner, as f0_code15 does at slow_cold, so its status cannot stop the data.
# A run that gave no figure leaves its row out of spec/values.csv, and doc/plots.py collect fails on every row or data file that is missing.
define datasheet_run
-$(DATASHEET_SIM) $(2) --out $(DATASHEET)/$(1)
echo '$(DATASHEET_SIM) $(2) --out $(DATASHEET)/$(1)' > $(DATASHEET)/$(1)/command
endef

# The copy adds the datasheet's benches, and rows with no limit that carry figures without a row of their own into spec/values.csv.
datasheet-config:
	mkdir -p $(DATASHEET)
	cp signoff/biquad.toml $(DATASHEET_CONFIG)
	for bench in responses temperature temperature_fixed; do \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench; \
	done >> $(DATASHEET_CONFIG)
	for code in $$(seq 0 15); do \
	  printf '\n[[spec]]\nname = "f0_at_code%s"\nfigure = "codes.f0_at_code%s"\nunit = "kHz"\nstretch = true\nabout = "band-pass f0 at code %s (extracted core, transistors)"\n' $$code $$code $$code; \
	done >> $(DATASHEET_CONFIG)
	for code in 0 15; do \
	  printf '\n[[spec]]\nname = "response_f0_code%s"\nfigure = "responses.bp_f0_khz_code%s"\nunit = "kHz"\nstretch = true\nabout = "band-pass f0 of the written responses at code %s (extracted core, transistors)"\n' $$code $$code $$code; \
	done >> $(DATASHEET_CONFIG)
	for code in $$(seq 0 15); do \
	  printf '\n[[spec]]\nname = "f0_at_trim%s"\nfigure = "trim.f0_at_trim%s"\nunit = "kHz"\nstretch = true\nabout = "band-pass f0 at code 15 and TRIM %s (extracted core, transistors)"\n' $$code $$code $$code; \
	done >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "trim_code"\nfigure = "trim.trim_code"\nstretch = true\nabout = "the TRIM code nearest 100 kHz at code 15 (extracted core, transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "trim_f0"\nfigure = "trim.trim_f0_khz"\nunit = "kHz"\nstretch = true\nabout = "band-pass f0 at code 15 and the chosen TRIM code (extracted core, transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "lp_noise"\nfigure = "noise.lp_noise_na_rms"\nunit = "nA"\nstretch = true\nabout = "integrated low-pass output noise from 1 kHz to 1 MHz at code 15, an estimate from .noise (extracted core, transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "bias_current"\nfigure = "startup.ib_final_ua"\nunit = "uA"\nstretch = true\nabout = "bias current after start-up (transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "gm0_loop_crossover"\nfigure = "loop.crossover_mhz"\nunit = "MHz"\nstretch = true\nabout = "unity-gain frequency of the Gm0 active-resistor loop (transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "temperature_change"\nfigure = "temperature.f0_change_worst_pct"\nunit = "%%"\nstretch = true\nabout = "largest change of band-pass f0 at code 15 from its 27 C value, -40 C to 85 C in steps of 12.5 C, constant-gm bias (extracted core, transistors)"\n' >> $(DATASHEET_CONFIG)
	printf '\n[[spec]]\nname = "temperature_fixed_change"\nfigure = "temperature_fixed.f0_change_worst_pct"\nunit = "%%"\nstretch = true\nabout = "the same change from a fixed bench bias current (extracted core, transistors)"\n' >> $(DATASHEET_CONFIG)
	signoff validate $(DATASHEET_CONFIG)

# The power row is set at tt alone, and runs here at every corner for the table.
# --samples draws mismatch in every bench it names, so only dcgain, whose row is a spread over samples, runs with it.
datasheet-data: datasheet-config
	$(call datasheet_run,codes,codes --corner $(DATASHEET_CORNERS))
	$(call datasheet_run,responses,responses --corner tt)
	$(call datasheet_run,trim,trim --corner $(DATASHEET_CORNERS))
	$(call datasheet_run,temperature,temperature temperature_fixed --corner tt)
	$(call datasheet_run,characteristics,ac tran power startup drift loop noise --corner $(DATASHEET_CORNERS) --samples 0)
	$(call datasheet_run,dcgain,dcgain --corner $(DATASHEET_CORNERS) --samples 40)
	python3 doc/plots.py collect $(DATASHEET)

datasheet-plots:
	python3 doc/plots.py plots $(DATASHEET) doc/plots

datasheet-test:
	python3 doc/plots.py test
