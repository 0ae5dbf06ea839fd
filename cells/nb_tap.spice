.subckt nb_tap DP DN OUT VBN VDD VSS ratio=1
* source copy of DP
* nb_ota's load device scaled in width and its degeneration in length, so the copy carries ratio times one load's current
* at the load's own overdrive and drop.
Xsource_mirror source_middle DP source_degenerated VDD sky130_fd_pr__pfet_01v8_lvt w={8*ratio} l=0.6 ad={2.32*ratio} as={2.32*ratio} pd={16*ratio+0.58} ps={16*ratio+0.58}
Xsource_degeneration VDD source_degenerated VSS sky130_fd_pr__res_high_po_0p35 l={132/ratio}
Xsource_cascode OUT cascode_bias source_middle VDD sky130_fd_pr__pfet_01v8_lvt w={4*ratio} l=1 ad={1.16*ratio} as={1.16*ratio} pd={8*ratio+0.58} ps={8*ratio+0.58}
* feed of the sink diode from DN
Xfeed_mirror feed_middle DN feed_degenerated VDD sky130_fd_pr__pfet_01v8_lvt w={8*ratio} l=0.6 ad={2.32*ratio} as={2.32*ratio} pd={16*ratio+0.58} ps={16*ratio+0.58}
Xfeed_degeneration VDD feed_degenerated VSS sky130_fd_pr__res_high_po_0p35 l={132/ratio}
Xfeed_cascode sink cascode_bias feed_middle VDD sky130_fd_pr__pfet_01v8_lvt w={4*ratio} l=1 ad={1.16*ratio} as={1.16*ratio} pd={8*ratio+0.58} ps={8*ratio+0.58}
* sink diode and its copy
* Below a ratio of 1 they keep nb_ota's sizes, because the diode and its copy match each other and not the load, and
* a smaller device would only lower the sink pole.
Xsink_diode sink_middle sink VSS VSS sky130_fd_pr__nfet_01v8 w={0.8*max(ratio,1)} l=4 ad={0.232*max(ratio,1)} as={0.232*max(ratio,1)} pd={1.6*max(ratio,1)+0.58} ps={1.6*max(ratio,1)+0.58}
Xsink_diode_cascode sink sink sink_middle VSS sky130_fd_pr__nfet_01v8_lvt w={max(ratio,1)} l=0.5 ad={0.29*max(ratio,1)} as={0.29*max(ratio,1)} pd={2*max(ratio,1)+0.58} ps={2*max(ratio,1)+0.58}
Xsink_copy copy_middle sink VSS VSS sky130_fd_pr__nfet_01v8 w={0.8*max(ratio,1)} l=4 ad={0.232*max(ratio,1)} as={0.232*max(ratio,1)} pd={1.6*max(ratio,1)+0.58} ps={1.6*max(ratio,1)+0.58}
Xsink_copy_cascode OUT sink copy_middle VSS sky130_fd_pr__nfet_01v8_lvt w={max(ratio,1)} l=0.5 ad={0.29*max(ratio,1)} as={0.29*max(ratio,1)} pd={2*max(ratio,1)+0.58} ps={2*max(ratio,1)+0.58}
* cascode bias
Xcascode_bias cascode_bias VBN VDD VSS nb_cascode_bias
.ends nb_tap
