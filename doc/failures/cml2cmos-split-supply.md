# cml2cmos: clock stuck with vcc high and vdd low

With ss devices at 105 C, `vcc` at 2.625 V and `vdd` at 1.14 V, each inside its 5%, the `clk2g` converter gave no clock. Its output sat between 1.127 and 1.156 V, and the data converter beside it switched only partly (`bench/cmos/converter.py --corner slow_vcc_high_vdd_low --cell` with the previous circuit, run folder `build/cmos/before_slow_vcc_high_vdd_low`, schematic). The bench stopped with "too few clock periods". Every corner and every crossed case so far moved both supplies together, so no bench had seen it.

The pair's gates came from the followers and their 2:1 divider, so their level was two thirds of `vcc` less one Vbe: 1.12 to 1.14 V on average and up to 1.255 V. The pmos mirror node follows `vdd` and sat at 0.50 V. The tail then rose to 0.41 V and left the pair about 0.09 V between drain and source. The pair worked in triode, the mirror output `b` never went under 0.39 V, and the first inverter did not switch.

## Fix

The level is now set from `vdd`. Each input reaches its gate through a 26 kohm rhigh resistor with a 96 fF cap_cmim across it, and an nmos sink on the gate draws a current through it. The sinks mirror the current of a third resistor of the same kind from `vcc` to a node held close to `vdd` by a pmos source, so the drop in each input resistor follows `vcc - vdd` and the gates sit at a fixed distance under `vdd`. The followers are gone with it. At the same case the gates now read 0.843 to 1.053 V, the tail 0.235 V at its lowest, and `clk2g` 49.7% (52.0% from `cml_div2`) (`make crossed CROSSED_BLOCKS=converter`, run folder `build/crossed/slow_vcc_high_vdd_low/converter`, schematic). The amplifier also changed on the way (see the failure note on the single mirror's duty cycle).

`kit.CROSSED` gained four split-supply cases (`vcc` high with `vdd` low and the reverse, at ss 105 C and at ff -40 C), and `make crossed` runs them for every block.
