# Failures met while building the model bench

Each entry gives what failed, its cause and the fix. None of them touched a circuit.

| Failure | Cause | Fix |
|---|---|---|
| A DC sweep of the four transconductor blocks took 4 minutes for 401 points. | Every point of the sweep failed plain Newton iteration and fell back to dynamic gmin stepping, with or without a larger iteration limit. | benches/model_blocks.spice drives the moving inputs with a 1 ms ramp and linearizes the transient onto a 2 mV grid. It takes about 3 s, its values match the DC sweep to 1e-5, and its charging currents are about 1e-4 of the table's. |
| The first admittance run printed zero for every node. | ngspice expands no variable inside `alter @name[acmag]`, so the loop over the forcing sources altered nothing and printed no error. | The four AC runs are written out, one for each forcing source. |
| The core's AC run in the model bench printed "Error: missing if condition" four times, although its figures were right. | ngspice reports a comment line inside a control block's if as a missing condition. signoff strips comments from the decks that it runs, so the ac bench never shows it. | benches/model.py includes the bench's own files without their comment lines, as signoff runs them, and still refuses any ngspice error. |
| The model's response mode missed the time-stepped model by 1.0% to 1.5% at 10 f0 with C0 = 1 pF and every lag at 50 ns. | Backward Euler on V0 and the lags adds a first-order error at ten times f0. | V0 and the lags take the second-order backward difference, with backward Euler only on the first step after the step size changes. The bound of 1% was kept. |
| The testbench's offset case expected f0 to be unchanged by table offsets, and missed by 0.91%. | The offsets move the DC point to where the tanh slope is lower, so the expectation was wrong. | The case compares with the closed-form slope at the shifted point, within the same tolerance. |
| The first trim run printed a negative gm for the replica pair at every trim code. | A 0 V source that holds a drain carries minus that device's drain current, and the difference was taken in the order of the devices. | benches/model.py takes the difference in the order of the sources, which gives the true device's drain current less the other's, and refuses a gm that is not positive. |
| With the trim pins in place, the model stopped on "TRIM0 to TRIM3 are not all driven" while the pins read 1001. | Icarus 13's $isunknown reports these pins unknown whatever they hold. | The model tests the reduction ^{trim3, trim2, trim1, trim0} against x, and PD against 0 and 1, which a short Icarus case confirmed for known and unknown values. |
| The measuring top drove the trim pins from bits of one vector, and the model read their old values until the next delay. | Icarus passes a whole variable on to an input port at once, but a bit of a vector only through a scheduled update. | The measuring top drives the five pins from five variables of their own. |
| Reading the trim pins in every table lookup slowed the testbench's parasitics case from 17.6 s to 23.8 s. | Each lookup of Gm2 and Gm3 tested the pins and indexed the table again, many times a step. | The model reads the pins once at each step, operating point and small-signal solution, and the case took 18.3 s again. |
