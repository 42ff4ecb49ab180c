# Tests of the measurement scripts

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts reconstruct.tcl]
source [file join $root scripts transfer_post.tcl]
source [file join $here encoder.tcl]

set passed 0
set failed 0
set known_misses {}
set pi [expr {acos(-1.0)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pipe8-tests-[pid]]
file mkdir $scratch

proc check {name condition {detail ""}} {
    global passed failed known_misses
    if {$condition} {
        incr passed
        puts "pass $name"
    } elseif {$name in $known_misses} {
        puts "miss $name (listed) $detail"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

proc tones {count parts} {
    global pi
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value 0.0
        foreach {amplitude bin phase} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $index / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# spectrum: tone against a second tone, SNDR exactly 40 dB
set result [spectrum::analyse [tones 64 {1.0 31 0.3 0.01 5 1.1}] 31]
check sndr_two_tones [near [dict get $result sndr_db] 40.0 0.001] [dict get $result sndr_db]
check sfdr_two_tones [near [dict get $result sfdr_db] 40.0 0.001] [dict get $result sfdr_db]

# spectrum: signal power of a sine of amplitude 0.5 is 0.125, and DC is left out
set result [spectrum::analyse [lmap value [tones 64 {0.5 31 0.0}] {expr {$value + 3.0}}] 31]
check signal_power [near [dict get $result signal_power] 0.125 1e-9] [dict get $result signal_power]
check dc_left_out [expr {[dict get $result sndr_db] > 200}] [dict get $result sndr_db]

# spectrum: THD from the folded 2nd (bin 2) and 3rd (bin 29) harmonics of bin 31
set result [spectrum::analyse [tones 64 {1.0 31 0.0 0.003 2 0.4 0.004 29 0.9}] 31]
check thd_folded [near [dict get $result thd_dbc] [expr {20.0 * log10(0.005)}] 0.001] [dict get $result thd_dbc]
set result [spectrum::analyse [tones 128 {1.0 63 0.0 0.001 2 0.2}] 63]
check thd_sampler_record [near [dict get $result thd_dbc] -60.0 0.001] [dict get $result thd_dbc]

# spectrum: a non-harmonic tone is noise, not distortion
set result [spectrum::analyse [tones 64 {1.0 31 0.0 0.01 7 0.0}] 31]
check thd_ignores_other_tones [expr {[dict get $result thd_dbc] < -200}] [dict get $result thd_dbc]

# spectrum: SFDR takes the larger spur, whichever bin it is in
set result [spectrum::analyse [tones 64 {1.0 31 0.0 0.02 5 0.0 0.005 11 0.0}] 31]
check sfdr_larger_first [expr {[near [dict get $result sfdr_db] [expr {-20.0 * log10(0.02)}] 0.001] && [dict get $result spur_bin] == 5}]
set result [spectrum::analyse [tones 64 {1.0 31 0.0 0.005 5 0.0 0.02 11 0.0}] 31]
check sfdr_larger_second [expr {[near [dict get $result sfdr_db] [expr {-20.0 * log10(0.02)}] 0.001] && [dict get $result spur_bin] == 11}]

# spectrum: an ideal 8-bit quantised sine at -1 dBFS, against the SNDR from a time-domain fit
set amplitude [expr {128.0 * pow(10.0, -1.0 / 20.0)}]
set codes {}
for {set index 0} {$index < 64} {incr index} {
    lappend codes [expr {int(floor(128.0 + $amplitude * sin(2.0 * $pi * 31 * $index / 64.0 + 0.2)))}]
}
set mean [expr {[tcl::mathop::+ {*}$codes] / 64.0}]
set in_phase 0.0
set quadrature 0.0
for {set index 0} {$index < 64} {incr index} {
    set angle [expr {2.0 * $pi * 31 * $index / 64.0}]
    set in_phase [expr {$in_phase + ([lindex $codes $index] - $mean) * sin($angle)}]
    set quadrature [expr {$quadrature + ([lindex $codes $index] - $mean) * cos($angle)}]
}
set in_phase [expr {$in_phase * 2.0 / 64}]
set quadrature [expr {$quadrature * 2.0 / 64}]
set error_power 0.0
for {set index 0} {$index < 64} {incr index} {
    set angle [expr {2.0 * $pi * 31 * $index / 64.0}]
    set fit [expr {$mean + $in_phase * sin($angle) + $quadrature * cos($angle)}]
    set error_power [expr {$error_power + ([lindex $codes $index] - $fit) ** 2}]
}
set fitted [expr {10.0 * log10((($in_phase ** 2 + $quadrature ** 2) / 2.0) / ($error_power / 64.0))}]
set result [spectrum::analyse $codes 31]
check sndr_quantised_sine [near [dict get $result sndr_db] $fitted 0.01] "[dict get $result sndr_db] against $fitted"
check sndr_quantised_sine_range [expr {[dict get $result sndr_db] > 45.0 && [dict get $result sndr_db] < 52.0}] [dict get $result sndr_db]

# spectrum: bad records fail
check fft_length_not_power_of_two [fails {spectrum::analyse [tones 60 {1.0 7 0.0}] 7} "*power of two*"]
check signal_bin_out_of_range [fails {spectrum::analyse [tones 64 {1.0 31 0.0}] 32} "*outside*"]
check values_missing_file [fails {spectrum::read_values [file join $scratch none.txt]} "*no file*"]
check values_empty_file [fails {spectrum::read_values [file join $here cases empty.txt]} "*no values*"]
check values_garbled_line [fails {spectrum::read_values [file join $here cases garbled_values.txt]} "*not a number*"]

# reconstruct: codes of an ideal converter, across the whole range and out of order
set inputs {}
for {set index 0} {$index < 64} {incr index} {
    lappend inputs [expr {-0.999 + 1.998 * (($index * 37) % 64) / 63.0 + 0.0013}]
}
set expected [lmap x $inputs {encoder::code $x}]
set first 1.0e-6
set table_path [file join $scratch decisions.txt]
write_file $table_path [encoder::table $inputs $first 100e-9 1e-9 1.2]
set table [reconstruct::read_table $table_path]
set codes [reconstruct::codes $table $first 64 100e-9 0.6]
check codes_ideal_converter [expr {$codes eq $expected}] "first codes [lrange $codes 0 5] against [lrange $expected 0 5]"
check codes_positive_input_high [expr {[lindex $codes [lsearch -real $inputs [tcl::mathfunc::max {*}$inputs]]] > 250}]
check codes_negative_input_low [expr {[lindex $codes [lsearch -real $inputs [tcl::mathfunc::min {*}$inputs]]] < 5}]

# reconstruct: a record whose stages are named in reverse gives other codes
set reversed {S6H S6L S5H S5L S4H S4L S3H S3L S2H S2L S1H S1L F2 F1 F0}
write_file $table_path [encoder::table $inputs $first 100e-9 1e-9 1.2 $reversed]
set codes [reconstruct::codes [reconstruct::read_table $table_path] $first 64 100e-9 0.6]
check codes_catch_swapped_stages [expr {$codes ne $expected}]

# reconstruct: high and low comparators swapped within each stage
set swapped {S1L S1H S2L S2H S3L S3H S4L S4H S5L S5H S6L S6H F2 F1 F0}
write_file $table_path [encoder::table $inputs $first 100e-9 1e-9 1.2 $swapped]
set codes [reconstruct::codes [reconstruct::read_table $table_path] $first 64 100e-9 0.6]
check codes_unchanged_by_comparator_order [expr {$codes eq $expected}]

# reconstruct: each bit is captured mid-window, so a quarter period of skew changes nothing,
# while three quarters reach the next strobe
write_file $table_path [encoder::table $inputs $first 100e-9 1e-9 1.2]
set table [reconstruct::read_table $table_path]
set codes [reconstruct::codes $table [expr {$first + 25e-9}] 64 100e-9 0.6]
check codes_tolerate_quarter_period_skew [expr {$codes eq $expected}]
set codes [reconstruct::codes $table [expr {$first + 75e-9}] 64 100e-9 0.6]
check codes_catch_misalignment [expr {$codes ne $expected}]

# reconstruct: the record of a near-Nyquist sine gives the SNDR of its ideal codes
set inputs {}
for {set index 0} {$index < 64} {incr index} {
    lappend inputs [expr {0.8913 * sin(2.0 * $pi * 31 * $index / 64.0 + 0.2)}]
}
write_file $table_path [encoder::table $inputs $first 100e-9 1e-9 1.2]
set codes [reconstruct::codes [reconstruct::read_table $table_path] $first 64 100e-9 0.6]
set ideal [spectrum::analyse [lmap x $inputs {encoder::code $x}] 31]
check codes_sine_sndr [near [dict get [spectrum::analyse $codes 31] sndr_db] [dict get $ideal sndr_db] 1e-9]

# conv_post: the bench's post script on a record folder
set folder [file join $scratch conv]
file mkdir $folder
file copy -force $table_path [file join $folder decisions.txt]
write_file [file join $folder record.txt] "first = $first\nperiod = 100e-9\ncount = 64\nbin = 31\n"
set env(SIGNOFF_VDD) 1.2
set status [catch {exec tclsh [file join $root scripts conv_post.tcl] $folder} output]
check conv_post_runs [expr {$status == 0 && [regexp {sndr_db = (\S+)} $output -> printed] && [near $printed [dict get $ideal sndr_db] 0.001]}] $output
file delete [file join $folder record.txt]
check conv_post_fails_without_record [expr {[catch {exec tclsh [file join $root scripts conv_post.tcl] $folder} output] != 0}]

# reconstruct: bad tables fail
check table_missing_file [fails {reconstruct::read_table [file join $scratch none.txt]} "*no file*"]
check table_empty_file [fails {reconstruct::read_table [file join $here cases empty.txt]} "*no rows*"]
check table_garbled_field [fails {reconstruct::read_table [file join $here cases garbled_table.txt]} "*not a number*"]
check table_short_row [fails {reconstruct::read_table [file join $here cases short_row_table.txt]} "*fields*"]
set table [reconstruct::read_table [file join $here cases missing_column_table.txt]]
check table_missing_column [fails {reconstruct::codes $table 0.0 1 100e-9 0.6} "*no column*"]
set table [reconstruct::read_table [file join $here cases short_record_table.txt]]
check table_missing_capture [fails {reconstruct::codes $table 0.0 2 100e-9 0.6} "*no row within*"]

# sampler_post: 128 samples with a known 2nd harmonic
set folder [file join $scratch sampler]
file mkdir $folder
write_file [file join $folder samples.txt] [join [tones 128 {0.35 63 0.1 0.00035 2 0.0}] \n]
set status [catch {exec tclsh [file join $root scripts sampler_post.tcl] $folder} output]
check sampler_post_runs [expr {$status == 0 && [regexp {thd_dbc = (\S+)} $output -> printed] && [near $printed -60.0 0.01]}] $output
write_file [file join $folder samples.txt] [join [tones 64 {0.35 31 0.1}] \n]
check sampler_post_fails_on_short_record [expr {[catch {exec tclsh [file join $root scripts sampler_post.tcl] $folder} output] != 0}]

# transfer_post: staircases of an ideal stage pair with chosen DAC steps, in the bench's format.
# Each stage decides on its input against +-0.1 V moved by "shift", and subtracts the
# steps of the thresholds that it has passed.
proc staircase {args} {
    set setting [dict merge {gain_a 2.0 gain_b 2.0 steps_a {0.4 0.4} steps_b {0.4 0.4}
        shift_a 0.0 shift_b 0.0 levels 42 span 0.4} $args]
    dict with setting {}
    set lines [list "# stage-pair transfer, one row per held input level" \
        "level input residue_a residue_b ah al bh bl"]
    for {set index 0} {$index < $levels} {incr index} {
        set input [expr {-$span + 2.0 * $span * $index / ($levels - 1)}]
        set al [expr {$input > -0.1 + $shift_a}]
        set ah [expr {$input > 0.1 + $shift_a}]
        set residue_a [expr {$gain_a * $input + 0.4 - [lindex $steps_a 0] * $al - [lindex $steps_a 1] * $ah}]
        set bl [expr {$residue_a > -0.1 + $shift_b}]
        set bh [expr {$residue_a > 0.1 + $shift_b}]
        set residue_b [expr {$gain_b * $residue_a + 0.4 - [lindex $steps_b 0] * $bl - [lindex $steps_b 1] * $bh}]
        lappend lines [format "%d %.9e %.9e %.9e %d %d %d %d" $index $input $residue_a $residue_b $ah $al $bh $bl]
    }
    return [join $lines \n]
}

proc transfer_of {args} {
    global scratch
    set path [file join $scratch staircase.txt]
    write_file $path [staircase {*}$args]
    return [transfer::analyse [transfer::read_levels $path]]
}

proc kept_steps {result stage} {
    return [lmap threshold [dict get $result thresholds_$stage] {dict get $threshold kept_lsb}]
}

# transfer_post: exact DAC steps leave nothing, and the gains are read back
set result [transfer_of]
check transfer_ideal_step [expr {[dict get $result step_lsb] < 1e-6}] [dict get $result step_lsb]
check transfer_ideal_gains [expr {[near [dict get $result gain_a] 2.0 1e-9] && [near [dict get $result gain_b] 2.0 1e-9]}]
check transfer_threshold_count [expr {[llength [dict get $result thresholds_a]] == 2 && [llength [dict get $result thresholds_b]] == 6}]

# transfer_post: stage a's upper step 2 mV short of Vref is +1 mV at the input, +0.32 LSB,
# whatever the gain and the comparator offsets
set result [transfer_of steps_a {0.4 0.398} gain_a 1.99 shift_a 0.013 shift_b -0.021]
check transfer_known_step_a [near [dict get $result step_a_lsb] 0.32 1e-6] [dict get $result step_a_lsb]
check transfer_known_step_a_place [expr {[near [lindex [kept_steps $result a] 0] 0.0 1e-6] && [near [lindex [kept_steps $result a] 1] 0.32 1e-6]}] [kept_steps $result a]
check transfer_known_step_a_total [near [dict get $result step_lsb] 0.32 1e-6] [dict get $result step_lsb]
check transfer_known_gain_a [near [dict get $result gain_a] 1.99 1e-9] [dict get $result gain_a]

# transfer_post: stage b's lower step 1 mV over Vref is -0.25 mV at the input, -0.08 LSB,
# at each of its three places
set result [transfer_of steps_b {0.401 0.4} gain_b 2.01]
check transfer_known_step_b [near [dict get $result step_b_lsb] -0.08 1e-6] [dict get $result step_b_lsb]
set places [lmap step [kept_steps $result b] {expr {[near $step -0.08 1e-6] ? 1 : [near $step 0.0 1e-6] ? 0 : -1}}]
check transfer_known_step_b_places [expr {[lsort $places] eq {0 0 0 1 1 1}}] [kept_steps $result b]
check transfer_known_step_b_total [near [dict get $result step_lsb] 0.08 1e-6] [dict get $result step_lsb]

# transfer_post: the worst threshold wins in either order, in either stage
foreach steps {{0.399 0.397} {0.397 0.399}} {
    set result [transfer_of steps_a $steps]
    check "transfer_worst_a $steps" [near [dict get $result step_lsb] 0.48 1e-6] [dict get $result step_lsb]
    set result [transfer_of steps_b $steps]
    check "transfer_worst_b $steps" [near [dict get $result step_lsb] 0.24 1e-6] [dict get $result step_lsb]
}
set result [transfer_of steps_a {0.399 0.4} steps_b {0.4 0.396}]
check transfer_worst_in_b [near [dict get $result step_lsb] 0.32 1e-6] [dict get $result step_lsb]
set result [transfer_of steps_a {0.4 0.397} steps_b {0.398 0.4}]
check transfer_worst_in_a [near [dict get $result step_lsb] 0.48 1e-6] [dict get $result step_lsb]

# transfer_post: the bench's post script on a run folder
set folder [file join $scratch transfer]
file mkdir $folder
write_file [file join $folder transfer.txt] [staircase steps_a {0.4 0.398} steps_b {0.401 0.4}]
set status [catch {exec tclsh [file join $root scripts transfer_post.tcl] $folder} output]
check transfer_post_runs [expr {$status == 0 && [regexp {step_lsb = (\S+)} $output -> printed] && [near $printed 0.32 1e-3]
    && [regexp {gain_b = (\S+)} $output -> gain] && [near $gain 2.0 1e-4]}] $output

# transfer_post: bad files fail
file delete [file join $folder transfer.txt]
check transfer_post_missing_file [expr {[catch {exec tclsh [file join $root scripts transfer_post.tcl] $folder} output] != 0
    && [string match "*no file*" $output]}] $output
foreach {name pattern} {transfer_garbled.txt "*not a number*" transfer_missing_column.txt "*no column*"
        transfer_bad_decision.txt "*not 0 or 1*" empty.txt "*no levels*"} {
    file copy -force [file join $here cases $name] [file join $folder transfer.txt]
    check "transfer_post_fails $name" [expr {[catch {exec tclsh [file join $root scripts transfer_post.tcl] $folder} output] != 0
        && [string match $pattern $output]}] $output
}
write_file [file join $folder transfer.txt] [staircase span 0.2 levels 21]
check transfer_post_half_scale [expr {[catch {exec tclsh [file join $root scripts transfer_post.tcl] $folder} output] != 0
    && [string match "*thresholds*" $output]}] $output

# pair_netlist: children inlined, estimated wires dropped with their continuation lines
set cases [file join $here cases pair_netlist]
set written [file join $scratch pair.spice]
set status [catch {exec tclsh [file join $root scripts pair_netlist.tcl] [file join $cases top.spice] $cases $written} output]
set text ""
if {$status == 0} {
    set channel [open $written]
    set text [read $channel]
    close $channel
}
check pair_netlist_inlines [expr {$status == 0 && [string match "*.subckt child P Q*XC1 P Q cap_cmim*.ends*.subckt stage_pair*" $text]
    && ![string match "*.end\n*" $text]}] $output
check pair_netlist_drops_wires [expr {$status == 0 && ![string match "*cparasitic*" $text] && ![string match "*c=50f*" $text]
    && [string match "*xone A B child\nxtwo B A child*" $text]}] $text
check pair_netlist_names_generator [string match "* generated by scripts/pair_netlist.tcl*" [lindex [split $text \n] 0]] $text

# pair_netlist: a missing child or a top without stage_pair fails
check pair_netlist_missing_child [expr {[catch {exec tclsh [file join $root scripts pair_netlist.tcl] [file join $cases top.spice] $scratch $written} output] != 0}] $output
check pair_netlist_no_pair [expr {[catch {exec tclsh [file join $root scripts pair_netlist.tcl] [file join $cases no_pair.spice] $cases $written} output] != 0
    && [string match "*no stage_pair*" $output]}] $output

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
