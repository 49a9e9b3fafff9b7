# idac: overshoot on a full-scale code step

The first idac used w=4u l=4u unit sources and no capacitor on their common gate. A step from code 0 to 63 overshot to about twice full scale and needed more than 5 ns to come back. The cause is that an off bit's source sits in triode with its drain at 0 V, where its gate-drain capacitance is half the channel, so 63 drains rising together kick the shared gate up by about 70 mV. The gate recovers only through the reference diode, which was slow with about 8 pF of unit gates on it. Units of w=1u l=1u and a 2.4 pF cap_cmim on the gate cut the overshoot to about 15% and the settling to 0.5 LSB to about 2.5 ns. A steering DAC with a dump path would remove the kick but would draw the unused current from a supply all the time.
