* nb_cascade and the blocks above the listed leaves, which signoff supplies
.include ../cells/nb_cascade.spice
.include ../cells/nb_section_b.spice
.include ../cells/nb_section_a.spice
.include ../cells/nb_section_c.spice
.include ../cells/nb_gm_fixed.spice
.include ../cells/nb_gm_resistor.spice
.include ../cells/nb_gm_tuned.spice
.include ../cells/nb_gm_tuned_double.spice
.include ../cells/nb_mim.spice
.include ../cells/nb_gm_tuned_steady.spice
