# Map rtl/sar_logic.sv to sky130_fd_sc_hd (yosys -c flow/synth.tcl)

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file readable $liberty]} {
    error "no Liberty file at $liberty"
}

# elaborate
yosys read_slang rtl/sar_logic.sv

# FSM recoding is off, because it would drop the Johnson counter's illegal
# states and with them its self-correction.
yosys synth -top sar_logic -flatten -nofsm

# map to kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys stat -liberty $liberty

# outputs
yosys write_json build/logic/sar_logic.json
yosys write_verilog -noattr build/logic/sar_logic.v
