# Codes and SNDR of the conv bench's record

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here reconstruct.tcl]
source [file join $here replay.tcl]

proc read_record {path} {
    if {![file readable $path]} {
        error "conv: no file $path"
    }
    set handle [open $path r]
    set record {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "conv: $path gives $name as $value"
            }
            dict set record $name $value
        }
    }
    close $handle
    foreach name {first period count bin} {
        if {![dict exists $record $name]} {
            error "conv: $path gives no $name"
        }
    }
    return $record
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
set record [read_record [file join $folder record.txt]]
set table [reconstruct::read_table [file join $folder decisions.txt]]
set first [dict get $record first]
set count [expr {int([dict get $record count])}]
set period [dict get $record period]

# Codes from the correction RTL, with the table's own reconstruction as a cross-check
set codes [replay::codes [file dirname $here] $folder $table $first $count $period $threshold]
set expected [reconstruct::codes $table $first $count $period $threshold]
set mismatches 0
foreach code $codes other $expected {
    if {$code != $other} {
        incr mismatches
    }
}

set handle [open [file join $folder codes.txt] w]
puts $handle [join $codes \n]
close $handle

set result [spectrum::analyse $codes [expr {int([dict get $record bin])}]]
puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
puts [format "thd_dbc = %.3f" [dict get $result thd_dbc]]
puts "rtl_mismatches = $mismatches"
