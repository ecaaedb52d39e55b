* a length that cannot be read
.subckt garbled a y vss
XM1 y a vss vss sg13_hv_nmos w=2u l=zero ng=1
.ends garbled
