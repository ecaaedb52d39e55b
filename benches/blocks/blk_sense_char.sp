switch resistance, gate capacitance, supply current and low-supply gain
VDDC vddc 0 3.3
VG gn 0 3.3 ac 1
VON on 0 3.3
VT test 0 0
VH hi 0 3.3
VAT atest 0 0.3
IB vddc ibsns 10u
IL 0 lx 0.2
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ibsns isns atest sense_core
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0

* off state, for gate capacitance with LX high and the core idle current
VDDC2 vddc2 0 3.3
VG2 gn2 0 0 ac 1
VLX2 lx2 0 3.3
VON2 on2 0 0
IB2 vddc2 ib2 10u
XSW2 lx2 gn2 0 lsw
XDUT2 lx2 gn2 0 0 vddc2 on2 test 0 0 0 0 0 hi 0 0 0 0 hi ib2 isns2 atest sense_core
VM2 isns2 vs2 0
XRS2 vs2 0 0 rppd w=2u l=7.7u b=0

* start-up supply, 1.5 V
VDDC3 vddc3 0 1.5
VH3 hi3 0 1.5
IB3 vddc3 ib3 10u
IL3 0 lx3 0.3
XSW3 lx3 vddc3 0 lsw
XDUT3 lx3 vddc3 0 0 vddc3 vddc3 test 0 0 0 0 0 hi3 0 0 0 0 hi3 ib3 isns3 atest sense_core
VM3 isns3 vs3 0
XRS3 vs3 0 0 rppd w=2u l=7.7u b=0
IB4 vddc3 ib4 10u
IL4 0 lx4 0.5
XSW4 lx4 vddc3 0 lsw
XDUT4 lx4 vddc3 0 0 vddc3 vddc3 test 0 0 0 0 0 hi3 0 0 0 0 hi3 ib4 isns4 atest sense_core
VM4 isns4 vs4 0
XRS4 vs4 0 0 rppd w=2u l=7.7u b=0

.control
op
let ron = v(lx)/0.2*1000
let ion = (-i(vddc) - 2*i(vm) - 10u)*1e6
let ioff = (-i(vddc2) - 2*i(vm2) - 10u)*1e6
let r15a = i(vm3)*1000/0.3
let r15b = i(vm4)*1000/0.5
let lx15 = v(lx4)
echo "ron_mohm = $&ron"
echo "core_on_ua = $&ion"
echo "core_off_ua = $&ioff"
echo "ratio_1v5_300ma = $&r15a"
echo "ratio_1v5_500ma = $&r15b"
echo "lx_1v5_500ma = $&lx15"
print v(lx3) v(xdut3.sd) v(xdut3.x1.vg) v(xdut3.x1.cb) v(xdut3.x1.pg) v(xdut3.x1.mx) v(xdut3.x1.my) v(xdut3.x1.out) v(xdut3.x1.tail) v(xdut3.x1.f2) v(xdut3.x1.p2) v(xdut3.x1.pcb) v(xdut3.x1.o1)
ac lin 1 1meg 1meg
let cgon = imag(-i(vg))/(2*pi*1e6)*1e12
let cgoff = imag(-i(vg2))/(2*pi*1e6)*1e12
echo "cgate_on_pf = $&cgon"
echo "cgate_off_pf = $&cgoff"
.endc
.end
