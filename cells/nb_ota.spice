.subckt nb_ota DP DN DUMMY_P DUMMY_N OP1 OP2 ON1 ON2 VBN VDD VSS
* loads
* Each PMOS mirror device has its own 132 um of res_high_po, which drops about 0.16 V at tt and 0.2 V where the bias current peaks (ss, 1.6 V, 85 C, res low).
* The degeneration cuts each copy's offset current, which Gm3 must cancel at code 0, to about 0.6 of an undegenerated mirror.
* 132 um rather than 150 um leaves the output mirrors and the pairs room at the current of TRIM 15 and still keeps 4 sigma of code-0 range at a trimmed code.
* W/L 13 leaves the device near weak inversion, so the whole drop from VDD to DP stays 80 mV below the first cut's at that corner.
* The idle units' dummy pairs return their current to the mirror drain, below the cascode, to keep their drains off DP.
Xload_p_mirror DUMMY_P DP load_p_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p_degeneration VDD load_p_source VSS sky130_fd_pr__res_high_po_0p35 l=132
* The cascode gates sit on the quiet bias node, so the cascodes are long and wide at no cost to the poles.
Xload_p_cascode DP cascode_bias DUMMY_P VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_mirror DUMMY_N DN load_n_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_n_degeneration VDD load_n_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xload_n_cascode DN cascode_bias DUMMY_N VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feeds of the nmos diodes
Xfeed_p_mirror feed_p_middle DP feed_p_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfeed_p_degeneration VDD feed_p_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xfeed_p_cascode sink_p cascode_bias feed_p_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed_n_mirror feed_n_middle DN feed_n_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfeed_n_degeneration VDD feed_n_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xfeed_n_cascode sink_n cascode_bias feed_n_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos diodes
* An nfet_01v8 mirror matches better than lvt and has a threshold above its lvt self-cascode.
* W/L 0.2 gives 0.39 V of overdrive where the bias current peaks, and 3.2 um2 takes the sink node's spare pole margin for matching.
Xsink_p_mirror sink_p_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* The self-cascode stays small, because its gate loads the diode node.
Xsink_p_cascode sink_p sink_p sink_p_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_n_mirror sink_n_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xsink_n_cascode sink_n sink_n sink_n_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in-phase outputs
Xop1_source_mirror op1_source_middle DP op1_source_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xop1_source_degeneration VDD op1_source_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xop1_source_cascode OP1 cascode_bias op1_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xop1_sink_mirror op1_sink_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xop1_sink_cascode OP1 sink_n op1_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop2_source_mirror op2_source_middle DP op2_source_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xop2_source_degeneration VDD op2_source_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xop2_source_cascode OP2 cascode_bias op2_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xop2_sink_mirror op2_sink_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xop2_sink_cascode OP2 sink_n op2_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverted outputs
Xon1_source_mirror on1_source_middle DN on1_source_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xon1_source_degeneration VDD on1_source_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xon1_source_cascode ON1 cascode_bias on1_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xon1_sink_mirror on1_sink_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xon1_sink_cascode ON1 sink_p on1_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon2_source_mirror on2_source_middle DN on2_source_source VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xon2_source_degeneration VDD on2_source_source VSS sky130_fd_pr__res_high_po_0p35 l=132
Xon2_source_cascode ON2 cascode_bias on2_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xon2_sink_mirror on2_sink_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xon2_sink_cascode ON2 sink_p on2_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias
Xcascode_bias cascode_bias VBN VDD VSS nb_cascode_bias
.ends
