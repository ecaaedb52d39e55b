boost converter in steady state from initial conditions

* Settings for the converter runs. The kit's compiled models have no voltage limiting, so a Newton
* step across a whole switching edge never recovers: the 0.5 ns step limit and the tolerances keep
* the step small as each edge starts. reltol 3e-4 takes about a fifth fewer Newton iterations
* than 1e-4, with figures within 1 % of its own except startup_drift; looser settings
* stopped (design notes). The operating point does not converge, so the run starts from its
* initial conditions (uic).
.options method=trap maxord=2 reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

.param iset={iload}
* The first clock edge comes at 1 us. The controller's bias starts at 0 V with the run and settles
* in about 0.8 us; while it settles VC is kicked up by about 0.2 V and VCMD starts near 1.7 V, and
* with the first edge at 0.2 us the first two inductor peaks were 40 to 60 % high and VOUT rose
* 20 mV in 3 us at tt, 2.0 V and 10 mA.
.param tclk0=1.001u
.param vout0=3.3
.include benches/parts/steady_state.inc
* The inductor starts at the current that meets the valley at the first edge, with the PMOS switch
* on, and VOUT below its target by the charge that it takes until then. A VOUT preset above the
* target pulled VC down through the zero resistor in the first microseconds, and the loop then
* recovered on the 44 us time constant of its zero.
.param vpre={vstart0}
.param il0={istart0}
.param tstop=25u

.include benches/parts/steady_run.inc
.end
