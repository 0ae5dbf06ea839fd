.subckt nb_ota DP DN DUMMY_P DUMMY_N OP1 OP2 ON1 ON2 VBN VDD VSS
* loads
* The mirror's overdrive is 0.30 V at tt and 0.40 V where the bias current peaks (ss, 1.6 V, 85 C, res low).
* Its offset current sets how far Gm3 must swing at code 0, so it takes the most area that keeps DP above 23 MHz at fast_hot.
* The idle units' dummy pairs return their current to the mirror drain, below the cascode, to keep their drains off DP.
Xload_p_mirror DUMMY_P DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* The cascode gates sit on the quiet bias node, so the cascodes are long and wide at no cost to the poles.
Xload_p_cascode DP cascode_bias DUMMY_P VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n_mirror DUMMY_N DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xload_n_cascode DN cascode_bias DUMMY_N VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feeds of the nmos diodes
Xfeed_p_mirror feed_p_middle DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfeed_p_cascode sink_p cascode_bias feed_p_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed_n_mirror feed_n_middle DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfeed_n_cascode sink_n cascode_bias feed_n_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos diodes
* An nfet_01v8 mirror matches better than lvt and has a threshold above its lvt self-cascode.
* W/L 0.2 gives 0.39 V of overdrive where the bias current peaks, for less offset current at the same sink pole.
Xsink_p_mirror sink_p_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The self-cascode stays small, because its gate loads the diode node.
Xsink_p_cascode sink_p sink_p sink_p_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink_n_mirror sink_n_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsink_n_cascode sink_n sink_n sink_n_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in-phase outputs
Xop1_source_mirror op1_source_middle DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xop1_source_cascode OP1 cascode_bias op1_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xop1_sink_mirror op1_sink_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xop1_sink_cascode OP1 sink_n op1_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop2_source_mirror op2_source_middle DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xop2_source_cascode OP2 cascode_bias op2_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xop2_sink_mirror op2_sink_middle sink_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xop2_sink_cascode OP2 sink_n op2_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverted outputs
Xon1_source_mirror on1_source_middle DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xon1_source_cascode ON1 cascode_bias on1_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xon1_sink_mirror on1_sink_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon1_sink_cascode ON1 sink_p on1_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon2_source_mirror on2_source_middle DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xon2_source_cascode ON2 cascode_bias on2_source_middle VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xon2_sink_mirror on2_sink_middle sink_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon2_sink_cascode ON2 sink_p on2_sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias
Xcascode_bias cascode_bias VBN VDD VSS nb_cascode_bias
.ends
