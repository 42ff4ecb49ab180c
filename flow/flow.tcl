# Correction logic through the stock flow, then its slack at the slow and fast corners

namespace eval flow {}

# Last "Number of violations = N" of the detailed router's log
proc flow::route_violations {log} {
    if {![file readable $log]} {
        error "flow: no file $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} $text]
    if {[llength $counts] == 0} {
        error "flow: $log gives no violation count"
    }
    return [lindex $counts end]
}

# setup_slack_ns and hold_slack_ns of one sta run
proc flow::slacks {text} {
    set result {}
    foreach name {setup_slack_ns hold_slack_ns} {
        set values [regexp -all -inline -line "^$name (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "flow: sta gives [expr {[llength $values] / 2}] values of $name, not one"
        }
        set value [lindex $values 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "flow: sta gives $name as $value"
        }
        dict set result $name $value
    }
    return $result
}

proc flow::main {root folder} {
    global env
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set work [file join $folder flow]
    file mkdir $work
    set env(PIPE8_ROOT) $root
    set env(TMPDIR) /tmp

    set log [file join $work make.log]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work >& $log} message]} {
        error "flow: the stock flow failed, see $log ($message)"
    }
    set results [file join $work results ihp-sg13g2 pipe8_logic base]
    set violations [route_violations [file join $work logs ihp-sg13g2 pipe8_logic base 5_2_route.log]]

    set env(PIPE8_RESULTS) $results
    foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set env(PIPE8_LIBERTY) [file join $platform lib $liberty]
        set report [file join $work sta_$corner.log]
        exec sta -no_init -exit [file join $root flow slack.tcl] > $report 2>@1
        set handle [open $report r]
        set slack($corner) [slacks [read $handle]]
        close $handle
    }

    puts "route_violations = $violations"
    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = [dict get $slack($corner) setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $slack($corner) hold_slack_ns]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build]}]
    flow::main $root $folder
}
