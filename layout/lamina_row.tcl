# Trial row: dummy, R1, R2, R3, the tracking cell, dummy, all facing the same
# way, with the four taps flipped on top. The dummies take n1 (left) and n2
# (right) and have their banks tied off in the gap beside them. Each ring
# node has its own channel track, all as long as n2, the longest. n1 and n3
# start at the row's left end, so each of the three shares about the same
# length with its neighbours.
source [file join [file dirname [info script]] lamina_vdi.tcl]

proc lamina_row {folder} {
    set ring_sizes {unit 0.2 decap 0.6 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9}
    set track_sizes {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9}

    # PLACES
    # The stage proc runs in a scratch cell for the places of both stages.
    cellname create lamina_row_probe
    load lamina_row_probe
    set lamina::drawing lamina_row_probe
    set ring [lamina::stage 0 $ring_sizes]
    set track [lamina::stage 0 $track_sizes]
    set in [dict get $ring in]
    set out [dict get $ring out]
    set track_in [dict get $track in]
    set track_out [dict get $track out]
    set channel [dict get $ring channel]
    set height [dict get $ring height]
    set ring_width [dict get $ring width]
    set t1_width [dict get $track width]

    addpath $folder
    cellname create lamina_row
    load lamina_row
    load lamina_vdi_track
    select top cell
    lassign [box values] - - track_width -
    set trims [dict create]
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        findlabel $name
        dict set trims $name [lrange [box values] 0 1]
    }
    load lamina_tap
    select top cell
    lassign [box values] - - tap_width tap_height
    findlabel a
    lassign [box values] tap_a_x tap_a_y
    findlabel en
    lassign [box values] tap_en_x tap_en_y
    findlabel y
    lassign [box values] tap_y_x tap_y_y
    load lamina_row
    set lamina::drawing lamina_row
    set lamina::pins {}

    # INSTANCES
    set gap 0.9
    set x_dl 0
    set x_r1 [expr {$ring_width + $gap}]
    set x_r2 [expr {$x_r1 + $ring_width}]
    set x_r3 [expr {$x_r2 + $ring_width}]
    set x_t [expr {$x_r3 + $ring_width}]
    set x_dr [expr {$x_t + $track_width + $gap}]
    foreach {name cell x} [list dl lamina_vdi $x_dl r1 lamina_vdi $x_r1 r2 lamina_vdi $x_r2 \
            r3 lamina_vdi $x_r3 t lamina_vdi_track $x_t dr lamina_vdi $x_dr] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um 0um
        identify $name
        select clear
    }
    set x_tap [dict create n1 $x_r1 n3 [expr {$x_r1 + $tap_width}] \
        n2 [expr {$x_r1 + 2 * $tap_width}] \
        trk [expr {$x_t + $t1_width + $track_out - $tap_a_x - 1.0}]]
    foreach node {n1 n3 n2 trk} {
        box values 0 0 0 0
        getcell lamina_tap v child 0 0 parent [dict get $x_tap $node]um [expr {$height + $tap_height}]um
        identify tap_$node
        select clear
    }

    # RAILS ACROSS THE GAPS
    foreach x [list $ring_width [expr {$x_dr - $gap}]] {
        lamina::rect m1 $x 0 [expr {$x + $gap}] 0.5
        lamina::rect m1 $x [expr {$height - 0.7}] [expr {$x + $gap}] $height
    }

    # DUMMY BANKS OFF
    # b lines go to vss and bb lines to vdd on one metal2 strap each, in the
    # gap on the row side of each dummy.
    foreach x_strap [list [expr {$ring_width + 0.3}] [expr {$x_dr - 0.3}]] \
            x_edge [list $ring_width $x_dr] {
        set high_b 0
        set low_bb $height
        foreach bit {0 1 2 3} {
            foreach side {n p} {
                set y [dict get $ring line_${side}$bit]
                lamina::wire m3 0.2 $x_edge $y $x_strap $y
                lamina::via m2 m3 $x_strap $y
                if {$side eq "n"} {set high_b [expr {max($high_b, $y)}]} else {set low_bb [expr {min($low_bb, $y)}]}
            }
        }
        lamina::wire m2 0.2 $x_strap 0.25 $x_strap [expr {$high_b + 0.1}]
        lamina::wire m2 0.2 $x_strap [expr {$low_bb - 0.1}] $x_strap [expr {$height - 0.35}]
        lamina::via m1 m2 $x_strap 0.25
        lamina::via m1 m2 $x_strap [expr {$height - 0.35}]
    }

    # NODE TRACKS
    set taps_a [dict create]
    dict for {node x} $x_tap {dict set taps_a $node [expr {$x + $tap_a_x}]}
    set stubs [dict create \
        n1 [list [expr {$x_dl + $in}] [expr {$x_r1 + $out}] [expr {$x_r2 + $in}]] \
        n2 [list [expr {$x_r2 + $out}] [expr {$x_r3 + $in}] [expr {$x_dr + $in}]] \
        n3 [list [expr {$x_r3 + $out}] [expr {$x_r1 + $in}] [expr {$x_t + $track_in}]] \
        trk [list [expr {$x_t + $t1_width + $track_out}]]]
    # Neighbouring metal3 tracks 0.22 um apart coupled 3 to 5 fF over the
    # row. n1 and n3 take the channel's outer tracks, n2 runs half way
    # between them on metal4, and trk shares n1's track beyond n1's end.
    set tracks [dict create n1 0 n2 2.5 n3 5 trk 0]
    set layers [dict create n1 m3 n2 m4 n3 m3 trk m3]
    set spans [dict create]
    set longest 0
    dict for {node xs} $stubs {
        set all [concat $xs [dict get $taps_a $node]]
        set low [tcl::mathfunc::min {*}$all]
        set high [tcl::mathfunc::max {*}$all]
        dict set spans $node [list $low $high]
        if {$node ne "trk"} {set longest [expr {max($longest, $high - $low)}]}
    }
    dict for {node xs} $stubs {
        lassign [dict get $spans $node] low high
        if {$node ne "trk"} {
            if {$high <= 0.4 + $longest} {set low 0.4}
            set high [expr {$low + $longest}]
        }
        set y [expr {[lindex $channel 0] + 0.42 * [dict get $tracks $node]}]
        set layer [dict get $layers $node]
        lamina::wire $layer 0.2 $low $y $high $y
        foreach x $xs {
            lamina::wire m2 0.2 $x [lindex $channel 0] $x $y
            lamina::via m2 $layer $x $y
            if {$layer eq "m4"} {
                lamina::rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            }
        }
        dict set spans $node [list $low $high]

        # tap input straight up on metal4
        set xa [dict get $taps_a $node]
        set ya [expr {$height + $tap_height - $tap_a_y}]
        # trk's riser starts on metal3 above n2's track
        set y_riser $y
        if {$node eq "trk"} {
            set y_riser [expr {[lindex $channel 0] + 0.42 * 4}]
            lamina::wire m3 0.2 $xa $y $xa $y_riser
        }
        if {$layer eq "m3"} {lamina::via m3 m4 $xa $y_riser}
        lamina::via m3 m4 $xa $ya
        lamina::wire m4 0.2 $xa $y_riser $xa $ya
    }

    # TAP SUPPLIES
    # en is tied to the taps' vdd rail from the metal1 of its stack, 0.4 um
    # below the pin. The taps' vss rail, on top, joins the row's vss through
    # a metal4 strap at the left end.
    set y_en [expr {$height + $tap_height - ($tap_en_y - 0.4)}]
    dict for {node x} $x_tap {
        set xe [expr {$x + $tap_en_x}]
        lamina::rect m1 [expr {$xe - 0.15}] [expr {$height + 0.3}] [expr {$xe + 0.15}] [expr {$y_en + 0.15}]
    }
    set top [expr {$height + $tap_height}]
    set right [expr {[dict get $x_tap trk] + $tap_width}]
    lamina::rect m1 0 [expr {$top - 0.4}] $right $top
    lamina::via m1 m4 0.2 0.25
    lamina::via m1 m4 0.2 [expr {$top - 0.2}]
    lamina::wire m4 0.2 0.2 0.25 0.2 [expr {$top - 0.2}]

    # PORTS
    # Each label sits on a patch of the row's own metal over the line.
    set x_lines [expr {$x_r1 + ($in + $out) / 2.0 - 0.3}]
    foreach side {n p} prefix {b bb} {
        foreach bit {0 1 2 3} {
            set y [dict get $ring line_${side}$bit]
            lamina::rect m3 [expr {$x_lines - 0.1}] [expr {$y - 0.1}] [expr {$x_lines + 0.1}] [expr {$y + 0.1}]
            lamina::pin $prefix$bit m3 $x_lines $y
        }
    }
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        lassign [dict get $trims $name] x y
        set x [expr {$x_t + $x}]
        lamina::rect m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lamina::pin $name m3 $x $y
    }
    foreach node {n1 n2 n3 trk} {
        set y [expr {[lindex $channel 0] + 0.42 * [dict get $tracks $node]}]
        lassign [dict get $spans $node] low
        set vias [concat [dict get $stubs $node] [dict get $taps_a $node]]
        set x [expr {$low + 0.3}]
        while {[tcl::mathfunc::min {*}[lmap v $vias {expr {abs($v - $x)}}]] < 0.3} {
            set x [expr {$x + 0.1}]
        }
        lamina::pin $node [dict get $layers $node] $x $y
    }
    foreach node {n1 n2 n3 trk} index {1 2 3 4} {
        set x [expr {[dict get $x_tap $node] + $tap_y_x}]
        set y [expr {$height + $tap_height - $tap_y_y}]
        lamina::rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lamina::pin y$index m2 $x $y
    }
    lamina::pin vdd m1 [expr {$ring_width + $gap / 2.0}] [expr {$height - 0.35}]
    lamina::pin vss m1 [expr {$ring_width + $gap / 2.0}] 0.25
    foreach pin $lamina::pins {
        lassign $pin text layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $text c $layer
        select area label
        port make
    }
    select clear

    set here [pwd]
    cd $folder
    save lamina_row
    gds write lamina_row
    cd $here
}
