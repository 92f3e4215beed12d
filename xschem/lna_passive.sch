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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=peak}
T {R1 200 ohm: gm3 R1 = gm2 Rs with gm3 = gm2/4, 4 um wide for 2 mA} 20 50 0 0 0.2 0.2 {}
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
C {coil.sym} 1560 0 0 0 {name=Lg2 l=0.1n}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=src}
C {lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=g2_feed}
T {Lg2 0.1 nH: resonates M2's input near 20 GHz, so the M2 path
rises at the top of the band where the M3 path falls} 1580 50 0 0 0.2 0.2 {}
