* UWB receive LNA with its power-down sequencer
.include lna.spice
.include ../build/seq/lna_seq.spice

* The sequencer's gate-level netlist is built from rtl/lna_seq.sv by make netlists.
.subckt lna_rx rfin out iref clk rst_n en ready vdd dvdd vss
xlna rfin out iref on fast bypass vdd vss lna
xseq clk rst_n en on fast bypass ready dvdd vss lna_seq
.ends lna_rx
