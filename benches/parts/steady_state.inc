* Steady state of the converter at the load iset, estimated from VIN, for the initial conditions of
* the runs that start in regulation. The deck defines iset before it includes this file.

.param vout0=3.3 eff0=0.9
.param duty0={1 - vdd*eff0/vout0}
.param iavg0={vout0*iset/(vdd*eff0)}
.param ripple0={vdd*duty0*1u/4.7u}
* VC fitted to where the steady runs at tt, 1.6 V and 100 mA and at ff_hot, 2.4 V and 10 mA
* settled, from the estimated peak current and duty. It includes the 40 mV that VSENSE reads with
* no current. The duty term has 0.11 V/us more than that fit for the steeper ramp (24 um series
* resistor), as the run at ss_cold, 1.6 V and 100 mA settled with it.
.param vc0={1.56*(iavg0 + ripple0/2) + 0.775*duty0 - 0.235}
* Inductor current at the start. Until the first clock edge at 0.2 us the PMOS switch conducts and
* the current falls at (VOUT - VIN)/L, so it starts that much above the valley and meets the
* valley at the first turn-on.
.param ivalley0={iavg0 - ripple0/2 + 0.2u*(vout0 - vdd)/4.7u}
