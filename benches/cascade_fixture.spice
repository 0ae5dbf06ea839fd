.include pins.spice

* output load read through a 0 V source
Vout iout out_load 0
XROUT out_load reference 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
