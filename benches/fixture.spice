.include pins.spice

* output loads read through 0 V sources
Vlp ilp lp_load 0
Vhp ihp hp_load 0
Vbp ibp bp_load 0
Vbs ibs bs_load 0
Vap iap ap_load 0
XRLP lp_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
XRHP hp_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
XRBP bp_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
XRBS bs_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
XRAP ap_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
