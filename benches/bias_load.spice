* the decode's lines while running, following the supply, at one trim code
.subckt running_lines VDD VSS sleep sleepb ten0 ten1 ten2 ten3 trim=9
Vsleep sleep VSS 0
Esleepb sleepb VSS VDD VSS 1
Eten0 ten0 VSS VDD VSS {floor(trim/1)-2*floor(trim/2)}
Eten1 ten1 VSS VDD VSS {floor(trim/2)-2*floor(trim/4)}
Eten2 ten2 VSS VDD VSS {floor(trim/4)-2*floor(trim/8)}
Eten3 ten3 VSS VDD VSS {floor(trim/8)-2*floor(trim/16)}
.ends

* the core's tail reference diode, eight unit tails in parallel
.subckt tail_reference D VSS
XTAIL1 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
