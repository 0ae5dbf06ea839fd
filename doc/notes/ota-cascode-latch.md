# OTA cascode bias latch at power-up

The tran bench at slow_cold read a THD of -28 dBc and an amplitude error of 9.8 dB. From power-up, V0 sat at VDD and V1 and V2 near 0 V until about 250 us, long after the bias current had settled at 11 us.

## Cause

The diode that sets the PMOS cascode gates was fed by two extra copies of the OTA's own NMOS sinks. The sinks take their current from the PMOS feed mirrors, which carry no current while their cascodes are off. The OTA therefore had a second operating point with no current in the loads, the sinks and the cascode bias together, and the supply ramp at ss and -40 C left it there.

## Fix

The cascode bias diode is now fed by ten copies of the unit tail from VBN, which carry current as soon as the bias has started, whatever the OTA does. The diode's length went from 1.25 um to 2.5 um, because it now carries half of the current that it carried before and must give the same gate voltage. The tran bench at slow_cold then reads -63.5 dBc THD and a worst amplitude error of 0.51 dB (`signoff sim signoff/biquad.toml tran --corner slow_cold`, schematic), and the ac bench at tt is unchanged at 0.69 dB.
