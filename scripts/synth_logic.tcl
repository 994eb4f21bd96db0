yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang --top adc_logic rtl/phase_encoder.sv rtl/ring_counter.sv rtl/adc_logic.sv
hierarchy -check -top adc_logic
synth -top adc_logic -flatten

# the kit has no flop without reset, so those get one tied inactive
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o build/logic/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/logic/adc_logic_gates.v
