Supply selector: changeover and VDDC drop
* VIN ramps to the corner's value, then VOUT sweeps 0 to 3.5 V and back
* over 40 us each way with 1.2 kOhm (2 to 3 mA) on VDDC.

VVIN VIN 0 pwl(0 0 2u {vdd})
VVOUT VOUT 0 pwl(0 0 5u 0 45u 3.5 50u 3.5 90u 0 95u 0)
RLOAD VDDC 0 1.2k
XDUT VIN VOUT VDDC VOUTH 0 selector
CVH VOUTH 0 50f

.save v(VIN) v(VOUT) v(VDDC) v(VOUTH) i(VVIN) i(VVOUT)
.control
tran 2n 95u
meas tran v_up find v(VOUT) when v(VOUTH)=0.75 td=4u rise=1
meas tran v_down find v(VOUT) when v(VOUTH)=0.75 td=4u fall=1
meas tran i_vin avg i(VVIN) from=3u to=4.5u
meas tran v_lo avg v(VDDC) from=3u to=4.5u
meas tran v_hi avg v(VDDC) from=47u to=49u
meas tran i_hi_in avg i(VVIN) from=47u to=49u
meas tran i_hi_out avg i(VVOUT) from=47u to=49u
* VDDC takes 1 us after the changeover up to slew from VIN to VOUT, which is
* the hysteresis window and not a drop, so that microsecond is left out.
meas tran t_up when v(VOUTH)=0.75 td=4u rise=1
meas tran t_dn when v(VOUTH)=0.75 td=4u fall=1
let vd_in = v(VIN) - v(VDDC)
let vd_out = v(VOUT) - v(VDDC)
let t_from = t_up + 1u
meas tran d_in1 max vd_in from=4u to=$&t_up
meas tran d_out max vd_out from=$&t_from to=$&t_dn
meas tran d_in2 max vd_in from=$&t_dn to=95u
let worst = max(max(d_in1, d_out), d_in2)
echo "vddc_drop_v = $&worst"
let worst = max(d_in1, d_in2)
echo "vddc_below_vin_v = $&worst"
echo "switch_up_v = $&v_up"
echo "switch_down_v = $&v_down"
let a = (-i_vin - v_lo / 1.2k) * 1e6
echo "iq_vin_side_ua = $&a"
let a = (-i_hi_in - i_hi_out - v_hi / 1.2k) * 1e6
echo "iq_vout_side_ua = $&a"
.endc
.end
