# NAND2 with the a input on the left finger of both devices. The NMOS stack
# reads y, a, mid, en, vss from left to right. Each gate also runs out in
# poly to a metal3 pin at its side of the cell, so the row reaches the
# inputs from above without crossing the output.
proc lamina_tap {folder} {
    lamina::begin lamina_tap

    set width 3.8
    set height 4.8
    set centre 1.9
    set yn 1.45
    set yp 3.3

    # DEVICES
    lamina::device sg13_lv_nmos $centre $yn 0 {w 1.4 l 0.13 nf 2 topc 1 botc 0}
    lamina::device sg13_lv_pmos $centre $yp 0 {w 1.0 l 0.13 nf 2 topc 0 botc 0}
    lassign [lamina::mos_gates 1.4 0.13 2] gate_a gate_en
    set gate_contact [expr {$yn + [lamina::mos_gate_offset 1.4 0.13]}]
    foreach gate [list $gate_a $gate_en] {
        set x [expr {$centre + $gate}]
        lamina::rect poly [expr {$x - 0.065}] $gate_contact [expr {$x + 0.065}] [expr {$yp - 0.5}]
        lamina::rect m1 [expr {$x - 0.13}] [expr {$gate_contact - 0.08}] [expr {$x + 0.13}] [expr {$gate_contact + 0.3}]
    }
    lassign [lamina::mos_contacts 1.4 0.13 2] left middle right

    # RAILS AND TIES
    lamina::rect m1 0 0 $width 0.4
    lamina::ptap 0.15 0.05 [expr {$width - 0.15}] 0.35
    lamina::rect m1 0 [expr {$height - 0.62}] $width $height
    lamina::rect nwell 0 2.47 $width $height
    lamina::ntap 0.25 [expr {$height - 0.6}] [expr {$width - 0.25}] [expr {$height - 0.3}]

    # SUPPLIES
    lamina::wire m1 0.26 [expr {$centre + $right}] $yn [expr {$centre + $right}] 0.2
    foreach x [list $left $right] {
        lamina::wire m1 0.26 [expr {$centre + $x}] $yp [expr {$centre + $x}] [expr {$height - 0.2}]
    }

    # OUTPUT
    set xl [expr {$centre + $left}]
    set xm [expr {$centre + $middle}]
    lamina::via m1 m2 $xl $yn
    lamina::via m1 m2 $xm [expr {$yp - 0.2}]
    lamina::wire m2 0.2 $xl $yn $xl [expr {$yp - 0.2}] $xm [expr {$yp - 0.2}]

    # INPUTS
    set xa [expr {$centre + $gate_a}]
    set xe [expr {$centre + $gate_en}]
    set ybranch 2.565
    set xpin_a 0.45
    set xpin_en [expr {$width - 0.45}]
    lamina::rect poly $xpin_a [expr {$ybranch - 0.065}] $xa [expr {$ybranch + 0.065}]
    lamina::rect poly $xe [expr {$ybranch - 0.065}] $xpin_en [expr {$ybranch + 0.065}]
    foreach x [list $xpin_a $xpin_en] {
        lamina::via poly m3 $x $ybranch
        lamina::wire m3 0.3 $x $ybranch $x [expr {$ybranch + 0.5}]
    }

    lamina::pin a m3 $xpin_a [expr {$ybranch + 0.4}]
    lamina::pin en m3 $xpin_en [expr {$ybranch + 0.4}]
    lamina::pin y m2 $xl [expr {$yn + 0.8}]
    lamina::pin vdd m1 0.07 [expr {$height - 0.1}]
    lamina::pin vss m1 0.07 0.2
    lamina::finish lamina_tap $folder
}
