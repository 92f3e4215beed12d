bias case
.subckt lna rfin out iref vdd vss
xcore src dcg vg1 g2 g3 sum vb23 vbb iref vdd vss lna_core
xbuffer gb out vdd vss lna_buffer
.ends lna
.end
