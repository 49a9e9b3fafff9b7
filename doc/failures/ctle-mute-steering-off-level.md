# ctle1, ctle2: mute steering, off level and pull-up

The first steering pair had its bases pulled to the tail node in mission by an sg13_hv_nmos, which reverse-biases them by the tail resistor drop (0.5 V in ctle1, 0.6 V in ctle2). The circuit was correct, but `make ctle-ac` went from 12.9 to 101.6 CPU s at tt. From the `.nodeset` seed Newton no longer converged, so the bench dropped the seed and stepped all 128 operating points. Trials on the seed check deck showed that any HBT at zero or reverse Vbe does this, even a spare device with every terminal on vss, while one at 0.17 V or more forward does not. No solver option helped (itl1, gmin, rshunt, pivrel, reltol), and KLU refuses nodesets on nodes outside its matrix. The lane and model benches run the same step at every corner, so the cost would have reached CI. We now hold each steering base on a rhigh divider from its own input base to its own emitter, 0.27 to 0.33 V forward, and the seed converges again (15.9 CPU s at tt).

The first pull-up pmos was w=2u. At slow it left the steering bases 88 mV under vcc (base current at 105 C), and ctle1 let through a large part of a full-swing input. It is now w=8u, 19 to 27 mV under vcc at slow.

A steering pair of Nx=4, like the input pair, was also tried. It left more than Nx=2 at slow with the first off level (0.54 against 0.43 mV, make mute) and moved the common mode further, so Nx=2 was kept.
