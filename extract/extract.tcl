# env EXTRACT_LIB (hd or hdll), EXTRACT_CELLS (base names), EXTRACT_OUT (folder of the netlists as magic writes them), EXTRACT_WORK (scratch folder); extract/run.sh sets them

# Magic exits 0 after a Tcl error in a batch script, so every failure ends in exit 1.
proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

# CDL SUBCKT EXCERPT
# readspice takes port order and names from the .SUBCKT line, and turns a bare
# label (a body tie drawn only as a well label) into a port.
proc write_excerpt {cdl cell path} {
    set in [open $cdl r]
    set text [read $in]
    close $in
    set keep 0
    set lines {}
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set keep 1
        }
        if {$keep} {
            lappend lines $line
            if {$keyword eq ".ends"} { break }
        }
    }
    if {[llength $lines] == 0} { error "$cell not found in $cdl" }
    set out [open $path w]
    puts $out [join $lines "\n"]
    close $out
}

proc extract_cells {} {
    # SETTINGS
    foreach name {EXTRACT_LIB EXTRACT_CELLS EXTRACT_OUT EXTRACT_WORK PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    set library $::env(EXTRACT_LIB)
    set out_dir [file normalize $::env(EXTRACT_OUT)]
    set work_dir [file normalize $::env(EXTRACT_WORK)]
    set pdk_root $::env(PDK_ROOT)

    switch -- $library {
        hd {
            set cdl $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
            set mag_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/mag
        }
        hdll {
            set cdl $pdk_root/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl
            set gds $pdk_root/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds
        }
        default { error "unknown library '$library' (hd or hdll)" }
    }
    file mkdir $out_dir $work_dir

    # LAYOUT
    if {$library eq "hdll"} {
        if {![file exists $gds]} { error "no layout $gds" }
        gds readonly true
        gds read $gds
    } else {
        addpath $mag_dir
    }

    # EXTRACTION OPTIONS
    extract path $work_dir
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no lumped
    extract no length
    extract no adjust

    # A port label can sit on pieces that are joined only outside the cell.
    # ext2spice merges same-named nodes into one port, which unique would undo.
    extract no unique

    # With scale off, sizes come out as plain um (w=0.65), which the combined
    # models read through their own .option scale=1.0u.
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice subcircuit top on
    ext2spice global off
    ext2spice renumber off
    ext2spice merge none

    # CELLS
    foreach base $::env(EXTRACT_CELLS) {
        set cell sky130_fd_sc_${library}__$base
        if {$library eq "hd" && ![file exists $mag_dir/$cell.mag]} {
            error "no layout $mag_dir/$cell.mag"
        }
        if {$library eq "hdll" && [cellname list exists $cell] == 0} {
            error "$cell not in $gds"
        }

        set excerpt $work_dir/$cell.cdl
        write_excerpt $cdl $cell $excerpt
        load $cell
        readspice $excerpt
        load $cell
        select top cell

        extract all
        ext2spice -p $work_dir -o $out_dir/$cell.spice $cell
        puts stdout "extracted $cell -> $out_dir/$cell.spice"
    }
}

if {[catch {extract_cells} message]} {
    fail $message
}
quit -noprompt
