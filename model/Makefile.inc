MODEL_BUILD := build/model
MODEL_WORK := $(MODEL_BUILD)/work
MODEL_MEASURE := $(MODEL_BUILD)/nb_biquad_measure.vvp
comma := ,

.PHONY: model-test

# Icarus must compile the top without printing a single line.
define model_compile
	iverilog -g2012 -Wall -s $(1) -o $(MODEL_BUILD)/$(1).vvp $(2) > $(MODEL_BUILD)/$(1).compile.log 2>&1 || { cat $(MODEL_BUILD)/$(1).compile.log; exit 1; }
	@if [ -s $(MODEL_BUILD)/$(1).compile.log ]; then cat $(MODEL_BUILD)/$(1).compile.log; echo "FAIL $(1) compiles with output"; exit 1; fi
endef

# a run of the measuring top that must exit non-zero and print its reason
define model_refused
	@if vvp -n $(MODEL_MEASURE) $(2) > $(MODEL_BUILD)/$(1).log 2>&1; then cat $(MODEL_BUILD)/$(1).log; echo "FAIL $(1) exits with zero"; exit 1; fi
	@grep -qF -- "$(3)" $(MODEL_BUILD)/$(1).log || { cat $(MODEL_BUILD)/$(1).log; echo "FAIL $(1) does not print \"$(3)\""; exit 1; }
	@echo "pass $(1)"
endef

# a run of the measuring top whose figures awk must accept
define model_accepted
	vvp -n $(MODEL_MEASURE) $(2) > $(MODEL_BUILD)/$(1).log 2>&1 || { cat $(MODEL_BUILD)/$(1).log; echo "FAIL $(1) exits with non-zero"; exit 1; }
	@awk '$(3)' $(MODEL_BUILD)/$(1).log || { cat $(MODEL_BUILD)/$(1).log; echo "FAIL $(1) prints other figures"; exit 1; }
	@echo "pass $(1)"
endef

model-test:
	mkdir -p $(MODEL_WORK)
	rm -f $(MODEL_WORK)/absent.params
	$(call model_compile,nb_biquad_measure,model/nb_biquad_paths.sv model/nb_biquad.sv model/nb_biquad_measure.sv)
	$(call model_compile,tb_nb_biquad,model/nb_biquad_paths.sv model/nb_biquad.sv model/nb_biquad_measure.sv model/tb_nb_biquad.sv)
	vvp -n $(MODEL_BUILD)/tb_nb_biquad.vvp +work=$(MODEL_WORK)

# loads that must fail
	$(call model_refused,model_missing,+params=$(MODEL_WORK)/absent.params +mode=f0,cannot open parameter file)
	$(call model_refused,model_garbled,+params=tests/cases/model_garbled.params +mode=f0,model_garbled.params:311: current -2.389632314e-O6 is not a number)
	$(call model_refused,model_short,+params=tests/cases/model_short.params +mode=f0,model_short.params: path gm3_ap is missing)
	$(call model_refused,model_repeated,+params=$(MODEL_WORK)/defect_repeated.params +mode=f0,defect_repeated.params:4: c2 appears again)
	$(call model_refused,model_unknown,+params=$(MODEL_WORK)/defect_unknown.params +mode=f0,defect_unknown.params:4: unknown name c4)
	$(call model_refused,model_scalar_missing,+params=$(MODEL_WORK)/defect_scalar.params +mode=f0,defect_scalar.params: r3 is missing)
	$(call model_refused,model_point_count,+params=$(MODEL_WORK)/defect_count.params +mode=f0,path gm0_v0 ends after 401 of its 402 points)
	$(call model_refused,model_spacing,+params=$(MODEL_WORK)/defect_spacing.params +mode=f0,of path gm2_v2 breaks its spacing)
	$(call model_refused,trim_absent,+params=$(MODEL_WORK)/defect_trim_absent.params +mode=f0,defect_trim_absent.params: trim_default is missing)
	$(call model_refused,trim_missing,+params=$(MODEL_WORK)/defect_trim_missing.params +mode=f0,defect_trim_missing.params: trim code 4 is missing)
	$(call model_refused,trim_garbled,+params=$(MODEL_WORK)/defect_trim_garbled.params +mode=f0,gm ratio 1.1O is not a number)
	$(call model_refused,trim_repeated,+params=$(MODEL_WORK)/defect_trim_repeated.params +mode=f0,trim code 3 appears again)
	$(call model_refused,trim_default,+params=$(MODEL_WORK)/defect_trim_default.params +mode=f0,the ratios at the default trim code 9 are 1.02 and 1$(comma) not 1)
	$(call model_refused,trim_code,+params=$(MODEL_WORK)/defect_trim_code.params +mode=f0,trim code 16 is not a whole number from 0 to 15)

# command lines that must fail
	printf '1e3\n1O0e3\n' > $(MODEL_WORK)/garbled_frequencies.txt
	$(call model_refused,measure_no_params,+mode=f0,+params=FILE is missing)
	$(call model_refused,measure_mode,+params=$(MODEL_WORK)/ideal_100k.params +mode=q,unknown +mode=q)
	$(call model_refused,measure_trim,+params=$(MODEL_WORK)/trim_121.params +mode=f0 +trim=16,+trim=16 is not a trim code from 0 to 15)
	$(call model_refused,measure_tone,+params=$(MODEL_WORK)/ideal_100k.params +mode=thd +tone=20k +amplitude=1e-6,+tone=20k is not a positive number)
	$(call model_refused,measure_frequencies,+params=$(MODEL_WORK)/ideal_100k.params +mode=response +frequencies=$(MODEL_WORK)/garbled_frequencies.txt,garbled_frequencies.txt:2: expected one positive frequency)

# the three modes on the ideal 100 kHz file, and f0 at a tabled trim code
	printf '1e3\n1e5\n1e6\n' > $(MODEL_WORK)/frequencies.txt
	$(call model_accepted,measure_f0,+params=$(MODEL_WORK)/ideal_100k.params +mode=f0,\
		/ = / { figures++ } $$1 == "bp_f0_khz" && $$3 > 99.5 && $$3 < 100.5 { f0++ } $$1 == "bp_q" && $$3 > 0.99 && $$3 < 1.01 { q++ } \
		END { exit !(figures == 2 && f0 == 1 && q == 1) })
	$(call model_accepted,measure_trim_f0,+params=$(MODEL_WORK)/trim_121.params +mode=f0 +trim=15,\
		/ = / { figures++ } $$1 == "bp_f0_khz" && $$3 > 120.4 && $$3 < 121.6 { f0++ } $$1 == "bp_q" && $$3 > 0.99 && $$3 < 1.01 { q++ } \
		END { exit !(figures == 2 && f0 == 1 && q == 1) })
	$(call model_accepted,measure_response,+params=$(MODEL_WORK)/ideal_100k.params +mode=response +frequencies=$(MODEL_WORK)/frequencies.txt,\
		/ = / { figures++ } $$1 == "response" { lines++ } $$1 == "response" && $$2 == "ap" && $$3 == 100000 && $$4 > 0.99 && $$4 < 1.01 && ($$5 > 178 || $$5 < -178) { allpass++ } \
		END { exit !(figures == 0 && lines == 15 && allpass == 1) })
	$(call model_accepted,measure_thd,+params=$(MODEL_WORK)/ideal_100k.params +mode=thd +tone=20e3 +amplitude=20e-9,\
		/ = / { figures++ } $$1 == "lp_thd_dbc" && $$3 < -60 { small++ } END { exit !(figures == 1 && small == 1) })
