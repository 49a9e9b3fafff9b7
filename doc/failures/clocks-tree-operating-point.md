# Clock tree bench: operating point diverges cold at low supply

At 2.375 V and -40 C (slow process) the tree bench stopped in its operating point with NaN on every node, after dynamic gmin stepping failed. The same deck converged at the three corners. A `.nodeset` of 0.65 V on `vbn`, the gate of every tail, lets the operating point converge there, so the tree and headroom benches now carry it. The lane deck has the same bias net and may need the same first guess at that condition.
