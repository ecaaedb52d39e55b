* Steady state of the converter at the load iset, estimated from VIN, for the initial conditions of
* the runs that start in regulation. The deck defines the load iset, the output vout0 and the first
* clock edge tclk0 before it includes this file.

.param eff0=0.9
.param duty0={1 - vdd*eff0/vout0}
.param iavg0={vout0*iset/(vdd*eff0)}
.param ripple0={vdd*duty0*1u/4.7u}
* VC fitted from the estimated peak current and duty to where the 25 us steady runs at 10 and
* 100 mA settled at the three corners (at tt, 2.0 V, at ss_cold, 1.6 V and at ff_hot, 2.4 V), with the
* controller's bias settled before the first clock edge; the worst of the five points is 31 mV off.
* It includes the 40 mV that VSENSE reads with no current. The same VC serves every corner, though
* the ramp's slope and the comparator's offset move it by about 0.1 V between ss_cold and ff_hot.
.param vc0={2.09*(iavg0 + ripple0/2) + 0.575*duty0 - 0.264}
* Inductor current and VOUT at the start. Until the first clock edge at tclk0 (set by the deck) the
* PMOS switch conducts, and the inductor current decays toward (VIN - VOUT)/R with the time constant
* L/R, R being the inductor's 0.98 Ohm and about 0.2 Ohm of switch. It starts where it meets the
* valley at the first turn-on, and VOUT starts below 3.3 V by the charge that it then takes.
.param rwait=1.18
.param iinf0={(vdd - vout0)/rwait}
.param tau0={4.7u/rwait}
.param istart0={iinf0 + (iavg0 - ripple0/2 - iinf0)*exp(tclk0/tau0)}
.param qwait0={(iinf0 - iset)*tclk0 + (istart0 - iinf0)*tau0*(1 - exp(-tclk0/tau0))}
.param vstart0={vout0 - qwait0/4.7u}
