# Tests of the measurement scripts

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts reconstruct.tcl]
source [file join $root scripts transfer_post.tcl]
source [file join $root scripts replay.tcl]
source [file join $root scripts logic.tcl]
source [file join $root flow flow.tcl]
source [file join $root scripts spectrum_table.tcl]
source [file join $root scripts merge_fingers.tcl]
source [file join $root scripts noise.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $here encoder.tcl]
source [file join $here pair.tcl]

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

# replay: the ideal record through the correction RTL gives the ideal codes
set table [reconstruct::read_table $table_path]
set folder [file join $scratch replay]
file mkdir $folder
set codes [replay::codes $root $folder $table $first 64 100e-9 0.6]
check replay_ideal_converter [expr {$codes eq $expected}] "first codes [lrange $codes 0 5] against [lrange $expected 0 5]"

# replay: a record read one period late gives the neighbouring samples' codes
set codes [replay::codes $root $folder $table [expr {$first + 100e-9}] 60 100e-9 0.6]
check replay_one_period_late [expr {$codes eq [lrange $expected 1 60]}] "[lrange $codes 0 3] against [lrange $expected 1 4]"

# replay: high and low comparators of every stage swapped keep the codes (D = H + L)
set swapped {S1L S1H S2L S2H S3L S3H S4L S4H S5L S5H S6L S6H F2 F1 F0}
write_file [file join $folder swapped.txt] [encoder::table $inputs $first 100e-9 1e-9 1.2 $swapped]
set codes [replay::codes $root $folder [reconstruct::read_table [file join $folder swapped.txt]] $first 64 100e-9 0.6]
check replay_pairs_swapped [expr {$codes eq $expected}]

# replay: stage 1 and stage 2 bits exchanged give other codes
set exchanged {S2H S2L S1H S1L S3H S3L S4H S4L S5H S5L S6H S6L F2 F1 F0}
write_file [file join $folder exchanged.txt] [encoder::table $inputs $first 100e-9 1e-9 1.2 $exchanged]
set codes [replay::codes $root $folder [reconstruct::read_table [file join $folder exchanged.txt]] $first 64 100e-9 0.6]
check replay_stages_exchanged [expr {$codes ne $expected}]

# replay: a missing column and a record too short for its samples fail
set table [reconstruct::read_table [file join $here cases missing_column_table.txt]]
check replay_missing_column [fails {replay::events $table 0.6} "*no column*"]
set table [reconstruct::read_table $table_path]
check replay_short_record [fails {replay::codes $root $folder $table [expr {$first + 10e-6}] 64 100e-9 0.6} "replay:*"]

# logic: testbench figures are read strictly
check logic_figures [expr {[logic::figures "x\nfailures = 3\nchecked = 10\n" {checked failures}] eq {failures 3 checked 10}}]
check logic_figures_missing [fails {logic::figures "checked = 10" {checked failures}} "*gives no failures*"]
check logic_figures_garbled [fails {logic::figures "failures = 1.5\nchecked = 2" {checked failures}} "*given as*"]
check logic_figures_twice [fails {logic::figures "failures = 0\nfailures = 0\nchecked = 2" {checked failures}} "*twice*"]

# flow: the router's last count, and sta's slacks read strictly
proc read_case {name} {
    global here
    set handle [open [file join $here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}
check flow_last_violation_count [expr {[flow::route_violations [file join $here cases route_log.txt]] == 3}]
check flow_no_violation_count [fails {flow::route_violations [file join $here cases route_log_no_count.txt]} "*no violation count*"]
check flow_missing_log [fails {flow::route_violations [file join $scratch none.log]} "*no file*"]
set slacks [flow::slacks [read_case sta_slacks.txt]]
check flow_negative_hold_kept [expr {[dict get $slacks hold_slack_ns] == -0.0312 && [dict get $slacks setup_slack_ns] == 44.2774}]
check flow_garbled_slack [fails {flow::slacks [read_case sta_garbled.txt]} "*hold_slack_ns as INF*"]
check flow_missing_slack [fails {flow::slacks "setup_slack_ns 1.0"} "*0 values of hold_slack_ns*"]

# conv_post: a whole record folder through the RTL gives the ideal codes' SNDR
set folder [file join $scratch conv]
file mkdir $folder
set sine {}
for {set index 0} {$index < 64} {incr index} {
    lappend sine [expr {0.891 * sin(2.0 * $pi * 31 * $index / 64.0 + 0.3)}]
}
write_file [file join $folder decisions.txt] [encoder::table $sine 1.07505e-6 100e-9 1e-9 1.2]
write_file [file join $folder record.txt] "first = 1.07505e-06\nperiod = 1e-07\ncount = 64\nbin = 31\n"
set ideal [spectrum::analyse [lmap x $sine {encoder::code $x}] 31]
set status [catch {exec env SIGNOFF_VDD=1.2 tclsh [file join $root scripts conv_post.tcl] $folder} output]
check conv_post_through_rtl [expr {$status == 0 && [regexp {sndr_db = (\S+)} $output -> printed]
    && [near $printed [dict get $ideal sndr_db] 0.01] && [string match "*rtl_mismatches = 0*" $output]}] $output

# spectrum_table: a full-scale sine reads 0 dBFS in its bin, half of it -6.02 dBFS
set table [spectrum::dbfs_table [lmap x [tones 64 {127.5 5 0.2}] {expr {$x + 127.5}}] 10]
check spectrum_table_full_scale [expr {[regexp -line {^5 0\.78125 (\S+)$} $table -> level] && [near $level 0.0 0.01]}] $level
set table [spectrum::dbfs_table [lmap x [tones 64 {63.75 9 0.2}] {expr {$x + 127.5}}] 10]
check spectrum_table_half_scale [expr {[regexp -line {^9 1\.40625 (\S+)$} $table -> level] && [near $level -6.02 0.01]}] $level
check spectrum_table_bad_rate [fails {spectrum::dbfs_table {1 2 3 4} -10} "*positive*"]

# merge_fingers: three fingers of one device become one, whichever way round each is drawn
set merged [merge::fingers [read_case fingers.spice]]
set devices [regexp -all -inline -line {^X\S+ .* sg13_lv_\S+ .*$} $merged]
check merge_device_count [expr {[llength $devices] == 3}] $merged
check merge_fingers_summed [regexp -line {^X1 VDD G Y VDD sg13_lv_pmos w=1.2e-05 l=3e-07 ng=3 ad=2.28e-12 as=1.5e-12 pd=1.314e-05 ps=9e-06 pre_layout=0$} $merged] $merged
check merge_other_length_kept [regexp -line {^X5 VDD G Y VDD sg13_lv_pmos w=2e-06 l=5e-07 ng=1 } $merged] $merged
check merge_capacitors_kept [expr {[regexp -all -line {cap_cmim} $merged] == 2 && [regexp -line {^C1 Y VSS 1f$} $merged]}] $merged
check merge_garbled_value [fails {merge::fingers [read_case fingers_garbled.spice]} "*0.76q is not a number*"]
check merge_missing_length [fails {merge::fingers [read_case fingers_no_length.spice]} "*gives no l*"]
check merge_continued_device [fails {merge::fingers "X1 D G S B sg13_lv_nmos w=1u l=1u ad=0 as=0 pd=0 ps=0\n+ ng=2"} "*continues a transistor*"]

# noise: wiring of the pair's nets, with the cross capacitors kept apart
set parameters [noise::parameters [noise::wiring [file join $here cases noise_wiring.spice] stage_pair]]
check noise_wiring_sum [expr {[near [dict get $parameters sum_extra_ap] 20e-15 1e-18] && [near [dict get $parameters sum_extra_an] 15e-15 1e-18]
    && [near [dict get $parameters sum_cross_a] 2e-15 1e-18]}] $parameters
check noise_wiring_outputs [expr {[near [dict get $parameters out_wire_p] 200e-15 1e-18] && [near [dict get $parameters out_wire_n] 190e-15 1e-18]
    && [near [dict get $parameters out_cross] 10e-15 1e-18]}] $parameters
check noise_wiring_stage_b [expr {[near [dict get $parameters sum_extra_bp] 2e-15 1e-18] && [near [dict get $parameters sum_cross_b] 0.0 1e-18]}] $parameters
check noise_schematic_keeps_estimates [expr {[noise::parameters [noise::wiring [file join $here cases noise_schematic.spice] stage_pair]] eq {}}]
check noise_no_subcircuit [fails {noise::wiring [file join $here cases noise_wiring.spice] flash2} "*no subcircuit flash2*"]
check noise_missing_netlist [fails {noise::wiring [file join $scratch none.spice] stage_pair} "*no file*"]
set deck "title\n* wiring of the pair\n.param out_wire_p=150f\nxwirep outp 0 cparasitic c={out_wire_p}\n"
check noise_apply [string match "*\n.param sum_cross_a=2.0000e-15 *\nxwirep*" [noise::apply $deck $parameters]] [noise::apply $deck $parameters]
check noise_apply_no_marker [fails {noise::apply "title\n.param a=1\n" $parameters} "*no line*"]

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

# model: the parameters of a known pair come back from 9 of its levels, memory included
proc fitted_pair {args} {
    return [model::fit_pair [pair::levels {*}$args]]
}
set known {gain_a 1.99 dac_step_a 0.398 offset_a 0.002 memory_a 0.001
    gain_b 2.005 dac_step_b 0.401 offset_b -0.003 memory_b -0.002}
set result [fitted_pair {*}$known]
set misses {}
dict for {name value} $known {
    if {![near [dict get $result $name] $value 1e-9]} {
        lappend misses "$name [dict get $result $name]"
    }
}
check model_fit_known_pair [expr {$misses eq {}}] $misses
set result [fitted_pair memory_a -0.003 memory_b 0.0015]
check model_fit_memory_signs [expr {[near [dict get $result memory_a] -0.003 1e-9] && [near [dict get $result memory_b] 0.0015 1e-9]}] \
    "[dict get $result memory_a] [dict get $result memory_b]"

# model: at held levels memory looks like gain, so a fit without the full-scale pairs would
# fold it in; with them the gain stays put
set result [fitted_pair memory_a 0.004]
check model_fit_memory_apart_from_gain [near [dict get $result gain_a] 2.0 1e-9] [dict get $result gain_a]

# model: bad pair runs fail
set levels [pair::levels]
check model_fit_short_run [fails {model::fit_pair [lrange $levels 0 41]} "*levels, not 45*"]
set flat [lmap row $levels {dict merge $row {ah 0 al 1}}]
check model_fit_one_decision [fails {model::fit_pair $flat} "*one decision*"]
set moved [lreplace $levels 44 44 [dict merge [lindex $levels 44] {al 0}]]
check model_fit_memory_decisions [fails {model::fit_pair $moved} "*different decisions*"]
check model_singular_fit [fails {model::least_squares {{1.0 2.0} {2.0 4.0} {3.0 6.0}} {1.0 2.0 3.0}} "*singular*"]

# model: the pair run's file, and bad ones
set folder [file join $scratch model]
file mkdir $folder
set path [file join $folder pair.txt]
write_file $path [pair::text [pair::levels {*}$known]]
set columns {input residue_a residue_b previous_b ah al bh bl f2 f1 f0}
set result [model::fit_pair [model::read_table $path $columns]]
check model_pair_file [near [dict get $result dac_step_b] 0.401 1e-9] [dict get $result dac_step_b]
foreach {name pattern} {model_pair_garbled.txt "*not a number*" model_pair_missing_column.txt "*no column previous_b*"
        model_pair_short_row.txt "*fields*" empty.txt "*no rows*"} {
    check "model_pair_fails $name" [fails {model::read_table [file join $here cases $name] $columns} $pattern]
}
check model_pair_missing_file [fails {model::read_table [file join $scratch none.txt] $columns} "*no file*"]

# model: sampler gain and cubic term from 16 samples of a sine with an unknown phase
set rows {}
set frequency [expr {7.0 / 16.0 / 100e-9}]
for {set index 0} {$index < 16} {incr index} {
    set time [expr {75.05e-9 + ($index + 2) * 100e-9}]
    set input [expr {0.3565 * sin(2.0 * $pi * $frequency * $time + 0.7)}]
    lappend rows [dict create time $time held [expr {0.001 + 0.998 * $input - 0.05 * $input ** 3}]]
}
set result [model::fit_sampler $rows 0.3565 $frequency]
check model_sampler_known [expr {[near [dict get $result sampler_gain] 0.998 1e-9] && [near [dict get $result sampler_cubic] -0.05 1e-7]}] \
    "[dict get $result sampler_gain] [dict get $result sampler_cubic]"
check model_sampler_few_samples [fails {model::fit_sampler [lrange $rows 0 5] 0.3565 $frequency} "*fewer than 8*"]

# model: figures from a simulator log
set figures [model::read_figures [file join $here cases model_noise.log] {input_uv sampling_uv}]
check model_log_figures [expr {[dict get $figures input_uv] == 254.5 && [dict get $figures sampling_uv] == 160.0}] $figures
check model_log_missing_figure [fails {model::read_figures [file join $here cases model_noise.log] {amplification_uv}} "*gives no amplification_uv*"]

# model: the Verilog model, compiled once for the tests below
set simulator [file join $scratch model.vvp]
set status [catch {exec iverilog -g2012 -o $simulator [file join $root model pipe8_model.sv] 2>@1} output]
check model_compiles [expr {$status == 0}] $output
proc parameter_file {path setting} {
    set values [dict merge $pair::nominal {sampler_gain 1.0 sampler_cubic 0.0 sampling_noise 0.0 amplification_noise 0.0} $setting]
    set lines {}
    dict for {name value} $values {
        if {$name in {ah al bh bl f2 f1 f0}} {
            set name threshold_$name
        }
        lappend lines "$name $value"
    }
    write_file $path [join $lines \n]\n
}
proc run_model {arguments} {
    global simulator
    return [catch {exec vvp -n $simulator {*}$arguments 2>@1} output]
}
proc model_codes {setting samples cycles amplitude {noise {}}} {
    global folder
    parameter_file [file join $folder parameters.txt] $setting
    if {[run_model [list +parameters=[file join $folder parameters.txt] +codes=[file join $folder codes.txt] \
            +samples=$samples +cycles=$cycles +amplitude=$amplitude {*}$noise]] != 0} {
        error "model run failed"
    }
    return [model::read_codes [file join $folder codes.txt]]
}

# model: an ideal model gives the ideal code of every input, so its code mapping is that of
# the conv bench's reconstruction
set codes [model_codes {} 256 1 0.3999 +phase=0.01]
set expected {}
for {set index 0} {$index < 256} {incr index} {
    lappend expected [encoder::code [expr {sin(2.0 * $pi * $index / 256.0 + 0.01) * 0.3999 / 0.4}]]
}
set differences [lmap code $codes ideal $expected {expr {$code - $ideal}}]
check model_ideal_codes [expr {[lsort -unique $differences] eq {0}}] "[lsort -unique $differences]"

# model: ideal record near Nyquist gives the quantisation SNDR, and a stage-1 DAC step 2 %
# short of Vref costs several dB
set result [spectrum::analyse [model_codes {} 4096 2011 0.35650] 2011]
check model_ideal_sndr [expr {[dict get $result sndr_db] > 48.5 && [dict get $result sndr_db] < 49.5}] [dict get $result sndr_db]
set result [spectrum::analyse [model_codes {dac_step_a 0.392} 4096 2011 0.35650] 2011]
check model_step_error_sndr [expr {[dict get $result sndr_db] < 46.0}] [dict get $result sndr_db]

# model: sampling noise of 1 LSB rms, with the later stages' share that the noise bench adds
# (a third of it in power), against the quantisation noise of 1/12 LSB^2
set ideal_sndr [dict get [spectrum::analyse [model_codes {} 4096 2011 0.35650] 2011] sndr_db]
set result [spectrum::analyse [model_codes {sampling_noise 3.125e-3} 4096 2011 0.35650] 2011]
set expected [expr {10.0 * log10(1.0 + 12.0 * (1.0 + (1.0 - 4.0 ** -5) / 3.0))}]
check model_noise_sndr [near [expr {$ideal_sndr - [dict get $result sndr_db]}] $expected 0.5] "[dict get $result sndr_db] against [expr {$ideal_sndr - $expected}]"
set result [spectrum::analyse [model_codes {sampling_noise 3.125e-3} 4096 2011 0.35650 +noiseless] 2011]
check model_noiseless_switch [near [dict get $result sndr_db] $ideal_sndr 1e-9] [dict get $result sndr_db]

# model: a third-order sampler term gives the third harmonic it should, 20 log10(s3 A^2 / 4)
set result [spectrum::analyse [model_codes {sampler_cubic -0.3} 4096 2011 0.35650] 2011]
set third [expr {20.0 * log10(0.3 * 0.3565 ** 2 / 4.0)}]
check model_sampler_third_harmonic [near [dict get $result thd_dbc] $third 1.5] "[dict get $result thd_dbc] against $third"

# model: bad parameter files fail
foreach {name pattern} {model_parameters_garbled.txt "*garbled*" model_parameters_missing.txt "*gives no*"
        model_parameters_twice.txt "*twice*" model_parameters_unknown.txt "*unknown parameter*"} {
    set status [catch {exec vvp -n $simulator +parameters=[file join $here cases $name] +codes=[file join $folder bad.txt] \
        +samples=16 +cycles=7 +amplitude=0.3 2>@1} output]
    check "model_parameters_fail $name" [expr {$status != 0 && [string match $pattern $output]}] $output
}
check model_parameters_no_file [expr {[run_model [list +parameters=[file join $scratch none.txt] +codes=[file join $folder bad.txt] \
    +samples=16 +cycles=7 +amplitude=0.3]] != 0}]

# model: agreement through the Verilog model's pair, driven with the transistors' decisions
proc model_residues {setting levels} {
    global folder
    parameter_file [file join $folder parameters.txt] $setting
    set handle [open [file join $folder levels.txt] w]
    foreach level $levels {
        puts $handle [format "%.12e %.12e %d %d %d %d" [dict get $level input] [dict get $level previous_b] \
            {*}[lmap name {ah al bh bl} {expr {int([dict get $level $name])}}]]
    }
    close $handle
    if {[run_model [list +parameters=[file join $folder parameters.txt] +levels=[file join $folder levels.txt] \
            +residues=[file join $folder residues.txt]]] != 0} {
        error "model run failed"
    }
    set handle [open [file join $folder residues.txt] r]
    set residues [lmap line [split [string trim [read $handle]] \n] {regexp -all -inline {\S+} $line}]
    close $handle
    return $residues
}
set levels [model::check_levels [pair::levels {*}$known]]
check model_check_level_count [expr {[llength $levels] == 33}] [llength $levels]
lassign [model::agreement $levels [model_residues $known $levels]] worst where
check model_agreement_same_pair [expr {$worst < 1e-6}] $worst

# R10: level 23 (+48.8 mV) puts stage a's residue 2.4 mV below stage b's upper threshold, and
# the transistors decided bh = 1 against the model's comparator. The residue moves by Vref,
# yet the agreement holds, and the threshold comparison gives the level's distance.
set all [pair::levels forced {23 {bh 1}}]
set checked [model::check_levels $all]
set beside [lindex $all 23]
check model_level_beside_threshold [expr {[dict get $beside bh] == 1 && [dict get $beside residue_a] < 0.1}] $beside
lassign [model::agreement $checked [model_residues {} $checked]] worst where
check model_agreement_beside_threshold [expr {$worst < 1e-6}] $worst
lassign [model::threshold_error $all {ah 0.1 al -0.1 bh 0.1 bl -0.1 f2 0.2 f1 0.0 f0 -0.2}] distance comparator
check model_threshold_error_beside [expr {[near $distance [expr {0.1 - [dict get $beside residue_a]}] 1e-9] && $comparator eq "bh"}] "$distance $comparator"

# model: the larger of two threshold disagreements wins in either order (levels 18 and 23 put
# stage a's residue 2.4 mV inside stage b's thresholds, and the model moves one threshold 1 mV)
set both [pair::levels forced {18 {bl 0} 23 {bh 1}}]
lassign [model::threshold_error $both {ah 0.1 al -0.1 bh 0.101 bl -0.1 f2 0.2 f1 0.0 f0 -0.2}] distance comparator
check model_threshold_error_worst_upper [expr {[near $distance [expr {0.101 - [dict get [lindex $both 23] residue_a]}] 1e-9] && $comparator eq "bh"}] "$distance $comparator"
lassign [model::threshold_error $both {ah 0.1 al -0.1 bh 0.1 bl -0.101 f2 0.2 f1 0.0 f0 -0.2}] distance comparator
check model_threshold_error_worst_lower [expr {[near $distance [expr {[dict get [lindex $both 18] residue_a] + 0.101}] 1e-9] && $comparator eq "bl"}] "$distance $comparator"
set free [pair::levels]
check model_threshold_error_none [expr {[lindex [model::threshold_error $free {ah 0.1 al -0.1 bh 0.1 bl -0.1 f2 0.2 f1 0.0 f0 -0.2}] 0] == 0.0}]

# model: a stage-a gain 0.5 % high in the model is 0.5 % of each input, the largest at the
# check level nearest full scale, and referred to the input by the stage gain
set checked [model::check_levels [pair::levels]]
lassign [model::agreement $checked [model_residues {gain_a 2.01} $checked]] worst where
set extreme [expr {0.4 * 39.0 / 41.0}]
check model_agreement_gain [near $worst [expr {0.01 * $extreme / 2.0 / 3.125e-3}] 1e-6] "$worst at $where"
check model_agreement_gain_place [near [expr {abs($where)}] $extreme 1e-9] $where

# model: the worst residue difference wins in either order and in either stage
set residues [lmap level $checked {list [dict get $level residue_a] [dict get $level residue_b]}]
foreach {first last expected} {0.001 0.003 0.48 0.003 0.001 0.48} {
    set moved [lreplace $residues 0 0 [list [expr {[lindex $residues 0 0] + $first}] [lindex $residues 0 1]]]
    set moved [lreplace $moved end end [list [expr {[lindex $moved end 0] + $last}] [lindex $moved end 1]]]
    check "model_agreement_worst_a $first $last" [near [lindex [model::agreement $checked $moved] 0] $expected 1e-6]
    set moved [lreplace $residues 0 0 [list [lindex $residues 0 0] [expr {[lindex $residues 0 1] + $first}]]]
    set moved [lreplace $moved end end [list [lindex $moved end 0] [expr {[lindex $moved end 1] + $last}]]]
    check "model_agreement_worst_b $first $last" [near [lindex [model::agreement $checked $moved] 0] [expr {$expected / 2.0}] 1e-6]
}
check model_agreement_garbled [fails {model::agreement [lrange $checked 0 1] {{0.1 0.2} {0.1 x}}} "*garbled*"]
check model_agreement_count [fails {model::agreement $checked [lrange $residues 1 end]} "*model residues*"]

# model: code density of an ideal quantiser, and of one with two codes off in both orders
proc density_codes {count cycles amplitude widths} {
    global pi
    set edges {}
    set edge -127.0
    for {set code 1} {$code <= 255} {incr code} {
        lappend edges $edge
        set edge [expr {$edge + ([dict exists $widths $code] ? [dict get $widths $code] : 1.0)}]
    }
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$amplitude * sin(2.0 * $pi * $cycles * $index / $count + 0.1)}]
        lappend codes [expr {[lsearch -sorted -real -bisect $edges $x] + 1}]
    }
    return $codes
}
set result [model::code_density [density_codes 65536 31991 135.0 {}]]
check model_density_ideal [expr {[dict get $result dnl_lsb] < 0.03 && [dict get $result inl_lsb] < 0.03}] \
    "[dict get $result dnl_lsb] [dict get $result inl_lsb]"
set result [model::code_density [density_codes 65536 31991 135.0 {100 1.3 101 0.7 200 0.6 201 1.4}]]
check model_density_worst_second [expr {[near [dict get $result dnl_lsb] 0.4 0.03] && [dict get $result dnl_code] in {200 201}}] \
    "[dict get $result dnl_lsb] at [dict get $result dnl_code]"
check model_density_sign [expr {[near [lindex [dict get $result dnl] 99] 0.3 0.03] && [near [lindex [dict get $result dnl] 199] -0.4 0.03]}] \
    "[lindex [dict get $result dnl] 99] [lindex [dict get $result dnl] 199]"
set result [model::code_density [density_codes 65536 31991 135.0 {100 1.4 101 0.6 200 0.7 201 1.3}]]
check model_density_worst_first [expr {[near [dict get $result dnl_lsb] 0.4 0.03] && [dict get $result dnl_code] in {100 101}}] \
    "[dict get $result dnl_lsb] at [dict get $result dnl_code]"
set result [model::code_density [density_codes 65536 31991 135.0 {150 0.0 151 2.0}]]
check model_density_missing_code [near [lindex [dict get $result dnl] 149] -1.0 1e-9] [lindex [dict get $result dnl] 149]
check model_density_inl [near [lindex [dict get $result inl] 150] -1.0 0.03] [lindex [dict get $result inl] 150]
set result [model::code_density [density_codes 8192 4093 120.0 {}]]
check model_density_end_codes_missing [expr {[dict get $result dnl_lsb] >= 1.0 && [lindex [dict get $result dnl] 0] == -1.0}] \
    "[dict get $result dnl_lsb] [lrange [dict get $result dnl] 0 9]"
check model_density_short_record [fails {model::code_density [lrange [density_codes 8192 4093 135.0 {}] 0 999]} "*too few*"]
check model_codes_garbled [fails {model::read_codes [file join $here cases model_codes_garbled.txt]} "*not a code*"]
check model_codes_out_of_range [fails {model::read_codes [file join $here cases model_codes_range.txt]} "*not a code*"]
check model_codes_empty [fails {model::read_codes [file join $here cases empty.txt]} "*no codes*"]

# model: the pair deck takes stage_pair from the configuration's netlist once that lists it
source [file join $root scripts model.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(SIGNOFF_HEADER) [file join $folder header.spice]
write_file $env(SIGNOFF_HEADER) "* corner\n"
proc netlist_of {cells} {
    global env folder
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    write_file $env(SIGNOFF_NETLIST) [join [lmap cell $cells {format ".subckt %s A B\n.ends %s" $cell $cell}] \n]\n
    return [bench::defined $env(SIGNOFF_NETLIST)]
}
set leaves {boot_switch ota_dual cmfb mdac comparator clkgen bias ladder sg13g2_nor2_1}
set deck [bench::flatten [file join $root benches model_pair.sp] [netlist_of $leaves]]
check model_deck_schematic_pair [expr {[regexp -line {^\.subckt stage_pair } $deck] && [regexp -line {^\.subckt sg13g2_nand2_1 } $deck]
    && ![regexp {build/netlist} $deck]}]
set deck [bench::flatten [file join $root benches model_pair.sp] [netlist_of [concat stage_pair $leaves]]]
check model_deck_listed_pair [expr {![regexp -line {^\.subckt stage_pair } $deck] && [regexp -line {^\.subckt flash2 } $deck]
    && ![regexp -line {^\.subckt sg13g2_nand2_1 } $deck] && [string match "*.include $env(SIGNOFF_NETLIST)*" $deck]}]
write_file [file join $folder broken.sp] "title\n.include no_such_file.spice\n.end\n"
check model_deck_missing_include [fails {bench::flatten [file join $folder broken.sp] {}} "*no file*"]

# model: the pair deck split into two level ranges, and their tables joined in order
set text [bench::level_range $deck 22 44 pair_high.txt]
check model_range_lines [expr {[regexp -line {^let first = 22$} $text] && [regexp -line {^let last = 44$} $text]
    && [regexp -line {^set table = pair_high.txt$} $text] && ![regexp -line {^let first = 0$} $text]}]
check model_range_missing_line [fails {bench::level_range [regsub -line {^let last = \d+$} $deck ""] 0 21 a.txt} "*no single line*let last*"]
check model_range_twice [fails {bench::level_range "$deck\nlet first = 3\n" 0 21 a.txt} "*no single line*let first*"]
write_file [file join $folder low.txt] "# levels\nlevel input\n0 -0.4\n1 -0.38\n"
write_file [file join $folder high.txt] "# levels\nlevel input\n2 -0.36\n"
bench::join_tables {low.txt high.txt} [file join $folder joined.txt]
set channel [open [file join $folder joined.txt]]
set joined [read $channel]
close $channel
check model_join_order [expr {$joined eq "# levels\nlevel input\n0 -0.4\n1 -0.38\n2 -0.36\n"}] $joined
write_file [file join $folder other.txt] "level residue\n2 0.1\n"
check model_join_other_columns [fails {bench::join_tables {low.txt other.txt} [file join $folder joined.txt]} "*names the columns*"]
write_file [file join $folder empty.txt] ""
check model_join_empty [fails {bench::join_tables {low.txt empty.txt} [file join $folder joined.txt]} "*no column names*"]
check model_join_missing [fails {bench::join_tables {low.txt none.txt} [file join $folder joined.txt]} "*no such file*"]

# model: the bench command without a corner fails
set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST tclsh [file join $root scripts model.tcl] 2>@1} output]
check model_bench_needs_corner [expr {$status != 0 && [string match "*not set*" $output]}] $output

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
