# vco_sequencer to sky130_fd_sc_hd gates at the typical Liberty (yosys -c, from the project root)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/vco_sequencer.sv
yosys hierarchy -check -top vco_sequencer
yosys synth -top vco_sequencer -flatten

# dfflibmap puts an inverter on rst for every flop, so merge them before abc
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean
yosys rename -enumerate

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr build/logic/vco_sequencer_gates.v
yosys write_json build/logic/vco_sequencer_gates.json
