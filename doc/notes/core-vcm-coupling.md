# Signal current in the VCM pin

The first whole-circuit benches tied Gm0's three unused outputs to the core's VCM pin and returned the five output loads and the input source to the same pin. VCM reaches the core through 100 Ohm of series resistance, so every output's signal current moved VCM. VCM is the reference of every pair in the core, and the error came back into all five outputs.

## Cause

A signal current with no return of its own was sent into a reference node. Gm0's spare outputs carry copies of Gm0's signal current, and the loads carry the output currents.

## Fix

Gm0 is now built on nb_ota_single, which has only the OP1 branch that feeds V0 back, so no signal current of Gm0 leaves the core. The architecture allowed Gm0 to drop its spare branches for the loop margin, and this also halves the capacitance of its diode nodes. The bench fixture returns the loads and the input source to the reference source itself, as the stages around the filter would, and not through the VCM pin's resistance. The VCM pin now connects only to gates, the reference inputs of the four transconductors and the dummy pairs.
