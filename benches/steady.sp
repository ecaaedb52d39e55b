boost converter in steady state from initial conditions

* Settings for the converter runs. The kit's compiled models have no voltage limiting, so a Newton
* step across a whole switching edge never recovers: tight tolerances and a 0.5 ns step limit
* keep the step small as each edge starts. The operating point does not converge, so the run starts
* from its initial conditions (uic).
.options method=trap maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

.param iset={iload}
* The first clock edge comes at 1 us. The controller's bias starts at 0 V with the run and settles
* in about 0.8 us; while it settles VC is kicked up by about 0.2 V and VCMD starts near 1.7 V, and
* with the first edge at 0.2 us the first two inductor peaks were 40 to 60 % high and VOUT rose
* 20 mV in 3 us at tt, 2.0 V and 10 mA.
.param tclk0=1.001u
.include benches/parts/steady_state.inc
* The inductor starts at the current that meets the valley at the first edge, with the PMOS switch
* on, and VOUT below its target by the charge that it takes until then. A VOUT preset above the
* target pulled VC down through the zero resistor in the first microseconds, and the loop then
* recovered on the 44 us time constant of its zero.
.param vpre={vstart0}
.param il0={istart0}
.param tstop=25u

.include circuits/boost.sp
.include benches/parts/converter.inc

Vload vout nload 0
Iload nload 0 {iload}
Ven en_src 0 {dvdd}
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* switch and loop states of the regulating converter
.include benches/parts/regulating.inc

.param tmax=0.5n
.tran 0.05n {tstop} 0 {tmax} uic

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
