.subckt nb_unit_fast INP INN DP DN VBN EN VSS
* signal pair
* Half of nb_unit's pair length at twice its current keeps the same current density.
Xpair_p DP INP source_signal VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpair_n DN INN source_signal VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series switches
* One nb_unit switch for each tail, so each tail sees nb_unit's headroom.
Xswitch_a source_signal EN tail_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b source_signal EN tail_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tails
* Two nb_unit tail devices, each matched to the reference diode on its own.
Xtail_a tail_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_b tail_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
