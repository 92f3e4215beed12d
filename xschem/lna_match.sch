v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -120 0 0 {name=p1 lab=rfin}
C {iopin.sym} -120 -80 0 0 {name=p2 lab=src}
C {iopin.sym} -120 -40 0 0 {name=p3 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {Stands for the pad's 150 fF
(9.95 um square). Not drawn.} -40 50 0 0 0.2 0.2 {}

C {coil.sym} 200 0 0 0 {name=L1 l=0.4n}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=rfin}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=tap}
T {Lowest noise at 10.6 GHz with S11 under -10 dB} 160 50 0 0 0.2 0.2 {}

C {coil.sym} 400 0 0 0 {name=Lsh l=2.5n}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {Best S11 here. Larger lowers the
loss at 3.1 GHz. Carries M1's 2 mA.} 360 50 0 0 0.2 0.2 {}

C {coil.sym} 600 0 0 0 {name=L2 l=0.1n}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=tap}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=src}
T {Kept short. More series L here
raises both S11 and the T's loss.} 560 50 0 0 0.2 0.2 {}
