* Each net is taken as a 2 um Metal3 run over substrate at about 0.1 fF/um,
* fringe included, over the length that a floorplan of the core, its MIM
* capacitors and the coils would need. A block that is drawn and extracted
* drops the nets that its extraction now carries.
.subckt lna_wires src dcg g2 g3 sum gb vss
* input node: pad-side coil L2, M1 source, Cc2 top plate, 200 um
Csrc src vss 20f
* M1 drain to Lp, R1 and Cc3, 150 um
Cdcg dcg vss 15f
* Cc2 bottom plate to M2 gate, 80 um
Cg2 g2 vss 8f
* Cc3 bottom plate to M3 gate, 50 um
Cg3 g3 vss 5f
* M2 and M3 drains to Lpl and Cc4, 150 um
Csum sum vss 15f
* Cc4 bottom plate to the buffer gate, 100 um
Cgb gb vss 10f
.ends lna_wires
