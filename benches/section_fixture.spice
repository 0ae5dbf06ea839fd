* a section alone, with the cascade's bias, decode and tail reference diode
.include pins.spice
.include bias_load.spice

XBIAS vdd 0 vbn sleep sleepb ten0 ten1 ten2 ten3 nb_bias
XDECODE vdd 0 code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb ten0 ten1 ten2 ten3 tenb0 tenb1 tenb2 tenb3 nb_decode
XTAIL vbn 0 tail_reference

* output load read through a 0 V source
Vout out out_load 0
XROUT out_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1
