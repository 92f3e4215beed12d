yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/seq/lna_seq.v
file mkdir [file dirname $output]

# READ AND MAP
read_liberty -lib $liberty
read_slang rtl/lna_seq.sv --top lna_seq
synth -top lna_seq -flatten

# Only flops and latches without an inverted output are allowed, because an
# open Q_N pin would leave the SPICE netlist with a floating node.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_dlhr_1 -dont_use sg13g2_dllr_1 -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean -purge

# CONSTANTS AND PORT ALIASES
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECKS
check -assert
select -assert-none {t:$*}
stat -liberty $liberty

# Each output must come straight from a flop, because it drives analog switches.
foreach port {on fast bypass ready} {
    select -assert-count 1 w:$port %ci1:+sg13g2_dfrbpq_1\[Q\] t:sg13g2_dfrbpq_1 %i
}

write_verilog -noattr -noexpr -nohex -nodec $output
