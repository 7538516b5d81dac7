# ------------------------------------------------------------------------------
# controller.sdc          controller constraints, fast mode at 100 MHz
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period      10.0
set input_ns    1.0
set strobe_pf   0.05
set latched_pf  0.01
set sleep_pf    0.1

create_clock -name clk -period $period [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Inputs change one hold time after CLK rises and are then steady for the
# rest of the cycle. RET moves only with CLK stopped low, but is timed like CE
# through its latch.
set inputs [get_ports {A[*] D[*] CE WE RST_N RET}]
set_input_delay -clock clk $input_ns $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# FAST is a static mode pin, so both taps are timed at the fast period. The
# low-mode tap then holds at four times that period too.
set_input_delay -clock clk $input_ns [get_ports FAST]
set_false_path -from [get_ports FAST]

# RST_N asserts at once through the decode, but releases only through its
# latch, whose path is timed. The direct path is asynchronous.
set_false_path -from [get_ports RST_N] -to [get_ports {PCH_N WL_EN WDE SAE}]

# ------------------------------------------------------------------------------
# Latch gate
# ------------------------------------------------------------------------------

# The latches close with CLK through gate_drive/A. The sense tap rises while
# CLK already holds gate_drive high, but STA cannot see that and would close
# the latches a whole chain late, so the tap's arc is cut. The reopen is then
# modeled at CLK falling, earlier than in silicon by the tap's fall delay.
set_disable_timing -from B -to X [get_cells gate_drive]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# CLK reaches the strobes as data through the gates, so each strobe edge is
# timed against the next CLK rise. The falling SAE comes through the sense
# tap, which bounds the chain's delay after CLK falls. SLEEP drives the gates
# of the array header, 64 um of hvt pfet.
set strobes [get_ports {PCH_N WL_EN WDE SAE}]
set latched [get_ports {A_L[*] D_L[*]}]
set sleep   [get_ports SLEEP]
set_output_delay -clock clk 0 [concat $strobes $latched $sleep]
set_load $strobe_pf  $strobes
set_load $latched_pf $latched
set_load $sleep_pf   $sleep
