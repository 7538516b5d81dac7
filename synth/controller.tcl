# ------------------------------------------------------------------------------
# controller.tcl          controller synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $root/build/synth

# Tap sweeps synthesize into their own folder with overridden stage counts,
# leaving the shared netlist alone.
set params {}
foreach name {FAST_STOP LOW_STOP LEAD COARSE} {
    if {[info exists ::env($name)]} {
        lappend params -G $name=$::env($name)
    }
}
if {[info exists ::env(SYNTH_OUT)]} {
    set out $::env(SYNTH_OUT)
}

file mkdir $out

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/controller.sv --top controller {*}$params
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
