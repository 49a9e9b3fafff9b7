differential input return loss, pads and ESD with ctle1 and ctle2 behind them
vcc vcc 0 {vcc}

* tail bias as the bias block delivers it
ibn vcc vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
ibnh vcc vbnh 100u
xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u

* 100 ohm differential port, DC-coupled at the centre tap and idle at the operating point
* With 1 V across the open port, the reflection is 2 (v(inp) - v(inn)) - 1.
vtp tp vct dc 0 ac 0.5
vtn tn vct dc 0 ac -0.5
rtp tp inp 50
rtn tn inn 50

* receiver front end, both stages at full boost through the level shifters, as in the lane
vdd vdd 0 {vdd}
xls0 vdd sw0 sw0b vdd vcc 0 lvl_shift
xls1 vdd sw1 sw1b vdd vcc 0 lvl_shift
xls2 vdd sw2 sw2b vdd vcc 0 lvl_shift
xin inp inn vct vcc 0 rx_input
x1 inp inn c1p c1n sw0 sw1 sw2 vbn vbnh 0 vcc 0 ctle1
x2 c1p c1n c2p c2n sw0 sw1 sw2 vbn vbnh 0 vcc 0 ctle2

* summer input estimate
cl1 c2p 0 40f
cl2 c2n 0 40f

.control
ac dec 50 100meg 8g
let reflection = 2*(v(inp)-v(inn)) - 1
* 1e-9 keeps db() finite on an exact match
let loss = -db(mag(reflection) + 1e-9)
let worst = vecmin(loss)
echo "return_loss_db = $&worst"
.endc
.end
