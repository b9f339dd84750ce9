# sizes in um
set finger_w 5.0
set unit_nf 10
set dummy_nf 2
set unit_gap 0.30
set source_cap 16.33
set bank_cap_w 2.28
set bank_caps {2.0 4.0 8.0 16.0}
set switch_w {3.5 7 14 28}
set pulldown_w 0.5
set inverter_pw 1.0
set inverter_nw 0.5
set bias_l 20.0
set cap_x 5.5
# bank capacitors grow toward the axis: their outer edge keeps 0.81 um from the via4 stack
set bank_cap_x 4.93
set bias_x 8.5
# narrowest topmetal1
set top_w 1.64
set out build/layout/core.gds

drc off
snap internal
load core -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_on {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc contact_x {x k} {
    return [expr {$x + 0.07 + $k * 0.51}]
}

proc gate_x {x k} {
    return [expr {$x + 0.34 + $k * 0.51}]
}

# fingers at 0.51 um pitch, source and drain strips in metal1, one gate bar on top
proc mos {type x y w nf} {
    if {$type eq "n"} {
        set diff ndiff; set gate nmos; set dc ndc
    } else {
        set diff pdiff; set gate pmos; set dc pdc
    }
    set right [expr {$x + 0.30 + $nf * 0.51}]
    set top [expr {$y + $w}]
    rect $diff $x $y $right $top
    for {set k 0} {$k < $nf} {incr k} {
        set gx [gate_x $x $k]
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + 0.13}] [expr {$top + 0.10}]
        rect $gate $gx $y [expr {$gx + 0.13}] $top
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [contact_x $x $k]
        rect $dc $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$top - 0.07}]
        rect m1 [expr {$cx - 0.05}] [expr {$y + 0.07}] [expr {$cx + 0.21}] [expr {$top - 0.07}]
    }
    set first [expr {[gate_x $x 0] - 0.085}]
    set last [expr {[gate_x $x [expr {$nf - 1}]] + 0.215}]
    rect poly $first [expr {$top + 0.10}] $last [expr {$top + 0.40}]
    rect pc [expr {$first + 0.07}] [expr {$top + 0.17}] [expr {$last - 0.07}] [expr {$top + 0.33}]
    rect m1 [expr {$first + 0.02}] [expr {$top + 0.15}] [expr {$last - 0.02}] [expr {$top + 0.35}]
}

# via1 on a source or drain strip, across a metal2 track
proc strip_via {x k y1 y2} {
    set cx [contact_x $x $k]
    rect via1 [expr {$cx - 0.02}] [expr {$y1 + 0.06}] [expr {$cx + 0.18}] [expr {$y2 - 0.06}]
}

# vias from one metal up to another, cut areas 50 nm inside the metal
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    rect m$to $x1 $y1 $x2 $y2
}

# metal5 to topmetal1, at least 1.64 um across
proc topvia {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}

# mim on metal5 with its top plate on topmetal1 (metal6), magic places the vias in mimcc
proc mim {x1 y1 x2 y2} {
    rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect m6 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect mimcc $x1 $y1 $x2 $y2
}

proc mim_side {side x1 y1 x2 y2} {
    if {$side > 0} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    mim $x1 $y1 $x2 $y2
}

# rhigh along x from x1 to x2, 0.5 um wide, end contacts in metal1
proc rhigh {x1 x2 y} {
    rect xres $x1 $y $x2 [expr {$y + 0.5}]
    foreach {end out} [list $x1 -1 $x2 1] {
        set far [expr {$end + $out * 0.43}]
        rect poly [expr {min($end, $far)}] $y [expr {max($end, $far)}] [expr {$y + 0.5}]
        set near [expr {$end + $out * 0.20}]
        set outer [expr {$end + $out * 0.36}]
        rect pc [expr {min($near, $outer)}] [expr {$y + 0.07}] [expr {max($near, $outer)}] [expr {$y + 0.43}]
        set near [expr {$end + $out * 0.095}]
        set outer [expr {$end + $out * 0.385}]
        rect m1 [expr {min($near, $outer)}] [expr {$y + 0.02}] [expr {max($near, $outer)}] [expr {$y + 0.48}]
    }
}

proc ptap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect m1 $x1 $y1 $x2 $y2
}

# pair: dummy A B B A dummy, each half of a device in its own diffusion
set units [list [list d $dummy_nf] [list a $unit_nf] [list b $unit_nf] \
    [list b $unit_nf] [list a $unit_nf] [list d $dummy_nf]]
set row 0.0
foreach unit $units {
    set row [expr {$row + 0.30 + [lindex $unit 1] * 0.51 + $unit_gap}]
}
set row [expr {$row - $unit_gap}]
set left [expr {-$row / 2.0}]
set w $finger_w

# metal2 tracks over the fingers, gate tracks above
# each drain track lies between its own source track and the other drain, so both halves see the same coupling
set track(sp) {0.12 0.82}
set track(dp) {1.42 2.12}
set track(dn) {2.72 3.42}
set track(sn) {4.02 4.72}
set track(gp) [list [expr {$w + 1.0}] [expr {$w + 1.5}]]
set track(gn) [list [expr {$w + 2.5}] [expr {$w + 3.0}]]

# ring of substrate taps around the pair
set ring_left [expr {$left - 1.5}]
set ring_right [expr {-$ring_left}]
set ring_bottom -1.2
set ring_top [expr {$w + 3.9}]
ptap_strip $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
ptap_strip $ring_left $ring_top $ring_right [expr {$ring_top + 0.5}]
ptap_strip $ring_left $ring_bottom [expr {$ring_left + 0.5}] [expr {$ring_top + 0.5}]
ptap_strip [expr {$ring_right - 0.5}] $ring_bottom $ring_right [expr {$ring_top + 0.5}]

set x $left
set a_span {}
set b_span {}
foreach unit $units {
    lassign $unit kind nf
    mos n $x 0 $w $nf
    set right [expr {$x + 0.30 + $nf * 0.51}]
    set middle [expr {($x + $right) / 2.0}]
    if {$kind eq "d"} {
        # dummy: every strip and the gate to the ring
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [contact_x $x $k]
            rect m1 [expr {$cx - 0.05}] [expr {$ring_bottom + 0.5}] [expr {$cx + 0.21}] 0.07
        }
        if {$x < 0} {
            rect m1 [expr {$ring_left + 0.5}] [expr {$w + 0.15}] [expr {[gate_x $x 0] + 0.2}] [expr {$w + 0.35}]
        } else {
            rect m1 [gate_x $x [expr {$nf - 1}]] [expr {$w + 0.15}] [expr {$ring_right - 0.5}] [expr {$w + 0.35}]
        }
    } else {
        if {$kind eq "a"} {
            set s sp; set d dp; set g gp
            lappend a_span $x $right
        } else {
            set s sn; set d dn; set g gn
            lappend b_span $x $right
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $s : $d}]
            strip_via $x $k {*}$track($net)
        }
        lassign $track($g) y1 y2
        rect m1 [expr {$middle - 0.5}] [expr {$w + 0.15}] [expr {$middle + 0.5}] $y2
        rect via1 [expr {$middle - 0.4}] [expr {$y1 + 0.06}] [expr {$middle + 0.4}] [expr {$y2 - 0.06}]
    }
    set x [expr {$right + $unit_gap}]
}

# tracks: p side leaves to the left, n side to the right
set outer [expr {$ring_right + 2.5}]
set a_left [lindex $a_span 0]
set a_right [lindex $a_span end]
set b_left [lindex $b_span 0]
set b_right [lindex $b_span end]
proc track_rect {net x1 x2} {
    global track
    lassign $track($net) y1 y2
    rect m2 $x1 $y1 $x2 $y2
}
track_rect sp -$outer $a_right
track_rect dp -$outer $a_right
track_rect sn $a_left $outer
track_rect dn $a_left $outer
track_rect gp $a_left $a_right
track_rect gn $a_left $a_right

# source capacitors below the ring, top plates from the source tracks on the outside
set half [expr {$source_cap / 2.0}]
set centre [expr {$half + 1.105}]
set cap_top [expr {$ring_bottom - 1.0}]
foreach {side net} {-1 sp 1 sn} {
    set x1 [expr {$side * $centre - $half}]
    mim $x1 [expr {$cap_top - $source_cap}] [expr {$x1 + $source_cap}] $cap_top
    rect m5 [expr {$x1 - 0.6}] $cap_top [expr {$x1 + $source_cap + 0.6}] [expr {$ring_bottom + 0.5}]
    set x1 [expr {$side * ($outer - 0.2)}]
    set x2 [expr {$side * ($outer - 0.2 - $top_w)}]
    set xl [expr {min($x1, $x2)}]
    set xr [expr {max($x1, $x2)}]
    lassign $track($net) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    stack 2 3 $xl $y1 $xr $y2
    stack 3 5 $xl [expr {$ym - $top_w / 2.0}] $xr [expr {$ym + $top_w / 2.0}]
    topvia $xl [expr {$ym - $top_w / 2.0}] $xr [expr {$ym + $top_w / 2.0}]
    rect m6 $xl [expr {$cap_top - 1.0}] $xr [expr {$ym + $top_w / 2.0}]
}
# bottom plates to the ring
stack 1 5 [expr {$ring_left + 0.5}] $ring_bottom [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.5}]

# trim bank above the ring, n half mirrored from the p half, inverters on the left
proc mrect {layer side x1 y1 x2 y2} {
    if {$side > 0} {
        set x1 [expr {-$x1}]
        set x2 [expr {-$x2}]
    }
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc gate_jog {gx y1 y2} {
    rect m1 [expr {$gx - 0.065}] $y1 [expr {$gx + 0.195}] [expr {$y2 + 0.4}]
    rect via1 [expr {$gx - 0.035}] [expr {$y2 + 0.1}] [expr {$gx + 0.165}] [expr {$y2 + 0.3}]
}

set tap_x 31.8
set well_x1 -36.0
set well_x2 -32.1
set ntap_x -35.6
set pmos_x -33.6
set nmos_x -31.0
set port_x -37.0
set md_x -2.905
set ms_x -0.405
set bank_bottom [expr {$ring_top + 2.0}]
set yb $bank_bottom
set rows {}
foreach bit {0 1 2 3} cap [lrange $bank_caps 0 3] ws [lrange $switch_w 0 3] {
    set yd [expr {$yb + 1.2}]
    set yg [expr {$yd + max($ws, $inverter_pw) + 0.6}]
    set ytb [expr {$yg + 0.8}]
    set top [expr {max($ytb + 0.4, $yd + $cap + 0.6)}]
    ptap_strip [expr {-$tap_x}] $yb $tap_x [expr {$yb + 0.5}]

    # switch across the axis
    mos n $ms_x $yd $ws 1
    gate_jog [gate_x $ms_x 0] [expr {$yd + $ws + 0.15}] $yg

    foreach side {-1 1} {
        # pull-down, its source to the tap strip
        if {$side < 0} {
            mos n $md_x $yd $pulldown_w 1
            gate_jog [gate_x $md_x 0] [expr {$yd + $pulldown_w + 0.15}] $yg
        } else {
            set x [expr {-($md_x + 0.81)}]
            mos n $x $yd $pulldown_w 1
            gate_jog [gate_x $x 0] [expr {$yd + $pulldown_w + 0.15}] $yg
        }
        set cx [contact_x $md_x 0]
        mrect m1 $side [expr {$cx - 0.05}] [expr {$yb + 0.25}] [expr {$cx + 0.21}] [expr {$yd + 0.43}]

        # bank node in metal2: switch, pull-down, capacitor bottom plate, resistor
        set x1 [expr {-$bias_x + 0.015}]
        mrect m2 $side $x1 [expr {$yd + 0.06}] -0.11 [expr {$yd + 0.44}]
        foreach cx [list [contact_x $ms_x 0] [contact_x $md_x 1]] {
            mrect via1 $side [expr {$cx - 0.02}] [expr {$yd + 0.12}] [expr {$cx + 0.18}] [expr {$yd + 0.38}]
        }
        mrect via1 $side [expr {-$bias_x + 0.16}] [expr {$yd + 0.12}] [expr {-$bias_x + 0.36}] [expr {$yd + 0.38}]
        set x1 [expr {-$bank_cap_x - $bank_cap_w / 2.0}]
        mim_side $side $x1 $yd [expr {$x1 + $bank_cap_w}] [expr {$yd + $cap}]
        foreach level {2 3 4} {
            mrect m$level $side [expr {-$cap_x - 2.4}] [expr {$yd - 0.1}] [expr {-$cap_x - 1.7}] [expr {$yd + 0.6}]
            mrect via$level $side [expr {-$cap_x - 2.35}] [expr {$yd - 0.05}] [expr {-$cap_x - 1.75}] [expr {$yd + 0.55}]
        }
        mrect m5 $side [expr {-$cap_x - 2.4}] [expr {$yd - 0.1}] [expr {-$cap_x}] [expr {$yd + 0.6}]

        # resistor from the bank node out to the inverted bit
        if {$side < 0} {
            rhigh [expr {-$bias_x - $bias_l}] [expr {-$bias_x}] $yd
        } else {
            rhigh $bias_x [expr {$bias_x + $bias_l}] $yd
        }
        set x1 [expr {-$bias_x - $bias_l - 0.385}]
        mrect m1 $side $x1 [expr {$yd + 0.02}] [expr {$x1 + 0.29}] [expr {$ytb + 0.4}]
        mrect via1 $side [expr {$x1 + 0.045}] [expr {$ytb + 0.1}] [expr {$x1 + 0.245}] [expr {$ytb + 0.3}]
    }

    # inverter: pmos source to the well tap, drains through metal1 below, up in metal3
    mos p $pmos_x $yd $inverter_pw 1
    mos n $nmos_x $yd $inverter_nw 1
    gate_jog [gate_x $pmos_x 0] [expr {$yd + $inverter_pw + 0.15}] $yg
    gate_jog [gate_x $nmos_x 0] [expr {$yd + $inverter_nw + 0.15}] $yg
    rect m1 [expr {$ntap_x + 1.0}] [expr {$yd + 0.07}] [expr {[contact_x $pmos_x 0] + 0.21}] [expr {$yd + $inverter_pw - 0.07}]
    set cp [contact_x $pmos_x 1]
    set cn [contact_x $nmos_x 0]
    rect m1 [expr {$cp - 0.05}] [expr {$yd - 0.45}] [expr {$cp + 0.21}] [expr {$yd + 0.07}]
    rect m1 [expr {$cn - 0.05}] [expr {$yd - 0.45}] [expr {$cn + 0.21}] [expr {$yd + 0.07}]
    rect m1 [expr {$cp - 0.05}] [expr {$yd - 0.45}] [expr {$cn + 0.21}] [expr {$yd - 0.25}]
    set cs [contact_x $nmos_x 1]
    rect m1 [expr {$cs - 0.05}] [expr {$yb + 0.25}] [expr {$cs + 0.21}] [expr {$yd + 0.43}]
    rect m2 [expr {$cn - 0.15}] [expr {$yd + 0.07}] [expr {$cn + 0.31}] [expr {$yd + 0.43}]
    rect via1 [expr {$cn - 0.02}] [expr {$yd + 0.12}] [expr {$cn + 0.18}] [expr {$yd + 0.38}]
    rect via2 [expr {$cn - 0.02}] [expr {$yd + 0.12}] [expr {$cn + 0.18}] [expr {$yd + 0.38}]
    rect m3 [expr {$cn - 0.05}] [expr {$yd + 0.07}] [expr {$cn + 0.21}] [expr {$ytb + 0.4}]
    rect via2 [expr {$cn - 0.02}] [expr {$ytb + 0.1}] [expr {$cn + 0.18}] [expr {$ytb + 0.3}]

    # bit and inverted bit in metal2
    rect m2 $port_x $yg [expr {-[gate_x $md_x 0] + 0.23}] [expr {$yg + 0.4}]
    rect m2 [expr {$cn - 0.05}] $ytb [expr {$bias_x + $bias_l + 0.435}] [expr {$ytb + 0.4}]
    port_on trim$bit m2 [expr {$port_x + 0.3}] [expr {$yg + 0.2}]

    lappend rows $yd $cap
    set yb [expr {$top + 0.8}]
}
set bank_top [expr {$yb - 0.8}]
# taps above the top row too: the 28 um switch reaches 28.7 um from the strip below it, and every
# part of N+ active must lie within 20 um of a substrate tie (LU.b)
ptap_strip [expr {-$tap_x}] $yb $tap_x [expr {$yb + 0.5}]

# well and its tap
rect nwell $well_x1 [expr {$bank_bottom - 0.3}] $well_x2 [expr {$bank_top + 0.3}]
rect ntap $ntap_x $bank_bottom [expr {$ntap_x + 1.0}] $bank_top
rect ntapc [expr {$ntap_x + 0.17}] [expr {$bank_bottom + 0.17}] [expr {$ntap_x + 0.83}] [expr {$bank_top - 0.17}]
rect m1 $ntap_x $bank_bottom [expr {$ntap_x + 1.0}] $bank_top
port_on vdd m1 [expr {$ntap_x + 0.5}] [expr {$bank_bottom + 0.5}]

# tap strips to the ring on the right
rect m1 [expr {$tap_x - 0.5}] $ring_top $tap_x [expr {$yb + 0.5}]
rect m1 [expr {$ring_right - 0.5}] $ring_top $tap_x [expr {$ring_top + 0.5}]

# gate tracks up to the bank's top plates
set cap_top_bank [expr {[lindex $rows end-1] + [lindex $rows end] + 0.25}]
foreach {side net} {-1 gp 1 gn} {
    set x1 [expr {$side * $cap_x - $top_w / 2.0}]
    set x2 [expr {$side * $cap_x + $top_w / 2.0}]
    lassign $track($net) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    stack 2 3 $x1 $y1 $x2 $y2
    stack 3 5 $x1 [expr {$ym - $top_w / 2.0}] $x2 [expr {$ym + $top_w / 2.0}]
    topvia $x1 [expr {$ym - $top_w / 2.0}] $x2 [expr {$ym + $top_w / 2.0}]
    rect m6 $x1 [expr {$ym - $top_w / 2.0}] $x2 $cap_top_bank
    port_on $net m2 [expr {$side * $cap_x}] $ym
}

# ports
proc track_middle {net} {
    global track
    return [expr {([lindex $track($net) 0] + [lindex $track($net) 1]) / 2.0}]
}
port_on dp m2 [expr {-$outer + 0.3}] [track_middle dp]
port_on sp m2 [expr {-$outer + 0.3}] [track_middle sp]
port_on dn m2 [expr {$outer - 0.3}] [track_middle dn]
port_on sn m2 [expr {$outer - 0.3}] [track_middle sn]
port_on vss m1 [expr {$ring_left + 0.25}] [expr {$ring_bottom + 1.0}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
