.subckt nb_cascode_bias CASCODE_BIAS VBN VDD VSS
* Ten unit tails from VBN feed the diode, so the cascodes never share a zero-current state with the outputs they carry.
* Its length is twice that of a diode fed with the whole tail current, for the same gate voltage at half the current.
Xbias_diode CASCODE_BIAS CASCODE_BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias_tail1 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail2 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail3 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail4 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail5 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail6 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail7 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail8 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail9 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_tail10 CASCODE_BIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nb_cascode_bias
