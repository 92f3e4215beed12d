v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=dcg}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=src}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=sum}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=g2}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=g3}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=gb}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vg1}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vb23}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vbb}
C {ipin.sym} -400 40 0 0 {name=p12 lab=fast}
C {iopin.sym} -400 80 0 0 {name=p13 lab=gb_boost}
C {ipin.sym} -400 120 0 0 {name=p14 lab=bypass}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l='r1_length' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=peak}
T {R1 185 ohm: gm3 R1 = gm2 Rs with gm3 = gm2/4, less 7 % to lower the noise at 10.6 GHz, 4 um wide for 2 mA} 20 50 0 0 0.2 0.2 {}
C {coil.sym} 260 0 0 0 {name=Lp l=2.0n}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=peak}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=dcg}
T {Lp 2 nH: peaks R1 against about 0.19 pF at dcg} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RL w=10e-6 l=1.462e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=load}
T {R_L 45 ohm: 0.36 V drop at 7.5 mA, 10 um wide} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cc2 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=g2_feed}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=g2}
T {Cc2 4.7 pF: ten times M2's Miller input, bottom plate on g2} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cc3 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=g3}
T {Cc3 1 pF: ten times M3's input} 1060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cc4 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l11 sig_type=std_logic lab=split}
C {lab_pin.sym} 0 290 0 0 {name=l12 sig_type=std_logic lab=gb}
T {Cc4 4.7 pF: ten times the buffer's Miller input, top plate on split} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=Cg model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l13 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 260 290 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Cg 10 pF: M1 gate at AC ground, 5 ohm at 3.1 GHz} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=Rf2 w=0.5e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l15 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 520 290 0 0 {name=l16 sig_type=std_logic lab=g2}
T {5 kohm feed: 9 MHz corner with Cc2} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=Rf3 w=0.5e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l17 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 780 290 0 0 {name=l18 sig_type=std_logic lab=g3}
T {5 kohm feed} 800 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=Rfb w=0.5e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l19 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1040 290 0 0 {name=l20 sig_type=std_logic lab=gb}
T {5 kohm feed} 1060 310 0 0 0.2 0.2 {}
C {coil.sym} 1300 0 0 0 {name=Lpl l=2.0n}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=load}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=sum}
T {Lpl 2 nH: shunt peaking of R_L} 1320 50 0 0 0.2 0.2 {}
C {coil.sym} 1300 260 0 0 {name=Ls4 l=1.0n}
C {lab_pin.sym} 1300 230 0 0 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1300 290 0 0 {name=l24 sig_type=std_logic lab=split}
T {Ls4 1 nH: series peaking, parts the M2 and M3 drains from the buffer's input} 1320 310 0 0 0.2 0.2 {}
C {coil.sym} 1560 0 0 0 {name=Lg2 l=0.3n}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=src}
C {lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=g2_feed}
T {Lg2 0.3 nH: resonates M2's input near 13 GHz, so the M2 path
rises at the top of the band where the M3 path falls. It takes
0.3 dB off the noise figure at 10.6 GHz and costs about 1 dB of S11.} 1580 50 0 0 0.2 0.2 {}
T {FEED BYPASS} 0 520 0 0 0.4 0.4 {}
T {Closed while bypass is high, so g2, g3 and gb follow their replicas instead of the 26 ns feeds.
bypass stays high for a few cycles after fast falls, so the gates take up the replicas' settled values.
At 0.6 to 0.75 V only a PMOS conducts well. Each NMOS cancels its PMOS's charge as they open
on slow, opposite ramps, and the feeds take the rest away before ready. Every switch has gate lines
of its own, because a shared line would couple gb back into g2 through the overlaps.} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l101 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 790 0 1 {name=l102 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 20 760 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {receiver on vdd} 90 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l104 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} -20 880 0 0 {name=l105 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 910 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l109 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 20 1030 0 1 {name=l110 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 20 1000 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l112 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} -20 1120 0 0 {name=l113 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 20 1150 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 760 0 0 {name=MPW2 l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l116 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 580 760 0 0 {name=l117 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 620 790 0 1 {name=l118 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 760 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {across Rf2, drain on g2: the inner diffusion has the least junction} 690 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MNW2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l120 sig_type=std_logic lab=g2}
C {lab_pin.sym} 580 880 0 0 {name=l121 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 620 910 0 1 {name=l122 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 620 880 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l125 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 620 1030 0 1 {name=l126 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 620 1000 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {weak, slow rise} 690 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 1 {name=l128 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 580 1120 0 0 {name=l129 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 620 1150 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1120 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1240 0 0 {name=MPN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1210 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l133 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 620 1270 0 1 {name=l134 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 620 1240 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=MNN2 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l136 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 580 1360 0 0 {name=l137 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 620 1390 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1360 0 1 {name=l139 sig_type=std_logic lab=vss}
T {weak, slow fall} 690 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 760 0 0 {name=MPW3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l140 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1280 760 0 0 {name=l141 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 1320 790 0 1 {name=l142 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1320 760 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {across Rf3, whose own settling is 5.5 ns} 1390 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MNW3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l144 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1280 880 0 0 {name=l145 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1320 910 0 1 {name=l146 sig_type=std_logic lab=vb23}
C {lab_pin.sym} 1320 880 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MPP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l149 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 1320 1030 0 1 {name=l150 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 1320 1000 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1120 0 0 {name=MNP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l152 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 1280 1120 0 0 {name=l153 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 1320 1150 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1120 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1240 0 0 {name=MPN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1210 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1240 0 0 {name=l157 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 1320 1270 0 1 {name=l158 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1320 1240 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1360 0 0 {name=MNN3 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=l160 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1280 1360 0 0 {name=l161 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 1320 1390 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1360 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 760 0 0 {name=MPWB l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l164 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1980 760 0 0 {name=l165 sig_type=std_logic lab=bpb}
C {lab_pin.sym} 2020 790 0 1 {name=l166 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2020 760 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {across Rfb} 2090 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 880 0 0 {name=MNWB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 850 0 1 {name=l168 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1980 880 0 0 {name=l169 sig_type=std_logic lab=bnb}
C {lab_pin.sym} 2020 910 0 1 {name=l170 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 2020 880 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l173 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 2020 1030 0 1 {name=l174 sig_type=std_logic lab=bpb}
C {lab_pin.sym} 2020 1000 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=MNPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l176 sig_type=std_logic lab=bpb}
C {lab_pin.sym} 1980 1120 0 0 {name=l177 sig_type=std_logic lab=bypass_i}
C {lab_pin.sym} 2020 1150 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1120 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1240 0 0 {name=MPNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1210 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1240 0 0 {name=l181 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 2020 1270 0 1 {name=l182 sig_type=std_logic lab=bnb}
C {lab_pin.sym} 2020 1240 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1360 0 0 {name=MNNB l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l184 sig_type=std_logic lab=bnb}
C {lab_pin.sym} 1980 1360 0 0 {name=l185 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 2020 1390 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1360 0 1 {name=l187 sig_type=std_logic lab=vss}
T {GB FAST START} 2600 520 0 0 0.4 0.4 {}
T {Placed beside the gb bypass switch, so that gb does not enter the drawn core.} 2600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 760 0 0 {name=MPS8 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l188 sig_type=std_logic lab=gb_boost}
C {lab_pin.sym} 2580 760 0 0 {name=l189 sig_type=std_logic lab=fastb_gb}
C {lab_pin.sym} 2620 790 0 1 {name=l190 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2620 760 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {MPF8 boost from the core into gb} 2690 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 880 0 0 {name=MRF3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 1 {name=l192 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2580 880 0 0 {name=l193 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2620 910 0 1 {name=l194 sig_type=std_logic lab=rf3_src}
C {lab_pin.sym} 2620 880 0 1 {name=l195 sig_type=std_logic lab=vss}
T {half of MR3 on gb itself, so gb lands without waiting on the feed and its switch} 2690 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MNS8 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l196 sig_type=std_logic lab=rf3_src}
C {lab_pin.sym} 2580 1000 0 0 {name=l197 sig_type=std_logic lab=fast_gb}
C {lab_pin.sym} 2620 1030 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 760 0 0 {name=MPRB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 730 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 760 0 0 {name=l201 sig_type=std_logic lab=fast}
C {lab_pin.sym} 3320 790 0 1 {name=l202 sig_type=std_logic lab=fastb_gb}
C {lab_pin.sym} 3320 760 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {receivers of their own, sized as the core's, so the bypass drivers keep their edges} 3390 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 880 0 0 {name=MNRB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 850 0 1 {name=l204 sig_type=std_logic lab=fastb_gb}
C {lab_pin.sym} 3280 880 0 0 {name=l205 sig_type=std_logic lab=fast}
C {lab_pin.sym} 3320 910 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 880 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=MPRB2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 1000 0 0 {name=l209 sig_type=std_logic lab=fastb_gb}
C {lab_pin.sym} 3320 1030 0 1 {name=l210 sig_type=std_logic lab=fast_gb}
C {lab_pin.sym} 3320 1000 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1120 0 0 {name=MNRB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1090 0 1 {name=l212 sig_type=std_logic lab=fast_gb}
C {lab_pin.sym} 3280 1120 0 0 {name=l213 sig_type=std_logic lab=fastb_gb}
C {lab_pin.sym} 3320 1150 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1120 0 1 {name=l215 sig_type=std_logic lab=vss}
