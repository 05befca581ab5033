source [file join [file dirname [info script]] lamina_vdi.tcl]

namespace eval core {
    variable places [dict create]
}

# PLACEMENT
# An instance sits with the lower left corner of its bounding box at (x, y)
# whatever its orientation (0, h, v or 180), and core::at maps a point of
# the cell's own frame into the drawing. core::reserve only records the
# place, for a cell that sets where others go but is not drawn.
proc core::reserve {cell orient x y name} {
    variable places
    load $cell
    box values 0 0 0 0
    select top cell
    lassign [box values] - - w h
    load $lamina::drawing
    dict set places $name [list $cell $orient $x $y $w $h]
}

proc core::place {cell orient x y name} {
    variable places
    reserve $cell $orient $x $y $name
    lassign [dict get $places $name] - - - - w h
    switch -- $orient {
        0   {set cx 0;  set cy 0}
        h   {set cx $w; set cy 0}
        v   {set cx 0;  set cy $h}
        180 {set cx $w; set cy $h}
    }
    box values 0 0 0 0
    getcell $cell $orient child ${cx}um ${cy}um parent [lamina::snap $x]um [lamina::snap $y]um
    identify $name
    select clear
}

proc core::at {name lx ly} {
    variable places
    lassign [dict get $places $name] cell orient x y w h
    set px [expr {$orient in {h 180} ? $x + $w - $lx : $x + $lx}]
    set py [expr {$orient in {v 180} ? $y + $h - $ly : $y + $ly}]
    return [list [lamina::snap $px] [lamina::snap $py]]
}

# A label's place in a cell's own frame. The box is reset after each load,
# because it keeps the frame of the cell it was last set in and findlabel
# then finds nothing.
proc core::pin {cell text} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $text}] || [lrange [box values] 0 1] eq {0 0}} {
        error "no label $text in $cell"
    }
    return [lrange [box values] 0 1]
}

proc core::width {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    return [lindex [box values] 2]
}

# A stack from metal1 to metal3 whose metal2 pad is 0.2 um wide and tall
# enough for the area rule, for pins that sit between two metal2 columns too
# close for the square pad of lamina::via.
proc core::landing {x y} {
    lamina::via m1 m2 $x $y horz
    lamina::rect m2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
    lamina::via m2 m3 $x $y
}

# A metal5 strap at x through stacks that land on the listed layers.
proc core::strap {x stacks} {
    set ys {}
    foreach {y from} $stacks {
        lamina::via $from m5 $x $y
        lappend ys $y
    }
    lamina::rect m5 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Port labels, each on a patch of the drawing's own metal over the pin, in
# the schematic's port order.
proc core::ports {labels} {
    foreach {text layer x y} $labels {
        lamina::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        box values [lamina::snap $x]um [lamina::snap $y]um [lamina::snap $x]um [lamina::snap $y]um
        label $text c $layer
        select area label
        port make
    }
    select clear
}

proc core::write {folder cell} {
    set here [pwd]
    cd $folder
    save $cell
    gds write $cell
    cd $here
}

# ROW PLAN
# Places of the stage row, its taps and the first cell row, shared by the
# core and lamina_chain. The taps on n3 and trk stand under their mode
# muxes, so the first row is reserved even where it is not drawn. Creates
# the cell and returns the places.
proc core::plan {folder cell} {
    set ring_sizes {unit 0.2 decap 0.6 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9}
    set track_sizes {unit 0.15 decap 0.45 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9}

    # STAGE PLACES
    cellname create ${cell}_probe
    load ${cell}_probe
    set lamina::drawing ${cell}_probe
    set ring [lamina::stage 0 $ring_sizes]
    set track [lamina::stage 0 $track_sizes]
    set in [dict get $ring in]
    set out [dict get $ring out]
    set track_in [dict get $track in]
    set channel [dict get $ring channel]
    set height [dict get $ring height]
    set ring_width [dict get $ring width]
    set t1_width [dict get $track width]
    set track_out [expr {$t1_width + [dict get $track out]}]

    # LEAF CELL PINS
    addpath $folder
    set track_width [core::width lamina_vdi_track]
    set trims [dict create]
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        dict set trims $name [core::pin lamina_vdi_track $name]
    }
    set pins [dict create]
    foreach {leaf names} {lamina_tap {a en y} lamina_tgmux {a b sel y}} {
        foreach name $names {dict set pins $leaf.$name [core::pin $leaf $name]}
    }
    lassign [dict get $pins lamina_tap.a] tap_a_x tap_a_y
    lassign [dict get $pins lamina_tap.en] tap_en_x tap_en_y
    lassign [dict get $pins lamina_tap.y] tap_y_x tap_y_y
    set tap_width [core::width lamina_tap]
    set tap_height 4.8

    cellname create $cell
    load $cell
    set lamina::drawing $cell

    # STAGE ROW
    set gap 0.9
    set x_dl 0
    set x_r1 [expr {$ring_width + $gap}]
    set x_r2 [expr {$x_r1 + $ring_width}]
    set x_r3 [expr {$x_r2 + $ring_width}]
    set x_t [expr {$x_r3 + $ring_width}]
    set x_dr [expr {$x_t + $track_width + $gap}]
    set row_right [expr {$x_dr + $ring_width}]

    # FIRST CELL ROW
    set tap_top [expr {$height + $tap_height}]
    set y_one [expr {$tap_top + 0.4}]
    # The rows' substrate ties stand 0.35 um apart, for Act.b and pSD.b.
    set y_two [expr {$y_one + 6.19}]
    set row_one {}
    set x 0
    foreach {name leaf orient} {mux_r lamina_tgmux v split_r lamina_split v xor lamina_xor v
            split_t lamina_split 180 mux_t lamina_tgmux 180} {
        core::reserve $leaf $orient $x $y_one $name
        lappend row_one $name $leaf $orient $x
        set x [expr {$x + [core::width $leaf]}]
    }
    load $cell
    set row_one_right $x

    # TAPS
    # The ring tap sits at the left end, and the tracking tap has the same
    # offset from its mux. n1 and n2 keep their taps where the trial row had
    # them.
    set x_tap [dict create n3 0.05]
    set ring_a [core::at mux_r {*}[dict get $pins lamina_tgmux.a]]
    set trk_a [core::at mux_t {*}[dict get $pins lamina_tgmux.a]]
    set jog [expr {[lindex $ring_a 0] - [dict get $x_tap n3] - $tap_y_x}]
    dict set x_tap trk [expr {[lindex $trk_a 0] - $jog - $tap_y_x}]
    dict set x_tap n1 $x_r1
    dict set x_tap n2 [expr {$x_r1 + 2 * $tap_width}]

    set plan [dict create]
    foreach name {ring in out track_in track_out channel height ring_width track_width
            trims pins tap_a_x tap_a_y tap_en_x tap_en_y tap_y_x tap_y_y tap_width tap_top
            gap x_dl x_r1 x_r2 x_r3 x_t x_dr row_right y_one y_two row_one row_one_right x_tap} {
        dict set plan $name [set $name]
    }
    return $plan
}

# STAGE ROW DRAWING
# The stage row, its taps, and every node's track, stubs and riser, up to
# the taps' vss rail. With cut set, R1's input is left off n3, whose track
# keeps its length. Returns a free place on each node's track.
proc core::stage_row {plan cut} {
    dict with plan {}

    # INSTANCES
    foreach {name leaf x} [list dl lamina_vdi $x_dl r1 lamina_vdi $x_r1 r2 lamina_vdi $x_r2 \
            r3 lamina_vdi $x_r3 t lamina_vdi_track $x_t dr lamina_vdi $x_dr] {
        core::place $leaf 0 $x 0 $name
    }
    foreach node {n3 n1 n2 trk} {
        core::place lamina_tap v [dict get $x_tap $node] $height tap_$node
    }

    # RAILS ACROSS THE GAPS
    foreach x [list $ring_width [expr {$x_dr - $gap}]] {
        lamina::rect m1 $x 0 [expr {$x + $gap}] 0.5
        lamina::rect m1 $x [expr {$height - 0.7}] [expr {$x + $gap}] $height
    }
    # taps' vss rail along the top
    lamina::rect m1 0 [expr {$tap_top - 0.4}] $row_right $tap_top

    # DUMMY BANKS OFF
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
        trk [list [expr {$x_t + $track_out}]]]
    set drawn $stubs
    if {$cut} {
        dict set drawn n3 [list [expr {$x_r3 + $out}] [expr {$x_t + $track_in}]]
    }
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
    set ya [expr {$tap_top - $tap_a_y}]
    set free [dict create]
    dict for {node xs} $drawn {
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

        # tap input straight up on metal4
        set xa [dict get $taps_a $node]
        # trk's riser starts on metal3 above n2's track
        set y_riser $y
        if {$node eq "trk"} {
            set y_riser [expr {[lindex $channel 0] + 0.42 * 4}]
            lamina::wire m3 0.2 $xa $y $xa $y_riser
        }
        if {$layer eq "m3"} {lamina::via m3 m4 $xa $y_riser}
        lamina::via m3 m4 $xa $ya
        lamina::wire m4 0.2 $xa $y_riser $xa $ya

        # a place on the track 0.3 um clear of its vias, for a label
        set vias [concat $xs $xa]
        set x [expr {$low + 0.3}]
        while {[tcl::mathfunc::min {*}[lmap v $vias {expr {abs($v - $x)}}]] < 0.3} {
            set x [expr {$x + 0.1}]
        }
        dict set free $node [list $layer $x $y]
    }

    # TAP ENABLES
    # en is tied to the taps' vdd rail from the metal1 of its stack, 0.4 um
    # below the pin.
    set y_en [expr {$tap_top - ($tap_en_y - 0.4)}]
    dict for {node x} $x_tap {
        set xe [expr {$x + $tap_en_x}]
        lamina::rect m1 [expr {$xe - 0.15}] [expr {$height + 0.3}] [expr {$xe + 0.15}] [expr {$y_en + 0.15}]
    }

    # SUPPLY STRAPS
    # vdd drops on metal2 between the taps, and metal5 straps over the gaps
    # beside the dummies that take vss to the taps' rail, so no strap runs
    # over a ring stage or the tracking cell. Each metal5 stack lands on
    # metal1, or on metal2 where a via1 is already there (the dummies' tie
    # straps).
    set y_stage_vdd [expr {$height - 0.35}]
    foreach x {11.8 25.0} {
        lamina::via m1 m2 $x $y_stage_vdd
        lamina::rect m2 [expr {$x - 0.15}] [expr {$y_stage_vdd - 0.19}] [expr {$x + 0.15}] $tap_top
    }
    foreach x [list [expr {$ring_width + 0.3}] [expr {$x_dr - 0.3}]] {
        core::strap $x [list 0.25 m2 [expr {$tap_top - 0.2}] m1]
    }
    return $free
}

# The code and trim line labels, over R1 and the tracking cell.
proc core::line_labels {plan} {
    dict with plan {}
    set x_lines [expr {$x_r1 + ($in + $out) / 2.0 - 0.3}]
    set labels {}
    foreach side {n p} prefix {b bb} {
        foreach bit {0 1 2 3} {
            lappend labels $prefix$bit m3 $x_lines [dict get $ring line_${side}$bit]
        }
    }
    foreach name {t0 t1 t2 th t0b t1b t2b thb} {
        lassign [dict get $trims $name] x y
        lappend labels $name m3 [expr {$x_t + $x}] $y
    }
    return $labels
}

proc lamina_core {folder} {
    set plan [core::plan $folder lamina_core]
    core::stage_row $plan 0
    dict with plan {}

    # LEAF CELL PINS
    foreach {cell names} {
        lamina_split {in t c}
        lamina_xor {a a_b b b_b y}
        lamina_select {trk_clk dbl sel}
        lamina_outbuf {in out}
    } {
        foreach name $names {dict set pins $cell.$name [core::pin $cell $name]}
    }
    load lamina_core

    # DOUBLED ROWS
    # Two rows of 6.04 um cells stand over the taps with their vss rails
    # facing, so that the doubler's output and the taper's input both sit
    # next to the shared rail. The first row holds the mode muxes, the
    # splitters and the doubler, the tracking half mirrored about the
    # doubler's centre. The second row holds the taper over the doubler's
    # output and the select over the tracking tap.
    foreach {name cell orient x} $row_one {
        core::place $cell $orient $x $y_one $name
    }

    # The doubler's output leaves from its NMOS drain column, a pitch right
    # of the label, which is on a bar too thin for a via2 of its own.
    lassign [dict get $pins lamina_xor.y] yx yy
    set dbl_out [core::at xor [expr {$yx + 0.255}] [expr {$yy - 0.5}]]
    set x_buf [expr {[lindex $dbl_out 0] - [lindex [dict get $pins lamina_outbuf.in] 0]}]
    core::place lamina_outbuf 0 $x_buf $y_two outbuf
    set x_trk [expr {[dict get $x_tap trk] + $tap_a_x}]
    set x_sel [expr {$x_trk - [lindex [dict get $pins lamina_select.trk_clk] 0]}]
    core::place lamina_select 0 $x_sel $y_two select
    load lamina_core

    # RAILS ACROSS THE GAPS
    set buf_right [expr {$x_buf + [core::width lamina_outbuf]}]
    load lamina_core
    foreach layer {m1 m2} {
        lamina::rect $layer $buf_right $y_two $x_sel [expr {$y_two + 0.6}]
        lamina::rect $layer $buf_right [expr {$y_two + 5.44}] $x_sel [expr {$y_two + 6.04}]
    }
    foreach layer {m1 m2} {
        lamina::rect $layer $x_buf [expr {$y_one + 5.44}] $row_one_right [expr {$y_two + 0.6}]
    }

    # TAP OUTPUTS TO THE MODE MUXES
    # ring_nand and trk_nand are the same shape, one shifted onto the other.
    set y_out [expr {$tap_top - $tap_y_y}]
    foreach node {n3 trk} mux {mux_r mux_t} {
        set xy [expr {[dict get $x_tap $node] + $tap_y_x}]
        lassign [core::at $mux {*}[dict get $pins lamina_tgmux.a]] xm ym
        lamina::via m2 m3 $xy $y_out
        lamina::wire m3 0.2 $xy $y_out $xm $y_out $xm $ym
        core::landing $xm $ym
    }

    # MODE MUX TIES
    # Ties reach the first row's vdd rail on metal3 from a stack on the pin.
    foreach {mux pin} {mux_r b mux_r sel mux_t b} {
        lassign [core::at $mux {*}[dict get $pins lamina_tgmux.$pin]] x y
        lassign [core::at $mux 0 5.74] - y_vdd
        core::landing $x $y
        lamina::wire m3 0.2 $x $y $x $y_vdd
        lamina::via m2 m3 $x $y_vdd
    }

    # MUX TO SPLITTER
    # The mux output column runs on metal2 into the pad of the splitter's
    # input jumper, the tracking side the mirror image of the ring side.
    foreach mux {mux_r mux_t} split {split_r split_t} {
        lassign [dict get $pins lamina_tgmux.y] lx
        lassign [dict get $pins lamina_split.in] sx sy
        lassign [core::at $mux $lx $sy] x1 y
        lassign [core::at $split [expr {$sx + 0.2}] $sy] x2
        lamina::wire m2 0.2 $x1 $y $x2 $y
    }

    # SPLITTERS TO THE DOUBLER
    # The doubler takes a and b on its left NAND and the complements on its
    # right one, so a_b and b cross over. They run on metal4 half a micron
    # either side of the outer input track, a and b_b on metal3 half a
    # micron beyond it on the PMOS side. Landings on the outer input tracks
    # sit 0.1 um beyond the labels to keep clear of the inner inputs'
    # stacks.
    lassign [dict get $pins lamina_xor.b_b] - y_outer
    set y_high [expr {$y_outer + 0.5}]
    set y_low [expr {$y_outer - 0.5}]
    foreach {split column port shift layer level} [list \
            split_r t a 0 m3 $y_high \
            split_t c b 0 m3 $y_high \
            split_r c a_b 0.1 m4 $y_high \
            split_t t b_b -0.1 m4 $y_low] {
        lassign [dict get $pins lamina_split.$column] cx
        lassign [dict get $pins lamina_xor.$port] px py
        lassign [core::at xor [expr {$px + $shift}] $py] xe ye
        if {$layer eq "m3"} {
            lassign [core::at $split $cx $level] xs yl
            lamina::via m2 m3 $xs $yl
            lamina::wire m3 0.2 $xs $yl $xe $yl $xe $ye
            lamina::via m1 m3 $xe $ye
        } else {
            lassign [core::at $split $cx $y_outer] xs ys
            lassign [core::at $split $cx $level] - yl
            lamina::via m2 m4 $xs $ys
            lamina::wire m4 0.2 $xs $ys $xs $yl $xe $yl $xe $ye
            lamina::via m1 m4 $xe $ye
        }
    }

    # DOUBLER TO TAPER
    lassign [core::at outbuf {*}[dict get $pins lamina_outbuf.in]] xb yb
    lassign $dbl_out xd yd
    lamina::via m2 m3 $xd $yd
    lamina::wire m3 0.2 $xd $yd $xb $yb
    lamina::via m1 m3 $xb $yb

    # TRK_CLK TO THE SELECT
    # The tracking tap's input riser carries on up to the select.
    set ya [expr {$tap_top - $tap_a_y}]
    lassign [core::at select {*}[dict get $pins lamina_select.trk_clk]] xs ys
    lamina::wire m4 0.2 $x_trk $ya $x_trk $ys
    lamina::via m1 m4 $x_trk $ys

    # SEL TO THE TRACKING MUX
    lassign [dict get $pins lamina_select.sel] sx sy
    lassign [core::at select $sx [expr {$sy + 0.4}]] xs ys
    lassign [core::at mux_t {*}[dict get $pins lamina_tgmux.sel]] xm ym
    lamina::via m2 m3 $xs $ys
    lamina::wire m3 0.2 $xs $ys $xs $ym $xm $ym
    core::landing $xm $ym

    # SUPPLY STRAPS
    # The stage row's vdd drops carry on to the first row's vdd rail, and
    # its vss straps on to the cell rows. One more metal5 strap, over the
    # right dummy, takes vdd to the second row. The first row's vss rail
    # carries the splitters' input jumpers on metal3, so its stack sits over
    # the mux.
    set y_stage_vdd [expr {$height - 0.35}]
    foreach x {11.8 25.0} {
        lamina::rect m2 [expr {$x - 0.15}] $tap_top [expr {$x + 0.15}] [expr {$y_one + 0.6}]
    }
    set y_tap_vss [expr {$tap_top - 0.2}]
    # The second row's vdd rail runs on metal1 past the select to the strap
    # over the right dummy.
    set x_vdd [expr {$x_dr + 3.15}]
    set sel_right [expr {$x_sel + [core::width lamina_select]}]
    load lamina_core
    if {$x_vdd + 0.5 > $sel_right} {
        lamina::rect m1 [expr {$sel_right - 0.1}] [expr {$y_two + 5.44}] [expr {$x_vdd + 0.5}] [expr {$y_two + 6.04}]
        set from_vdd m1
    } else {
        set from_vdd m2
    }
    core::strap $x_vdd [list $y_stage_vdd m1 [expr {$y_two + 5.74}] $from_vdd]
    core::strap [expr {$ring_width + 0.3}] [list $y_tap_vss m1 [expr {$y_one + 5.74}] m2]
    core::strap [expr {$x_dr - 0.3}] [list $y_tap_vss m1 [expr {$y_two + 0.3}] m2]

    # PORTS
    set labels [core::line_labels $plan]
    lappend labels dbl m1 {*}[core::at select {*}[dict get $pins lamina_select.dbl]]
    lappend labels clk_out m2 {*}[core::at outbuf {*}[dict get $pins lamina_outbuf.out]]
    lappend labels vdd m1 [expr {$ring_width + $gap / 2.0}] [expr {$height - 0.35}]
    lappend labels vss m1 [expr {$ring_width + $gap / 2.0}] 0.25
    core::ports $labels

    core::write $folder lamina_core
}
