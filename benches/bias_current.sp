controller bias current at the 2.0 V, 50 mA operating point

* The controller runs from its own 3.3 V source and the low-side driver from another, so gate
* charge stays out of the figure. The replica flows from the controller supply and is metered, so
* that it can be taken out while the low-side switch is on; in the off-time the ISNS current is the
* keep-alive sink, which is bias. The selector's VIN and VOUT inputs and the divider are metered
* and added; the selector's VOUT input has a 3.3 V source of its own that rises with the controller
* source, because a selector whose VDDC starts at 0 V against a preset VOUT stops the run at its
* first step. The run is made twice from the same start, at the mid trim codes (offset 32, gain 16)
* and one code below them (31 and 15), where nine of the eleven trim bits are high instead of two.
.options method=trap maxord=2 reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

.param iload=0.05
.param iset={iload}
.param tclk0=0.201u
.param vout0=3.3
.include benches/parts/steady_state.inc
.param vpre={vout0}
* the inductor starts at 0 A, with the PMOS switch off
.param il0=0
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc
.include benches/parts/trim_code.inc

* supplies and meters
Vctl vddc 0 pwl(0 0 0.5u 3.3)
Vdrv vdrv 0 pwl(0 0 0.5u 3.3)
Rvouth vddc vouth 1k
Vsns isns vsense 0
Vdiv vout vdiv 0
Vselin vin nselin 0
Vselout vselout 0 pwl(0 0 0.5u 3.3)
Xsel nselin vselout nseldd nselh 0 selector

Vload vout nload 0
Iload nload 0 pwl(0 0 0.5u {iload})
Ven en_src 0 pwl(0 0 0.1u {dvdd})
Ren en_src en 1k
Xcore lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest
+ vddc vdrv vouth isns vsense vdiv boost_core

* PMOS switch and its driver off at the start, as they are with VOUT preset. Left at 0 V, the
* driver's inner nodes turn the switch on at the first step and the run stops there.
.ic v(xcore.gp)={vpre} v(xcore.xhsdrv.n1)={vpre} v(xcore.xhsdrv.n3)={vpre}

.ic v(xcore.vc)={vc0} v(xcore.xea.xcp.1)={vc0}
.ic v(xcore.xea.ccn)={vc0} v(xcore.xea.xcc.1)={vc0}
.ic v(xcore.xea.ss)=1.4 v(xcore.xea.xcss.1)=1.4

.tran 0.05n 15u 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(xcore.gn) i(vctl) i(vdiv) i(vselin) i(vselout) i(vsns)
run
let clk = v(clk_src)
let gn = v(xcore.gn)
let iddc = -i(vctl) + i(vdiv) + i(vselin) - i(vselout)
let isns = i(vsns)
wrdata bias_current_32_16.dat clk gn iddc isns
alterparam tos_code=31
alterparam tg_code=15
reset
run
let clk = v(clk_src)
let gn = v(xcore.gn)
let iddc = -i(vctl) + i(vdiv) + i(vselin) - i(vselout)
let isns = i(vsns)
wrdata bias_current_31_15.dat clk gn iddc isns
.endc
.end
