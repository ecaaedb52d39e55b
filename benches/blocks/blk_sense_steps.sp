trim steps of the sense core at 300 mA
VDDC vddc 0 3.3
VGN gn 0 3.3
VH hi 0 3.3
VT test 0 0
VAT atest 0 0.3
.subckt stepcell vddc gn hi test atest t0 t1 t2 t3 t4 t5 g0 g1 g2 g3 g4 isns
IB vddc ibsns 10u
IL 0 lx 0.3
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc hi test t0 t1 t2 t3 t4 t5 g0 g1 g2 g3 g4 ibsns isns atest sense_core
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0
.ends stepcell
XMID vddc gn hi test atest 0 0 0 0 0 hi 0 0 0 0 hi i0 stepcell
XOSU vddc gn hi test atest hi 0 0 0 0 hi 0 0 0 0 hi i1 stepcell
XOSD vddc gn hi test atest hi hi hi hi hi 0 0 0 0 0 hi i2 stepcell
XGNU vddc gn hi test atest 0 0 0 0 0 hi hi 0 0 0 hi i3 stepcell
XGND vddc gn hi test atest 0 0 0 0 0 hi hi hi hi hi 0 i4 stepcell
.control
op
let os0 = v(xmid.xdut.sd) - v(xmid.lx)
let os1 = v(xosu.xdut.sd) - v(xosu.lx)
let os2 = v(xosd.xdut.sd) - v(xosd.lx)
let up = (os1-os0)*1000
let dn = (os2-os0)*1000
let gu = (i(v.xgnu.vm)/i(v.xmid.vm) - 1)*100
let gd = (i(v.xgnd.vm)/i(v.xmid.vm) - 1)*100
echo "os_step_up_mv = $&up"
echo "os_step_down_mv = $&dn"
echo "gain_step_up_pct = $&gu"
echo "gain_step_down_pct = $&gd"
.endc
.end
