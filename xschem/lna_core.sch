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
C {opin.sym} -700 -120 0 0 {name=p14 lab=gb_boost}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=iref}
C {ipin.sym} -600 40 0 0 {name=p12 lab=on}
C {ipin.sym} -600 80 0 0 {name=p13 lab=fast}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {REFERENCE MIRROR} -200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -420 0 0 {name=MN2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -390 0 1 {name=l2 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -220 -420 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide top device, holds MN1 drain near 0.3 V} -110 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -180 -270 0 1 {name=l6 sig_type=std_logic lab=ref_src}
C {lab_pin.sym} -220 -300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA diode, W/L 1/2 at 2 um: the short stack keeps iref near 0.4 pF for a fast wake-up} -110 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MN4 l=0.25u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -90 0 1 {name=l10 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -220 -120 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 fingers of MN2} -110 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN3 l=2u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l13 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} -180 30 0 1 {name=l14 sig_type=std_logic lab=in_src}
C {lab_pin.sym} -220 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 x MN1, 100 uA into the PMOS input} -110 -20 0 0 0.25 0.25 {}
T {PMOS MIRRORS} 600 -560 0 0 0.4 0.4 {}
T {Plain mirrors: at 1.08 V the replica gates sit near 0.7 V, which leaves no room for a cascode
with 50 mV over VDSAT on both devices. The 1 um length holds the copy as the drains move.} 600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MP2 l=1u w=240u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -210 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -240 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {100 uA diode, 10 um fingers at 0.42 uA/um keep VDSAT near 0.17 V} 690 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MP4 l=1u w=172.9u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 90 0 1 {name=l38 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 580 60 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 60 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {about 77 uA into MR1, a third of 520 um less 0.23 % for the narrower fingers} 690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=MP6 l=1u w=256u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -210 0 1 {name=l46 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1280 -240 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -240 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {about 115 uA into MR2, 0.4 of 640 um, as MR2 went from five fingers to two} 1390 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MP8 l=1u w=239.4u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 90 0 1 {name=l54 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1280 60 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 60 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {about 108 uA into MR3, 3/8 of 640 um less 0.25 % for the narrower fingers} 1390 40 0 0 0.25 0.25 {}
T {REPLICAS} 600 400 0 0 0.4 0.4 {}
T {The RF devices run about 10 % above the plain ratio at tt, because their drains sit 0.2 to 0.3 V above the diodes. The PMOS units are trimmed for it.} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l61 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 620 590 0 1 {name=l62 sig_type=std_logic lab=deg}
C {lab_pin.sym} 580 560 0 0 {name=l63 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 620 560 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1/24 of M1, one finger, 0.26 um2} 690 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R1 w=6.665e-6 l=3.60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 1 {name=l65 sig_type=std_logic lab=deg}
C {lab_pin.sym} 600 730 0 1 {name=l66 sig_type=std_logic lab=vss}
T {150 ohm, 24 x the 6.3 ohm DC resistance of Lsh} 690 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MR2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l67 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1320 590 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 560 0 0 {name=l69 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1320 560 0 1 {name=l70 sig_type=std_logic lab=vss}
T {shared by M2 and M3, 1/48 of M2, 0.52 um2} 1390 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MR3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l71 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1320 730 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l73 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1320 700 0 1 {name=l74 sig_type=std_logic lab=vss}
T {three fingers at the former density, so vbb holds} 1390 680 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 120 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 90 0 1 {name=l100 sig_type=std_logic lab=ref_src}
C {lab_pin.sym} -220 120 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 150 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l103 sig_type=std_logic lab=vss}
T {always on, one finger of MN5, so the copy keeps its ratio} -110 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 240 0 0 {name=MN5 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 210 0 1 {name=l104 sig_type=std_logic lab=in_src}
C {lab_pin.sym} -220 240 0 0 {name=l105 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -180 270 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 240 0 1 {name=l107 sig_type=std_logic lab=vss}
T {cuts the 100 uA copy in power-down, 9 mV at slow_cold} -110 220 0 0 0.25 0.25 {}
T {RECEIVERS} -2300 -560 0 0 0.4 0.4 {}
T {on and fast come from the sequencer's supply. Each line drives only a gate on vdd,
and in power-down both are at 0 V, so nothing leaks between the supplies.} -2300 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -420 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 -450 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 -420 0 0 {name=l109 sig_type=std_logic lab=on}
C {lab_pin.sym} -2180 -390 0 1 {name=l110 sig_type=std_logic lab=onb}
C {lab_pin.sym} -2180 -420 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -300 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 -330 0 1 {name=l112 sig_type=std_logic lab=onb}
C {lab_pin.sym} -2220 -300 0 0 {name=l113 sig_type=std_logic lab=on}
C {lab_pin.sym} -2180 -270 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 -300 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -180 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 -210 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 -180 0 0 {name=l117 sig_type=std_logic lab=onb}
C {lab_pin.sym} -2180 -150 0 1 {name=l118 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -2180 -180 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -60 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 -90 0 1 {name=l120 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -2220 -60 0 0 {name=l121 sig_type=std_logic lab=onb}
C {lab_pin.sym} -2180 -30 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 -60 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 60 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 30 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 60 0 0 {name=l125 sig_type=std_logic lab=fast}
C {lab_pin.sym} -2180 90 0 1 {name=l126 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -2180 60 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 180 0 0 {name=MNR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 150 0 1 {name=l128 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -2220 180 0 0 {name=l129 sig_type=std_logic lab=fast}
C {lab_pin.sym} -2180 210 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 180 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 300 0 0 {name=MPR4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 270 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 300 0 0 {name=l133 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -2180 330 0 1 {name=l134 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -2180 300 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 420 0 0 {name=MNR4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 390 0 1 {name=l136 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -2220 420 0 0 {name=l137 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -2180 450 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 420 0 1 {name=l139 sig_type=std_logic lab=vss}
T {POWER-DOWN PULLS} -1800 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -420 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 -450 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 -420 0 0 {name=l141 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -1780 -390 0 1 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 -420 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {holds every PMOS mirror off} -1710 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -300 0 0 {name=MNU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -330 0 1 {name=l144 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -1820 -300 0 0 {name=l145 sig_type=std_logic lab=onb}
C {lab_pin.sym} -1780 -270 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 -300 0 1 {name=l147 sig_type=std_logic lab=vss}
T {M1 and MR1 off} -1710 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -180 0 0 {name=MNU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -210 0 1 {name=l148 sig_type=std_logic lab=vb23}
C {lab_pin.sym} -1820 -180 0 0 {name=l149 sig_type=std_logic lab=onb}
C {lab_pin.sym} -1780 -150 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 -180 0 1 {name=l151 sig_type=std_logic lab=vss}
T {M2, M3 and MR2 off, through the feeds} -1710 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -60 0 0 {name=MNU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -90 0 1 {name=l152 sig_type=std_logic lab=vbb}
C {lab_pin.sym} -1820 -60 0 0 {name=l153 sig_type=std_logic lab=onb}
C {lab_pin.sym} -1780 -30 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 -60 0 1 {name=l155 sig_type=std_logic lab=vss}
T {Mb and MR3 off, through the feed} -1710 -80 0 0 0.25 0.25 {}
T {FAST START} -1800 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 240 0 0 {name=MPB l=0.5u w=640u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 210 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 240 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 270 0 1 {name=l158 sig_type=std_logic lab=boost}
C {lab_pin.sym} -1780 240 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {a diode beside MP2 while fast is high, at MP2's current density (0.5 um needs 1.2 x the W/L)} -1710 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 360 0 0 {name=MPBS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 330 0 1 {name=l160 sig_type=std_logic lab=boost}
C {lab_pin.sym} -1820 360 0 0 {name=l161 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -1780 390 0 1 {name=l162 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 360 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {in the drain, so MPB's gate never leaves vbp} -1710 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 480 0 0 {name=MNB l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 450 0 1 {name=l164 sig_type=std_logic lab=boost}
C {lab_pin.sym} -1820 480 0 0 {name=l165 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1780 510 0 1 {name=l166 sig_type=std_logic lab=boost_src}
C {lab_pin.sym} -1780 480 0 1 {name=l167 sig_type=std_logic lab=vss}
T {sinks about 470 uA while fast is high, short for little gate on iref} -1710 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 600 0 0 {name=MNBS l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 570 0 1 {name=l168 sig_type=std_logic lab=boost_src}
C {lab_pin.sym} -1820 600 0 0 {name=l169 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -1780 630 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 600 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 760 0 0 {name=MPF4 l=0.5u w=533.4u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 730 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 760 0 0 {name=l401 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 790 0 1 {name=l402 sig_type=std_logic lab=x4}
C {lab_pin.sym} -1780 760 0 1 {name=l403 sig_type=std_logic lab=vdd}
T {five times MP4 while fast is high, so Cg still charges from about 0.46 mA} -1710 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 880 0 0 {name=MPS4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 850 0 1 {name=l404 sig_type=std_logic lab=x4}
C {lab_pin.sym} -1820 880 0 0 {name=l405 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -1780 910 0 1 {name=l406 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -1780 880 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 1000 0 0 {name=MPF6 l=0.5u w=624u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 970 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 1000 0 0 {name=l409 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 1030 0 1 {name=l410 sig_type=std_logic lab=x6}
C {lab_pin.sym} -1780 1000 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {four times MP6 while fast is high, about 0.57 mA in all} -1710 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 1120 0 0 {name=MPS6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 1090 0 1 {name=l412 sig_type=std_logic lab=x6}
C {lab_pin.sym} -1820 1120 0 0 {name=l413 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -1780 1150 0 1 {name=l414 sig_type=std_logic lab=vb23}
C {lab_pin.sym} -1780 1120 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 1240 0 0 {name=MPF8 l=0.5u w=390u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 1210 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 1240 0 0 {name=l417 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1780 1270 0 1 {name=l418 sig_type=std_logic lab=gb_boost}
C {lab_pin.sym} -1780 1240 0 1 {name=l419 sig_type=std_logic lab=vdd}
T {about 0.29 mA into gb through MPS8 in lna_passive while fast is high, MRF3 at MR3's density} -1710 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1480 0 0 {name=MRF1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 1450 0 1 {name=l424 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -1820 1480 0 0 {name=l425 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -1780 1510 0 1 {name=l426 sig_type=std_logic lab=deg_fast}
C {lab_pin.sym} -1780 1480 0 1 {name=l427 sig_type=std_logic lab=vss}
T {five MR1 fingers for MPF4's current, RF1 a fifth of R1} -1710 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1780 1600 0 0 {name=RF1 w=33.325e-6 l=3.60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1780 1570 0 1 {name=l428 sig_type=std_logic lab=deg_fast}
C {lab_pin.sym} -1780 1630 0 1 {name=l429 sig_type=std_logic lab=rf1_src}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1720 0 0 {name=MNS4 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 1690 0 1 {name=l430 sig_type=std_logic lab=rf1_src}
C {lab_pin.sym} -1820 1720 0 0 {name=l431 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -1780 1750 0 1 {name=l432 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 1720 0 1 {name=l433 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1840 0 0 {name=MRF2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 1810 0 1 {name=l434 sig_type=std_logic lab=vb23}
C {lab_pin.sym} -1820 1840 0 0 {name=l435 sig_type=std_logic lab=vb23}
C {lab_pin.sym} -1780 1870 0 1 {name=l436 sig_type=std_logic lab=rf2_src}
C {lab_pin.sym} -1780 1840 0 1 {name=l437 sig_type=std_logic lab=vss}
T {four times MR2 for MPF6's current} -1710 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1960 0 0 {name=MNS6 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 1930 0 1 {name=l438 sig_type=std_logic lab=rf2_src}
C {lab_pin.sym} -1820 1960 0 0 {name=l439 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -1780 1990 0 1 {name=l440 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1780 1960 0 1 {name=l441 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 540 0 0 {name=MPR5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 510 0 1 {name=l500 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 540 0 0 {name=l501 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -2180 570 0 1 {name=l502 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -2180 540 0 1 {name=l503 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 660 0 0 {name=MNR5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 630 0 1 {name=l504 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -2220 660 0 0 {name=l505 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -2180 690 0 1 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 660 0 1 {name=l507 sig_type=std_logic lab=vss}
T {fast_i turns the sinks off one stage before fastb turns the sources off} -2110 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 480 0 0 {name=MND l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 450 0 1 {name=l600 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -1420 480 0 0 {name=l601 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1380 510 0 1 {name=l602 sig_type=std_logic lab=fast_i}
C {lab_pin.sym} -1380 480 0 1 {name=l603 sig_type=std_logic lab=vss}
T {source and drain on fast_i: its channel forms as fast falls and takes up the charge that MNB gives back to iref} -1310 460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -1400 760 0 0 {name=CK model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 730 0 1 {name=l700 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1400 790 0 1 {name=l701 sig_type=std_logic lab=fast_k}
T {cancels the step that the boost drains couple into vbp as they rise to vdd} -1310 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 780 0 0 {name=MPR6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 750 0 1 {name=l800 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2220 780 0 0 {name=l801 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -2180 810 0 1 {name=l802 sig_type=std_logic lab=fast_k}
C {lab_pin.sym} -2180 780 0 1 {name=l803 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 900 0 0 {name=MNR6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 870 0 1 {name=l804 sig_type=std_logic lab=fast_k}
C {lab_pin.sym} -2220 900 0 0 {name=l805 sig_type=std_logic lab=fastb}
C {lab_pin.sym} -2180 930 0 1 {name=l806 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 900 0 1 {name=l807 sig_type=std_logic lab=vss}
T {CK's own driver, so fast_i stays quick} -2110 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=MNE l=2u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l900 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -220 360 0 0 {name=l901 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 390 0 1 {name=l902 sig_type=std_logic lab=on_i}
C {lab_pin.sym} -180 360 0 1 {name=l903 sig_type=std_logic lab=vss}
T {source and drain on on_i: gives iref back the charge that MN3 and MN4 take as on rises} -110 340 0 0 0.25 0.25 {}
