# Coherent spectrum figures: SNDR, SFDR, THD

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# Read one number per line; blank lines and lines starting with # are skipped.
proc spectrum::read_values {path} {
    if {![file readable $path]} {
        error "spectrum: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is double -strict $line]} {
            error "spectrum: $path line $number is not a number: $line"
        }
        lappend values [expr {double($line)}]
    }
    if {[llength $values] == 0} {
        error "spectrum: $path holds no values"
    }
    return $values
}

# Radix-2 FFT of a real record. Returns the lists of real and imaginary parts.
proc spectrum::fft {samples} {
    variable pi
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "spectrum: record length $count is not a power of two"
    }
    set bits [expr {int(round(log($count) / log(2)))}]

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set value $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset real $reversed [lindex $samples $index]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set cosine [expr {cos($step * $offset)}]
                set sine [expr {sin($step * $offset)}]
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $half}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set turned_real [expr {$bottom_real * $cosine - $bottom_imaginary * $sine}]
                set turned_imaginary [expr {$bottom_real * $sine + $bottom_imaginary * $cosine}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $top [expr {$top_real + $turned_real}]
                lset imaginary $top [expr {$top_imaginary + $turned_imaginary}]
                lset real $bottom [expr {$top_real - $turned_real}]
                lset imaginary $bottom [expr {$top_imaginary - $turned_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided power in each bin 0 to N/2. A sine of amplitude a in bin k gives a^2/2.
proc spectrum::power {samples} {
    lassign [fft $samples] real imaginary
    set count [llength $samples]
    set half [expr {$count / 2}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set magnitude [expr {([lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2) / double($count) ** 2}]
        if {$bin != 0 && $bin != $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend powers $magnitude
    }
    return $powers
}

# Bin that harmonic number "order" of the signal bin folds to
proc spectrum::folded_bin {bin order count} {
    set place [expr {($bin * $order) % $count}]
    if {$place > $count / 2} {
        set place [expr {$count - $place}]
    }
    return $place
}

# SNDR, SFDR and THD of a coherent record whose signal sits in one bin.
# DC is left out of every figure. THD counts harmonics 2 to 5.
proc spectrum::analyse {samples bin {harmonics 5}} {
    set count [llength $samples]
    if {$bin <= 0 || $bin >= $count / 2} {
        error "spectrum: signal bin $bin is outside 1 to [expr {$count / 2 - 1}]"
    }
    set powers [power $samples]
    set signal [lindex $powers $bin]
    if {$signal <= 0.0} {
        error "spectrum: no signal in bin $bin"
    }

    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set index 1} {$index <= $count / 2} {incr index} {
        if {$index == $bin} {
            continue
        }
        set value [lindex $powers $index]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $index
        }
    }

    set distortion 0.0
    set counted {}
    for {set order 2} {$order <= $harmonics} {incr order} {
        set place [folded_bin $bin $order $count]
        if {$place == 0 || $place == $bin || $place in $counted} {
            continue
        }
        lappend counted $place
        set distortion [expr {$distortion + [lindex $powers $place]}]
    }

    set floor 1e-30
    return [dict create \
        signal_power $signal \
        sndr_db [expr {10.0 * log10($signal / max($rest, $floor))}] \
        sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}] \
        spur_bin $spur_bin \
        thd_dbc [expr {10.0 * log10(max($distortion, $floor) / $signal)}]]
}
