* error amplifier: soft-start, clamps against VDDC, soft-start hold, fast sink, gm, DC gain, network and crossover
* Copy 1 runs the start-up sequence, copy 2 has VC held for gm, gain and the network's admittance, and
* copy 3 has VC held under the clamps for the free soft-start slope.
* Supply figures include the 10 uA of IBEA, which the bench source draws from VDDC.

* copy 1: low clamp at VDDC 1.6 V and at VIN, then high clamp at VDDC 1.6, 2.0, 2.4 and 3.3 V
VDD1 VDDC1 0 PWL(0 1.6 30u 1.6 31u {vdd} 50u {vdd} 50.5u 1.6 62u 1.6 63u 2.0 74u 2.0 75u 2.4 86u 2.4 87u 3.3)
VREF VREFS 0 1.2
RREF VREFS VREF 50
VEN ENS 0 PWL(0 0 1u 0 1.002u 1.6 30u 1.6 31u {vdd} 50u {vdd} 50.5u 1.6 62u 1.6 63u 2.0 74u 2.0 75u 2.4 86u 2.4 87u 3.3)
REN ENS EN 50
VVH VHS 0 PWL(0 0 50u 0 50.5u 1.6 62u 1.6 63u 2.0 74u 2.0 75u 2.4 86u 2.4 87u 3.3)
RVH VHS VOUTH 50
VFB1 FBS1 0 PWL(0 0.5 100u 0.5 101u 1.19 141u 1.23)
RFB1 FBS1 FB1 150k
IB1 VDDC1 IB1 10u
XEA1 FB1 VREF VC1 EN VOUTH IB1 OV1 VDDC1 0 error_amp
* comparator gate load on VC through the ramp buffer
CL1 VC1 0 20f

* copy 2: VC held by a source, swept in DC
VDD2 VDDC2 0 3.3
VEN2 EN2 0 3.3
VFB2 FBS2 0 1.2
RFB2 FBS2 FB2 150k
VVC2 VCS2 0 dc 0.4 ac 1
VM2 VCS2 VC2 0
IB2 VDDC2 IB2 10u
XEA2 FB2 VREF VC2 EN2 EN2 IB2 OV2 VDDC2 0 error_amp
* The DC sweeps of this copy failed to converge at ss_cold (a singular matrix in the clamp
* reference switch) until every node had a path to ground.
.options rshunt=1e12

* copy 3: VC held at 0.2 V, so no clamp acts on the soft-start
VDD3 VDDC3 0 {vdd}
VEN3 ENS3 0 PWL(0 0 1u 0 1.002u {vdd})
REN3 ENS3 EN3 50
VFB3 FBS3 0 0.5
RFB3 FBS3 FB3 150k
VVC3 VCS3 0 0.2
RVC3 VCS3 VC3 10k
IB3 VDDC3 IB3 10u
XEA3 FB3 VREF VC3 EN3 0 IB3 OV3 VDDC3 0 error_amp

* sense resistor, the geometry of the one in pwm_comp
ISNS 0 RSNS 1m
XRSNS RSNS 0 0 rppd w=2u l=7.45u b=0

.control
save v(RSNS) v(VC1) v(FB1) v(xea1.ss) v(xea1.ccn) v(xea1.zb) v(xea1.vcltrk) v(xea3.ss) i(VM2) i(VDD1) i(VDD2) v(VC2)
tran 20n 145u
meas tran ss_a find v(xea3.ss) at=20u
meas tran ss_b find v(xea3.ss) at=40u
meas tran tpre when v(xea1.ss)=0.48 cross=1
meas tran vclo16 find v(VC1) at=28u
meas tran sslo16 find v(xea1.ss) at=28u
meas tran fblo16 find v(FB1) at=28u
meas tran vclo find v(VC1) at=48u
meas tran ccnlo find v(xea1.ccn) at=48u
meas tran sslo find v(xea1.ss) at=48u
meas tran fblo find v(FB1) at=48u
meas tran vchi16 find v(VC1) at=60u
meas tran vchi20 find v(VC1) at=72u
meas tran vchi24 find v(VC1) at=84u
meas tran vchi find v(VC1) at=98u
meas tran ccnhi find v(xea1.ccn) at=98u
meas tran sshi16 find v(xea1.ss) at=60u
meas tran sshi find v(xea1.ss) at=98u
meas tran fbhi find v(FB1) at=98u
meas tran trk16 find v(xea1.vcltrk) at=60u
meas tran trk24 find v(xea1.vcltrk) at=84u
meas tran tfs when v(xea1.zb)=1.65 rise=1 from=101u
meas tran fbfs find v(FB1) at=tfs
meas tran isup avg i(VDD2) from=85u to=89u
let ss_slope_mv_us = (ss_b - ss_a)/20*1e3
let preset_us = tpre*1e6 - 1
let vc_clamp_lo_1v6 = vclo16
let vc_clamp_lo = vclo
let ccn_clamp_lo = ccnlo
let vc_clamp_hi_1v6 = vchi16
let vc_clamp_hi_2v0 = vchi20
let vc_clamp_hi_2v4 = vchi24
let vc_clamp_hi = vchi
let ccn_clamp_hi = ccnhi
let vcltrk_1v6 = trk16
let vcltrk_2v4 = trk24
let ss_hold_lo_1v6_mv = (sslo16 - fblo16)*1e3
let ss_hold_lo_mv = (sslo - fblo)*1e3
let ss_hold_hi_1v6_mv = (sshi16 - fblo)*1e3
let ss_hold_hi_mv = (sshi - fbhi)*1e3
let fast_sink_mv = (fbfs - 1.2)*1e3
let fast_sink_pct = (fbfs/1.2 - 1)*100
let supply_ua = -isup*1e6
echo "ss_slope_mv_us = $&ss_slope_mv_us"
echo "preset_us = $&preset_us"
echo "vc_clamp_lo_1v6 = $&vc_clamp_lo_1v6"
echo "vc_clamp_lo = $&vc_clamp_lo"
echo "ccn_clamp_lo = $&ccn_clamp_lo"
echo "vc_clamp_hi_1v6 = $&vc_clamp_hi_1v6"
echo "vc_clamp_hi_2v0 = $&vc_clamp_hi_2v0"
echo "vc_clamp_hi_2v4 = $&vc_clamp_hi_2v4"
echo "vc_clamp_hi = $&vc_clamp_hi"
echo "ccn_clamp_hi = $&ccn_clamp_hi"
echo "vcltrk_1v6 = $&vcltrk_1v6"
echo "vcltrk_2v4 = $&vcltrk_2v4"
echo "ss_hold_lo_1v6_mv = $&ss_hold_lo_1v6_mv"
echo "ss_hold_lo_mv = $&ss_hold_lo_mv"
echo "ss_hold_hi_1v6_mv = $&ss_hold_hi_1v6_mv"
echo "ss_hold_hi_mv = $&ss_hold_hi_mv"
echo "fast_sink_mv = $&fast_sink_mv"
echo "fast_sink_pct = $&fast_sink_pct"
echo "supply_ua = $&supply_ua"
dc VFB2 1.195 1.205 0.001
meas dc ia find i(VM2) at=1.196
meas dc ib find i(VM2) at=1.204
let gm_us = (ib - ia)/0.008*1e6
echo "gm_us = $&gm_us"
dc VVC2 0.05 0.8 0.01
meas dc ic find i(VM2) at=0.3
meas dc id find i(VM2) at=0.5
meas dc ie find i(VM2) at=0.05
meas dc ig find i(VM2) at=0.1
let gm_val = dc1.ib - dc1.ia
let gm_val = gm_val/0.008
let gout = (id - ic)/0.2
let gout_low = (ig - ie)/0.05
let dc_gain_db = 20*log10(gm_val/gout)
let dc_gain_low_db = 20*log10(gm_val/gout_low)
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_low_db = $&dc_gain_low_db"

op
let rsense = v(RSNS)/1m
set rsense = $&rsense

* network from the admittance at VC
ac dec 20 50 20meg
let rsns = $rsense
let yre = real(i(VM2))
let yim = imag(i(VM2))
meas ac ylow find yim at=100
meas ac yhigh find yre at=200k
meas ac ycp find yim at=10meg
let cp = ycp/(2*pi*10meg)
let cc = ylow/(2*pi*100) - cp
let rz = 1/(yhigh - dc2.gout)
let fz = 1/(2*pi*rz*cc)
let fp = 1/(2*pi*rz*cp)
let gm_rz = dc2.gm_val*rz
let rz_kohm = rz/1k
let cc_pf = cc*1e12
let cp_pf = cp*1e12
let fz_khz = fz/1k
echo "gm_rz = $&gm_rz"
echo "rz_kohm = $&rz_kohm"
echo "cc_pf = $&cc_pf"
echo "cp_pf = $&cp_pf"
echo "fz_khz = $&fz_khz"

* voltage loop at 1.6 V and 100 mA
* The control-to-output gain is 0.7 (1-D) R / (2 Rsense/1000) with R = 33 Ohm, 5.0 V/V, falling from
* the load pole at 1/(pi R Cout) = 2.1 kHz, so about 0.35 V/V at 30 kHz. The replica is 1/1000 of
* the switch current. VC moves the mean inductor current by only 0.7 A/V instead of 1 A/V, because
* the ramp grows with VC (steady run at tt, 1.6 V, 100 mA). The right-half-plane zero sits near 135 kHz. The sampling pole pair at
* 500 kHz takes the steepest slope that blk_ramp gives (0.43 V/us), which costs the most phase.
let divider = 4/11
let dprime = 1.6*0.9/3.3
let rload = 3.3/0.1
let cout = 4.7u
let fload = 1/(pi*rload*cout)
let frhp = 135k
let slope_down = 1.6/4.7u*1000/rsns
let mc = 1 + 0.43e6/slope_down
let qs = 1/(pi*(mc*dprime - 0.5))
let freq = 2k
let tmag = 10
while tmag > 1 and freq < 300k
  let freq = freq*1.002
  let w = 2*pi*freq
  let b = -1/(w*cc)
  let gr = rz/(rz^2 + b^2)
  let gx = -b/(rz^2 + b^2) + w*cp
  let zmag = 1/sqrt(gr^2 + gx^2)
  let plant = 0.7*dprime*1000/rsns*rload/2*sqrt(1 + (freq/frhp)^2)/sqrt(1 + (freq/fload)^2)
  let tmag = dc2.gm_val*zmag*divider*plant
end
let fc_khz = freq/1k
let fn = freq/500k
let phase = -atan(gx/gr) - atan(freq/fload) - atan(freq/frhp) - atan(fn/qs/(1 - fn^2))
let pm_deg = 180 + phase*180/pi
let rsns_ohm = rsns
echo "rsns_ohm = $&rsns_ohm"
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
