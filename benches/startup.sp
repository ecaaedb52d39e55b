boost converter start-up from enable

* Settings for the converter runs, as in the steady-state testbench.
.options reltol=1e-3 maxord=1 abstol=1e-8 trtol=3 gmin=1e-10 chgtol=1e-12 vntol=1e-3

.param iload=0.01
* before enable VOUT sits one body diode below the cell
.param vpre={vdd - 0.45} tpre=4u
.param tmax=0.5n

.include circuits/boost.sp
.include benches/parts/converter.inc

Vload vout nload 0
Iload nload 0 pwl(0 0 0.5u {iload})
Ven en_src 0 pwl(0 0 5u 0 5.002u {dvdd})
Ren en_src en 1k
Xdut vin lx vout 0 0 dvdd en clk vref tos5 tos4 tos3 tos2 tos1 tos0 tg4 tg3 tg2 tg1 tg0 test atest boost

.tran 0.2n 125u 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
save v(clk_src) v(en_src) v(vout) i(lbench) v(xdut.vddc)
run
let clk = v(clk_src)
let en = v(en_src)
let vo = v(vout)
let vddc = v(xdut.vddc)
let il = i(lbench)
wrdata startup.dat clk en vo vddc il
.endc
.end
