yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/conhat_seq.sv --top conhat_seq
hierarchy -check -top conhat_seq
synth -top conhat_seq -flatten

# keep register names for equivalence checks
splitnets
yosys rename -wire t:*DFF*

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
splitnets -ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out
