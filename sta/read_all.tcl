proc fail {message} {
    puts "Error: $message"
    exit 1
}

# INPUTS
if {![info exists ::env(STA_LIBERTY_FILES)]} {
    fail "STA_LIBERTY_FILES is not set"
}
set liberty_files {}
foreach file [split $::env(STA_LIBERTY_FILES) "\n"] {
    if {[string trim $file] ne ""} {
        lappend liberty_files $file
    }
}
if {[llength $liberty_files] == 0} {
    fail "no Liberty files given"
}
set netlist ""
if {[info exists ::env(STA_NETLIST)]} {
    set netlist $::env(STA_NETLIST)
}

# LIBERTY
set read_count 0
foreach file $liberty_files {
    if {[catch {read_liberty $file} message]} {
        fail "read_liberty $file: $message"
    }
    incr read_count
}
puts "liberty files read: $read_count"

# NETLIST
if {$netlist ne ""} {
    if {[catch {read_verilog $netlist; link_design comparator} message]} {
        fail "linking $netlist: $message"
    }
    set instances [get_cells *]
    foreach instance $instances {
        if {[$instance liberty_cell] eq "NULL"} {
            fail "instance [get_full_name $instance] has no Liberty cell"
        }
    }
    puts "instances linked: [llength $instances]"

    # WORST PATH
    report_checks -unconstrained -digits 4
    set path_ends [find_timing_paths -unconstrained -group_path_count 1]
    if {[llength $path_ends] == 0} {
        fail "no timing path found in $netlist"
    }
    set arrival [[lindex $path_ends 0] data_arrival_time]
    puts [format "worst path delay: %.2f ps" [expr {$arrival * 1e12}]]
}

puts "read_all finished"
