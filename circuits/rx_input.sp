* rx_input: pads, ESD and 100 ohm termination with a bypassed centre tap
.subckt rx_input inp inn vct vcc vss

* pad metal
* The kit's bondpad model is empty, so we draw the pad as 100 fF of metal a side
* (pad, probe ring and the short run to the termination).
xcpadp inp vss cparasitic c=100f
xcpadn inn vss cparasitic c=100f

* ESD
* 2 kV diodes, about 48 fF a side at the pad common mode (27 fF to vcc, 21 fF to vss)
xesdvccp vcc inp vss diodevdd_2kv
xesdvssp vcc inp vss diodevss_2kv
xesdvccn vcc inn vss diodevdd_2kv
xesdvssn vcc inn vss diodevss_2kv

* termination
* 50 ohm a side, w=10u keeps the 4 mA peak of an 800 mVppd transmitter at 0.4 mA/um
xrtp inp vct vss rppd w=10u l=1.654u b=0
xrtn inn vct vss rppd w=10u l=1.654u b=0

* centre tap
* 6:1 divider of one unit body, vct = 6/7 vcc (2.142 V at 2.5 V), 1.23 kohm source;
* the CTLE1 base currents pull it to 2.134 V
xrtop vcc vct vss rppd w=1u l=5.23u b=0
xrbot vct vss vss rppd w=1u l=32.7u b=0
* 2 pF bypass: 80 ohm at 1 GHz against a 1.23 kohm divider
xcbyp vct vss cap_cmim w=36.5u l=36.5u
xcwct vct vss cparasitic c=20f

.ends rx_input
