# Noise bench: the held-phase .noise deck with the drawn pair's summing-node and output
# wiring read from the configuration's netlist

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval noise {
    # the mdac schematic's own summing-node estimate, already in the deck
    variable schematic_sum 10e-15
    variable nets {asump asumn bsump bsumn outp outn}
}

# Wiring capacitors of one subcircuit: the total on each net and on each pair of nets
proc noise::wiring {path cell} {
    if {![file readable $path]} {
        error "noise: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inside 0
    set found 0
    set totals {}
    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*c\S*\s} $line]} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] name first second value
        set value [merge::value $value]
        set first [string tolower $first]
        set second [string tolower $second]
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        set key [lsort [list $first $second]]
        if {![dict exists $pairs $key]} {
            dict set pairs $key 0.0
        }
        dict set pairs $key [expr {[dict get $pairs $key] + $value}]
    }
    if {!$found} {
        error "noise: $path has no subcircuit $cell"
    }
    return [dict create totals $totals pairs $pairs]
}

# Deck parameters from the wiring. A netlist without wiring capacitors on the pair (its
# schematic) leaves the deck's own estimates.
proc noise::parameters {wiring} {
    variable schematic_sum
    variable nets
    set totals [dict get $wiring totals]
    set pairs [dict get $wiring pairs]
    set present 0
    foreach net $nets {
        if {[dict exists $totals $net]} {
            incr present
        }
    }
    if {$present == 0} {
        return {}
    }
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "noise: the extracted pair has no wiring on $net"
        }
    }
    set parameters {}
    foreach {positive negative stage} {asump asumn a bsump bsumn b} {
        set key [lsort [list $positive $negative]]
        set cross [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        dict set parameters sum_cross_$stage $cross
        dict set parameters sum_extra_${stage}p [expr {max(0.0, [dict get $totals $positive] - $cross - $schematic_sum)}]
        dict set parameters sum_extra_${stage}n [expr {max(0.0, [dict get $totals $negative] - $cross - $schematic_sum)}]
    }
    set cross [expr {[dict exists $pairs {outn outp}] ? [dict get $pairs {outn outp}] : 0.0}]
    dict set parameters out_cross $cross
    dict set parameters out_wire_p [expr {[dict get $totals outp] - $cross}]
    dict set parameters out_wire_n [expr {[dict get $totals outn] - $cross}]
    return $parameters
}

# The deck with its wiring parameters set: the .param line after the marker is replaced
proc noise::apply {text parameters} {
    set marker "* wiring of the pair"
    set place [string first $marker $text]
    if {$place < 0} {
        error "noise: the deck has no line \"$marker\""
    }
    if {$parameters eq {}} {
        return $text
    }
    set start [expr {[string first \n $text $place] + 1}]
    set end [string first \n $text $start]
    if {![string match ".param *" [string range $text $start $end]]} {
        error "noise: no .param line follows \"$marker\""
    }
    set line ".param"
    foreach {name value} $parameters {
        append line [format " %s=%.4e" $name $value]
    }
    return "[string range $text 0 [expr {$start - 1}]]$line[string range $text $end end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "noise: $name is not set, so there is no corner to simulate"
        }
    }
    set folder $env(SIGNOFF_DIR)
    # The drawn pair's extraction from make extracted: the converter's configuration still
    # simulates the pair's schematic, so its own netlist holds no wiring.
    set parameters [noise::parameters [noise::wiring [file join $root build extracted stage_pair_merged.spice] stage_pair]]
    set text [bench::flatten [file join $root benches noise.sp] [bench::defined $env(SIGNOFF_NETLIST)]]
    set handle [open [file join $folder noise.sp] w]
    puts -nonewline $handle [noise::apply $text $parameters]
    close $handle
    bench::simulate {noise ""}
    set figures [model::read_figures [file join $folder noise.log] \
        {input_uv sampling_uv amplification_uv later_uv output_cm_mv}]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    foreach {name value} $parameters {
        puts [format "%s_ff = %.2f" $name [expr {$value * 1e15}]]
    }
}
