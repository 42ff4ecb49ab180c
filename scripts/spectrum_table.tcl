# Spectrum of a code record as a table for plotting: bin, frequency in MHz, power in dBFS.
# Usage: tclsh scripts/spectrum_table.tcl CODES.txt SAMPLE_RATE_MHZ > TABLE

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

# Full scale is a sine from code 0 to code 255, an amplitude of 127.5 codes
proc spectrum::dbfs_table {codes rate} {
    if {![string is double -strict $rate] || $rate <= 0} {
        error "spectrum_table: the sample rate must be a positive number of MHz, not $rate"
    }
    set count [llength $codes]
    set full_scale [expr {127.5 ** 2 / 2.0}]
    set lines {}
    set bin 0
    foreach value [power $codes] {
        if {$bin > 0} {
            lappend lines [format "%d %.5f %.2f" $bin [expr {double($rate) * $bin / $count}] \
                [expr {10.0 * log10(max($value, 1e-30) / $full_scale)}]]
        }
        incr bin
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path rate
    puts [spectrum::dbfs_table [spectrum::read_values $path] $rate]
}
