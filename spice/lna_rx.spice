* UWB receive LNA with its power-down sequencer
.include lna.spice
.include ../build/seq/lna_seq.spice

* The sequencer's routed netlist comes from rtl/lna_seq.sv through the stock OpenROAD flow in make netlists.
.subckt lna_rx rfin out iref clk rst_n en ready vdd dvdd vss
xlna rfin out iref on fast bypass vdd vss lna
xseq clk rst_n en on fast bypass ready dvdd vss lna_seq
.ends lna_rx
