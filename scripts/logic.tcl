set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Under signoff the runs go to its folder, otherwise to the folder given, or build/logic.
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} elseif {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work $root/build/logic
}
file mkdir $work

# BENCHES
# Each bench is compiled with the controller and the model, and its whole output kept in a log.
# The logic bench exits 1 when a check failed, which is a result and not a broken run, so its
# status is only compared with its summary.
proc simulate {name} {
    global root work
    set program $work/$name.vvp
    set log $work/$name.log
    set sources [list $root/rtl/tdc_ctrl.sv $root/rtl/tdc_model.sv $root/tests/logic/$name.sv]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources >$work/$name.compile.log 2>@1}]} {
        fail "$name does not compile, see $work/$name.compile.log"
    }
    set status 0
    if {[catch {exec vvp -n $program >$log 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            fail "$name did not run: $message"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set stream [open $log]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    return [list $status $lines]
}

# LOGIC BENCH
lassign [simulate tdc_ctrl_tb] status lines
if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failed]} {
    fail "tdc_ctrl_tb stopped before its summary (status $status): [lindex $lines end]"
}
if {($failed == 0) != ($status == 0)} {
    fail "tdc_ctrl_tb reports $failed failed but exits with status $status"
}
foreach line $lines {
    if {[string match "FAIL *" $line]} { puts "tdc_ctrl_tb: $line" }
}
puts "$passed passed, $failed failed"

# RESET TEST
lassign [simulate reset_tb] status lines
if {$status != 0 || ![regexp {^unknown_outputs = (\d+)$} [lindex $lines end] -> unknown]} {
    fail "reset_tb stopped before its summary (status $status): [lindex $lines end]"
}
foreach line $lines {
    if {[string match "unknown output *" $line]} { puts "reset_tb: $line" }
}

puts "checks = [expr {$passed + $failed}]"
puts "failures = $failed"
puts "unknown_outputs = $unknown"
