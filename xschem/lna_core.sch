v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=src}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=dcg}
C {opin.sym} -600 -320 0 0 {name=p3 lab=vg1}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=g2}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=g3}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=sum}
C {opin.sym} -600 -160 0 0 {name=p7 lab=vb23}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vbb}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=iref}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {REFERENCE MIRROR} -200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -420 0 0 {name=MN2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -390 0 1 {name=l2 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -220 -420 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide top device, holds MN1 drain near 0.3 V} -110 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MN1 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -180 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA diode, W/L 1/4 and 32 um2 for a low gm/Id and 1 % matching} -110 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MN4 l=0.5u w=160u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -90 0 1 {name=l10 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -220 -120 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {20 fingers of MN2} -110 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN3 l=8u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l13 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -180 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 x MN1, 100 uA into the PMOS input} -110 -20 0 0 0.25 0.25 {}
T {PMOS MIRRORS} 600 -560 0 0 0.4 0.4 {}
T {Plain mirrors: at 1.08 V the replica gates sit near 0.7 V, which leaves no room for a cascode
with 50 mV over VDSAT on both devices. The 1 um length holds the copy as the drains move.} 600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MP2 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -210 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -240 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {100 uA diode, 10 um fingers at 0.42 uA/um keep VDSAT near 0.17 V} 690 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MP4 l=1u w=520u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 90 0 1 {name=l38 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 580 60 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 60 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2.6 x MP2, about 230 uA into MR1} 690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=MP6 l=1u w=640u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -210 0 1 {name=l46 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1280 -240 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -240 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {3.2 x MP2, about 280 uA into MR2} 1390 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MP8 l=1u w=640u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 90 0 1 {name=l54 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1280 60 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 60 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {3.2 x MP2, about 280 uA into MR3} 1390 40 0 0 0.25 0.25 {}
T {REPLICAS} 600 400 0 0 0.4 0.4 {}
T {The RF devices run about 10 % above the plain ratio at tt, because their drains sit 0.2 to 0.3 V above the diodes. The PMOS units are trimmed for it.} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MR1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l61 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 620 590 0 1 {name=l62 sig_type=std_logic lab=deg}
C {lab_pin.sym} 580 560 0 0 {name=l63 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 620 560 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1/8 of M1, 0.78 um2} 690 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R1 w=20e-6 l=3.60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 1 {name=l65 sig_type=std_logic lab=deg}
C {lab_pin.sym} 600 730 0 1 {name=l66 sig_type=std_logic lab=vss}
T {50 ohm, 8 x the 6.3 ohm DC resistance of Lsh} 690 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MR2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l67 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1320 590 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 560 0 0 {name=l69 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1320 560 0 1 {name=l70 sig_type=std_logic lab=vss}
T {shared by M2 and M3, 1/19.2 of M2, 1.3 um2} 1390 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MR3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l71 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1320 730 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l73 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1320 700 0 1 {name=l74 sig_type=std_logic lab=vss}
T {1/10 of the buffer device} 1390 680 0 0 0.25 0.25 {}
T {RF DEVICES} 2000 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -420 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l75 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 2020 -390 0 1 {name=l76 sig_type=std_logic lab=src}
C {lab_pin.sym} 1980 -420 0 0 {name=l77 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 2020 -420 0 1 {name=l78 sig_type=std_logic lab=vss}
T {common gate, 2.0 mA, 1/gm near 50 ohm, 42 uA/um keeps src and dcg light} 2090 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -240 0 0 {name=M2 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l79 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2020 -210 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -240 0 0 {name=l81 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2020 -240 0 1 {name=l82 sig_type=std_logic lab=vss}
T {senses src through Cc2, 6.0 mA for its noise} 2090 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -60 0 0 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l83 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2020 -30 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -60 0 0 {name=l85 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2020 -60 0 1 {name=l86 sig_type=std_logic lab=vss}
T {senses dcg through Cc3, 1.5 mA, same L and density as M2} 2090 -80 0 0 0.25 0.25 {}
