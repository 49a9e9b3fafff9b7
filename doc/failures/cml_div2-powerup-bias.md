# cml_div2: no toggling in a power-up run with the bias from iref

A power-up transient (supply ramp, uic) with vbn made from 100 uA into one diode-connected unit left both dividers and the clock buffer idle for the whole 2 ns run. The 100 uA has to charge the gates of about a hundred tail units (a few pF), so vbn needs tens of nanoseconds, and without tail current the divider sits at its symmetric point. With vbn held by a source the symmetric dividers latch during the ramp and toggle from the first clock edge. A lane bench that starts from a ramp must therefore let the bias settle first or start from the operating point, which toggles at every corner run here.
