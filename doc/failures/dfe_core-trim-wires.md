# DFE core and error latch: trim and threshold wires

The trim and dLev ports of `dfe_core` and `err_latch` reached the summer and
preamplifier outputs through the kit's `Rparasitic` at 5 ohm, because a subcircuit
cannot short two of its own ports. The sign-off netlist check refused the cells,
since it finds no `.subckt Rparasitic` among the cells it is given, so no lane bench
ran at all. The wires are now short `rsil` resistors (w=2u, l=1u, about 5 ohm),
which the check accepts. The lane bench's block step gave the same summer gain and
h1 step at typical before and after the change (1.321 and 2.57 mV at the summer output).
