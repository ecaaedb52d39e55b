* PWM comparator: delay at 20 and 100 mV overdrive, blanking, reset priority
* Three copies run at VDDC 1.5 V, VIN of the corner, and 3.3 V. VSENSE is driven through 50 Ohm, which loses 5 % into the 1 kOhm resistor, so the source levels are set 5 % high.
.param vcmd=0.5

* copy at VDDC 1.5
VDD0 VDDC0 0 1.5
VS0 SS0 0 PULSE(0 1.5 10n 2n 2n 48n 1u)
RS0 SS0 SETP0 50
VB0 BS0 0 PWL(0 0 0.010u 0 0.012u 1.5 0.110u 1.5 0.112u 0 1.010u 0 1.012u 1.5 1.110u 1.5 1.112u 0 2.010u 0 2.012u 1.5 2.110u 1.5 2.112u 0)
* no blanking in the fourth cycle, where SETP meets an active reset
RB0 BS0 BLANK0 50
VC0 VCS0 0 {vcmd}
RC0 VCS0 VCMD0 50
IB0 VDDC0 IB0 10u
VSN0 VSS0 0 PWL(0 0.42 0.31u 0.42 0.312u 0.546 0.5u 0.546 0.502u 0.42 1.31u 0.42 1.312u 0.63 1.5u 0.63 1.502u 0.42 2.02u 0.42 2.022u 0.63 2.5u 0.63 2.502u 0.42 2.8u 0.42 2.802u 0.63 3.5u 0.63 3.502u 0.42)
RSN0 VSS0 VSENSE0 50
XC0 VSENSE0 VCMD0 SETP0 BLANK0 Q0 IB0 VDDC0 0 pwm_comp
CQ0 Q0 0 20f

* copy at VDDC {vdd}
VDD1 VDDC1 0 {vdd}
VS1 SS1 0 PULSE(0 {vdd} 10n 2n 2n 48n 1u)
RS1 SS1 SETP1 50
VB1 BS1 0 PWL(0 0 0.010u 0 0.012u {vdd} 0.110u {vdd} 0.112u 0 1.010u 0 1.012u {vdd} 1.110u {vdd} 1.112u 0 2.010u 0 2.012u {vdd} 2.110u {vdd} 2.112u 0)
* no blanking in the fourth cycle, where SETP meets an active reset
RB1 BS1 BLANK1 50
VC1 VCS1 0 {vcmd}
RC1 VCS1 VCMD1 50
IB1 VDDC1 IB1 10u
VSN1 VSS1 0 PWL(0 0.42 0.31u 0.42 0.312u 0.546 0.5u 0.546 0.502u 0.42 1.31u 0.42 1.312u 0.63 1.5u 0.63 1.502u 0.42 2.02u 0.42 2.022u 0.63 2.5u 0.63 2.502u 0.42 2.8u 0.42 2.802u 0.63 3.5u 0.63 3.502u 0.42)
RSN1 VSS1 VSENSE1 50
XC1 VSENSE1 VCMD1 SETP1 BLANK1 Q1 IB1 VDDC1 0 pwm_comp
CQ1 Q1 0 20f

* copy at VDDC 3.3
VDD2 VDDC2 0 3.3
VS2 SS2 0 PULSE(0 3.3 10n 2n 2n 48n 1u)
RS2 SS2 SETP2 50
VB2 BS2 0 PWL(0 0 0.010u 0 0.012u 3.3 0.110u 3.3 0.112u 0 1.010u 0 1.012u 3.3 1.110u 3.3 1.112u 0 2.010u 0 2.012u 3.3 2.110u 3.3 2.112u 0)
* no blanking in the fourth cycle, where SETP meets an active reset
RB2 BS2 BLANK2 50
VC2 VCS2 0 {vcmd}
RC2 VCS2 VCMD2 50
IB2 VDDC2 IB2 10u
VSN2 VSS2 0 PWL(0 0.42 0.31u 0.42 0.312u 0.546 0.5u 0.546 0.502u 0.42 1.31u 0.42 1.312u 0.63 1.5u 0.63 1.502u 0.42 2.02u 0.42 2.022u 0.63 2.5u 0.63 2.502u 0.42 2.8u 0.42 2.802u 0.63 3.5u 0.63 3.502u 0.42)
RSN2 VSS2 VSENSE2 50
XC2 VSENSE2 VCMD2 SETP2 BLANK2 Q2 IB2 VDDC2 0 pwm_comp
CQ2 Q2 0 20f

* copy with VSENSE open, for the zero-current level
VDD3 VDDC3 0 {vdd}
IB3 VDDC3 IB3 10u
XC3 VSENSE3 VCMD2 SETP2 BLANK2 Q3 IB3 VDDC3 0 pwm_comp
CQ3 Q3 0 20f

.control
save v(VSENSE3) v(VDDC1) v(Q0) v(Q1) v(Q2) v(VSENSE0) v(VSENSE1) v(VSENSE2) v(VCMD0) v(VCMD1) v(VCMD2) i(VDD2) i(VDD0)
tran 0.2n 4u
meas tran q0hi_lo find v(Q0) at=0.29u
meas tran d20_lo trig v(VSENSE0) val=0.5 rise=1 targ v(Q0) val=0.75 fall=1 from=0.3u
meas tran d100_lo trig v(VSENSE0) val=0.5 rise=1 td=1u targ v(Q0) val=0.75 fall=1 from=1.3u
meas tran qblank_lo find v(Q0) at=2.09u
meas tran qafter_lo find v(Q0) at=2.14u
meas tran qprio_lo max v(Q0) from=3.0u to=3.2u
let vhalf = v(VDDC1)[0]/2
meas tran q0hi_vin find v(Q1) at=0.29u
meas tran d20_vin trig v(VSENSE1) val=0.5 rise=1 targ v(Q1) val=$&vhalf fall=1 from=0.3u
meas tran d100_vin trig v(VSENSE1) val=0.5 rise=1 td=1u targ v(Q1) val=$&vhalf fall=1 from=1.3u
meas tran qblank_vin find v(Q1) at=2.09u
meas tran qafter_vin find v(Q1) at=2.14u
meas tran qprio_vin max v(Q1) from=3.0u to=3.2u
meas tran q0hi_hi find v(Q2) at=0.29u
meas tran d20_hi trig v(VSENSE2) val=0.5 rise=1 targ v(Q2) val=1.65 fall=1 from=0.3u
meas tran d100_hi trig v(VSENSE2) val=0.5 rise=1 td=1u targ v(Q2) val=1.65 fall=1 from=1.3u
meas tran qblank_hi find v(Q2) at=2.09u
meas tran qafter_hi find v(Q2) at=2.14u
meas tran qprio_hi max v(Q2) from=3.0u to=3.2u
meas tran vs20 find v(VSENSE2) at=0.45u
meas tran vs100 find v(VSENSE2) at=1.45u
meas tran isup avg i(VDD2) from=3.3u to=3.5u
meas tran vzero avg v(VSENSE3) from=3.3u to=3.5u
let delay20_ns_lo = d20_lo*1e9
let delay100_ns_lo = d100_lo*1e9
let latch_ok_lo = (q0hi_lo gt 0.9*1.5) and (qblank_lo gt 0.9*1.5) and (qafter_lo lt 0.1*1.5) and (qprio_lo lt 0.1*1.5)
let delay20_ns_vin = d20_vin*1e9
let delay100_ns_vin = d100_vin*1e9
let latch_ok_vin = (q0hi_vin gt 0.9*v(VDDC1)[0]) and (qblank_vin gt 0.9*v(VDDC1)[0]) and (qafter_vin lt 0.1*v(VDDC1)[0]) and (qprio_vin lt 0.1*v(VDDC1)[0])
let delay20_ns_hi = d20_hi*1e9
let delay100_ns_hi = d100_hi*1e9
let latch_ok_hi = (q0hi_hi gt 0.9*3.3) and (qblank_hi gt 0.9*3.3) and (qafter_hi lt 0.1*3.3) and (qprio_hi lt 0.1*3.3)
let supply_ua = -isup*1e6
let vsense_zero_mv = vzero*1e3
let od20_mv = (vs20 - 0.5)*1e3
let od100_mv = (vs100 - 0.5)*1e3
echo "delay20_ns_lo = $&delay20_ns_lo"
echo "delay100_ns_lo = $&delay100_ns_lo"
echo "latch_ok_lo = $&latch_ok_lo"
echo "delay20_ns_vin = $&delay20_ns_vin"
echo "delay100_ns_vin = $&delay100_ns_vin"
echo "latch_ok_vin = $&latch_ok_vin"
echo "delay20_ns_hi = $&delay20_ns_hi"
echo "delay100_ns_hi = $&delay100_ns_hi"
echo "latch_ok_hi = $&latch_ok_hi"
echo "supply_ua = $&supply_ua"
echo "vsense_zero_mv = $&vsense_zero_mv"
echo "od20_mv = $&od20_mv"
echo "od100_mv = $&od100_mv"
.endc
.end
