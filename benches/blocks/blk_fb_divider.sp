* feedback divider: ratio, current, bandwidth into the error amplifier input
VOUT VS 0 DC 3.3 AC 1
RS VS VOUT 1
* supply of the load follower
VDDC VDDC 0 {vdd+1.3}

XDUT VOUT FB 0 fb_divider

* error amplifier input: PMOS level-shift follower
XLD VDDC FB VLS VDDC sg13_hv_pmos w=4u l=2u
ILD VDDC VLS 1u

.control
save v(FB) i(VOUT)
op
let fb_v = v(FB)
let ratio_err_pct = (v(FB)/3.3*11/4 - 1)*100
let idiv_ua = -i(VOUT)*1e6
echo "fb_v = $&fb_v"
echo "ratio_err_pct = $&ratio_err_pct"
echo "idiv_ua = $&idiv_ua"
ac dec 10 1k 100meg
meas ac f3db when vdb(FB)=-11.77 fall=1
let f3db_khz = f3db/1e3
echo "f3db_khz = $&f3db_khz"
.endc
.end
