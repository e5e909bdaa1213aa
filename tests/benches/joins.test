package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# instance lines of a deck, with each block's own supply node read as VDD and ground as VSS
proc instances {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^x(bias|pre|vga|rect|pk|ctrl|sl) } $line]} continue
        lappend lines [lreplace $line 1 2 VDD VSS]
    }
    return $lines
}

test active-joins-1 {the active bench joins the blocks exactly as argil_rx does} -body {
    set receiver [instances [file join $root spice argil_rx.spice]]
    set active [instances [file join $root benches active.spice]]
    list [llength $receiver] [expr {$receiver eq $active}]
} -result {7 1}

cleanupTests
