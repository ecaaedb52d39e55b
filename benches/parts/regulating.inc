* Initial conditions of the converter instance Xdut in regulation, for the decks that include
* benches/parts/steady_state.inc and set vpre and il0 from it.

* LX at VOUT with the PMOS switch and its driver on, as the inductor current needs. With LX
* preset and the switch off, the run stopped at its first step.
.ic v(lx)={vpre} v(xdut.xcore.gp)=0 v(xdut.xcore.xhsdrv.n1)=0 v(xdut.xcore.xhsdrv.n2)={vpre}
.ic v(xdut.xcore.xhsdrv.n3)=0 v(xdut.xcore.xhsdrv.gatep)={vpre} v(xdut.xcore.xhsdrv.gaten)={vpre}

* tracking clamp at its level for VDDC at vpre (0.53 VDDC - 0.36 V), and the divider that feeds it
* from VDDC. They take about 1 us to charge through rhigh, and clamped VC meanwhile.
.ic v(xdut.xcore.xea.trkdiv)={0.2782*vpre} v(xdut.xcore.xea.trksum)={0.2782*vpre}
.ic v(xdut.xcore.xea.vcltrk)={0.53*vpre - 0.36} v(xdut.xcore.xea.xctm.1)={0.53*vpre - 0.36}

* loop states, on the capacitors and their inner nodes
.ic v(xdut.xcore.vc)={vc0} v(xdut.xcore.xea.xcp.1)={vc0}
.ic v(xdut.xcore.xea.ccn)={vc0} v(xdut.xcore.xea.xcc.1)={vc0}
.ic v(xdut.xcore.xea.ss)=1.4 v(xdut.xcore.xea.xcss.1)=1.4
