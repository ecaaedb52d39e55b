boost converter in steady state from initial conditions

* Settings for the converter runs: the operating point does not converge, so the run starts from
* all sources at 0 V (uic); steps are held under 0.25 ns and taken with first-order gear, which
* keeps most body-diode edges of LX from ending the run with 'timestep too small'.
.options reltol=1e-3 maxord=1 abstol=1e-8 trtol=3 gmin=1e-10 chgtol=1e-12 vntol=1e-3

.param iload=0.05
.param vout0=3.3 eff0=0.9
.param duty0={1 - vdd*eff0/vout0}
.param iavg0={vout0*iload/(vdd*eff0)}
.param ripple0={vdd*duty0*1u/4.7u}
.param vc0={iavg0 + ripple0/2 + 0.25*duty0}
.param vpre={vout0} tpre=4u
* The 50 mA run ends at 29 us, before the simulator stops it at 29.6 us (design notes).
.param tstop={iload < 0.03 ? 50u : iload < 0.07 ? 29u : 34u}

.include circuits/boost.sp
.include benches/parts/converter.inc

Vload vout nload 0
Iload nload 0 pwl(0 0 0.5u {iload})
Ven en_src 0 pwl(0 0 0.1u {dvdd})
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* loop states, on the capacitors and their inner nodes
.ic v(xdut.xcore.vc)={vc0} v(xdut.xcore.xea.xcp.1)={vc0}
.ic v(xdut.xcore.xea.ccn)={vc0} v(xdut.xcore.xea.xcc.1)={vc0}
.ic v(xdut.xcore.xea.ss)=1.4 v(xdut.xcore.xea.xcss.1)=1.4

.param tmax=0.25n
.tran 0.1n {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(vout) i(lbench) v(vin) i(vvin) i(vload) v(xdut.xcore.vc)
run
let clk = v(clk_src)
let vo = v(vout)
let il = i(lbench)
let vi = v(vin)
let ii = -i(vvin)
let io = i(vload)
let vc = v(xdut.xcore.vc)
wrdata steady.dat clk vo il vi ii io vc
.endc
.end
