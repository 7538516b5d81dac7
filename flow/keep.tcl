# ------------------------------------------------------------------------------
# keep.tcl          hand-instantiated controller cells kept as drawn
# ------------------------------------------------------------------------------

# Every cell that the RTL instantiates by hand keeps its name, and only the
# decode glue that abc mapped (named _N_) may be resized.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match {_*_} [$inst getName]]} {
        $inst setDoNotTouch 1
        incr kept
    }
}
puts "controller: $kept hand-instantiated cells kept"
if {$kept == 0} {
    error "controller: no hand-instantiated cells found"
}
