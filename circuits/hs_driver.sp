* PMOS switch gate driver, supplied from VOUT
.subckt hs_driver IN GP VOUT PGND

* taper
XP1 N1 IN VOUT VOUT sg13_hv_pmos w=4u l=0.5u
XN1 N1 IN PGND PGND sg13_hv_nmos w=2u l=0.6u
XP2 N2 N1 VOUT VOUT sg13_hv_pmos w=8u l=0.5u
XN2 N2 N1 PGND PGND sg13_hv_nmos w=8u l=0.6u
XP3 N3 N2 VOUT VOUT sg13_hv_pmos w=32u l=0.5u ng=2
XN3 N3 N2 PGND PGND sg13_hv_nmos w=16u l=0.6u

* split predriver
* The predrivers are skewed so that the output PMOS turns off before the
* output NMOS turns on, and the other way round, to avoid shoot-through.
XP4P GATEP N3 VOUT VOUT sg13_hv_pmos w=120u l=0.5u ng=6
XN4P GATEP N3 PGND PGND sg13_hv_nmos w=12u l=0.6u
XP4N GATEN N3 VOUT VOUT sg13_hv_pmos w=20u l=0.5u
XN4N GATEN N3 PGND PGND sg13_hv_nmos w=60u l=0.6u ng=3

* output stage
XP5 GP GATEP VOUT VOUT sg13_hv_pmos w=600u l=0.5u ng=30
XN5 GP GATEN PGND PGND sg13_hv_nmos w=300u l=0.6u ng=15
XCW1 GATEP PGND cparasitic c=50f
XCW2 GATEN PGND cparasitic c=50f
.ends hs_driver
