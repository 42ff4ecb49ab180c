# Model bench: transistor runs at the corner, the fit, and the real-number model in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts spectrum.tcl]

namespace eval bench {
    # 4096-point record near Nyquist at -1 dBFS, and the code-density record 0.5 dB over
    # full scale. Both cycle counts are prime.
    variable record_samples 4096
    variable record_cycles 2011
    variable density_samples 65536
    variable density_cycles 31991
    variable full_scale 0.4
    variable seed 1
    variable sampler_frequency [expr {7.0 / 16.0 / 100e-9}]
    # The pair's levels run in two halves, each after its own warm-up: run name, first and
    # last level
    variable halves {pair_low 0 21 pair_high 22 44}
    # ngspice runs side by side; MODEL_JOBS=1 runs them one after the other
    variable jobs 4
    if {[info exists ::env(MODEL_JOBS)]} {
        if {![string is integer -strict $::env(MODEL_JOBS)] || $::env(MODEL_JOBS) < 1} {
            error "model: MODEL_JOBS is $::env(MODEL_JOBS), not a count"
        }
        set jobs $::env(MODEL_JOBS)
    }
}

# Subcircuits that the configuration's netlist defines
proc bench::defined {path} {
    set handle [open $path r]
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read $handle]]
    close $handle
    set defined {}
    foreach {line name} $names {
        lappend defined [string tolower $name]
    }
    return $defined
}

# A deck with the corner's header and netlist in place of its own cells. An included file whose
# subcircuits the netlist defines is dropped, any other is copied in, so a cell that the
# configuration lists (the extracted stage pair, once drawn) comes from the netlist.
proc bench::flatten {deck netlist_cells} {
    global env
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    set text [lindex $lines 0]\n
    append text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text [inline [lrange $lines 1 end] [file dirname $deck] $netlist_cells]
    append text [standard_cells $text $netlist_cells]
    return $text
}

# Standard cells that the hand-written levels place and no listed cell uses, from the kit
proc bench::standard_cells {text netlist_cells} {
    global env
    set defined $netlist_cells
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend defined [string tolower $name]
    }
    set wanted {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*x.*\s(sg13g2_\w+)\s*$} $text] {
        set name [string tolower $name]
        if {$name ni $defined && $name ni $wanted} {
            lappend wanted $name
        }
    }
    if {$wanted eq {}} {
        return ""
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "model: no standard-cell netlist $path"
    }
    set handle [open $path r]
    set library [read $handle]
    close $handle
    set text "* standard cells from the kit\n"
    foreach name $wanted {
        set start [string first "\n.subckt $name " [string tolower $library]]
        set end [string first "\n.ends" $library $start+1]
        if {$start < 0 || $end < 0} {
            error "model: the kit has no standard cell $name"
        }
        set end [string first "\n" $library $end+1]
        set cell [string range $library $start+1 $end-1]
        append text $cell\n
    }
    return $text
}

proc bench::inline {lines directory netlist_cells} {
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set path [file normalize [file join $directory $name]]
            if {![file readable $path]} {
                error "model: no file $path, included from $directory"
            }
            set handle [open $path r]
            set included [split [read $handle] \n]
            close $handle
            set own [defined $path]
            set missing 0
            foreach cell $own {
                if {$cell ni $netlist_cells} {
                    incr missing
                }
            }
            if {$own ne {} && $missing == 0} {
                continue
            }
            append text [inline $included [file dirname $path] $netlist_cells]
            continue
        }
        append text $line\n
    }
    return $text
}

# Runs each deck as one ngspice process, at most "jobs" at a time, and returns the CPU seconds
# of each. A run fails on a non-zero exit, an error line in its log or a missing output file.
proc bench::simulate {runs} {
    variable jobs
    global folder
    set waiting [dict keys $runs]
    set running {}
    set seconds {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            file delete -force [file join $folder $name.status] [file join $folder $name.cpu]
            exec sh -c "cd '$folder' && /usr/bin/time -f '%U %S' -o $name.cpu ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status" &
            lappend running $name
        }
        after 2000
        foreach name $running {
            set status [file join $folder $name.status]
            if {[file exists $status] && [file size $status] > 0} {
                set running [lsearch -all -inline -not -exact $running $name]
                dict set seconds $name [check_run $name [dict get $runs $name]]
            }
        }
    }
    return $seconds
}

proc bench::check_run {name output} {
    global folder
    set handle [open [file join $folder $name.status] r]
    set status [string trim [read $handle]]
    close $handle
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    if {$status ne "0"} {
        error "model: the $name run exited with $status (see $name.log)"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*timestep too small*" $line]} {
            error "model: the $name run failed: $line"
        }
    }
    if {$output ne "" && ![file exists [file join $folder $output]]} {
        error "model: the $name run wrote no $output"
    }
    set handle [open [file join $folder $name.cpu] r]
    set times [regexp -all -inline {[0-9.]+} [read $handle]]
    close $handle
    if {[llength $times] < 2} {
        error "model: no CPU time for the $name run"
    }
    return [expr {[lindex $times end-1] + [lindex $times end]}]
}

proc bench::run_model {arguments} {
    global folder
    set status [catch {exec vvp -n [file join $folder model.vvp] {*}$arguments 2>@1} output]
    if {$status != 0 || [string match "*FATAL*" $output] || [string match "*fatal*" $output]} {
        error "model: the model run failed: $output"
    }
}

# The pair deck for levels first to last, writing its table to "table"
proc bench::level_range {text first last table} {
    foreach {pattern line} [list {let first = \d+} "let first = $first" {let last = \d+} "let last = $last" \
            {set table = \S+} "set table = $table"] {
        if {[regsub -all -line "^$pattern\$" $text $line text] != 1} {
            error "model: the pair deck has no single line \"$pattern\""
        }
    }
    return $text
}

# The pair's tables of both halves as one, in level order
proc bench::join_tables {names path} {
    global folder
    set text ""
    set columns ""
    foreach name $names {
        set source [file join $folder $name]
        set handle [open $source r]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        set header [lsearch -inline -not -glob $lines "#*"]
        if {$header eq ""} {
            error "model: $name holds no column names"
        }
        if {$columns eq ""} {
            set columns $header
            append text [join [lrange $lines 0 [lsearch -exact $lines $header]] \n]\n
        } elseif {$header ne $columns} {
            error "model: $name names the columns \"$header\", not \"$columns\""
        }
        foreach line [lrange $lines [lsearch -exact $lines $header]+1 end] {
            if {[string index $line 0] ne "#"} {
                append text $line\n
            }
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The transistor runs at the corner, in the run folder
proc bench::transistor_runs {} {
    global env folder root
    variable halves
    set cells [bench::defined $env(SIGNOFF_NETLIST)]
    set pair [bench::flatten [file join $root benches model_pair.sp] $cells]
    set runs {}
    foreach {name first last} $halves {
        set handle [open [file join $folder $name.sp] w]
        puts -nonewline $handle [bench::level_range $pair $first $last $name.txt]
        close $handle
        lappend runs $name $name.txt
    }
    set decks [dict create sampler model_sampler.sp thresholds thresholds.sp noise noise.sp]
    dict for {name deck} $decks {
        set handle [open [file join $folder $name.sp] w]
        puts -nonewline $handle [bench::flatten [file join $root benches $deck] $cells]
        close $handle
    }
    set seconds [bench::simulate [concat $runs {thresholds "" sampler sampler.txt noise ""}]]
    bench::join_tables [lmap {name first last} $halves {string cat $name.txt}] [file join $folder pair.txt]
    set transistor_seconds 0.0
    dict for {name value} $seconds {
        puts [format "%s run: %.2f CPU minutes" $name [expr {$value / 60.0}]]
        set transistor_seconds [expr {$transistor_seconds + $value}]
    }
    return $transistor_seconds
}

# Fit, model runs and figures from the transistor runs' files in the run folder
proc bench::evaluate {transistor_seconds started} {
    global folder root
    # fit
    set levels [model::read_table [file join $folder pair.txt] \
        {input residue_a residue_b previous_b ah al bh bl f2 f1 f0}]
    set pair [model::fit_pair $levels]
    set sampler [model::fit_sampler [model::read_table [file join $folder sampler.txt] {time held}] \
        [expr {$bench::full_scale * pow(10.0, -1.0 / 20.0)}] $bench::sampler_frequency]
    set comparators [model::read_figures [file join $folder thresholds.log] \
        {threshold_mv_ah threshold_mv_al threshold_mv_bh threshold_mv_bl threshold_mv_f2 threshold_mv_f1 threshold_mv_f0
        stage_error_mv flash_error_mv}]
    set noise [model::read_figures [file join $folder noise.log] {input_uv sampling_uv amplification_uv}]

    set thresholds {}
    foreach name {ah al bh bl f2 f1 f0} {
        dict set thresholds $name [expr {[dict get $comparators threshold_mv_$name] * 1e-3}]
    }
    set parameters [dict create]
    foreach name {gain_a gain_b dac_step_a dac_step_b offset_a offset_b memory_a memory_b} {
        dict set parameters $name [dict get $pair $name]
    }
    dict for {name value} $thresholds {
        dict set parameters threshold_$name $value
    }
    dict set parameters sampler_gain [dict get $sampler sampler_gain]
    dict set parameters sampler_cubic [dict get $sampler sampler_cubic]
    dict set parameters sampling_noise [expr {[dict get $noise sampling_uv] * 1e-6}]
    dict set parameters amplification_noise [expr {[dict get $noise amplification_uv] * 1e-6}]
    set handle [open [file join $folder parameters.txt] w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.9e" $name $value]
    }
    close $handle

    # model runs
    exec iverilog -g2012 -o [file join $folder model.vvp] [file join $root model pipe8_model.sv] 2>@1
    set parameter_file [file join $folder parameters.txt]
    set amplitude [expr {$bench::full_scale * pow(10.0, -1.0 / 20.0)}]
    bench::run_model [list +parameters=$parameter_file +codes=[file join $folder codes.txt] \
        +samples=$bench::record_samples +cycles=$bench::record_cycles +amplitude=$amplitude +seed=$bench::seed]
    set codes [model::read_codes [file join $folder codes.txt]]
    if {[llength $codes] != $bench::record_samples} {
        error "model: [llength $codes] codes, not $bench::record_samples"
    }
    set spectrum [spectrum::analyse $codes $bench::record_cycles]

    set overdrive [expr {$bench::full_scale * pow(10.0, 0.5 / 20.0)}]
    bench::run_model [list +parameters=$parameter_file +codes=[file join $folder density.txt] \
        +samples=$bench::density_samples +cycles=$bench::density_cycles +amplitude=$overdrive +seed=$bench::seed]
    set density_codes [model::read_codes [file join $folder density.txt]]
    if {[llength $density_codes] != $bench::density_samples} {
        error "model: [llength $density_codes] density codes, not $bench::density_samples"
    }
    set density [model::code_density $density_codes]

    # agreement at the levels the fit did not use
    set checked [model::check_levels $levels]
    set handle [open [file join $folder check_levels.txt] w]
    foreach level $checked {
        puts $handle [format "%.9e %.9e %d %d %d %d" [dict get $level input] [dict get $level previous_b] \
            {*}[lmap name {ah al bh bl} {expr {int([dict get $level $name])}}]]
    }
    close $handle
    bench::run_model [list +parameters=$parameter_file +levels=[file join $folder check_levels.txt] \
        +residues=[file join $folder check_residues.txt]]
    set handle [open [file join $folder check_residues.txt] r]
    set residues [lmap line [split [string trim [read $handle]] \n] {regexp -all -inline {\S+} $line}]
    close $handle
    lassign [model::agreement $checked $residues] transfer_error transfer_where
    lassign [model::threshold_error $levels $thresholds] threshold_error threshold_where

    # spectrum and code density for the plots
    set powers [spectrum::power $codes]
    set handle [open [file join $folder model_spectrum.txt] w]
    puts $handle "# model spectrum, $bench::record_samples points, $bench::record_cycles cycles: bin, frequency in MHz, dBFS"
    set bin 0
    foreach power $powers {
        puts $handle [format "%d %.5f %.3f" $bin [expr {$bin * 10.0 / $bench::record_samples}] \
            [expr {10.0 * log10(max($power, 1e-30) / 8192.0)}]]
        incr bin
    }
    close $handle
    set handle [open [file join $folder model_density.txt] w]
    puts $handle "# code density, $bench::density_samples samples: code, DNL and INL in LSB"
    set code 1
    foreach dnl [dict get $density dnl] inl [lrange [dict get $density inl] 0 end-1] {
        puts $handle [format "%d %.5f %.5f" $code $dnl $inl]
        incr code
    }
    close $handle

    # figures
    set memory_a [dict get $pair memory_a]
    set memory_b [dict get $pair memory_b]
    set memory [expr {abs($memory_a) >= abs($memory_b) ? $memory_a : $memory_b}]
    set shift_a [expr {abs($memory_a) * 2.0 * $bench::full_scale / 2.0 / $model::lsb}]
    set shift_b [expr {abs([dict get $pair gain_b] * $memory_a + $memory_b) * 2.0 * $bench::full_scale / 4.0 / $model::lsb}]
    puts [format "transfer error largest at the level %+.4f V" $transfer_where]
    if {$threshold_where ne ""} {
        puts "threshold error largest for comparator $threshold_where"
    }
    foreach name {gain_a dac_step_a offset_a gain_b dac_step_b offset_b} {
        puts [format "%s = %.6f" $name [dict get $pair $name]]
    }
    puts [format "memory_a = %.3e" $memory_a]
    puts [format "memory_b = %.3e" $memory_b]
    puts [format "memory_coefficient = %.3e" $memory]
    puts [format "memory_shift_lsb = %.4f" [expr {max($shift_a, $shift_b)}]]
    puts [format "sampler_gain = %.6f" [dict get $sampler sampler_gain]]
    puts [format "sampler_cubic = %.4e" [dict get $sampler sampler_cubic]]
    puts [format "noise_uv = %.1f" [dict get $noise input_uv]]
    puts [format "threshold_error_mv = %.2f" [expr {$threshold_error * 1e3}]]
    puts [format "stage_error_mv = %.3f" [dict get $comparators stage_error_mv]]
    puts [format "flash_error_mv = %.3f" [dict get $comparators flash_error_mv]]
    puts [format "transfer_error_lsb = %.4f" $transfer_error]
    puts [format "sndr_db = %.3f" [dict get $spectrum sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $spectrum sfdr_db]]
    puts [format "dnl_lsb = %.4f" [dict get $density dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $density inl_lsb]]
    puts [format "transistor_cpu_minutes = %.2f" [expr {$transistor_seconds / 60.0}]]
    puts [format "wall_minutes = %.2f" [expr {([clock seconds] - $started) / 60.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "model: $name is not set, so there is no corner to simulate"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set started [clock seconds]
    bench::evaluate [bench::transistor_runs] $started
}
