# dfe_core: L1 pairs at the edge of the model

L1's track and hold pairs had one stripe each at the full 3 mA tail, which is the
current limit that the npn13G2 model card states for Nx=1 (its knee current is
2.25 mA a stripe). At the lane's operating point at tt one device carried 3.02 mA with
an internal Vbc of +0.61 V. At slow the transparent L1 then lagged the summer output so
far that marginal ones were decided as zeros (`doc/failures/dfe_core-h1-loop-slow.md`).

Both pairs now have two stripes (Nx=2), 1.5 mA a stripe. The headroom bench reports
the internal Vbc of every HBT (base terminal to the VBIC node collCI) and judges the
L1 pairs against 0 V. They still read +0.20 to +0.59 V over the five points, so that
limit stays unmet. A conducting hold device has its base on the high output and its
collector on the low one, so its Vbc is at least the 300 mV swing in this topology,
and a track device has its base on the summer output, which sits above the L1 low
level. Four stripes would take off another 80 mV of collector drop and double the load
on the summer. Run: `make headroom`, folders `build/dfe/headroom_*`, schematic.
