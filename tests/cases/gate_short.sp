* one NMOS at 0.45 um and one PMOS at 0.4 um
.subckt short a y vdd vss
XM1 y a vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XM2 y a vdd vdd sg13_hv_pmos w=4u l=0.4e-6 ng=2
.ends short
