v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 0 0 0 {name=p1 lab=gb}
C {iopin.sym} 600 -30 0 0 {name=p5 lab=drain}
C {iopin.sym} 600 30 0 0 {name=p6 lab=peak}
C {opin.sym} 900 -30 0 0 {name=p2 lab=out}
C {iopin.sym} 300 -30 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 30 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb l=0.13u w=112u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drain}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
T {56 fingers of 2 um at the
replica density of 20.4 uA/um
(2.3 mA, gm near 26 mS)} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rb w=10e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=drain}
T {About 70 ohm takes the gain
surplus off the bottom of the
band and keeps the drain near
1 V, away from the knee.
10 um wide for 0.23 mA per um.} 240 70 0 0 0.2 0.2 {}
T {Lpk (1.8 nH) is placed
between drain and peak by
the level above, as a
lumped coil model.} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Co model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=peak}
T {1.36 pF, over ten times the
100 fF mixer input} 840 70 0 0 0.2 0.2 {}
