boost converter start-up from enable

* Settings for the converter runs, as in the steady-state testbench.
.options method=trap maxord=2 reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

* before enable VOUT sits one body diode below the cell
.param vpre={vdd - 0.45}
.param il0=0
.param tclk0=0.201u
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc
.include benches/parts/trim_mid.inc

Vload vout nload 0
Iload nload 0 pwl(0 0 0.5u {iload})
Ven en_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* PMOS switch and its driver off at the start, as they are with VOUT preset. Left at 0 V, the
* driver's inner nodes turn the switch on at the first step and the run stops there.
.ic v(xdut.xcore.gp)={vpre} v(xdut.xcore.xhsdrv.n1)={vpre} v(xdut.xcore.xhsdrv.n3)={vpre}

* EN at 2 us, the 100 us limit and the 25 us that the band must hold. Into 100 mA the
* start-up takes about 150 us, which is why that case runs outside sign-off.
.param tstop={iload > 0.05 ? 177u : 127u}

* Band timer, outside the converter: it charges to 1 V in 25 us while VOUT is within 3 % of 3.3 V
* and empties at once outside, and the run stops when it reaches 1 V. A chunked run with resumes
* stopped with 'timestep too small' at the PMOS gate as it resumed.
Bband 0 tband i = 40n*(1 - tanh(2000*(abs(v(vout) - 3.3) - 0.099)))/2
+ - 1m*v(tband)*(1 + tanh(2000*(abs(v(vout) - 3.3) - 0.099)))/2
Cband tband 0 1p
.ic v(tband)=0

.tran 0.05n {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(en_src) v(vout) i(lbench) v(xdut.vddc) v(xdut.xcore.gn) v(tband)
stop when v(tband) gt 1
run
let clk = v(clk_src)
let en = v(en_src)
let vo = v(vout)
let vddc = v(xdut.vddc)
let il = i(lbench)
let gn = v(xdut.xcore.gn)
wrdata startup.dat clk en vo vddc il gn
.endc
.end
