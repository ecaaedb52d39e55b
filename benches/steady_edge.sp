boost converter in steady state at the upper edge of the VOUT band

* Settings as in the steady-state testbench.
.options method=trap maxord=2 reltol=3e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12
.options klu

* The converter starts in the state that would hold VOUT at 3 % above 3.3 V. A loop in control
* pulls VOUT back into the band from there; one whose command rests at its floor while it still
* delivers more than the load lets VOUT rise.
.param iset={iload}
.param tclk0=1.001u
.param vout0=3.399
.include benches/parts/steady_state.inc
.param vpre={vstart0}
.param il0={istart0}
.param tstop=20u

.include benches/parts/steady_run.inc
.end
