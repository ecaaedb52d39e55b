* low-side switch, 7 um unit fingers (the sense FET uses one)

.subckt lsw LX GN PGND
* 991 units of 7 um, Ron >= 0.2 Ohm at ss -40 C
XM1 LX GN PGND PGND sg13_hv_nmos w=6937u l=0.6u ng=1982

* wiring
XCW1 GN PGND cparasitic c=2p
XCW2 LX PGND cparasitic c=1p
.ends lsw
