# dfe_core: tap pairs short of headroom hot and at full-scale codes

The headroom bench used to apply the 0.3 V Vce floor at 2.375 V only, so at 2.625 V
and 105 C it passed an h3 device at 0.207 V. A conducting tap device has its base on
a latch output whose high level is vcc and its collector on the summer output, so its
Vce is its Vbe less the summer drop on that side, whatever vcc is. Hot, Vbe is lower,
and full-scale codes add their current to the drop.

The bench now applies every floor at every point and has two full-scale points. With
the clock through `clk_buffer` and the other fixes of this round, the lowest
conducting tap Vce is 0.229 V at 2.625 V and 105 C (half-scale codes), 0.121 V at
2.375 V and 105 C (full scale, 0.195 V once the CTLEs got their mute steering) and 0.226 V at 2.375 V and -40 C (full scale). The
same full-scale points drive the summer main pair to an internal Vbc of +0.88 V.

This is not fixed. The summer drop at full input and full codes is about 0.6 V, and
the two levers both cost something that the lane relies on. Smaller loads cut the
drop but also the tap range, the trim range (150 ohm is the least that keeps 50 mV of
trim at the highest gain) and the output common mode. Tap bases below vcc need a
level shift in the latches, which raises the Vbc of their own track pairs. Run:
`make headroom`, folders `build/dfe/headroom_*`, schematic.
