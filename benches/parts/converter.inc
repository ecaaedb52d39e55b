* converter testbench parts

* The output capacitor starts at vpre and the run needs no operating point (uic). DVDD and the
* reference are up from the start. Where EN is high from the start it is high before VDDC rises
* from the preset VOUT, and the error amplifier's EN-low reset never empties the preset VC. The
* clock starts at 0.2 us, after VIN.
Vvin vin 0 pwl(0 0 20n {vdd})
Vdvdd dvdd 0 {dvdd}
Vref vref_src 0 1.2
Rvref vref_src vref 1k
Vclk clk_src 0 pulse(0 {dvdd} 0.2u 2n 2n 498n 1u)
Rclk clk_src clk 50

* inductor with its loss (Q of 30 at 1 MHz), output capacitor with ESR
* A switched precharge that opens while it carries amperes stops the run, so the output
* capacitor is preset by .ic instead.
Rl vin nl 0.98
Lbench nl lx 4.7u
Cout vout ncout 4.7u
Resr ncout 0 10m
.ic v(vout)={vpre} v(ncout)=0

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
Ratest atest 0 1meg
