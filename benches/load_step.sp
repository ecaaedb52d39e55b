boost converter load steps from steady state

* Settings for the converter runs, as in the steady-state testbench.
.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

* 10 to 100 mA at 4 us, down to 80 mA at 25 us, then 80 to 100 mA at 35 us, each rising step
* with the 20 whole cycles that the ring ratio reads after it. The small step stays under the
* fast-sink threshold.
.param ilo=0.01 imid=0.08 ihi=0.1
.param tlarge=4u tdown=25u tsmall=35u tstop=55.5u
.param vout0=3.3 eff0=0.9
.param duty0={1 - vdd*eff0/vout0}
.param iavg0={vout0*ilo/(vdd*eff0)}
.param ripple0={vdd*duty0*1u/4.7u}
* VC fitted to where the steady runs at tt, 1.6 V and 100 mA and at ff_hot, 2.4 V and 10 mA
* settled, from the estimated peak current and duty. It includes the 40 mV that VSENSE reads with
* no current.
.param vc0={1.56*(iavg0 + ripple0/2) + 0.665*duty0 - 0.235}
* The inductor starts at 0 A, so VOUT starts higher by the charge that the load takes while
* the current builds up over the first cycles.
.param vpre={vout0 + 1.5u*ilo/4.7u}
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc

Vstep vout nstep 0
Istep nstep 0 pwl(0 0 0.5u {ilo} {tlarge} {ilo} {tlarge + 0.1u} {ihi} {tdown} {ihi} {tdown + 0.1u} {imid}
+ {tsmall} {imid} {tsmall + 0.1u} {ihi})
Ven en_src 0 {dvdd}
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* PMOS switch and its driver off at the start, as they are with VOUT preset. Left at 0 V, the
* driver's inner nodes turn the switch on at the first step and the run stops there.
.ic v(xdut.xcore.gp)={vpre} v(xdut.xcore.xhsdrv.n1)={vpre} v(xdut.xcore.xhsdrv.n3)={vpre}

* loop states, on the capacitors and their inner nodes
.ic v(xdut.xcore.vc)={vc0} v(xdut.xcore.xea.xcp.1)={vc0}
.ic v(xdut.xcore.xea.ccn)={vc0} v(xdut.xcore.xea.xcc.1)={vc0}
.ic v(xdut.xcore.xea.ss)=1.4 v(xdut.xcore.xea.xcss.1)=1.4

.tran 0.05n {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(vout) i(vstep)
run
let clk = v(clk_src)
let vo = v(vout)
let io = i(vstep)
wrdata load_step.dat clk vo io
.endc
.end
