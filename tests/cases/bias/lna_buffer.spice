.subckt lna_buffer gb out vdd vss
XMb drain gb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
