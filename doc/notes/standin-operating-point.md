# Stand-in operating point in the linearity cases

After the ideal stand-in of nb_top (tests/cases/ideal_top.spice) gained the power-down logic, the case linearity_forced_collapse printed no figure. The linearity deck mirrors the tail current from node IB of the part, and the stand-in without a bias has no IB of its own, so the gate of the deck's diode floated. The operating point was singular, ngspice fell back to a transient start, and with 700 nA forced into V0 beyond Gm3's 500 nA limit that start left the stand-in's Gm3 saturated, so the band-pass lost its lower edge. Before the power-down logic the same fallback happened to land in the right state, so the case passed by chance.

The stand-in now ties IB to VSS through 1 TOhm, which passes half a picoampere in the stand-in with a bias and removes the floating node. The operating point converges directly, and all ten linearity cases and every measurement case pass (`make linearity-test`, `python3 tests/run_measure_tests.py` on commit b9b0753).
