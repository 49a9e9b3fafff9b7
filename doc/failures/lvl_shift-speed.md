# lvl_shift: slow first cut

The first level shifter had w=0.5u l=1u pmos loads feeding w=4u output inverters and took 1.7 ns to pull `outb` down at tt, so it did not reach the rail inside a 2 ns bench window. The pmos loads were made w=1u l=0.45u and the output inverters w=2u/1u. It now switches in 0.6 to 0.8 ns at tt and up to 1.2 ns at slow, which is ample for code and mute changes.
