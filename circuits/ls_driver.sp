* Low-side switch gate driver, supplied from VDDC
.subckt ls_driver IN GN VDDC PGND

* taper
XP1 N1 IN VDDC VDDC sg13_hv_pmos w=8u l=0.5u
XN1 N1 IN PGND PGND sg13_hv_nmos w=4u l=0.6u
XP2 N3 N1 VDDC VDDC sg13_hv_pmos w=32u l=0.5u ng=2
XN2 N3 N1 PGND PGND sg13_hv_nmos w=16u l=0.6u

* split predriver
* The predrivers are skewed so that the output PMOS turns off before the
* output NMOS turns on, and the other way round, to avoid shoot-through.
XP4P GATEP N3 VDDC VDDC sg13_hv_pmos w=160u l=0.5u ng=8
XN4P GATEP N3 PGND PGND sg13_hv_nmos w=16u l=0.6u
XP4N GATEN N3 VDDC VDDC sg13_hv_pmos w=30u l=0.5u
XN4N GATEN N3 PGND PGND sg13_hv_nmos w=80u l=0.6u ng=4

* output stage
XP5 GN GATEP VDDC VDDC sg13_hv_pmos w=800u l=0.5u ng=40
* Half the pull-down of the PMOS side, so GN falls through the Miller plateau and LX
* rises over about a nanosecond. With twice the width LX jumped in one step and
* converter runs stopped at this edge.
XN5 GN GATEN PGND PGND sg13_hv_nmos w=200u l=0.6u ng=10
XCW1 GATEP PGND cparasitic c=50f
XCW2 GATEN PGND cparasitic c=50f
XCW3 GN PGND cparasitic c=500f
.ends ls_driver
