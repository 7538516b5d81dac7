# ------------------------------------------------------------------------------
# controller.tcl          controller synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $root/build/synth

file mkdir $out

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/controller.sv --top controller
hierarchy -check -top controller

# The strobe gates, latches and delay chain are placed by hand for their
# timing, so keep every instantiated kit cell out of optimisation.
setattr -set keep 1 t:sky130_fd_sc_hd__*

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

synth -top controller -flatten
abc -liberty $liberty
opt_clean -purge
splitnets
check -assert -noinit
stat -liberty $liberty

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

write_verilog -noattr $out/controller.v
write_json $out/controller.json
