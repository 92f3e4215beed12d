.subckt lna_core src dcg vg1 g2 g3 sum vb23 vbb iref vdd vss
XMN1 ref_mid iref vss vss sg13_lv_nmos w=4u l=8u ng=2 m=1
XMP4 vg1 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1
XM1 dcg vg1 src vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 sum g2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 sum g3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
