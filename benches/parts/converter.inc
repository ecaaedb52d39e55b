* converter testbench parts

* Every source starts at 0 V, so the run needs no operating point (uic). DVDD and EN rise
* before VDDC, so the enable reset never acts. The clock starts at 1.1 us.
Vvin vin 0 pwl(0 0 0.5u {vdd})
Vdvdd dvdd 0 pwl(0 0 0.1u {dvdd})
Vref vref_src 0 pwl(0 0 0.1u 1.2)
Rvref vref_src vref 1k
Vclk clk_src 0 pulse(0 {dvdd} 1.1u 2n 2n 498n 1u)
Rclk clk_src clk 50

* inductor with its loss (Q of 30 at 1 MHz), output capacitor with ESR
Rl vin nl 0.98
Lbench nl lx 4.7u
Cout vout ncout 4.7u
Resr ncout 0 10m

* output precharge, released at tpre
Vpre vpre 0 pwl(0 0 2u {vpre})
Rpre vpre npre 0.1
Vprectl prectl 0 pwl(0 1 {tpre - 0.1u} 1 {tpre} 0)
Spre vout npre prectl 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=0.01 roff=1e9

* trim at mid codes (offset 32, gain 16), trim mode off, test pin open
Rtos5 dvdd tos5 1k
Rtos4 tos4 0 1k
Rtos3 tos3 0 1k
Rtos2 tos2 0 1k
Rtos1 tos1 0 1k
Rtos0 tos0 0 1k
Rtg4 dvdd tg4 1k
Rtg3 tg3 0 1k
Rtg2 tg2 0 1k
Rtg1 tg1 0 1k
Rtg0 tg0 0 1k
Rtest test 0 1k
Ratest atest 0 1meg
