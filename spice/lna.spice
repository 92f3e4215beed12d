* UWB receive LNA, top level
.include wires.spice

* R1 of lna_passive, whose length make cancellation sweeps
.param r1_length=2.6u

* Lpk, also placed by the model's block decks
.param lpk=1.8n

.subckt lna rfin out iref on fast bypass vdd vss r1_length=2.6u
xmatch rfin src vss lna_match
xcore src dcg vg1 g2 g3 sum vb23 vbb gb_boost iref on fast vdd vss lna_core
xpassive vdd vss dcg src sum g2 g3 gb vg1 vb23 vbb fast gb_boost bypass lna_passive
xbuffer gb buffer_drain buffer_peak out vdd vss lna_buffer
* Lpk splits the buffer's drain capacitance from the mixer's
xpeak buffer_drain buffer_peak coil l={lpk}
xwires src dcg g2 g3 sum gb buffer_drain buffer_peak out vss lna_wires
.ends lna
