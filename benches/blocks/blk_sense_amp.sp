sense core operating point, switch on at a forced current
.param ilx=0.3
VDDC vddc 0 3.3
VGN gn 0 3.3
VON on 0 3.3
VT test 0 0
VH hi 0 3.3
IB vddc ibsns 10u
IL 0 lx {ilx}
VAT atest 0 0.3
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ibsns isns atest sense_core
.control
op
let ir = i(vm)*1000/0.3
print v(lx) v(xdut.sd) v(xdut.x1.inp) v(xdut.x1.vg) v(xdut.x1.cb) v(xdut.x1.pg) v(xdut.x1.mx) v(xdut.x1.my) v(xdut.x1.out)
print v(xdut.x1.f1) v(xdut.x1.f2) v(xdut.x1.b1) v(xdut.x1.b2) v(xdut.x1.o1) v(xdut.x1.p1) v(xdut.x1.pcb) v(xdut.x1.vb15) v(xdut.x1.tail) v(xdut.x1.pb) v(ibsns)
print v(xdut.x1.n) v(xdut.x1.m) v(xdut.x1.ref)
print i(vm) ir i(vddc)
print @n.xdut.x1.xm2.nsg13_hv_pmos[ids]
print @n.xdut.x1.xm2.nsg13_hv_pmos[gm]
print @n.xdut.x1.xm2.nsg13_hv_pmos[gds]
print @n.xdut.x1.xm2.nsg13_hv_pmos[cgg]
print @n.xdut.x1.xm4.nsg13_hv_nmos[ids]
print @n.xdut.x1.xm4.nsg13_hv_nmos[gm]
print @n.xdut.x1.xm4.nsg13_hv_nmos[gds]
print @n.xdut.x1.xm4.nsg13_hv_nmos[cgg]
print @n.xdut.x1.xm6.nsg13_hv_nmos[ids]
print @n.xdut.x1.xm6.nsg13_hv_nmos[gm]
print @n.xdut.x1.xm6.nsg13_hv_nmos[gds]
print @n.xdut.x1.xm6.nsg13_hv_nmos[cgg]
print @n.xdut.x1.xm8.nsg13_hv_pmos[ids]
print @n.xdut.x1.xm8.nsg13_hv_pmos[gm]
print @n.xdut.x1.xm8.nsg13_hv_pmos[gds]
print @n.xdut.x1.xm8.nsg13_hv_pmos[cgg]
print @n.xdut.x1.xm10.nsg13_hv_pmos[ids]
print @n.xdut.x1.xm10.nsg13_hv_pmos[gm]
print @n.xdut.x1.xm10.nsg13_hv_pmos[gds]
print @n.xdut.x1.xm10.nsg13_hv_pmos[cgg]
print @n.xdut.x1.xm7.nsg13_hv_pmos[ids]
print @n.xdut.x1.xm7.nsg13_hv_pmos[gm]
print @n.xdut.x1.xm7.nsg13_hv_pmos[gds]
print @n.xdut.x1.xm7.nsg13_hv_pmos[cgg]
print @n.xdut.x1.xmc.nsg13_hv_nmos[ids] v(xdut.x1.p2)
print @n.xdut.x1.xmc.nsg13_hv_nmos[gm]
print @n.xdut.x1.xmc.nsg13_hv_nmos[gds]
print @n.xdut.x1.xmc.nsg13_hv_nmos[cgg]
let os = (v(xdut.sd)-v(lx))*1000
echo "os_mv = $&os"
* The replica flows twice from VDDC, through the mirror input and output.
let supply = (-i(vddc) - 2*i(vm))*1e6
echo "amp_supply_ua = $&supply"
let mirror_vds = v(vddc) - v(xdut.x1.mx)
let leg_mv = (v(xdut.x1.mx) - v(xdut.x1.my))*1000
echo "mirror_vds_v = $&mirror_vds"
echo "mirror_leg_mv = $&leg_mv"
.endc
.end
