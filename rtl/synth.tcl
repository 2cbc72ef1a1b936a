# dowtap_seq onto the kit's standard cells at the typical corner, for the transistor-level power testbench
# environment: PDK_ROOT, CLEAR_TICKS, RESET_RANGE, OUT (path without extension)

yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(OUT)

read_liberty -lib $liberty
read_slang -G CLEAR_TICKS=$::env(CLEAR_TICKS) -G RESET_RANGE=$::env(RESET_RANGE) --top dowtap_seq {*}[glob rtl/*.sv]
synth -top dowtap_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

tee -q -o $out.stat stat -liberty $liberty
write_json $out.json
write_verilog -noattr $out.v
