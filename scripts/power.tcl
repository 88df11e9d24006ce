source [file join [file dirname [info script]] decks.tcl]

# POWER
# The routed logic stays out of the 1.7 us transient, where it would multiply the CPU time. Its
# leakage is taken alone, at the power-down levels, and added to the analog power-down current.
if {[catch {
    set power [decks::simulate power power {}]
    set leak [decks::simulate leak leak {}]
    set run [decks::figure $power run_mw]
    set conversion [decks::figure $power conversion_mw]
    set analog [decks::figure $power pd_na]
    set logic [decks::figure $leak pd_logic_na]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

puts "run_mw = $run"
puts "conversion_mw = $conversion"
puts "pd_analog_na = $analog"
puts "pd_logic_na = $logic"
puts "pd_na = [expr {$analog + $logic}]"
