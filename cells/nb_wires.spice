.subckt nb_top_wires ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3 VSS
* estimated wire loads of the output lines and static pins
CLP ILP VSS 200f
CHP IHP VSS 200f
CBP IBP VSS 200f
CBS IBS VSS 200f
CAP IAP VSS 200f
CC0 CODE0 VSS 100f
CC1 CODE1 VSS 100f
CC2 CODE2 VSS 100f
CC3 CODE3 VSS 100f
CPD PD VSS 100f
CT0 TRIM0 VSS 100f
CT1 TRIM1 VSS 100f
CT2 TRIM2 VSS 100f
CT3 TRIM3 VSS 100f
.ends nb_top_wires
