* Each net outside the drawn core and buffer is taken as a 2 um Metal3 run
* over substrate at about 0.1 fF/um, fringe included, over the length that a
* floorplan of the core, the buffer, their MIM capacitors and the coils would
* need. The extractions of lna_core and lna_buffer carry each net's part
* inside those blocks.
.subckt lna_wires src dcg g2 g3 sum gb buffer_drain buffer_peak out vss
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
* Cc4 bottom plate to the buffer's gb port, 80 um, and a 30 um spur to Rfb,
* its bypass switch and the gb fast-start devices beside it. The run stops at
* the port on the buffer's south edge, 20 um short of the middle of the
* buffer, because the extraction of lna_buffer carries the gate strap.
Cgb gb vss 11f
* buffer's drain and peak ports to the terminals of Lpk beside its east
* edge, 50 um each
Cbuffer_drain buffer_drain vss 5f
Cbuffer_peak buffer_peak vss 5f
* Co top plate to the mixer input, 50 um
Cout out vss 5f
.ends lna_wires
