# compares the bench's cin_ff with the value recorded in tech/cinv.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech cinv_record.tcl]
source [file join $root tech cinv.tcl]

proc compare {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            return -code error "cinv: $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        return -code error "cinv: $corner: no run log at $log"
    }
    set bench [::cinv_record::figure [::irloop::read_file $log] "$corner, $log"]
    set recorded [expr {[::cinv::get $corner] * 1e15}]
    puts [format "cin_recorded_ff = %.4g" $recorded]
    puts [format "cin_diff_pct = %.3f" [expr {($bench - $recorded) / $recorded * 100}]]
}

if {[catch compare message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
