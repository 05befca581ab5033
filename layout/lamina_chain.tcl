source [file join [file dirname [info script]] lamina_core.tcl]

# The core's stage row and taps cut at R1's input. Every node keeps the
# core's track, stubs, riser, tap and dummy or tracking input.

proc lamina_chain {folder} {
    set plan [core::plan $folder lamina_chain]
    set free [core::stage_row $plan 1]
    dict with plan {}

    # PORTS
    # in sits on R1's own input stub where it meets the channel, and each
    # tap output on the tap's pin.
    set labels [list in m2 [expr {$x_r1 + $in}] [lindex $channel 0]]
    foreach node {n1 n2 n3} {
        lappend labels $node {*}[dict get $free $node]
    }
    lappend labels {*}[core::line_labels $plan]
    foreach node {n1 n2 n3 trk} index {1 2 3 4} {
        lappend labels y$index m2 [expr {[dict get $x_tap $node] + $tap_y_x}] [expr {$tap_top - $tap_y_y}]
    }
    lappend labels vdd m1 [expr {$ring_width + $gap / 2.0}] [expr {$height - 0.35}]
    lappend labels vss m1 [expr {$ring_width + $gap / 2.0}] 0.25
    core::ports $labels

    core::write $folder lamina_chain
}
