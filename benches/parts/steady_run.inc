* Converter Xdut switching from the regulating-state presets, for the steady-state decks. The deck
* sets iset, vpre, il0 and tstop first.

.include circuits/boost.sp
.include benches/parts/converter.inc
.include benches/parts/trim_mid.inc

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
