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

C {coil.sym} 200 0 0 0 {name=L1 l=0.45n}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=rfin}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=tap}
T {Best S11 at ff and -40 C, where M1's input
conductance is highest, with Lg2 at 0.3 nH} 160 50 0 0 0.2 0.2 {}

C {coil.sym} 400 0 0 0 {name=Lsh l=4n}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {Smaller helps S11 at 10.6 GHz, larger
the noise at 3.1 GHz (0.4 dB from 2.5 nH).
Carries M1's 2 mA.} 360 50 0 0 0.2 0.2 {}

C {coil.sym} 600 0 0 0 {name=L2 l=0.05n}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=tap}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=src}
T {Kept short. 0.2 nH raised the noise
figure by 0.14 dB at the slow, hot
corner with high resistors.} 560 50 0 0 0.2 0.2 {}
