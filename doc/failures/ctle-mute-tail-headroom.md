# ctle1, ctle2: lv tail drains over 1.2 V under mute

With the steering pairs alone, `make ctle-op` put the sg13_lv tail drains at 1.19 V at fast and 1.30 V at 2.625 V and 105 C under mute (schematic), over the 1.2 V ceiling of the tails and close to the 1.32 V rating. Mute is held for the whole offset calibration, so this is a stress in use and not a glitch. The cause is the steering itself. Under mute the steering bases go to vcc, the emitters follow 0.3 V (ctle1) and 0.17 V (ctle2) above their mission level, and the 200 ohm between emitter and tail drops the same 0.5 or 0.6 V as in mission.

The fix is different in the two stages, because their inputs differ. ctle1's input pair is cut off by only about 0.16 V at the top of a pad swing, so its emitters must stay where they are. A 3u sg13_hv_nmos from each tail node to vss, gated by `mute`, draws about 0.9 mA more through the 200 ohm, and the tail node drops to 1.12 V at 2.625 V and 105 C. The extra current also lowers ctle1's outputs by 0.07 to 0.12 V, which gives ctle2's input pair that much more cut-off. ctle2 spends part of it on a 20 ohm rppd between each steering emitter and its emitter node, which drops the emitters and the tails by 60 mV under mute (1.14 V at 2.625 V and 105 C) and carries no current in mission. ctle1's steering pull-ups went from 8u to 16u, because the larger steering current raised the steering Vbe and with it the ctle1 leakage (12.1 mV against 16.1 mV at slow with a held full-swing input).

Figures after the fix (schematic): every tail node from 0.67 to 1.14 V under mute at the five cases of `make ctle-op`, the mission rows within 1 mV of before, `make mute` 0.26, 0.35 and 0.19 mV at tt, slow and fast against 0.26, 0.31 and 0.21 mV before, and `make ctle-ac` with the boost at 8 GHz +0.02 to +0.06 dB at tt (+0.02 to +0.07 dB at slow and fast) and the bandwidth -0.1 to -0.3% at every corner over all 64 pairs.

What was tried and not kept:

- A cascode of sg13_hv_nmos under the 200 ohm, from a gate divider on vcc. By estimate it has no room: at slow and -40 C with a full-swing input the tail node is at 0.41 V in mission, so the cascode must pass 2.5 mA with under 0.16 V across it. That takes an hv device near 100 um wide, whose channel would more than double the capacitance on the tail node and move the boost by several tenths of a dB. Lowering the 200 ohm to make room changes the same response. It was not simulated.
- An 800 ohm rppd ahead of an 8u switch in ctle1, so that the switch's capacitance sits behind the resistor. ctle1's tails came to 1.09 V, but with the other two changes the boost at 8 GHz moved by up to 0.125 dB at ctle1 code 0 (`make ctle-ac CORNER=tt`, and the same on copies with one part removed at a time). The resistor accounted for 0.03 dB of it and the 8u switch for about 0.065 dB, so the switch now is 3u with no resistor (+0.063 dB at most with all the changes).
- 40 ohm in ctle2's steering emitters with the 8u pull-ups in ctle1. The tails reached 1.085 V, but the summer input kept 1.56 mV of a held full-swing input at slow, against 0.18 mV before. ctle2 had lost more cut-off to the resistor than ctle1's lower outputs gave it, and ctle1 leaked more at the larger steering current.
