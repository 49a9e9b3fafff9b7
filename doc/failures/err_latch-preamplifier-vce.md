# err_latch: preamplifier over 1.5 V Vce at full-scale taps

`make headroom` holds every HBT to 1.5 V Vce. At 2.375 V and -40 C with every tap at
full scale, the error latch's preamplifier device `xqpa` reached 1.504 V. The summer
output `s0p` fell to 1.698 V there, so the device was almost off (0.16 mA). Its
collector then sat 32 mV below vcc on the 200 ohm load, and its emitter followed the
low base down to 0.839 V. The supply hardly matters, because the summer output and the
collector both hang from vcc. What sets the Vce is the summer's drop with full-scale taps
plus the device's Vbe, and the cold raises the Vbe.

## Fix

Both preamplifier loads now hang from one 17 ohm rppd to vcc (`xrcm`). The tail's
1.4 mA, plus whatever the dLev and trim DACs sink, flows through it, so both outputs
sit at least 24 mV lower and `xqpa` reads 1.479 V at that point. The resistor carries
only common-mode current, so the threshold, the trims and the gain do not move:

| Figure | Before | After |
|---|---|---|
| highest `xqpa` Vce, `make headroom` | 1.504 V | 1.479 V |
| dLev LSB at the summer input, tt / fast / slow (`make dfe-gains`) | 7.602 / 6.268 / 9.126 mV | 7.605 / 6.271 / 9.129 mV |
| error trim LSB at the summer input, tt / fast / slow | 1.079 / 0.889 / 1.295 mV | the same |
| decision point at 32 dLev codes, at `s0`, tt (error latch alone, DC) | 320.20 mV | 320.35 mV |
| lowest latch input with the threshold at full scale, 2.375 V, -40 C (error latch alone, DC) | vcc - 0.435 V | vcc - 0.475 V |
| `make err-step CORNER=tt`: error at half a UI, memory | -0.81 mV, -0.65 mV | -0.61 mV, -0.46 mV |

`make dfe-errlevel` gave the same decisions before and after at tt, slow and fast.
The decision point at zero code did not move (under 1 uV).

## What was tried

A 20 ohm and a 25 ohm resistor gave 1.476 and 1.469 V. With 20, 22.5 and 25 ohm,
together with the new `cml_latch`, `make dfe-gains` stopped at its first operating
point at one or two of the three corners ("timestep too small" at `xdfe.xqm0p`), while
each change alone ran. With 17 ohm it runs at all three corners. That is Newton from zero on the
bench's deck, not the circuit, so any later change can stop it again.
