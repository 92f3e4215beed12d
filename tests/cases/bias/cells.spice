* lna_core as extracted, one device a finger
.subckt lna_core src dcg vg1 g2 g3 sum vb23 vbb iref vdd vss
X0 dcg vg1 src vss sg13_lv_nmos w=2u l=0.13u
X1 src vg1 dcg vss sg13_lv_nmos w=2u l=0.13u
X2 sum g2 vss vss sg13_lv_nmos w=2u l=0.13u
X3 vss g2 sum vss sg13_lv_nmos w=2u l=0.13u
X4 sum g3 vss vss sg13_lv_nmos w=2u l=0.13u
X5 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X6 ref_mid iref vss vss sg13_lv_nmos w=2u l=8u
X7 vdd vbp vg1 vdd sg13_lv_pmos w=10u l=1u
X8 vg1 vbp vdd vdd
+ sg13_lv_pmos w=10u l=1u
.ends
.subckt lna_buffer gb out vdd vss
XMb drain gb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
