# Synthesis of lc_seq to the kit's standard cells (sg13g2_stdcell, typical
# 1.20 V 25 C Liberty). Run by `make rtl` as: yosys -c rtl/synth.tcl, with
# PDK_ROOT set and TMPDIR=/tmp for abc. Writes build/lc_seq_syn.v (kit-cell
# Verilog, for the gate-level Icarus runs), build/lc_seq_syn.json (read by
# rtl/json2spice.py, which writes build/lc_seq_syn.spice) and the cell count
# build/lc_seq_syn.stat.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $lib
read_slang rtl/lc_seq.sv
hierarchy -check -top lc_seq
synth -top lc_seq -flatten
# Q-only flops give no inverted output: the three outputs that reset to 1 (rst,
# gsw, thr) then need an inverter after the flop. With dfrbp they come from Q_N,
# straight from the flop.
dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_*
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o build/lc_seq_syn.stat stat -liberty $lib
write_verilog -noattr build/lc_seq_syn.v
write_json build/lc_seq_syn.json
