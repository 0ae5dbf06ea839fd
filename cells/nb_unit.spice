.subckt nb_unit INP INN DP DN DUMMY_P DUMMY_N VCM VBN EN ENB VSS
* signal pair
* The bias multiplier's M1 device, so the pair runs at M1's current density.
Xpair_p DP INP source_signal VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpair_n DN INN source_signal VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy pair
* The pair's own device, so the load mirrors carry the same current at every code.
* Its drains land on the load mirror drains below the cascodes, so DP and DN carry only the signal drains.
Xdummy_p DUMMY_P VCM source_dummy VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy_n DUMMY_N VCM source_dummy VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* steering switches
* Minimum width is enough, with about 1 mV across the closed switch and under 1 fA through the open one.
Xswitch_signal source_signal EN tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_dummy source_dummy ENB tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail
* Wide enough for weak inversion and a saturation voltage near 60 mV, 8 um2 for about 2.6% current matching.
Xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
