* low-side switch, 7 um unit fingers (the sense FET uses one)

.subckt lsw LX GN PGND
* 991 units of 7 um, Ron >= 0.2 Ohm at ss -40 C
XM1 LX GN PGND PGND sg13_hv_nmos w=6937u l=0.6u ng=1982

* LX slew capacitor in MIM above the switch arrays, two 60 pF plates: with the
* switch output capacitance, LX rises at turn-off at about 3 V/ns with 0.4 A, so the
* edge spans about a nanosecond; costs about 1 nJ a cycle at low-side turn-on
XCLX1 LX PGND cap_cmim w=200u l=200u
XCLX2 LX PGND cap_cmim w=200u l=200u

* wiring
XCW1 GN PGND cparasitic c=2p
XCW2 LX PGND cparasitic c=1p
.ends lsw
