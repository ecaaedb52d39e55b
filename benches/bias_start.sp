* bias start-up on a 1 us supply ramp
.param vddc_final=3.3

VDDC VDDC 0 PWL(0 0 1u {vddc_final})
REN VDDC EN 50
* the corner VIN is not used here, the ramp ends at 3.3 V
.param vin_unused={vdd}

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
save i(VMS) i(VMC) i(VME) i(VMR)
tran 5n 20u
meas tran ifin avg i(VMS) from=19u to=20u
let err_s = abs(i(VMS)/ifin - 1) - 0.05
let err_c = abs(i(VMC)/ifin - 1) - 0.05
let err_e = abs(i(VME)/ifin - 1) - 0.05
let err_r = abs(i(VMR)/ifin - 1) - 0.05
meas tran ts when err_s=0 cross=last
meas tran tc when err_c=0 cross=last
meas tran te when err_e=0 cross=last
meas tran tr when err_r=0 cross=last
let settle_us = max(max(ts, tc), max(te, tr))*1e6
* A core that never started reads the whole run, because the band around a leakage current
* means nothing.
if ifin < 1e-6
  let settle_us = 20
end
let ib_ua = ifin*1e6
echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
.endc
.end
