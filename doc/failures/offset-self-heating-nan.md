# Offset bench: NaN at rising clock edges with self-heating

The offset runs of tt sample 1 stopped with "The temperature limiting function
received NaN" and "Timestep too small ... trouble with xbias.xqb8" in the search,
with the landed deck (at 2.156 us, `build/signoff/base_tt`) and with the new one (at
2.105 us, `build/signoff/t1_tt`). Sample 2 ran through both. Every stop met came on the
first time step into a rising edge of the bench clock, where L1 0 and the error latch
go into hold and L1 1 into track. The time step is cut to 1e-20 s there and every retry
of the step fails again.

The device named is not the cause. With the HBT self-heating turned off in the bias
block alone (`selft=0` on its nine devices, a diagnosis deck only), the same run stopped
at the same edge, now naming `xerr.xq6`, the first self-heating device that ngspice
evaluates after the bias block. With self-heating off in `dfe_core` alone, or in
`err_latch` alone, the run still stopped, at other rising edges (2.015 and 2.168 us).
With self-heating off in every HBT the run passed the edge. The NaN therefore enters
through the thermal node of some latch or clock device and then reaches every VBIC
instance, and no single block holds it. The run folders are `build/exp/diag_*`
(schematic, tt sample 1, clock running from 2 us with every code at 0, stopping at
2.186 us without these changes).

Remedies tried on that deck:

| Change | Result |
|---|---|
| `.option rshunt=1e12` | stops at the same edge |
| `.option gmin=1e-10` | stops at the same edge |
| `trtol=20` | stops at 1.999 us, during the slow first edge |
| a 600 MHz sine on an isolated 1 pF node to keep the steps short | stops earlier, at 2.039 us |
| breakpoints every 100 ps from 2.17 us | passes the edge, at 2.5 times the time points a period (195 against 78) |
| 40 ps clock edges (clock running alone, no search) | stops at the third edge |

None of them is cheap and sure, and self-heating is what the bench measures (the
latches' memory), so it stays on. `bench/offset.py` instead runs a stopped run again
from the start with another `reltol` (1e-4, then 0.8e-4, 1.25e-4, 0.9e-4 and 1.1e-4),
which moves every time step after the power-up, and prints `attempts`. Only this NaN and
a missed stop are run again; any other ngspice error fails the sample at once. tt sample
1 needed three attempts for the short way and two for the whole search
(`build/signoff/t2_tt`), so the hazard costs CPU and remains: a sample whose five
attempts all stop fails the check.

A second hazard came up in the sign-off runs. The first attempt of fast sample 4 took
88,735 time points for its first 23 clock periods (about 3,900 a period against 80) and
then missed a stop, so it was run again and passed; the sample cost 655 CPU s. The first
attempt of tt sample 12 crawled the same way, at about 5 CPU s a period, and was stopped
by hand after 9 CPU minutes at period 106, so that sample gave no figures. A crawl that
never misses a stop would run into the bench's 35 minutes.
