# DFE block benches: no Newton operating point with the idac cells

The DFE block benches (`make dfe-gains`, `dfe-pulse`, `dfe-errlevel`, `dfe-h1loop` and
`headroom`) used to load the DAC nodes of `dfe_core` and the error latch with ideal current
sinks and 10 fF each. With the lane's ten `idac` cells in their place, every deck stopped
in its operating point at tt (schematic, `make dfe-gains`, run folder
`build/dfe/gains_tt_25C_2.5V`). Newton, dynamic and true gmin stepping, source stepping
and the transient operating point all failed, and the log showed the HBT temperature
limiter's NaN and then "Timestep too small" at the summer's main pair `xdfe.xqm0p`.

We did not trace the cause further. The lane's operating point notes found the same NaN at
the first iteration on nodes between transistors that are off, and an idac at code zero has
six of them (the unit drains behind open bit switches), which fits.

The benches already fall back to a power-up from zero (`kit.from_power_up`, the lane's
start with its 6 us settle) when Newton fails, so every deck still ran. The failed attempt
is not cheap (the h3 deck of that run had spent 66 CPU s in it when looked at), so
`mk/dfe.mk` now passes `--power-up` to every DFE bench (`DFE_START`), and the decks start
from the power-up at once. The tt gains run, which still tried Newton first, took 470 CPU s
for its seven decks.
