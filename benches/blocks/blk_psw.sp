PMOS switch on-resistance
* VGS 3.3 V, 200 mA from VOUT to LX
VOUT VOUT 0 3.3
VG GP 0 0
ILX LX 0 0.2
XDUT LX VOUT GP psw

.control
op
let ron = (v(VOUT) - v(LX)) / 0.2
echo "ron_ohm = $&ron"
.endc
.end
