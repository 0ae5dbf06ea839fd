.subckt nb_top_wires ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 VSS
* estimated wire loads of the output and code lines
CLP ILP VSS 200f
CHP IHP VSS 200f
CBP IBP VSS 200f
CBS IBS VSS 200f
CAP IAP VSS 200f
CC0 CODE0 VSS 100f
CC1 CODE1 VSS 100f
CC2 CODE2 VSS 100f
CC3 CODE3 VSS 100f
.ends nb_top_wires
