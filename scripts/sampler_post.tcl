# THD of the sampler bench's held samples

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set samples [spectrum::read_values [file join $folder samples.txt]]
if {[llength $samples] != 128} {
    error "sampler: [llength $samples] samples, not 128"
}

# 63 cycles in 128 samples
set result [spectrum::analyse $samples 63]
puts [format "thd_dbc = %.3f" [dict get $result thd_dbc]]
puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
