# ------------------------------------------------------------------------------
# synth.tcl                      Logic synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/synth

# read and elaborate, with the cells known so that check sees their outputs
read_liberty -lib $liberty
read_slang --top lofsartwin_logic rtl/sar_channel.sv rtl/sequencer.sv rtl/lofsartwin_logic.sv
hierarchy -check -top lofsartwin_logic
synth -top lofsartwin_logic -flatten

# map to the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
stat -liberty $liberty

write_json    $out/lofsartwin_logic.json
write_verilog -noattr $out/lofsartwin_logic.v
