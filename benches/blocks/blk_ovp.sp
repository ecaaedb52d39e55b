Overvoltage comparator: trip, release and delay with the bias block
* VOUT rises through the start-up range, then sweeps from 3.3 to 3.6 V and back at 0.5 mV/us,
* slow enough that the comparator's lag moves the levels by about 1 mV at FB, then steps to
* 3.6 V and back. VDDC follows VOUT above the 1.6 V cell. Copy 1 runs with EN high,
* copy 2 in trim mode (error amplifier reset, bias up).

VDDC VDDC 0 pwl(0 0 1u 1.6 20u 1.6 40u 3.3 50u 3.3 650u 3.6 1250u 3.3 1260u 3.3 1260.1u 3.6 1270u 3.6 1270.1u 3.3)
VOUT VOUT 0 pwl(0 0 20u 1.6 40u 3.3 50u 3.3 650u 3.6 1250u 3.3 1260u 3.3 1260.1u 3.6 1270u 3.6 1270.1u 3.3)
VREF VREFS 0 1.2
RREF VREFS VREF 1k
REN EN VDDC 50

* copy 1, EN high
XBIAS1 EN VDDC 0 IBS1 IBC1 IBEA1 IBR1 bias
XDIV1 VOUT FB1 0 fb_divider
XEA1 FB1 VREF VC1 EN VDDC IBEA1 OV1 VDDC 0 error_amp

* copy 2, trim mode
XBIAS2 EN VDDC 0 IBS2 IBC2 IBEA2 IBR2 bias
XDIV2 VOUT FB2 0 fb_divider
XEA2 FB2 VREF VC2 0 VDDC IBEA2 OV2 VDDC 0 error_amp

* unused bias outputs into diodes, as in the converter
XLS1 IBS1 IBS1 0 0 sg13_hv_nmos w=2u l=4u
XLC1 IBC1 IBC1 0 0 sg13_hv_nmos w=2u l=4u
XLR1 IBR1 IBR1 0 0 sg13_hv_nmos w=2u l=4u
XLS2 IBS2 IBS2 0 0 sg13_hv_nmos w=2u l=4u
XLC2 IBC2 IBC2 0 0 sg13_hv_nmos w=2u l=4u
XLR2 IBR2 IBR2 0 0 sg13_hv_nmos w=2u l=4u

* wire and pwm_timing input
COV1 OV1 0 60f
COV2 OV2 0 60f

.save v(VOUT) v(VDDC) v(VREF) v(FB1) v(FB2) v(OV1) v(OV2)
.control
tran 50n 1280u 0 50n

* never high in the start-up range
meas tran v_start max v(OV1) from=0 to=50u
meas tran v_start_trim max v(OV2) from=0 to=50u
echo "ov_start_max_v = $&v_start"
echo "ov_start_trim_max_v = $&v_start_trim"

* slow sweep
* FB is read 0.5 us before OV switches, because the switching kicks FB through the follower.
meas tran t_trip when v(OV1)=1.7 rise=1 from=50u to=1250u
meas tran t_rel when v(OV1)=1.7 fall=1 from=50u to=1250u
let t_a = t_trip - 0.5u
let t_b = t_rel - 0.5u
meas tran fb_trip find v(FB1) at=$&t_a
meas tran fb_rel find v(FB1) at=$&t_b
meas tran vo_trip find v(VOUT) at=$&t_a
meas tran vo_rel find v(VOUT) at=$&t_b
meas tran ref find v(VREF) at=500u
let a = (fb_trip / ref - 1) * 100
echo "ov_trip_pct = $&a"
let a = (fb_rel / ref - 1) * 100
echo "ov_release_pct = $&a"
let a = (fb_trip - fb_rel) * 1e3
echo "ov_hysteresis_mv = $&a"
echo "ov_trip_vout_v = $&vo_trip"
echo "ov_release_vout_v = $&vo_rel"

meas tran t_trip2 when v(OV2)=1.7 rise=1 from=50u to=1250u
meas tran t_rel2 when v(OV2)=1.7 fall=1 from=50u to=1250u
let t_a = t_trip2 - 0.5u
let t_b = t_rel2 - 0.5u
meas tran fb_trip2 find v(FB2) at=$&t_a
meas tran fb_rel2 find v(FB2) at=$&t_b
let a = (fb_trip2 / ref - 1) * 100
echo "ov_trip_trim_pct = $&a"
let a = (fb_rel2 / ref - 1) * 100
echo "ov_release_trim_pct = $&a"

* step to 3.6 V, delay from VOUT crossing the trip level
meas tran t_cross when v(VOUT)=$&vo_trip rise=1 from=1259u
meas tran t_step when v(OV1)=1.7 rise=1 from=1259u
let a = (t_step - t_cross) * 1e9
echo "ov_delay_ns = $&a"
.endc
.end
