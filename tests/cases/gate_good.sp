* gate lengths that pass
.subckt good a y vdd vss
XM1 y a vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XM2 y a vdd vdd sg13_hv_pmos
+ w=4u l=0.5u ng=2
.ends good
