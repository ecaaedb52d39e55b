boost converter load steps from steady state

* Settings for the converter runs, as in the steady-state testbench.
.options method=trap maxord=2 reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

* 10 to 100 mA at 4 us, down to 80 mA at 25 us, then 80 to 100 mA at 35 us, each rising step
* with the 20 whole cycles that the ring ratio reads after it. The small step stays under the
* fast-sink threshold.
.param ilo=0.01 imid=0.08 ihi=0.1
.param tlarge=4u tdown=25u tsmall=35u tstop=55.5u
.param iset={ilo}
.param tclk0=0.201u
.param vout0=3.3
.include benches/parts/steady_state.inc
* VOUT and the inductor at the start values of benches/parts/steady_state.inc for the first clock
* edge at 0.2 us: they meet 3.3 V and the estimated valley there.
.param vpre={vstart0}
.param il0={istart0}
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc
.include benches/parts/trim_mid.inc

Vstep vout nstep 0
* Steps with tanh edges, 80 ns from 10 to 90 % like the 0.1 us ramps of a pulse source, and no
* breakpoints, which stopped the converter runs at clock edges.
Bstep nstep 0 i = {ilo}*min(time/0.5u, 1)
+ + ({ihi} - {ilo})*(1 + tanh((time - {tlarge} - 50n)/36n))/2
+ + ({imid} - {ihi})*(1 + tanh((time - {tdown} - 50n)/36n))/2
+ + ({ihi} - {imid})*(1 + tanh((time - {tsmall} - 50n)/36n))/2
Ven en_src 0 {dvdd}
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

* switch and loop states of the regulating converter, as in the steady-state testbench
.include benches/parts/regulating.inc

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
