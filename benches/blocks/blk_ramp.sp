* ramp: slope at VC 0.3 V and 0.8 V, offset in the off-time, supply current
* Supply figures include the 10 uA of IBRAMP, which the bench source draws from VDDC.
.param per=1u duty=0.42

VDD VDDC 0 3.3
VON ONS 0 PULSE(0 3.3 0.2u 2n 2n {duty*per-2n} {per})
RON ONS ON 50

* VC from a high-impedance source
VC1 VCS1 0 0.3
VM1 VCS1 VCA1 0
RC1 VCA1 VC1 100k
IB1 VDDC IB1 10u
XR1 VC1 VCMD1 ON IB1 VDDC 0 ramp
XL1 0 VCMD1 LS1 VDDC sg13_hv_pmos w=20u l=0.5u
IL1 VDDC LS1 6u

VC2 VCS2 0 0.8
RC2 VCS2 VC2 100k
VDD2 VDDC2 0 3.3
IB2 VDDC2 IB2 10u
XR2 VC2 VCMD2 ON IB2 VDDC2 0 ramp
XL2 0 VCMD2 LS2 VLD2 sg13_hv_pmos w=20u l=0.5u
VLD2 VLD2 0 3.3
IL2 VLD2 LS2 6u

* VC at the bottom, where the command must still follow it
VC4 VCS4 0 0.03
RC4 VCS4 VC4 100k
IB4 VDDC IB4 10u
XR4 VC4 VCMD4 ON IB4 VDDC 0 ramp
XL4 0 VCMD4 LS4 VDDC sg13_hv_pmos w=20u l=0.5u
IL4 VDDC LS4 6u

* VDDC at VIN, VC at the low clamp
VC3 VCS3 0 0.5
RC3 VCS3 VC3 100k
VDD3 VDDC3 0 {vdd}
VON3 ONS3 0 PULSE(0 {vdd} 0.2u 2n 2n {duty*per-2n} {per})
RON3 ONS3 ON3 50
IB3 VDDC3 IB3 10u
XR3 VC3 VCMD3 ON3 IB3 VDDC3 0 ramp
XL3 0 VCMD3 LS3 VDDC3 sg13_hv_pmos w=20u l=0.5u
IL3 VDDC3 LS3 6u

.control
save v(VC4) v(VCMD4) v(VC1) v(VCMD1) v(VC2) v(VCMD2) v(VC3) v(VCMD3) i(VDD2) i(VM1)
tran 1n 20u
meas tran a1 find v(VCMD1) at=19.3u
meas tran b1 find v(VCMD1) at=19.6u
meas tran a2 find v(VCMD2) at=19.3u
meas tran b2 find v(VCMD2) at=19.6u
meas tran a3 find v(VCMD3) at=19.3u
meas tran b3 find v(VCMD3) at=19.6u
meas tran off1 avg v(VCMD1) from=19.0u to=19.2u
meas tran vc1 avg v(VC1) from=19.0u to=19.2u
meas tran off2 avg v(VCMD2) from=19.0u to=19.2u
meas tran vc2 avg v(VC2) from=19.0u to=19.2u
meas tran off3 avg v(VCMD3) from=19.0u to=19.2u
meas tran vc3 avg v(VC3) from=19.0u to=19.2u
meas tran off4 avg v(VCMD4) from=19.0u to=19.2u
meas tran vc4 avg v(VC4) from=19.0u to=19.2u
meas tran isup avg i(VDD2) from=15.2u to=19.2u
meas tran ivc avg i(VM1) from=15.2u to=19.2u
let slope_03 = (a1 - b1)/0.3
let slope_08 = (a2 - b2)/0.3
let slope_vin = (a3 - b3)/0.3
let off_mv_03 = (off1 - vc1)*1e3
let off_mv_08 = (off2 - vc2)*1e3
let off_mv_vin = (off3 - vc3)*1e3
let off_mv_low = (off4 - vc4)*1e3
let supply_ua = -isup*1e6
let ivc_na = ivc*1e9
echo "slope_03 = $&slope_03"
echo "slope_08 = $&slope_08"
echo "slope_vin = $&slope_vin"
echo "off_mv_03 = $&off_mv_03"
echo "off_mv_08 = $&off_mv_08"
echo "off_mv_vin = $&off_mv_vin"
echo "off_mv_low = $&off_mv_low"
echo "supply_ua = $&supply_ua"
echo "ivc_na = $&ivc_na"
.endc
.end
