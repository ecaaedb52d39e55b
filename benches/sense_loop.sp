sense loop gain, switch on at 200 mA and 400 mA
* The loop is broken at the amplifier's inverting input: 1 GH from the sense
* drain closes it at DC, and the AC drive comes in through 1 F.

VDDC vddc 0 3.3
* forced inductor current drawn from the cell
VIN vin 0 {vdd}
VGN gn 0 3.3
VON on 0 3.3
VT test 0 0
VH hi 0 3.3
VAC ac 0 dc 0 ac 1
VAT atest 0 0.3

* 200 mA
IB1 vddc ib1 10u
IL1 vin lx1 0.2
XSW1 lx1 gn 0 lsw
XDUT1 lx1 gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ib1 isns1 atest inn1 sd1 sense_core_body
LB1 sd1 inn1 1G
CB1 inn1 ac 1
VM1 isns1 vs1 0
XRS1 vs1 0 0 rppd w=2u l=7.7u b=0

* 400 mA
IB2 vddc ib2 10u
IL2 vin lx2 0.4
XSW2 lx2 gn 0 lsw
XDUT2 lx2 gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ib2 isns2 atest inn2 sd2 sense_core_body
LB2 sd2 inn2 1G
CB2 inn2 ac 1
VM2 isns2 vs2 0
XRS2 vs2 0 0 rppd w=2u l=7.7u b=0

* closed-loop copy at 300 mA, which also brings in the sense_core cell
IB3 vddc ib3 10u
IL3 vin lx3 0.3
XSW3 lx3 gn 0 lsw
XDUT3 lx3 gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ib3 isns3 atest sense_core
VM3 isns3 vs3 0
XRS3 vs3 0 0 rppd w=2u l=7.7u b=0

.control
save i(vm3) v(sd1) v(inn1) v(sd2) v(inn2) v(xdut1.vg) v(xdut2.vg)
op
let ratio = i(vm3)*1000/0.3
echo "closed_loop_ratio = $&ratio"
ac dec 40 1 1g
let loop1 = -v(sd1)/v(inn1)
let loop2 = -v(sd2)/v(inn2)
let mag1 = abs(loop1)
let mag2 = abs(loop2)
let ph1 = 180/pi*cph(loop1)
let ph2 = 180/pi*cph(loop2)
let amp1 = db(v(xdut1.vg)/v(inn1))
meas ac ugf1 when mag1=1 fall=1
meas ac ugf2 when mag2=1 fall=1
meas ac p1 find ph1 when mag1=1 fall=1
meas ac p2 find ph2 when mag2=1 fall=1
meas ac adc find amp1 at=10
meas ac ldc find mag1 at=10
let pha = 180/pi*cph(v(xdut2.vg)/v(inn2))
let phb = 180/pi*cph(v(sd2)/v(xdut2.vg))
meas ac pa find pha at=17e6
meas ac pb find phb at=17e6
let pm1 = 180 + p1
let pm2 = 180 + p2
let ugf1m = ugf1/1e6
let ugf2m = ugf2/1e6
let ldcdb = db(ldc)
echo "ugf_mhz = $&ugf1m"
echo "ugf_mhz = $&ugf2m"
echo "amp_gain_db = $&adc"
echo "loop_gain_db = $&ldcdb"
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
.endc
.end
