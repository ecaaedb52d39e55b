* bias block: output current over VDDC, enable
.param vddc_lo=1.5 vddc_hi=3.4

* VDDC steps 1.5 V, VIN of the corner, 3.4 V
VDDC VDDC 0 PWL(0 0 1u {vddc_lo} 20u {vddc_lo} 25u {vdd} 35u {vdd} 40u {vddc_hi} 60u {vddc_hi})
VEN ENS 0 PWL(0 0 1u {vddc_lo} 20u {vddc_lo} 25u {vdd} 35u {vdd} 40u {vddc_hi} 50u {vddc_hi} 50.002u 0)
REN ENS EN 50

XDUT EN VDDC 0 IBSNS IBCMP IBEA IBRAMP bias

* consumer diodes
VMS IBSNS DS 0
XDS DS DS 0 0 sg13_hv_nmos w=4u l=2u
VMC IBCMP DC 0
XDC DC DC 0 0 sg13_hv_nmos w=4u l=2u
VME IBEA DE 0
XDE DE DE 0 0 sg13_hv_nmos w=4u l=2u
VMR IBRAMP DR 0
XDR DR DR 0 0 sg13_hv_nmos w=4u l=2u

.control
save i(VDDC) i(VMS) i(VMC) i(VME) i(VMR) v(DS)
tran 20n 60u
meas tran ilo avg i(VMS) from=15u to=20u
meas tran inom avg i(VMS) from=30u to=35u
meas tran ihi avg i(VMS) from=45u to=50u
meas tran icmp avg i(VMC) from=15u to=20u
meas tran iea avg i(VME) from=15u to=20u
meas tran iramp avg i(VMR) from=15u to=20u
meas tran isup_lo avg i(VDDC) from=15u to=20u
meas tran isup_hi avg i(VDDC) from=45u to=50u
meas tran ioff avg i(VDDC) from=58u to=60u
meas tran iout_off avg i(VMS) from=58u to=60u
meas tran vdiode avg v(DS) from=15u to=20u
let ib_lo_ua = ilo*1e6
let ib_nom_ua = inom*1e6
let ib_hi_ua = ihi*1e6
let ib_span_pct = (ihi-ilo)/inom*100
let ib_cmp_ua = icmp*1e6
let ib_ea_ua = iea*1e6
let ib_ramp_ua = iramp*1e6
let own_lo_ua = (-isup_lo - ilo - icmp - iea - iramp)*1e6
let own_hi_ua = (-isup_hi - 4*ihi)*1e6
let off_ua = -ioff*1e6
let out_off_ua = iout_off*1e6
let vdiode_lo = vdiode
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_nom_ua = $&ib_nom_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "ib_span_pct = $&ib_span_pct"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_ramp_ua = $&ib_ramp_ua"
echo "own_lo_ua = $&own_lo_ua"
echo "own_hi_ua = $&own_hi_ua"
echo "off_ua = $&off_ua"
echo "out_off_ua = $&out_off_ua"
echo "vdiode_lo = $&vdiode_lo"
.endc
.end
