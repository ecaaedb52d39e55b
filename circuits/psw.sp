* Synchronous PMOS switch
.subckt psw LX VOUT GP
* 0.3 Ohm worst case at VGS 3.3 V, 20 um fingers
XM1 LX GP VOUT VOUT sg13_hv_pmos w=26000u l=0.5u ng=1300

* gate and switch node wiring
XCW1 GP VOUT cparasitic c=2p
XCW2 LX VOUT cparasitic c=1p
.ends psw
