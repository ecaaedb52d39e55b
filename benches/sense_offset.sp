sense amplifier input offset, switch on at 300 mA, mid trim codes
* The offset is taken from LX, so it includes the offset trim network at code 32.
VDDC vddc 0 3.3
* forced inductor current drawn from the cell
VIN vin 0 {vdd}
VGN gn 0 3.3
VON on 0 3.3
VT test 0 0
VH hi 0 3.3
IB vddc ibsns 10u
IL vin lx 0.3
VAT atest 0 0.3
VM isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc on test 0 0 0 0 0 hi 0 0 0 0 hi ibsns isns atest sense_core

.control
save v(xdut.sd) v(lx)
op
let offset = (v(xdut.sd) - v(lx))*1000
echo "offset_mv = $&offset"
.endc
.end
