Level shifters: delay, duty, static current and power-up state
* Bank A runs at VDDC 1.5 V, bank B at 3.4 V, both from the corner's DVDD.
* Bank C sees VDDC ramp to 3.4 V with DVDD at 0 and its inputs held only by
* the pull-downs inside, then DVDD ramps slowly with EN tied to it through 1 kOhm.

VDA DVDD 0 {dvdd}
VCA VDDCA 0 1.5
VCB VDDCB 0 3.4

* clock, two cycles then static
VCLK CLKS 0 pwl(0 0 100n 0 102n {dvdd} 600n {dvdd} 602n 0 1100n 0 1102n {dvdd} 1600n {dvdd} 1602n 0)
RCLKA CLKS CLKA 50
RCLKB CLKS CLKB 50
RENA DVDD ENA 50
RENB DVDD ENB 50

XA DVDD VDDCA 0 ENA CLKA 0 0 0 0 0 0 0 0 0 0 0 0 ENHA CLKHA TESTHA TA0 TA1 TA2 TA3 TA4 TA5 GA0 GA1 GA2 GA3 GA4 level_shift
XB DVDD VDDCB 0 ENB CLKB 0 0 0 0 0 0 0 0 0 0 0 0 ENHB CLKHB TESTHB TB0 TB1 TB2 TB3 TB4 TB5 GB0 GB1 GB2 GB3 GB4 level_shift

* power-up bank, then DVDD ramps slowly
VCC VDDCC 0 pwl(0 0 1u 3.4)
VDC DVDDC 0 pwl(0 0 1.5u 0 4.5u 1.2)
RENC ENC DVDDC 1k
XC DVDDC VDDCC 0 ENC CLKC TESTC 0 0 0 0 0 0 0 0 0 0 0 ENHC CLKHC TESTHC TC0 TC1 TC2 TC3 TC4 TC5 GC0 GC1 GC2 GC3 GC4 level_shift

* next-stage loads
CLA CLKHA 0 50f
CLB CLKHB 0 50f
CEA ENHA 0 50f
CEB ENHB 0 50f

.save i(VDA) v(CLKA) v(CLKHA) v(CLKHB) v(ENHA) v(ENHB) v(ENHC) v(CLKHC) v(TESTHC) v(DVDDC) v(XC.RST) i(VCA) i(VCB)
.control
tran 0.5n 4.5u
meas tran t_ra trig v(CLKA) val=0.5 rise=2 targ v(CLKHA) val=0.75 rise=2
meas tran t_fa trig v(CLKA) val=0.5 fall=2 targ v(CLKHA) val=0.75 fall=2
meas tran t_rb trig v(CLKA) val=0.5 rise=2 targ v(CLKHB) val=1.7 rise=2
meas tran t_fb trig v(CLKA) val=0.5 fall=2 targ v(CLKHB) val=1.7 fall=2
meas tran i_a avg i(VCA) from=2u to=4.5u
meas tran i_b avg i(VCB) from=2u to=4.5u
meas tran i_d avg i(VDA) from=2u to=4.5u
meas tran v_enha avg v(ENHA) from=2u to=3u
meas tran v_enhb avg v(ENHB) from=2u to=3u
meas tran v_pu1 max v(ENHC) from=0 to=1.5u
meas tran v_pu2 max v(TESTHC) from=0 to=4.5u
meas tran v_pu3 max v(CLKHC) from=0 to=4.5u
meas tran t_good when v(XC.RST)=1.7 fall=1
meas tran t_enh when v(ENHC)=1.7 rise=1
let a = t_ra * 1e9
echo "clkh_rise_1v5_ns = $&a"
let a = t_fa * 1e9
echo "clkh_fall_1v5_ns = $&a"
let a = t_rb * 1e9
echo "clkh_rise_3v4_ns = $&a"
let a = t_fb * 1e9
echo "clkh_fall_3v4_ns = $&a"
let a = 50 + (t_fa - t_ra) / 1e-6 * 100
echo "clkh_duty_1v5_pct = $&a"
let a = 50 + (t_fb - t_rb) / 1e-6 * 100
echo "clkh_duty_3v4_pct = $&a"
let a = -i_a * 1e6
echo "static_1v5_ua = $&a"
let a = -i_b * 1e6
echo "static_3v4_ua = $&a"
* DVDD feeds only the two EN pins once the clock has stopped
let a = -i_d / 2 * 1e6
echo "pulldown_ua = $&a"
echo "enh_1v5_v = $&v_enha"
echo "enh_3v4_v = $&v_enhb"
let a = max(max(v_pu1, v_pu2), v_pu3)
echo "powerup_out_max_v = $&a"
let a = (t_good - 1.5u) / 3u * 1.2
echo "dvdd_good_v = $&a"
let a = (t_enh - 1.5u) / 3u * 1.2
echo "enh_on_dvdd_v = $&a"
.endc
.end
