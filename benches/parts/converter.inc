* converter testbench parts

* The output capacitor starts at vpre, the inductor at il0, and the run needs no operating point
* (uic). DVDD and the reference are up from the start. Where EN is high from the start it is high
* before VDDC rises from the preset VOUT, and the error amplifier's EN-low reset never empties the
* preset VC. The clock starts at 0.2 us, after VIN.
Vvin vin 0 pwl(0 0 20n {vdd})
Vdvdd dvdd 0 {dvdd}
Vref vref_src 0 1.2
Rvref vref_src vref 1k
* The clock has tanh edges (1.7 ns from 10 to 90 %) and no breakpoints. With a pulse source the
* simulator stepped to within 0.1 ps of an edge corner and stopped there ('timestep too small').
* The first rising edge comes at tclk0, which the deck sets; before it the clock is held low by a
* tanh gate that opens 0.1 us earlier, so a deck can let the controller's bias settle first.
Bclk clk_src 0 v = {dvdd}/4*(1 + tanh(220*sin(2*pi*1e6*(time - {tclk0}))))
+ *(1 + tanh(1e8*(time - {tclk0} + 0.1u)))
Rclk clk_src clk 50

* inductor with its loss (Q of 30 at 1 MHz), output capacitor with ESR
* A switched precharge that opens while it carries amperes stops the run, so the output
* capacitor is preset by .ic instead.
Rl vin nl 0.98
Lbench nl lx 4.7u ic={il0}
Cout vout ncout 4.7u
Resr ncout 0 10m
.ic v(vout)={vpre} v(ncout)=0
