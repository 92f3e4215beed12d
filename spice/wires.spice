* Each net outside the drawn core is taken as a 2 um Metal3 run over substrate
* at about 0.1 fF/um, fringe included, over the length that a floorplan of the
* core, its MIM capacitors and the coils would need. The extraction of
* lna_core carries each net's part inside the core.
.subckt lna_wires src dcg g2 g3 sum gb vss
* input node: L1, Lsh and Lg2 to the core's src port, 150 um
Csrc src vss 15f
* core's dcg port to Lp and Cc3, 100 um
Cdcg dcg vss 10f
* Cc2 bottom plate to the core's g2 port, 50 um
Cg2 g2 vss 5f
* Cc3 bottom plate to the core's g3 port, 30 um
Cg3 g3 vss 3f
* core's sum port to Lpl and Ls4, 100 um
Csum sum vss 10f
* Cc4 bottom plate to the buffer gate, 100 um, and a 30 um spur to Rfb, its
* bypass switch and the gb fast-start devices beside it
Cgb gb vss 13f
.ends lna_wires
