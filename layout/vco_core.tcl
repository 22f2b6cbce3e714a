# ==============================================================================
# vco_core.tcl    Layout of the VCO core: pair, varactors, bank
# ==============================================================================

# The tank's axis is x = 0. tank_p devices sit left of it, tank_n devices are
# their mirror images on the right, and the bank switches sit on the axis.
# Units are microns.

drc off
cellname rename (UNNAMED) vco_core
load vco_core

# ------------------------------------------------------------------------------
# Sizes, as in circuits/vco_core.spice
# ------------------------------------------------------------------------------

set pair_w      2.0     ;# finger width
set pair_l      0.13
set pair_half   14      ;# fingers of each half device, two halves a device
set dummy_nf    2
set var_w       2.5
set var_l       0.4
set var_nf      48
set switch_w    2.75
set switch_nf   4
set rs_w        10      ;# source resistors
set rs_l        1.9
set rg_l        14      ;# gate bias resistors, 0.5 um wide
set rv_l        9.5     ;# varactor bias resistors
set rb_l        19      ;# bank bias resistors
set cap_var     36.5
set cap_gate    14.1
set cap_fixed   14.3
set cap_bank    4.8

# Bank units in code order, with their code bit
set bank_units {b0a 0 b1a 1 b1b 1 b2a 2 b2b 2 b2c 2 b2d 2}

# Finger finger_pitch of the kit's generator for each gate length
proc finger_pitch {l} { expr {$l < 0.2 ? 0.51 : 0.78} }

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc draw_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Square via draw_stack centred on x y from metal lo up to metal hi (1..6),
# each landing pad large enough for its layer's minimum area
proc draw_stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            draw_rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            draw_rect via5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        } else {
            draw_rect m$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            draw_rect via$m [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
            set up [expr {$m + 1}]
            if {$up <= 5} {
                draw_rect m$up [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
}

proc draw_cell {x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell {*}$args
}

# NMOS with gates tied top and bottom, guard ring as substrate tie. Returns
# the x of each source and drain stripe centre.
proc draw_nmos {name x y w l nf} {
    draw_cell $x $y sg13g2::sg13_lv_nmos $name w $w l $l nf $nf conn_gates 1 guard 1
    set p [finger_pitch $l]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.51 + $p * $k}]
    }
    return $stripes
}

# M3 bar joining every second stripe (first = 0 or 1) at height y1..y2
proc draw_stripe_bar {stripes first y1 y2} {
    set xs {}
    for {set k $first} {$k < [llength $stripes]} {incr k 2} {
        set xc [lindex $stripes $k]
        draw_rect via2 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
        lappend xs $xc
    }
    draw_rect m3 [expr {[lindex $xs 0] - 0.1}] $y1 [expr {[lindex $xs end] + 0.1}] $y2
    return $xs
}

# M3 bar over the bottom gate bar of a device at y, from x1 to x2
proc draw_gate_bar {x1 x2 y} {
    draw_rect m2 $x1 [expr {$y + 0.225}] $x2 [expr {$y + 0.515}]
    for {set xc [expr {$x1 + 0.3}]} {$xc < $x2 - 0.3} {set xc [expr {$xc + 1.02}]} {
        draw_rect via2 [expr {$xc - 0.145}] [expr {$y + 0.225}] [expr {$xc + 0.145}] [expr {$y + 0.515}]
    }
    draw_rect m3 $x1 [expr {$y + 0.225}] $x2 [expr {$y + 0.515}]
}

proc draw_port {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ==============================================================================
# Cross-coupled pair
# ==============================================================================

# Units A B B A, each half a device, with dummies at the row ends. A is xm_p
# (drain tank_p), B is xm_n (drain tank_n).
set ring    0.46
set gap     0.6
set half_x  [expr {0.51 * ($pair_half + 2)}]
set dummy_x [expr {0.51 * ($dummy_nf + 2)}]
set row_x   [expr {2 * $dummy_x + 4 * $half_x + 5 * (2 * $ring + $gap)}]

set x [expr {-$row_x / 2}]
set units {}
foreach {name nf side} [list dl $dummy_nf d a1 $pair_half p b1 $pair_half n \
                             b2 $pair_half n a2 $pair_half p dr $dummy_nf d] {
    set stripes [draw_nmos pair_$name $x 0 $pair_w $pair_l $nf]
    lappend units [list $name $side $x $nf $stripes]
    set x [expr {$x + 0.51 * ($nf + 2) + 2 * $ring + $gap}]
}

# Rows of the pair's M5 lines, above and below the devices
set tank_p_y  5.0
set tank_n_y  7.0
set gate_p_y  -2.2
set gate_n_y  -3.4
set src_p_y   -4.6
set src_n_y   -5.8

foreach unit $units {
    lassign $unit name side x0 nf stripes
    set x1 [expr {$x0 + 0.51}]
    set x2 [expr {$x0 + 0.51 * ($nf + 1)}]
    if {$side eq "d"} {
        # every terminal of a dummy on its own guard ring
        draw_rect m2 [expr {$x0 + 0.41}] 0.225 [expr {$x2 + 0.1}] [expr {$pair_w + 0.955}]
        draw_rect m1 [expr {$x0 + 0.41}] -0.5 [expr {$x2 + 0.1}] [expr {$pair_w + 1.26}]
        draw_rect via1 [expr {$x0 + 0.51}] -0.4 [expr {$x2}] -0.11
        draw_rect m2 [expr {$x0 + 0.41}] -0.5 [expr {$x2 + 0.1}] 0.3
        continue
    }
    set drain_y [expr {$pair_w - 0.04}]
    draw_stripe_bar $stripes 1 $drain_y [expr {$drain_y + 0.29}]
    draw_stripe_bar $stripes 0 0.93 1.22
    draw_gate_bar $x1 $x2 0

    # drain up, gate and source down, each on its own M4 stub
    set mid [expr {($x1 + $x2) / 2}]
    set xd $mid
    set xg [expr {$mid - 2.0}]
    set xs [expr {$mid + 2.0}]
    if {$side eq "p"} {
        set ty $tank_p_y; set gy $gate_p_y; set sy $src_p_y
    } else {
        set ty $tank_n_y; set gy $gate_n_y; set sy $src_n_y
    }
    draw_rect via3 [expr {$xd - 0.145}] [expr {$drain_y}] [expr {$xd + 0.145}] [expr {$drain_y + 0.29}]
    draw_rect m4 [expr {$xd - 0.25}] $drain_y [expr {$xd + 0.25}] [expr {$ty + 0.6}]
    draw_rect via4 [expr {$xd - 0.145}] [expr {$ty + 0.155}] [expr {$xd + 0.145}] [expr {$ty + 0.445}]
    draw_rect via3 [expr {$xg - 0.145}] 0.225 [expr {$xg + 0.145}] 0.515
    draw_rect m4 [expr {$xg - 0.25}] [expr {$gy}] [expr {$xg + 0.25}] 0.515
    draw_rect via4 [expr {$xg - 0.145}] [expr {$gy + 0.155}] [expr {$xg + 0.145}] [expr {$gy + 0.445}]
    draw_rect via3 [expr {$xs - 0.145}] 0.93 [expr {$xs + 0.145}] 1.22
    draw_rect m4 [expr {$xs - 0.25}] [expr {$sy}] [expr {$xs + 0.25}] 1.22
    draw_rect via4 [expr {$xs - 0.145}] [expr {$sy + 0.155}] [expr {$xs + 0.145}] [expr {$sy + 0.445}]
    lappend stub_x($side) $xd $xg $xs
}

# ==============================================================================
# Columns, varactors and capacitors
# ==============================================================================

# The MIM columns start 2 um outside the pair row. Each holds the bank
# capacitors in an inner draw_stack under the TopMetal1 tank spine and the large
# capacitors further out.
set col_in   [expr {$row_x / 2 + 2.0}]
set spine    6.0
set col_y    12.0
set bank_dy  7.5
set outer_in [expr {$col_in + $spine + 1.5}]

proc draw_cap {name x y size} {
    draw_cell $x $y sg13g2::cap_cmim $name w $size l $size
}

proc draw_rppd {name x y w l} {
    draw_cell $x $y sg13g2::rppd $name w $w l $l bar 0
}

set cap_quarter [expr {$cap_var / 2}]
set cell_quarter [expr {$cap_quarter + 1.2}]
set cell_var   [expr {2 * $cell_quarter + 1.0}]
set cell_gate  [expr {$cap_gate + 1.2}]
set cell_fixed [expr {$cap_fixed + 1.2}]
set cell_bank  [expr {$cap_bank + 1.2}]
set var_x      [expr {0.78 * $var_nf + 1.02}]

# Rows of the lines that cross the whole core
set vtune_y   -1.25
set top_y     [expr {$col_y + 7 * $bank_dy}]

foreach sign {-1 1} side {p n} other {n p} {
    # x of a point at distance d outward from the axis on this side, and the
    # lower-left corner of an object of width w whose inner edge is at d
    set out  [list apply {{sign d} {expr {$sign * $d}}} $sign]
    set left [list apply {{sign d w} {expr {$sign < 0 ? -$d - $w : $d}}} $sign]

    # varactor under the outer column, gates to vtune, channel to var_x
    set vx [{*}$left $outer_in $var_x]
    set stripes [draw_nmos var_$side $vx 0 $var_w $var_l $var_nf]
    draw_stripe_bar $stripes 0 0.93 1.22
    draw_stripe_bar $stripes 1 0.93 1.22
    set g1 [expr {$vx + 0.51}]
    set g2 [expr {$vx + 0.51 + 0.78 * $var_nf}]
    draw_gate_bar $g1 $g2 0
    foreach xc [list [expr {$g1 + 0.5}] [expr {($g1 + $g2) / 2}] [expr {$g2 - 0.5}]] {
        draw_rect m3 [expr {$xc - 0.25}] $vtune_y [expr {$xc + 0.25}] 0.515
    }

    # Varactor coupler right above, bottom plate joined to the channel. The
    # kit's generator draws at most 30 um a side, so it is four quarters in
    # parallel on one Metal5 plate.
    set cx [{*}$left $outer_in $cell_var]
    foreach {i j} {0 0 0 1 1 0 1 1} {
        draw_cap cv_${side}_$i$j [expr {$cx + $i * ($cell_quarter + 1.0)}] \
            [expr {$col_y + $j * ($cell_quarter + 1.0)}] $cap_quarter
    }
    draw_rect m5 $cx $col_y [expr {$cx + $cell_var}] [expr {$col_y + $cell_var}]
    foreach k {0.2 0.4 0.6 0.8} {
        set xc [expr {$vx + 0.78 + $k * 0.78 * $var_nf}]
        draw_stack $xc 1.075 3 5
        draw_rect m5 [expr {$xc - 1.0}] 1.075 [expr {$xc + 1.0}] [expr {$col_y + 1.0}]
    }
    set tm_x1 [{*}$left [expr {$outer_in + 0.8}] [expr {$cell_var - 1.6}]]
    draw_rect metal6 [expr {min($tm_x1, [{*}$out $col_in])}] [expr {$col_y + 0.8}] \
        [expr {max($tm_x1 + $cell_var - 1.6, [{*}$out $col_in])}] [expr {$col_y + $cell_var - 0.8}]

    # gate coupler (top plate on this side's tank) and fixed capacitor above
    set gy [expr {$col_y + $cell_var + 1.5}]
    set gx [{*}$left $outer_in $cell_gate]
    draw_cap cg_$other $gx $gy $cap_gate
    set fx [{*}$left [expr {$outer_in + $cell_gate + 1.5}] $cell_fixed]
    draw_cap cf_$side $fx $gy $cap_fixed
    draw_rect metal6 [expr {min($fx, $gx, [{*}$out $col_in]) + ($sign < 0 ? 0.8 : 0)}] [expr {$gy + 0.8}] \
        [expr {max($fx + $cell_fixed, $gx + $cell_gate, [{*}$out $col_in]) - ($sign > 0 ? 0.8 : 0)}] \
        [expr {$gy + $cap_gate + 0.4}]

    # TopMetal1 spine over the bank stack, down to the pair's tank line
    set sx [{*}$left $col_in $spine]
    draw_rect metal6 $sx 3.5 [expr {$sx + $spine}] [expr {$gy + $cap_gate + 0.4}]

    # bank capacitors under the spine
    set k 0
    foreach {unit bit} $bank_units {
        set by [expr {$col_y + $k * $bank_dy}]
        draw_cap cb_${unit}_$side [{*}$left $col_in $cell_bank] $by $cap_bank
        incr k
    }
}

# ==============================================================================
# Pair lines
# ==============================================================================

# Each line runs between its outermost stubs. The tank lines reach the
# spines, each gate line reaches its coupler's column and its bias resistor,
# and each source line its resistor.
proc span {xs} { list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }

set spine_p [expr {-$col_in - $spine / 2}]
set spine_n [expr {$col_in + $spine / 2}]
set riser   [expr {$col_in + $spine + 0.75}]   ;# gap between bank stack and outer column
set rg_x    9.68                                ;# gate resistors, between units B and A
set rs_x    11.5                                ;# inner edge of the source resistors

lassign [span $stub_x(p)] pmin pmax
lassign [span $stub_x(n)] nmin nmax
draw_rect m5 [expr {$spine_p - 1.0}] $tank_p_y [expr {$pmax + 0.25}] [expr {$tank_p_y + 0.6}]
draw_rect m5 [expr {$nmin - 0.25}] $tank_n_y [expr {$spine_n + 1.0}] [expr {$tank_n_y + 0.6}]
draw_stack $spine_p [expr {$tank_p_y + 0.3}] 5 6
draw_stack $spine_n [expr {$tank_n_y + 0.3}] 5 6
draw_rect m5 [expr {$pmin - 0.25}] $gate_p_y [expr {$riser + 0.5}] [expr {$gate_p_y + 0.6}]
draw_rect m5 [expr {-$riser - 0.5}] $gate_n_y [expr {$nmax + 0.25}] [expr {$gate_n_y + 0.6}]
draw_rect m5 [expr {-$rs_x - 6.0}] $src_p_y [expr {$pmax + 0.25}] [expr {$src_p_y + 0.6}]
draw_rect m5 [expr {$nmin - 0.25}] $src_n_y [expr {$rs_x + 6.0}] [expr {$src_n_y + 0.6}]

# ==============================================================================
# Resistors of the pair and the varactors
# ==============================================================================

# Substrate tie with a Metal1 pad at x y
proc draw_tie {x y} {
    draw_rect psd [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    draw_rect psc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw_rect m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

set rs_y   -11.0
set rg_y   -44.0
set rv_y   -44.0
set vbias_y -46.0

foreach sign {-1 1} side {p n} other {n p} {
    # source resistor, top pad to this side's source line, bottom pad on its ring
    set x [expr {$sign < 0 ? -$rs_x - ($rs_w + 1.12) : $rs_x}]
    draw_rppd rs_$side $x $rs_y $rs_w $rs_l
    set xc [expr {$x + ($rs_w + 1.12) / 2}]
    set top [expr {$rs_y + $rs_l + 1.23}]
    set line [expr {$side eq "p" ? $src_p_y : $src_n_y}]
    draw_stack $xc $top 2 5
    draw_rect m5 [expr {$xc - 0.25}] $top [expr {$xc + 0.25}] [expr {$line + 0.6}]
    draw_rect m1 [expr {$xc - 0.5}] [expr {$rs_y - 0.08}] [expr {$xc + 0.5}] [expr {$rs_y + 0.895}]

    # gate bias resistor, top pad up to the gate line that reaches this
    # side's gap between units B and A, bottom pad to vbias
    set xc [expr {$sign * $rg_x}]
    draw_rppd rg_$other [expr {$xc - 0.81}] $rg_y 0.5 $rg_l
    set top [expr {$rg_y + $rg_l + 1.23}]
    set line [expr {$side eq "p" ? $gate_n_y : $gate_p_y}]
    draw_stack $xc $top 2 4
    draw_rect m4 [expr {$xc - 0.25}] $top [expr {$xc + 0.25}] [expr {$line + 0.6}]
    draw_rect via4 [expr {$xc - 0.145}] [expr {$line + 0.155}] [expr {$xc + 0.145}] [expr {$line + 0.445}]
    set bottom [expr {$rg_y + 0.75}]
    draw_stack $xc $bottom 2 3
    draw_rect m3 [expr {$xc - 0.25}] [expr {$vbias_y - 0.25}] [expr {$xc + 0.25}] $bottom

    # varactor bias resistor, top pad up to the channel bar, bottom pad on its ring
    set xc [expr {$sign * ($outer_in + $var_x / 2 - 1.5)}]
    draw_rppd rv_$side [expr {$xc - 0.81}] $rv_y 0.5 $rv_l
    set top [expr {$rv_y + $rv_l + 1.23}]
    draw_stack $xc $top 2 4
    draw_rect m4 [expr {$xc - 0.25}] $top [expr {$xc + 0.25}] 1.22
    draw_rect via3 [expr {$xc - 0.145}] 0.93 [expr {$xc + 0.145}] 1.22
    draw_rect m1 [expr {$xc - 0.23}] [expr {$rv_y - 0.08}] [expr {$xc + 0.23}] [expr {$rv_y + 0.895}]
    draw_rect m2 [expr {$xc - 0.18}] [expr {$rv_y + 0.45}] [expr {$xc + 0.18}] [expr {$rv_y + 0.935}]

    # gate coupler bottom plate, reached by a riser in the gap beside the bank
    set xr [expr {$sign * ($riser - 0.05)}]
    set gy [expr {$col_y + $cell_var + 1.5}]
    set line [expr {$side eq "p" ? $gate_n_y : $gate_p_y}]
    draw_rect m4 [expr {$xr - 0.25}] $line [expr {$xr + 0.25}] [expr {$gy + 1.5}]
    draw_rect via4 [expr {$xr - 0.145}] [expr {$line + 0.155}] [expr {$xr + 0.145}] [expr {$line + 0.445}]
    draw_rect m5 [expr {$sign < 0 ? -$outer_in : $outer_in - 1.05}] [expr {$gy + 0.6}] \
        [expr {$sign < 0 ? -$outer_in + 1.05 : $outer_in}] [expr {$gy + 1.5}]
    draw_rect via4 [expr {$xr - 0.145}] [expr {$gy + 0.9}] [expr {$xr + 0.145}] [expr {$gy + 1.19}]

    # fixed capacitor bottom plate to a substrate tie beside it
    set fx [expr {$sign * ($outer_in + $cell_gate + 1.5 + $cell_fixed + 1.5)}]
    draw_tie $fx [expr {$gy + 1.0}]
    draw_stack $fx [expr {$gy + 1.0}] 1 5
    draw_rect m5 [expr {min($fx, $fx - $sign * 2.0)}] [expr {$gy + 0.75}] \
        [expr {max($fx, $fx - $sign * 2.0)}] [expr {$gy + 1.25}]
}

# vss in metal: source and varactor bias resistors, fixed capacitors, on an
# M2 line under the core and up both outer edges
set vss_y   -48.0
set vss_x   [expr {$outer_in + $cell_var + 2.0}]
draw_rect m2 [expr {-$vss_x - 0.25}] [expr {$vss_y - 0.25}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.25}]
foreach sign {-1 1} {
    set xc [expr {$sign * ($rs_x + ($rs_w + 1.12) / 2)}]
    draw_rect m2 [expr {$xc - 0.25}] $vss_y [expr {$xc + 0.25}] [expr {$rs_y + 0.935}]
    set xc [expr {$sign * ($outer_in + $var_x / 2 - 1.5)}]
    draw_rect m2 [expr {$xc - 0.25}] $vss_y [expr {$xc + 0.25}] [expr {$rv_y + 0.935}]
    set gy [expr {$col_y + $cell_var + 1.5}]
    set fx [expr {$sign * ($outer_in + $cell_gate + 1.5 + $cell_fixed + 1.5)}]
    draw_rect m2 [expr {min($fx, $sign * $vss_x)}] [expr {$gy + 0.75}] \
        [expr {max($fx, $sign * $vss_x)}] [expr {$gy + 1.25}]
    draw_rect m2 [expr {$sign * $vss_x - 0.25}] $vss_y [expr {$sign * $vss_x + 0.25}] [expr {$gy + 1.25}]
}

# vbias line between the gate bias resistors
draw_rect m3 [expr {-$rg_x - 0.25}] [expr {$vbias_y - 0.25}] [expr {$rg_x + 0.25}] [expr {$vbias_y + 0.25}]

# vtune line under both varactors
draw_rect m3 [expr {-$outer_in - $var_x}] $vtune_y [expr {$outer_in + $var_x}] [expr {$vtune_y + 0.3}]

# ==============================================================================
# Bank
# ==============================================================================

# Switch k sits on the axis beside capacitor k of each stack. Its sources
# (bXx_p) run left on M3 to the left capacitor, its drains right, and its
# gate to the code line of its bit. The bias resistors stand above the
# columns, and M4 risers bring each one down to its unit's M3 line.
set code_x    {3.0 4.0 5.0}          ;# code0 code1 code2 lines
set rb_y      [expr {$col_y + 7 * $bank_dy + 4.0}]
set codeb_y   [expr {$rb_y + $rb_l + 3.5}]
set rb_pitch  2.8
set sw_x      [expr {-0.51 * ($switch_nf + 2) / 2}]

set k 0
foreach {unit bit} $bank_units {
    set y [expr {$col_y + $k * $bank_dy}]
    set stripes [draw_nmos sw_$unit $sw_x [expr {$y + 1.0}] $switch_w 0.13 $switch_nf]
    set s_y [expr {$y + 1.93}]
    set d_y [expr {$y + 1.0 + $switch_w - 0.04}]
    draw_stripe_bar $stripes 0 $s_y [expr {$s_y + 0.29}]
    draw_stripe_bar $stripes 1 $d_y [expr {$d_y + 0.29}]
    set g1 [expr {$sw_x + 0.51}]
    set g2 [expr {$sw_x + 0.51 * ($switch_nf + 1)}]
    draw_gate_bar $g1 $g2 [expr {$y + 1.0}]

    # gate to its code line
    set cx [lindex $code_x $bit]
    draw_rect m3 $g2 [expr {$y + 1.225}] [expr {$cx + 0.25}] [expr {$y + 1.515}]
    draw_rect via3 [expr {$cx - 0.145}] [expr {$y + 1.225}] [expr {$cx + 0.145}] [expr {$y + 1.515}]

    foreach sign {-1 1} side {p n} bar_y [list $s_y $d_y] {
        # M3 from the stripe bar to the capacitor's bottom plate
        set cap_edge [expr {$sign * $col_in}]
        set via_x [expr {$sign * ($col_in - 1.0)}]
        set rx [expr {$sign * (6.5 + $k * $rb_pitch)}]
        set far [expr {$sign < 0 ? min($via_x, $rx) - 0.25 : max($via_x, $rx) + 0.25}]
        draw_rect m3 [expr {min($far, $sign * 0.3)}] $bar_y [expr {max($far, $sign * 0.3)}] [expr {$bar_y + 0.29}]
        draw_stack $via_x [expr {$bar_y + 0.145}] 3 5
        draw_rect m5 [expr {min($cap_edge, $via_x)}] [expr {$bar_y - 0.2}] \
            [expr {max($cap_edge, $via_x)}] [expr {$bar_y + 0.49}]

        # bias resistor above, riser down to the M3 line
        draw_rppd rb_${unit}_$side [expr {$rx - 0.81}] $rb_y 0.5 $rb_l
        set pad [expr {$rb_y + 0.75}]
        draw_stack $rx $pad 2 4
        draw_rect m4 [expr {$rx - 0.25}] $bar_y [expr {$rx + 0.25}] $pad
        draw_rect via3 [expr {$rx - 0.145}] $bar_y [expr {$rx + 0.145}] [expr {$bar_y + 0.29}]

        # top pad up to its codeb line
        set top [expr {$rb_y + $rb_l + 1.23}]
        set line [expr {$codeb_y + 1.5 * $bit}]
        draw_stack $rx $top 2 2
        draw_rect m2 [expr {$rx - 0.25}] $top [expr {$rx + 0.25}] [expr {$line + 0.3}]
        draw_rect via2 [expr {$rx - 0.145}] [expr {$line - 0.145}] [expr {$rx + 0.145}] [expr {$line + 0.145}]
    }
    incr k
}

# code lines from the lowest switch up past the codeb lines, codeb lines
# across every resistor
foreach cx $code_x {
    draw_rect m4 [expr {$cx - 0.25}] [expr {$col_y + 1.0}] [expr {$cx + 0.25}] [expr {$codeb_y + 5.0}]
}
set rb_far [expr {6.5 + 6 * $rb_pitch + 0.25}]
foreach bit {0 1 2} {
    set line [expr {$codeb_y + 1.5 * $bit}]
    draw_rect m3 [expr {-$rb_far}] [expr {$line - 0.25}] $rb_far [expr {$line + 0.25}]
}

# ==============================================================================
# Ports
# ==============================================================================

set spine_top [expr {$col_y + $cell_var + 1.5 + $cap_gate}]
draw_port tank_p metal6 [expr {-$col_in - $spine}] [expr {$spine_top - 2.0}] [expr {-$col_in}] $spine_top
draw_port tank_n metal6 $col_in [expr {$spine_top - 2.0}] [expr {$col_in + $spine}] $spine_top
draw_port vbias m3 -1.0 [expr {$vbias_y - 0.25}] 1.0 [expr {$vbias_y + 0.25}]
draw_port vtune m3 -1.0 $vtune_y 1.0 [expr {$vtune_y + 0.3}]
foreach bit {2 1 0} {
    set cx [lindex $code_x $bit]
    draw_port code$bit m4 [expr {$cx - 0.25}] [expr {$codeb_y + 4.0}] [expr {$cx + 0.25}] [expr {$codeb_y + 5.0}]
}
foreach bit {2 1 0} {
    set line [expr {$codeb_y + 1.5 * $bit}]
    draw_port codeb$bit m3 [expr {-$rb_far}] [expr {$line - 0.25}] [expr {-$rb_far + 1.0}] [expr {$line + 0.25}]
}
set xc [expr {-$rs_x - ($rs_w + 1.12) / 2}]
draw_port vss m1 [expr {$xc - 0.5}] [expr {$rs_y - 0.08}] [expr {$xc + 0.5}] [expr {$rs_y + 0.3}]

# ==============================================================================
# Output
# ==============================================================================

select top cell
set out [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/vco_core.gds"}]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
