# A stage is one column along y. From left to right: NMOS decoupling, NMOS
# bank, the output strap, PMOS bank, PMOS decoupling, with the inverter on
# top and the node channel above it. The banks are single 15-finger devices
# whose fingers take their own gate, in the order 3 2 1 0 1 2 3 along y, so
# every bit shares the stage's centroid.
#
# No metal crosses a bank's channels: Magic gives a gate under metal about
# 1.3 fF/um2 to that metal, which put 3 fF of the output on each of b3 and
# bb3 when the strap ran over the fingers.
namespace eval lamina {
    variable bank_groups {{3 4} {2 2} {1 1} {0 1} {1 1} {2 2} {3 4}}
}

# Draws one stage with its left edge at x0 and returns its places as a dict:
# width, height, channel tracks, code line heights and the pin columns.
proc lamina::stage {x0 sizes} {
    variable bank_groups
    set unit [dict get $sizes unit]
    set decap [dict get $sizes decap]
    set ln [dict get $sizes ln]
    set lp [dict get $sizes lp]
    set inv_n [dict get $sizes inv_n]
    set inv_p [dict get $sizes inv_p]
    set fingers 0
    foreach group $bank_groups {incr fingers [lindex $group 1]}

    # COLUMNS
    # Narrower units keep the ring's spacing, which puts the tracking stages'
    # pins at the ring's places and keeps their inverter clear of the vss strap.
    set to_bank_n [expr {max(1.36, [mos_gate_offset $decap $ln] + [mos_gate_offset $unit $ln] + 0.52)}]
    set to_bank_p [expr {max(1.36, [mos_gate_offset $decap $lp] + [mos_gate_offset $unit $lp] + 0.52)}]
    # Bus strips sit 0.18 um off the source and drain metal. The decoupling
    # column starts far enough in that the outermost code track keeps half a
    # metal2 space to the cell edge.
    set bus_unit [expr {max(0.08, ($unit - 0.14) / 2.0) + 0.18}]
    set bus_decap [expr {max(0.08, ($decap - 0.14) / 2.0) + 0.18}]
    set track_step 0.41
    set to_link [expr {($bus_decap + $to_bank_n - $bus_unit) / 2.0}]
    set dx [expr {$x0 + ceil(max(0.7, 0.205 + 3 * $track_step + 0.1 - $to_link) / 0.005 - 0.001) * 0.005}]
    set bx [expr {$dx + $to_bank_n}]
    set pbx [expr {$bx + 1.0}]
    set pdx [expr {$pbx + $to_bank_p}]
    set xs [expr {($bx + $pbx) / 2.0}]
    set inv_pitch [mos_pitch 0.5 0.13]
    set ibx [expr {$xs - 0.99}]
    set ipx [expr {$xs + 0.99}]

    # width: half a metal2 space past the last track, and NW.d to the next
    # stage's decoupling diffusion
    set link_n [expr {($dx + $bus_decap + $bx - $bus_unit) / 2.0}]
    set link_p [expr {($pbx + $bus_unit + $pdx - $bus_decap) / 2.0}]
    set right_track [expr {$link_p + 3 * $track_step}]
    set width [expr {ceil(($right_track + 0.205 - $x0) / 0.05 - 0.001) * 0.05}]
    set width [expr {max($width, $pdx + 0.61 + 0.31 - ($dx - $x0 - 0.3) - $x0)}]
    set x1 [expr {$x0 + $width}]

    # HEIGHTS
    set pitch_bank_n [mos_pitch $unit $ln]
    set pitch_decap_n [mos_pitch $decap $ln]
    set pitch_bank_p [mos_pitch $unit $lp]
    set pitch_decap_p [mos_pitch $decap $lp]
    set half_bank_n [expr {($fingers * $pitch_bank_n + 0.3) / 2.0}]
    set half_bank_p [expr {($fingers * $pitch_bank_p + 0.3) / 2.0}]
    set yc [expr {0.9 + $half_bank_n}]
    set bank_top [expr {$yc + $half_bank_n}]
    set ycp [expr {$bank_top - $half_bank_p}]
    set yinv [expr {$bank_top + 1.1}]
    set ptap_bottom [expr {$yinv + 1.25}]
    set channel [list]
    for {set k 0} {$k < 6} {incr k} {
        lappend channel [expr {$ptap_bottom + 0.8 + 0.42 * $k}]
    }
    set height [expr {ceil(([lindex $channel end] + 0.15 + 1.0) / 0.05 - 0.001) * 0.05}]

    # BANKS AND DECOUPLING
    # Decoupling gates face right on the NMOS side and left on the PMOS side,
    # towards their bank, whose gates face them.
    device sg13_lv_nmos $dx $yc 90 [list w $decap l $ln nf $fingers topc 1 botc 0]
    device sg13_lv_nmos $bx $yc 270 [list w $unit l $ln nf $fingers topc 1 botc 0]
    device sg13_lv_pmos $pbx $ycp 90 [list w $unit l $lp nf $fingers topc 1 botc 0]
    device sg13_lv_pmos $pdx $ycp 270 [list w $decap l $lp nf $fingers topc 1 botc 0]

    set places [dict create width $width height $height channel $channel]
    foreach side {n p} {
        if {$side eq "n"} {
            set l $ln; set y0 $yc; set bank $bx; set dec $dx; set sign -1
            set link $link_n; set pb $pitch_bank_n; set pd $pitch_decap_n
            set line0 [expr {$yc - 0.21}]; set line_step -0.42
        } else {
            set l $lp; set y0 $ycp; set bank $pbx; set dec $pdx; set sign 1
            set link $link_p; set pb $pitch_bank_p; set pd $pitch_decap_p
            set line0 [expr {$ycp + 0.21}]; set line_step 0.42
        }
        set pad_half [expr {($l - 0.04) / 2.0}]

        # bus strips beside each group's gate contacts, and a link across
        set first 0
        set links [dict create]
        foreach group $bank_groups {
            lassign $group bit count
            set last [expr {$first + $count - 1}]
            set bank_low [expr {$y0 + ($first + 0.5 - $fingers / 2.0) * $pb - $pad_half}]
            set bank_high [expr {$y0 + ($last + 0.5 - $fingers / 2.0) * $pb + $pad_half}]
            set decap_low [expr {$y0 + ($first + 0.5 - $fingers / 2.0) * $pd - $pad_half}]
            set decap_high [expr {$y0 + ($last + 0.5 - $fingers / 2.0) * $pd + $pad_half}]
            set bank_inner [expr {$bank + $sign * $bus_unit}]
            set bank_outer [expr {$bank + $sign * ($bus_unit + 0.18)}]
            set decap_inner [expr {$dec - $sign * $bus_decap}]
            set decap_outer [expr {$dec - $sign * max($bus_decap + 0.18, [mos_gate_offset $decap $l] + 0.08)}]
            rect m1 $bank_inner $bank_low $bank_outer $bank_high
            rect m1 $decap_inner $decap_low $decap_outer $decap_high
            set ylink [expr {($bank_low + $bank_high + $decap_low + $decap_high) / 4.0}]
            rect m1 $bank_inner [expr {$ylink - 0.31}] $decap_inner [expr {$ylink + 0.31}]
            dict lappend links $bit $ylink
            set first [expr {$last + 1}]
        }

        # code lines: bit 0 straight up from its link, the others through
        # their own track, outer bits further out
        for {set bit 0} {$bit < 4} {incr bit} {
            set yline [expr {$line0 + $bit * $line_step}]
            set ys [dict get $links $bit]
            if {$bit == 0} {
                set y [lindex $ys 0]
                wire m2 0.2 $link [expr {$y - 0.3}] $link [expr {$y + 0.3}]
                via m1 m2 $link [expr {$y - $sign * 0.1}] horz
                via m2 m3 $link $yline
            } else {
                set xtrack [expr {$link + $sign * $bit * $track_step}]
                foreach y $ys {
                    via m1 m2 $link $y vert
                    wire m2 0.2 $link $y $xtrack $y
                }
                wire m2 0.2 $xtrack [lindex $ys 0] $xtrack [lindex $ys 1]
                via m2 m3 $xtrack $yline
            }
            wire m3 0.2 [expr {$x0 + 0.1}] $yline [expr {$x1 - 0.1}] $yline
            dict set places line_${side}$bit $yline
        }
    }

    # the output on Metal2 between the banks, from a via beside every bank
    # contact
    # Magic's netlist gives the out node's whole Metal1 area and perimeter to
    # one bank device as a source junction, because each bank device has both
    # terminals on out. Metal1 on out stays at the contact pads.
    foreach y0 [list $yc $ycp] pitch [list $pitch_bank_n $pitch_bank_p] \
        x [list $bx $pbx] sign {1 -1} {
        for {set k 0} {$k <= $fingers} {incr k} {
            set y [expr {$y0 + ($k - $fingers / 2.0) * $pitch}]
            rect m1 [expr {$x - $sign * 0.08}] [expr {$y - 0.13}] [expr {$x + $sign * 0.27}] [expr {$y + 0.13}]
            via m1 m2 [expr {$x + $sign * 0.12}] $y vert
            rect m2 [expr {$x + $sign * 0.12}] [expr {$y - 0.13}] $xs [expr {$y + 0.13}]
        }
    }
    rect m2 [expr {$xs - 0.1}] [expr {$yc - $half_bank_n + 0.02}] [expr {$xs + 0.1}] [expr {$yinv + 0.205}]
    # supplies over the decoupling
    rect m1 [expr {$dx - 0.15}] 0.25 [expr {$dx + 0.15}] [expr {$ptap_bottom + 0.3}]
    rect m1 [expr {$pdx - 0.15}] 0.95 [expr {$pdx + 0.15}] [expr {$height - 0.35}]

    # INVERTER
    device sg13_lv_nmos $ibx $yinv 0 [list w $inv_n l 0.13 nf 2 topc 1 botc 0 conn_gates 1]
    device sg13_lv_pmos $ipx $yinv 0 [list w $inv_p l 0.13 nf 2 topc 1 botc 0 conn_gates 1]
    set bar_n [expr {ceil(($inv_n - 0.14) / 0.01 - 0.001) * 0.005}]
    set bar_p [expr {ceil(($inv_p - 0.14) / 0.01 - 0.001) * 0.005}]
    set strip_n [expr {$inv_n / 2.0 + 0.14}]

    # sources: left NMOS source to vss, right PMOS source to vdd, the
    # others across their drain on metal2, low enough to clear the output
    # via under a narrow gate strap
    set yjump [expr {$yinv - 0.36}]
    rect m1 $dx [expr {$yjump - 0.15}] [expr {$ibx - $inv_pitch}] [expr {$yinv + $bar_n}]
    rect m1 [expr {$ipx + $inv_pitch}] [expr {$yjump - 0.15}] $pdx [expr {$yinv + $bar_p}]
    foreach centre [list $ibx $ipx] {
        set left [expr {$centre - $inv_pitch}]
        set right [expr {$centre + $inv_pitch}]
        via m1 m2 $left $yjump vert
        via m1 m2 $right $yjump vert
        wire m2 0.2 $left $yjump $right $yjump
    }

    # output across both drains and the strap, input across both gate
    # straps; the input strap steps up over the output strap
    set xin [expr {$xs - 0.3}]
    set xout [expr {$xs + 0.45}]
    set yout [expr {$yinv + 0.1}]
    set ygate [expr {$yinv + 0.67}]
    set stub_top [expr {[lindex $channel end] + 0.15}]
    # A stub whose node takes a lower track stops there. Tracks count up from
    # the channel's lowest, and one below zero lies under the channel.
    set in_top $stub_top
    set out_top $stub_top
    foreach pin {in out} {
        if {[dict exists $sizes ${pin}_track]} {
            set ${pin}_top [expr {[lindex $channel 0] + 0.42 * [dict get $sizes ${pin}_track] + 0.1}]
        }
    }
    foreach x [list $ibx $ipx] {
        via m1 m2 $x $yout horz
    }
    wire m2 0.2 $ibx $yout $ipx $yout
    wire m2 0.2 $xout $yout $xout $out_top
    rect m1 [expr {$ibx - $inv_pitch}] [expr {$yinv + $strip_n}] [expr {$xs - 0.27}] [expr {$yinv + 0.775}]
    rect m1 [expr {$xs - 0.27}] [expr {$yinv + 0.565}] [expr {$ipx + $inv_pitch}] [expr {$yinv + 0.775}]
    via m1 m2 $xin $ygate horz
    wire m2 0.2 $xin $ygate $xin $in_top
    dict set places in $xin
    dict set places out $xout
    dict set places yout $yout
    dict set places drain_p $ipx
    dict set places stub_top $stub_top

    # RAILS, WELLS AND TIES
    rect m1 $x0 0 $x1 0.5
    ptap [expr {$x0 + 0.3}] 0.1 [expr {$xs - 0.5}] 0.4
    rect nwell $xs 0.62 [expr {$pdx + 0.61}] $height
    ntap [expr {$xs + 0.35}] 0.9 [expr {$pdx + 0.3}] 1.2
    ptap [expr {$x0 + 0.3}] $ptap_bottom [expr {$dx + 0.6}] [expr {$ptap_bottom + 0.3}]
    rect nwell $x0 [expr {$height - 1.0}] $x1 $height
    rect m1 $x0 [expr {$height - 0.7}] $x1 $height
    ntap [expr {$x0 + 0.3}] [expr {$height - 0.62}] [expr {$x1 - 0.3}] [expr {$height - 0.32}]

    return $places
}

proc lamina_vdi {folder} {
    lamina::begin lamina_vdi
    # The stubs stop at the lowest channel track, and the row carries each
    # node's stubs on up to its own track.
    set sizes {unit 0.2 decap 0.6 ln 1.2 lp 1.0 inv_n 0.815 inv_p 0.9 in_track 0 out_track 0}
    set places [lamina::stage 0 $sizes]
    set width [dict get $places width]
    set height [dict get $places height]
    set pin_y [expr {[lindex [dict get $places channel] 0] - 0.3}]

    lamina::pin in m2 [dict get $places in] $pin_y
    lamina::pin out m2 [dict get $places out] $pin_y
    foreach side {n p} prefix {b bb} {
        for {set bit 0} {$bit < 4} {incr bit} {
            # labels at the end away from the line's vias
            set x [expr {$side eq "n" ? $width - 0.15 : 0.15}]
            lamina::pin $prefix$bit m3 $x [dict get $places line_${side}$bit]
        }
    }
    lamina::pin vdd m1 0.1 [expr {$height - 0.2}]
    lamina::pin vss m1 0.1 0.25
    lamina::finish lamina_vdi $folder
}
