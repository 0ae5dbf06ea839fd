.subckt nb_ota_single DP DN OP1 VBN VDD VSS
* loads
* nb_ota's 132 um degeneration on each PMOS mirror device, whose offset current Gm3 must cancel at code 0 like the other OTAs'.
* W/L 10 keeps a little more gm than nb_ota's, because Gm0's DP pole sits inside its active-resistor loop.
Xload_p_mirror load_p_middle DP load_p_source VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_p_degeneration VDD load_p_source VSS sky130_fd_pr__res_high_po_0p35 l=132
* The cascode gates sit on the quiet bias node, so the cascodes are long and wide at no cost to the poles.
Xload_p_cascode DP cascode_bias load_p_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_mirror load_n_middle DN load_n_source VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_n_degeneration VDD load_n_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xload_n_cascode DN cascode_bias load_n_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feeds of the nmos diodes
Xfeed_p_mirror feed_p_middle DP feed_p_source VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfeed_p_degeneration VDD feed_p_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xfeed_p_cascode sink_p cascode_bias feed_p_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed_n_mirror feed_n_middle DN feed_n_source VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfeed_n_degeneration VDD feed_n_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xfeed_n_cascode sink_n cascode_bias feed_n_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos diodes
* An nfet_01v8 mirror matches better than lvt and has a threshold above its lvt self-cascode.
* nb_ota's W/L of 0.2 on a larger area, which the single output branch leaves room for.
Xsink_p_mirror sink_p_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The self-cascode stays small, because its gate loads the diode node.
Xsink_p_cascode sink_p sink_p sink_p_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_n_mirror sink_n_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsink_n_cascode sink_n sink_n sink_n_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the one in-phase output
* Gm0 keeps only the branch that feeds V0, so no signal current flows into the VCM pin.
Xop1_source_mirror op1_source_middle DP op1_source_source VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xop1_source_degeneration VDD op1_source_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xop1_source_cascode OP1 cascode_bias op1_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xop1_sink_mirror op1_sink_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xop1_sink_cascode OP1 sink_n op1_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias
Xcascode_bias cascode_bias VBN VDD VSS nb_cascode_bias
.ends nb_ota_single
