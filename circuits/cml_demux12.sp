* cml_demux12: 1:2 CML demultiplexer, data and outputs at level D, clock at level K
.subckt cml_demux12 dp dn ckp ckn q0p q0n q1p q1n vbn vcc vss

* latch a, samples on the rising edge
xrap vcc ap vss rppd w=1u l=2.06u b=0  $ 600 ohm: 300 mV a side at 0.5 mA
xran vcc an vss rppd w=1u l=2.06u b=0  $ 600 ohm: 300 mV a side at 0.5 mA
xqa1 an dp at vss npn13G2 Nx=1  $ one stripe for 0.5 mA
xqa2 ap dn at vss npn13G2 Nx=1
xqa3 an ap ah vss npn13G2 Nx=1  $ hold pair as large as the track pair: hold gain above 1
xqa4 ap an ah vss npn13G2 Nx=1
xqa5 at ckn atail vss npn13G2 Nx=1  $ one stripe: the least load on the shared 4 and 2 GHz clocks
xqa6 ah ckp atail vss npn13G2 Nx=1
xma atail vbn vss vss sg13_lv_nmos w=4u l=1u m=5  $ 5 units: 0.5 mA

* latch b, devices as in latch a, passes the sample on after the rising edge
xrbp vcc q1p vss rppd w=1u l=2.06u b=0
xrbn vcc q1n vss rppd w=1u l=2.06u b=0
xqb1 q1n ap bt vss npn13G2 Nx=1
xqb2 q1p an bt vss npn13G2 Nx=1
xqb3 q1n q1p bh vss npn13G2 Nx=1
xqb4 q1p q1n bh vss npn13G2 Nx=1
xqb5 bt ckp btail vss npn13G2 Nx=1
xqb6 bh ckn btail vss npn13G2 Nx=1
xmb btail vbn vss vss sg13_lv_nmos w=4u l=1u m=5

* latch c, devices as in latch a, samples on the falling edge, half a period earlier
xrcp vcc cp vss rppd w=1u l=2.06u b=0
xrcn vcc cn vss rppd w=1u l=2.06u b=0
xqc1 cn dp ct vss npn13G2 Nx=1
xqc2 cp dn ct vss npn13G2 Nx=1
xqc3 cn cp ch vss npn13G2 Nx=1
xqc4 cp cn ch vss npn13G2 Nx=1
xqc5 ct ckp ctail vss npn13G2 Nx=1
xqc6 ch ckn ctail vss npn13G2 Nx=1
xmc ctail vbn vss vss sg13_lv_nmos w=4u l=1u m=5

* latch d, devices as in latch a, holds that bit through the rising edge
xrdp vcc ep vss rppd w=1u l=2.06u b=0
xrdn vcc en vss rppd w=1u l=2.06u b=0
xqd1 en cp dt vss npn13G2 Nx=1
xqd2 ep cn dt vss npn13G2 Nx=1
xqd3 en ep dh vss npn13G2 Nx=1
xqd4 ep en dh vss npn13G2 Nx=1
xqd5 dt ckn dtail vss npn13G2 Nx=1
xqd6 dh ckp dtail vss npn13G2 Nx=1
xmd dtail vbn vss vss sg13_lv_nmos w=4u l=1u m=5

* latch e, devices as in latch a, passes it on together with q1
xrep vcc q0p vss rppd w=1u l=2.06u b=0
xren vcc q0n vss rppd w=1u l=2.06u b=0
xqe1 q0n ep et vss npn13G2 Nx=1
xqe2 q0p en et vss npn13G2 Nx=1
xqe3 q0n q0p eh vss npn13G2 Nx=1
xqe4 q0p q0n eh vss npn13G2 Nx=1
xqe5 et ckp etail vss npn13G2 Nx=1
xqe6 eh ckn etail vss npn13G2 Nx=1
xme etail vbn vss vss sg13_lv_nmos w=4u l=1u m=5

* wire loads
xcap ap vss cparasitic c=3f  $ latch to latch, short
xcan an vss cparasitic c=3f
xccp cp vss cparasitic c=3f
xccn cn vss cparasitic c=3f
xcep ep vss cparasitic c=3f
xcen en vss cparasitic c=3f
xc0p q0p vss cparasitic c=10f  $ output to the next stage or converter
xc0n q0n vss cparasitic c=10f
xc1p q1p vss cparasitic c=10f
xc1n q1n vss cparasitic c=10f
xcdp dp vss cparasitic c=10f  $ input wire from the retimer or the first stage
xcdn dn vss cparasitic c=10f
.ends cml_demux12
