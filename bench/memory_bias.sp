memory bench bias: the settled tail bias voltages that the memory deck starts from

ibn 0 vbn dc 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
ibnh 0 vbnh dc 100u
xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u

.control
op
let bias_vbn = v(vbn)
let bias_vbnh = v(vbnh)
echo "vbn = $&bias_vbn"
echo "vbnh = $&bias_vbnh"
.endc
.end
