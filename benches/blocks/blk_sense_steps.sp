trim steps of the sense core at 300 mA, -40, 27 and 125 C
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

* offset codes 32, 33, 31, 47 and 17, gain codes 16, 17 and 15
XMID vddc gn hi test atest 0 0 0 0 0 hi 0 0 0 0 hi i0 stepcell
XOSU vddc gn hi test atest hi 0 0 0 0 hi 0 0 0 0 hi i1 stepcell
XOSD vddc gn hi test atest hi hi hi hi hi 0 0 0 0 0 hi i2 stepcell
XOSH vddc gn hi test atest hi hi hi hi 0 hi 0 0 0 0 hi i5 stepcell
XOSL vddc gn hi test atest hi 0 0 0 hi 0 0 0 0 0 hi i6 stepcell
XGNU vddc gn hi test atest 0 0 0 0 0 hi hi 0 0 0 hi i3 stepcell
XGND vddc gn hi test atest 0 0 0 0 0 hi hi hi hi hi 0 i4 stepcell

.control
save all
compose temps values -40 27 125
let up = vector(3)
let dn = vector(3)
let k = 0
foreach tag n40c 27c 125c
  let t = temps[k]
  option temp=$&t
  op
  let os0 = v(xmid.xdut.sd) - v(xmid.lx)
  let stepup = (v(xosu.xdut.sd) - v(xosu.lx) - os0)*1000
  let stepdn = (v(xosd.xdut.sd) - v(xosd.lx) - os0)*1000
  let stephi = (v(xosh.xdut.sd) - v(xosh.lx) - os0)*1000/15
  let steplo = (v(xosl.xdut.sd) - v(xosl.lx) - os0)*1000/15
  let mid = os0*1000
  let gu = (i(v.xgnu.vm)/i(v.xmid.vm) - 1)*100
  let gd = (i(v.xgnd.vm)/i(v.xmid.vm) - 1)*100
  echo "os_mid_{$tag}_mv = $&mid"
  echo "os_step_up_{$tag}_mv = $&stepup"
  echo "os_step_down_{$tag}_mv = $&stepdn"
  echo "os_step_15up_{$tag}_mv = $&stephi"
  echo "os_step_15down_{$tag}_mv = $&steplo"
  echo "gain_step_up_{$tag}_pct = $&gu"
  echo "gain_step_down_{$tag}_pct = $&gd"
  let up[k] = stephi
  let dn[k] = steplo
  let k = k + 1
end
let drift = 100*vecmax(abs(up/up[1] - 1))
let driftdn = 100*vecmax(abs(dn/dn[1] - 1))
if driftdn > drift
  let drift = driftdn
end
echo "os_step_drift_pct = $&drift"
.endc
.end
