proc ota_part_sizes {} {
    # one row a matched group, named after its first device in sh_ota
    # device  model               w      l     nf
    return {
        xmt    pfet_01v8          400    2     32
        xkt    pfet_01v8_lvt       30    2      2
        xm1    pfet_01v8_lvt      240    0.5   24
        xsp    pfet_01v8          240    2     20
        xcp    pfet_01v8          150    1     12
        xnp    nfet_01v8           40    0.5    4
        xbp    nfet_01v8          110    1     10
        xqp    nfet_01v8           11    1      2
        xlr    pfet_01v8           40    2      4
        xkr    pfet_01v8_lvt        8    2      1
        xfr    pfet_01v8_lvt       16    0.5    2
        xka    pfet_01v8           16    1      2
        xlap   pfet_01v8_lvt        4    2      1
        xrap   nfet_01v8_lvt       16    0.5    2
        xzp    nfet_01v8            0.42 0.15   1
        xdgp   res_high_po_5p73     5.73 30.8    2
        xdqp   res_high_po_1p41     1.41  9.64   2
        xtp    res_high_po_0p69     0.69 38.7    4
        xclp   cap_mim_m3_1        15.8  15.8    1
        xcbp   cap_mim_m3_1        10    10      1
    }
}

proc ota_size {device} {
    foreach {name model w l nf} [ota_part_sizes] {
        if {$name eq $device} {return [list $model $w $l $nf]}
    }
    error "no size for $device"
}

# model, finger width and length
proc ota_fet {device} {
    lassign [ota_size $device] model w l nf
    return [list $model [expr {double($w) / $nf}] $l]
}

proc ota_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc ota_rect {layer x1 y1 x2 y2} {
    box [ota_grid $x1]um [ota_grid $y1]um [ota_grid $x2]um [ota_grid $y2]um
    paint $layer
}

proc ota_square {layer x y half} {
    set x [ota_grid $x]
    set y [ota_grid $y]
    ota_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota_label {net layer x1 y1 x2 y2} {
    box [ota_grid $x1]um [ota_grid $y1]um [ota_grid $x2]um [ota_grid $y2]um
    label $net c $layer
    port make
}

proc ota_mirror_net {net} {
    foreach {a b} {outp outn xn xp fp fn dp dn gp gn sbp sbn sqp sqn lp ln kp kn ap an tp tn} {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return $net
}

# -1 for the half at x < 0, 1 for the other, 0 for a shared net
proc ota_side {net} {
    if {$net in {outp xn fp dp gp sbp sqp lp kp ap tp}} {return -1}
    if {$net in {outn xp fn dn gn sbn sqn ln kn an tn}} {return 1}
    return 0
}

proc ota_mirror_unit {unit} {
    lassign $unit nf strips gates
    set mirrored_strips {}
    foreach net [lreverse $strips] {lappend mirrored_strips [ota_mirror_net $net]}
    set mirrored_gates {}
    foreach net [lreverse $gates] {lappend mirrored_gates [ota_mirror_net $net]}
    return [list $nf $mirrored_strips $mirrored_gates]
}

# whole row from the units of the left half, listed from the axis outward
proc ota_row {left} {
    set row [lreverse $left]
    foreach unit $left {lappend row [ota_mirror_unit $unit]}
    return $row
}

# one diffusion with shared sources, from {drain gate} pairs listed from the axis outward
proc ota_shared {source left} {
    set pairs [lreverse $left]
    foreach pair $left {
        lappend pairs [list [ota_mirror_net [lindex $pair 0]] [ota_mirror_net [lindex $pair 1]]]
    }
    set strips [list $source]
    set gates {}
    foreach pair $pairs {
        lassign $pair drain gate
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    return [list [list [expr {2 * [llength $pairs]}] $strips $gates]]
}

proc ota_place {name generator cx cy params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [ota_grid [expr {$cx - ($x2 - $x1) / 400.0}]]um [ota_grid [expr {$cy - ($y2 - $y1) / 400.0}]]um
    select clear
}

# metal1 runs 0.05 um past the via on two sides, across its full width, which also
# covers a generator contact that has snapped one grid step away
proc ota_via1 {x y {direction v}} {
    set x [ota_grid $x]
    set y [ota_grid $y]
    if {$direction eq "v"} {
        ota_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        ota_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    ota_square via1 $x $y 0.13
}

proc ota_ring_tap {x y direction} {
    ota_square mcon $x $y 0.085
    if {$direction eq "v"} {
        ota_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    } else {
        ota_rect metal1 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
    }
    ota_via1 $x $y
}

# a pin is a metal3 column from (x, y) to a metal4 track of its net, x free in [xa, xb]
# kind v2 lands on metal2, v3 on metal4, none on metal3, stub and top end on the cell edge
proc ota_pin {net kind y xa xb {width 0.4}} {
    global ota
    lappend ota(pins) [list $net $kind $y $xa $xb $width]
}

proc ota_obstacle {layer net x1 y1 x2 y2} {
    global ota
    lappend ota($layer) [list $net $x1 $y1 $x2 $y2]
}

proc ota_free {layer net x1 y1 x2 y2 space} {
    global ota
    foreach shape $ota($layer) {
        lassign $shape other ox1 oy1 ox2 oy2
        if {$x1 >= $ox2 + $space || $ox1 >= $x2 + $space || $y1 >= $oy2 + $space || $oy1 >= $y2 + $space} continue

        # shapes of one net may overlap, but not stand closer than the spacing rule
        if {$other eq $net && $x1 <= $ox2 && $ox1 <= $x2 && $y1 <= $oy2 && $oy1 <= $y2} continue
        if {$other eq $net && ($x1 >= $ox2 + 0.3 || $ox1 >= $x2 + 0.3 || $y1 >= $oy2 + 0.3 || $oy1 >= $y2 + 0.3)} continue
        return 0
    }
    return 1
}

# a row of generator instances with abutted guard rings, each unit {nf strip-nets gate-nets}
proc ota_mos {name model finger l cx cy units ring mode {reach 0}} {
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $model]} {set pad 0.32} else {set pad 0.275}

    set total 0.0
    foreach unit $units {
        set total [expr {$total + [lindex $unit 0] * $pitch + 1.14}]
    }
    set xleft [expr {$cx - $total / 2.0}]
    set x $xleft
    set centres {}
    set i 0
    foreach unit $units {
        set half [expr {[lindex $unit 0] * $pitch / 2.0 + 0.57}]
        set xc [expr {$x + $half}]
        lappend centres $xc
        ota_place ${name}_$i $model $xc $cy [list w $finger l $l nf [lindex $unit 0] topc 1 botc 1]
        set x [expr {$xc + $half}]
        incr i
    }
    set xright $x

    # metal2 tracks, gates on their contact rows and the rest over the diffusion
    set gate_nets {}
    set strip_nets {}
    foreach unit $units {
        foreach net [lindex $unit 2] {
            if {$net ne "-" && $net ni $gate_nets} {lappend gate_nets $net}
        }
        foreach net [lindex $unit 1] {
            if {$net ni $strip_nets} {lappend strip_nets $net}
        }
    }
    if {$ring ni $strip_nets} {lappend strip_nets $ring}
    if {[llength $gate_nets] > 2} {error "$name has more than two gate nets"}
    set n [llength $strip_nets]
    if {($n - 1) * 0.4 + 0.33 > $finger / 2.0} {error "$n tracks do not fit in $name"}
    set ytop [expr {$cy + $finger / 2.0 + $pad}]
    set tracks {}
    set k 0
    foreach net $strip_nets {
        dict set strip_y $net [expr {$cy + ($k - ($n - 1) / 2.0) * 0.8}]
        lappend tracks [list $net [dict get $strip_y $net]]
        incr k
    }
    foreach net $gate_nets y [list $ytop [expr {$cy - $finger / 2.0 - $pad}]] {
        if {$net eq ""} continue
        dict set gate_y $net $y
        lappend tracks [list $net $y]
    }
    foreach track $tracks {
        set y [lindex $track 1]
        ota_rect metal2 [expr {$xleft - 0.2 - $reach}] [expr {$y - 0.2}] [expr {$xright + 0.2 + $reach}] [expr {$y + 0.2}]
    }

    foreach unit $units xc $centres {
        lassign $unit nf strips gates
        set k 0
        foreach net $strips {
            ota_via1 [expr {$xc + ($k - $nf / 2.0) * $pitch}] [dict get $strip_y $net]
            incr k
        }
        set k 0
        foreach net $gates {
            set xg [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]
            if {$net eq "-"} {
                # dummy gate tied to the strips on both sides of it
                set xs [expr {$xg - $pitch / 2.0}]
                set half [expr {($l - 0.04) / 2.0}]
                set y [expr {$cy + $finger / 2.0}]
                ota_rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.4}] [expr {$xs + $pitch + 0.115}] $y
                ota_rect metal1 [expr {$xg - $half}] [expr {$y - 0.4}] [expr {$xg + $half}] [expr {$ytop + 0.115}]
            } else {
                ota_via1 $xg [dict get $gate_y $net] h
            }
            incr k
        }
    }

    # guard ring taps on every ring side
    set x $xleft
    foreach unit $units {
        ota_ring_tap $x [dict get $strip_y $ring] v
        set x [expr {$x + [lindex $unit 0] * $pitch + 1.14}]
    }
    ota_ring_tap $x [dict get $strip_y $ring] v

    # one pin a track, and in a centred row one a half for a shared net
    set xa [expr {$xleft + 0.3 - $reach}]
    set xb [expr {$xright - 0.3 + $reach}]
    foreach track $tracks {
        lassign $track net y
        if {$mode eq "side"} {
            ota_pin $net v2 $y $xa $xb
            continue
        }
        set side [ota_side $net]
        if {$side <= 0} {ota_pin $net v2 $y $xa -0.8}
        if {$side >= 0} {ota_pin $net v2 $y 0.8 $xb}
    }
}

# segments in series, both ends at the bottom
proc ota_res {name generator w segment nseg cx cy first last flip} {
    ota_place $name $generator $cx $cy [list l $segment nx $nseg]
    set pitch [expr {$w + 0.48}]
    set ybottom [expr {$cy - $segment / 2.0 - 1.0}]
    set ytop [expr {$cy + $segment / 2.0 + 1.0}]
    set xs {}
    for {set j 0} {$j < $nseg} {incr j} {
        lappend xs [expr {$cx + ($j - ($nseg - 1) / 2.0) * $pitch}]
    }
    for {set j 0} {$j < $nseg - 1} {incr j} {
        if {$j % 2 == 0} {set y $ytop} else {set y $ybottom}
        ota_rect metal1 [lindex $xs $j] [expr {$y - 0.8}] [lindex $xs [expr {$j + 1}]] [expr {$y + 0.8}]
    }

    set ends [list [lindex $xs 0] [lindex $xs end]]
    if {$flip} {set ends [lreverse $ends]}
    foreach x $ends net [list $first $last] {
        ota_via1 $x $ybottom
        ota_pin $net v2 $ybottom $x $x
    }
    set yring [expr {$cy + $segment / 2.0 + 2.645}]
    ota_ring_tap $cx $yring h
    ota_pin vss v2 $yring $cx $cx
}

proc ota_cap {name w cx cy net flip} {
    ota_place $name cap_mim_m3_1 $cx $cy [list w $w l $w]
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$w / 2.0 + 0.2}]

    # the bottom plate contact goes to the outer side in both halves
    set s 1.0
    if {$flip} {
        select cell $name
        sideways
        select clear
        set s -1.0
    }
    set xtop [expr {$cx - $s * 0.73}]
    set yvia [expr {$cy - $half_y - 1.6}]

    # other metal3 keeps 1.2 um from a bottom plate
    ota_obstacle m3 vss [expr {$cx - $half_x - 0.9}] [expr {$cy - $half_y - 0.9}] [expr {$cx + $half_x + 0.9}] [expr {$cy + $half_y + 0.9}]
    ota_obstacle m4 $net [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]

    # top plate down to a via below the cap
    ota_rect metal4 [expr {$xtop - 0.3}] [expr {$yvia - 0.2}] [expr {$xtop + 0.3}] [expr {$cy - $w / 2.0 + 1.0}]
    ota_obstacle m4 $net [expr {$xtop - 0.3}] [expr {$yvia - 0.2}] [expr {$xtop + 0.3}] $cy
    ota_pin $net v3 $yvia $xtop $xtop
    set xbottom [expr {$xtop + $s * 3.0}]
    ota_pin vss none [expr {$cy - $half_y + 0.5}] $xbottom $xbottom
}

proc ota_pulldown {name cx cy flip} {
    lassign [ota_fet xzp] model w l
    ota_place $name $model $cx $cy [list w $w l $l nf 1 topc 1 botc 1]
    if {$flip} {set s -1.0} else {set s 1.0}
    if {$flip} {set drain gn} else {set drain gp}
    set xs [expr {$l / 2.0 + 0.145}]
    set ygate [expr {$cy + $w / 2.0 + 0.275}]
    set yring [expr {$ygate + 0.51}]

    # source to the guard ring in local interconnect
    set x1 [expr {$cx + $s * ($xs - 0.085)}]
    set x2 [expr {$cx + $s * ($xs + 0.655)}]
    ota_rect li [expr {min($x1, $x2)}] [expr {$cy - 0.1}] [expr {max($x1, $x2)}] [expr {$cy + 0.1}]

    # drain and gate out on metal2 to opposite sides
    set xd [expr {$cx - $s * $xs}]
    set xpin [expr {$cx - $s * 1.6}]
    ota_via1 $xd $cy
    ota_rect metal2 [expr {min($xd, $xpin) - 0.2}] [expr {$cy - 0.2}] [expr {max($xd, $xpin) + 0.2}] [expr {$cy + 0.2}]
    ota_pin $drain v2 $cy $xpin $xpin

    set xpin [expr {$cx + $s * 1.6}]
    ota_via1 $cx $ygate h
    ota_rect metal2 [expr {min($cx, $xpin) - 0.2}] [expr {$ygate - 0.13}] [expr {max($cx, $xpin) + 0.2}] [expr {$ygate + 0.13}]
    ota_pin pd v2 $ygate $xpin $xpin

    # the unused lower gate contact is widened to the minimum metal1 area
    set y [expr {2.0 * $cy - $ygate}]
    ota_rect metal1 [expr {$cx - 0.25}] [expr {$y - 0.115}] [expr {$cx + 0.25}] [expr {$y + 0.115}]

    set y [expr {2.0 * $cy - $yring}]
    ota_ring_tap $cx $y h
    ota_pin vss v2 $y $cx $cx
}

proc ota_part_draw {} {
    global ota
    array unset ota
    set ota(pins) {}
    set ota(m3) {}
    set ota(m4) {}
    set xmin -60.0
    set xmax 60.0
    set ytop 127.1

    # a fresh cell, even where an older core_ota.mag lies in the search path
    if {[lsearch [cellname list allcells] core_ota] < 0} {
        cellname create core_ota
    }
    load core_ota
    set old_snap [snap]
    snap internal

    # input pair, dummies at both ends
    set a {fn xp}
    set b {fp xn}
    lassign [ota_fet xm1] model finger l
    ota_mos pair $model $finger $l 0 99.2 [ota_shared cs [list $a $b $b $a $a $b $b $a $a $b $b $a {cs -}]] cs centre

    # tail
    lassign [ota_fet xmt] model finger l
    ota_mos tail $model $finger $l 0 83.75 [ota_shared vdd [lrepeat 8 {td vbp}]] vdd centre

    # pmos sources
    set a {dp vbp}
    set b {dn vbp}
    lassign [ota_fet xsp] model finger l
    ota_mos source $model $finger $l 0 67.3 [ota_shared vdd [list $a $b $b $a $a $b $b $a $a $b]] vdd centre

    # pmos cascodes
    set a {4 {dp outp dp outp dp} {vcp vcp vcp vcp}}
    set b [ota_mirror_unit $a]
    lassign [ota_fet xcp] model finger l
    ota_mos pcascode $model $finger $l 0 50.85 [ota_row [list $b $b $a]] vdd centre

    # sinks
    set a {2 {sbp fp sbp} {vbn vbn}}
    set b [ota_mirror_unit $a]
    lassign [ota_fet xbp] model finger l
    ota_mos sink $model $finger $l 0 11.0 [ota_row [list $a $a $b $b $a]] vss centre

    # nmos cascodes
    set a {1 {fp outp} {gp}}
    set b [ota_mirror_unit $a]
    lassign [ota_fet xnp] model finger l
    ota_mos ncascode $model $finger $l 0 25.5 [ota_row [list $a $b $b $a]] vss centre 1.5

    # common-mode control
    set a {1 {sqp fp} {vcmfb}}
    set b [ota_mirror_unit $a]
    lassign [ota_fet xqp] model finger l
    ota_mos control $model $finger $l 0 37.25 [ota_row [list $b $a]] vss centre 4.0

    # reference shifter switch, on the axis in its own well
    lassign [ota_fet xkr] model finger l
    ota_mos reference_switch $model $finger $l 0 115.6 {{1 {lr kr} {pd}}} kr centre 5.0

    # halves at x < 0, mirrored to x > 0
    # xlr, xfr, xka and xkt are split into one half a side, xkt folded to two fingers
    foreach s {-1 1} {
        set flip [expr {$s > 0}]
        set rows {
            shift_source       xlr  {6 {vdd kp vdd kr vdd kp vdd} {vbp vbp vbp vbp vbp vbp}}  vdd -29.87 50.85 1
            booster_tail       xka  {1 {ka vdd} {pd}}                                           vdd -41.5  50.85 1
            booster_load       xlap {2 {ap ka gp} {ap ap}}                                      vdd -48.5  50.85 1
            shift_switch       xkr  {1 {lp kp} {pd}}                                            kp  -43.0  83.75 1
            follower           xfr  {2 {vss lp vss} {fp fp}}                                    lp  -49.0  83.75 1
            reference_follower xfr  {1 {vss lr} {vcn}}                                          lr  -55.0  83.75 1
            tail_kill          xkt  {2 {cs td cs} {pd pd}}                                      td  -27.0  99.2  2
            booster            xrap {4 {ap tp gp tp ap} {lr lp lp lr}}                          vss -39.6  9.5   1
        }
        foreach {name device unit ring cx cy fold} $rows {
            lassign [ota_fet $device] model finger l
            set units [list $unit]
            if {$flip} {
                set units [list [ota_mirror_unit $unit]]
                set ring [ota_mirror_net $ring]
            }
            ota_mos ${name}_$flip $model [expr {$finger / $fold}] $l [expr {-$s * $cx}] $cy $units $ring side 1.0
        }

        foreach {name device cx cy net} {
            sink_resistor    xdgp -28.5 15.06 sbp
            control_resistor xdqp -12.6 34.5  sqp
            booster_resistor xtp  -46.8 12.2  tp
        } {
            lassign [ota_size $device] model w l nseg
            if {$flip} {set net [ota_mirror_net $net]}
            ota_res ${name}_$flip $model $w [expr {$l / $nseg}] $nseg [expr {-$s * $cx}] $cy $net vss $flip
        }
        foreach {name device cx net} {load_cap xclp -51.17 outp booster_cap xcbp -34.41 gp} {
            set w [lindex [ota_size $device] 1]
            if {$flip} {set net [ota_mirror_net $net]}
            ota_cap ${name}_$flip $w [expr {-$s * $cx}] 115.6 $net [expr {!$flip}]
        }
        ota_pulldown pulldown_$flip [expr {$s * 20.5}] 33.0 $flip
    }

    # supply rails
    ota_rect metal2 $xmin 1.4 $xmax 3.0
    ota_rect metal2 $xmin [expr {$ytop - 1.6}] $xmax $ytop
    foreach x {-52 -30 -8 8 30 52} {
        ota_pin vss v2 2.2 [expr {$x - 4}] [expr {$x + 4}]
    }
    foreach x {-22 -4 4 22} {
        ota_pin vdd v2 [expr {$ytop - 0.8}] [expr {$x - 4}] [expr {$x + 4}]
    }

    # stubs to the array, other metal3 kept 1 um clear of them near the edge
    foreach {net x w} {outp -24 1.0 xn -8 0.6 vcmfb 0 0.6 xp 8 0.6 outn 24 1.0} {
        ota_pin $net stub 0 $x $x $w
        ota_obstacle m3 $net [expr {$x - $w / 2.0 - 0.8}] 0 [expr {$x + $w / 2.0 + 0.8}] 4.5
    }

    # bias inputs on the top edge
    foreach {net x} {pd -24 vbp -16 vcp -8 vcn 8 vbn 16} {
        ota_pin $net top $ytop [expr {$x - 3}] [expr {$x + 3}]
    }

    ota_route
    ota_ports $xmin $xmax $ytop
    snap $old_snap
    writeall force core_ota {*}[cellname list children core_ota]
}

# metal4 tracks lie in three bands, for the nmos rows, the lower pmos rows and the upper rows with the caps
proc ota_band {y} {
    if {$y < 42} {return 0}
    if {$y < 75.5} {return 1}
    return 2
}

proc ota_route {} {
    global ota
    set bands {{4 41} {43 75} {77 105}}

    # pins grouped by net and band
    set keys {}
    foreach pin $ota(pins) {
        lassign $pin net kind y xa xb
        set key $net/[ota_band $y]
        if {$key ni $keys} {lappend keys $key}
        lappend ys($key) $y
        if {![info exists x1($key)] || $xa < $x1($key)} {set x1($key) $xa}
        if {![info exists x2($key)] || $xb > $x2($key)} {set x2($key) $xb}
    }

    # tracks of one net in neighbouring bands overlap, for the column that links them
    foreach key $keys {
        lassign [split $key /] net band
        set next $net/[expr {$band + 1}]
        if {$band == 0 && ![info exists x1($next)]} {set next $net/2}
        if {![info exists x1($next)]} continue
        if {$x2($key) < $x1($next) || $x2($next) < $x1($key)} {
            set lo [expr {min($x1($key), $x1($next))}]
            set hi [expr {max($x2($key), $x2($next))}]
            foreach k [list $key $next] {
                set x1($k) $lo
                set x2($k) $hi
            }
        }
    }

    # one metal4 track a net and band, near the median height of its pins, shared with the mirror net
    foreach key $keys {
        lassign [split $key /] net band
        if {[ota_side $net] > 0} continue
        set mirror [ota_mirror_net $net]/$band
        set sorted [lsort -real $ys($key)]
        set want [lindex $sorted [expr {[llength $sorted] / 2}]]
        lassign [lindex $bands $band] lo hi
        set candidates {}
        for {set y $lo} {$y <= $hi} {incr y} {lappend candidates [list [expr {abs($y - $want)}] $y]}
        set found 0
        foreach candidate [lsort -real -index 0 $candidates] {
            set y [lindex $candidate 1]
            set found 1
            foreach k [list $key $mirror] {
                if {![info exists x1($k)]} continue
                if {![ota_free m4 [lindex [split $k /] 0] [expr {$x1($k) - 0.5}] [expr {$y - 0.2}] [expr {$x2($k) + 0.5}] [expr {$y + 0.2}] 0.35]} {
                    set found 0
                }
            }
            if {$found} break
        }
        if {!$found} {error "no track for $key"}
        foreach k [lsort -unique [list $key $mirror]] {
            if {![info exists x1($k)]} continue
            set ota(track,$k) $y
            ota_obstacle m4 [lindex [split $k /] 0] [expr {$x1($k) - 0.5}] [expr {$y - 0.2}] [expr {$x2($k) + 0.5}] [expr {$y + 0.2}]
        }
    }

    set nets {}
    foreach key $keys {
        set net [lindex [split $key /] 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set links {}
    foreach net $nets {
        set present {}
        foreach band {0 1 2} {
            if {[info exists ota(track,$net/$band)]} {lappend present $band}
        }
        foreach b1 [lrange $present 0 end-1] b2 [lrange $present 1 end] {
            set xa [expr {max($x1($net/$b1), $x1($net/$b2))}]
            set xb [expr {min($x2($net/$b1), $x2($net/$b2))}]
            lappend links [list $net link $ota(track,$net/$b1) $xa $xb 0.4 $net/$b2]
        }
    }

    # metal3 columns on a 0.25 um grid, fixed ones first
    set fixed {}
    set loose {}
    foreach pin $ota(pins) {
        lassign $pin net kind y xa xb
        lappend pin $net/[ota_band $y]
        if {$xa == $xb} {lappend fixed $pin} else {lappend loose $pin}
    }
    set placed {}
    foreach pin [concat $fixed $links $loose] {
        lassign $pin net kind y xa xb width key
        set ytrack $ota(track,$key)
        if {$kind eq "stub" || $kind eq "top"} {
            set ylo [expr {min($y, $ytrack - 0.2)}]
            set yhi [expr {max($y, $ytrack + 0.2)}]
        } else {
            set ylo [expr {min($y, $ytrack) - 0.2}]
            set yhi [expr {max($y, $ytrack) + 0.2}]
        }
        if {$yhi - $ylo < 0.7} {
            set ylo [expr {($ylo + $yhi) / 2.0 - 0.35}]
            set yhi [expr {$ylo + 0.7}]
        }
        set half [expr {$width / 2.0}]

        # prefer the mirror image of the partner pin
        set want [expr {($xa + $xb) / 2.0}]
        set partner [ota_mirror_net $net]|[ota_grid [expr {-$xb}]]|[ota_grid [expr {-$xa}]]|$kind
        if {[info exists mirrored($partner)]} {set want [expr {-$mirrored($partner)}]}
        set candidates [list [list 0 $xa]]
        if {$xb > $xa} {
            set candidates {}
            for {set k [expr {int(ceil($xa * 4 - 0.001))}]} {$k <= $xb * 4 + 0.001} {incr k} {
                lappend candidates [list [expr {abs($k * 0.25 - $want)}] [expr {$k * 0.25}]]
            }
        }
        set found 0
        foreach candidate [lsort -real -index 0 $candidates] {
            set x [lindex $candidate 1]
            if {[ota_free m3 $net [expr {$x - $half}] $ylo [expr {$x + $half}] $yhi 0.4]} {
                set found 1
                break
            }
        }
        if {!$found} {error "no column for $net at y $y between x $xa and $xb"}
        ota_obstacle m3 $net [expr {$x - $half}] $ylo [expr {$x + $half}] $yhi
        lappend placed [list $net $kind $x $y $ytrack $ylo $yhi $half]
        set mirrored($net|[ota_grid $xa]|[ota_grid $xb]|$kind) $x
        lappend xs($key) $x
        if {$kind eq "link"} {lappend xs($net/[ota_band $y]) $x}
    }
    set ota(placed) $placed

    # tracks before columns and vias, so that every via lands on painted metal
    foreach key [lsort [array names xs]] {
        set lo [tcl::mathfunc::min {*}$xs($key)]
        set hi [tcl::mathfunc::max {*}$xs($key)]
        set y $ota(track,$key)
        ota_rect metal4 [expr {$lo - 0.5}] [expr {$y - 0.2}] [expr {$hi + 0.5}] [expr {$y + 0.2}]
    }
    foreach column $placed {
        lassign $column net kind x y ytrack ylo yhi half
        ota_rect metal3 [expr {$x - $half}] $ylo [expr {$x + $half}] $yhi
    }
    foreach column $placed {
        lassign $column net kind x y ytrack
        switch $kind {
            v2 {ota_square via2 $x $y 0.2}
            v3 - link {ota_square via3 $x $y 0.2}
        }
        ota_square via3 $x $ytrack 0.2
    }
}

proc ota_ports {xmin xmax ytop} {
    global ota
    foreach column $ota(placed) {
        lassign $column net kind x y ytrack ylo yhi half
        if {$kind eq "stub"} {
            ota_label $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.8
        } elseif {$kind eq "top"} {
            ota_label $net metal3 [expr {$x - $half}] [expr {$ytop - 0.8}] [expr {$x + $half}] $ytop
        }
    }
    foreach x1 [list $xmin [expr {$xmax - 2}]] {
        set x2 [expr {$x1 + 2}]
        ota_label vdd metal2 $x1 [expr {$ytop - 1.6}] $x2 $ytop
        ota_label vss metal2 $x1 1.4 $x2 3.0
    }
}

proc ca_um {v} {
    return [expr {int(round($v * 200.0))}]
}

proc ca_rect {layer x1 y1 x2 y2} {
    box values [ca_um [expr {min($x1, $x2)}]] [ca_um [expr {min($y1, $y2)}]] \
        [ca_um [expr {max($x1, $x2)}]] [ca_um [expr {max($y1, $y2)}]]
    paint $layer
}

# rectangle given in distances from the axis, on side s (-1 for the n side)
proc ca_urect {layer s u1 y1 u2 y2} {
    ca_rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

proc ca_square {layer x y half} {
    ca_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks: kinds are 1 (m1-m2), 2 (m2-m3), 3 (m3-m4), 4 (m4-m5)
proc ca_via {kinds x y} {
    foreach k [split $kinds ""] {
        switch $k {
            1 {
                ca_square metal1 $x $y 0.16
                ca_square metal2 $x $y 0.16
                ca_square via1 $x $y 0.13
            }
            2 {
                ca_square metal2 $x $y 0.2
                ca_square metal3 $x $y 0.25
                ca_square via2 $x $y 0.14
            }
            3 {
                ca_square metal3 $x $y 0.25
                ca_square metal4 $x $y 0.25
                ca_square via3 $x $y 0.16
            }
            4 {
                ca_square metal4 $x $y 0.7
                ca_square metal5 $x $y 0.8
                ca_square via4 $x $y 0.59
            }
        }
    }
}

proc ca_label {name layer x y} {
    box values [ca_um [expr {$x - 0.1}]] [ca_um [expr {$y - 0.1}]] [ca_um [expr {$x + 0.1}]] [ca_um [expr {$y + 0.1}]]
    label $name c $layer
}

# place a generated cell with its centre at x y
proc ca_place {name x y flip args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    if {$flip} {
        sideways
        select cell $name
    }
    set b [box values]
    set dx [expr {[ca_um $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[ca_um $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# geometry of one generated transistor, from its model, finger width, length and fingers
proc ca_mos_geometry {model w l nf} {
    set pitch [expr {$l + 0.29}]
    set ptype [string match *pfet* $model]
    set pad [expr {$ptype ? 0.205 : 0.16}]
    set bar [expr {$ptype ? 0.715 : 0.67}]
    set ring [expr {$nf * $pitch / 2.0 + 0.545}]
    return [dict create pitch $pitch ptype $ptype pad $pad bar $bar ring $ring well [expr {$ring + 0.29}]]
}

# transistors in parallel between net a (inner side) and net b (outer side)
# devices: list of {model w l nf gate}; straps at y + 0.6 (a) and y - 0.6 (b), or at y for short devices
proc ca_group {s u0 y anet bnet devices {short 0} {shared {}}} {
    global ca_risers ca_gates ca_bars ca_count
    set ya [expr {$short ? $y : $y + 0.6}]
    set yb [expr {$short ? $y : $y - 0.6}]
    if {$shared ne {}} {
        set ua $shared
    } else {
        set ua [expr {$u0 + 0.25}]
        lappend ca_risers [list $s $ua $ya $anet]
    }
    set u [expr {$ua + 0.25 + 0.5}]
    set first 1
    set alast $ua
    set bfirst {}
    foreach dev $devices {
        lassign $dev model w l nf gate
        set g [ca_mos_geometry $model $w $l $nf]
        if {!$first} {set u [expr {$u + 1.2}]}
        set first 0
        set uc [expr {$u + [dict get $g well]}]
        incr ca_count
        ca_place m$ca_count [expr {$s * $uc}] $y 0 sky130::$model m$ca_count \
            w $w l $l nf $nf guard 1 viagt 100 viagb 0
        set pitch [dict get $g pitch]

        # source and drain pads
        for {set k 0} {$k <= $nf} {incr k} {
            set us [expr {$uc + ($k - $nf / 2.0) * $pitch}]
            set yy [expr {$k % 2 ? $yb : $ya}]
            if {$short} {
                ca_urect metal1 $s [expr {$us - 0.13}] [expr {$yy - 0.16}] [expr {$us + 0.13}] [expr {$yy + 0.16}]
                ca_urect metal2 $s [expr {$us - 0.13}] [expr {$yy - 0.16}] [expr {$us + 0.13}] [expr {$yy + 0.16}]
                ca_urect via1 $s [expr {$us - 0.13}] [expr {$yy - 0.13}] [expr {$us + 0.13}] [expr {$yy + 0.13}]
            } else {
                ca_via 1 [expr {$s * $us}] $yy
            }
            if {$k % 2} {
                if {$bfirst eq {}} {set bfirst $us}
            } else {
                set alast $us
            }
        }

        # gate pads joined at the bottom
        set pady [expr {$y - $w / 2.0 - [dict get $g pad]}]
        set g0 [expr {$uc - ($nf - 1) / 2.0 * $pitch}]
        set g1 [expr {$uc + ($nf - 1) / 2.0 * $pitch}]
        ca_urect metal1 $s [expr {$g0 - 0.15}] [expr {$pady - 0.23}] [expr {$g1 + 0.15}] $pady

        # the unused top pads are below the minimum metal1 area on their own
        set padt [expr {$y + $w / 2.0 + [dict get $g pad]}]
        ca_urect metal1 $s [expr {$g0 - 0.15}] $padt [expr {$g1 + 0.15}] [expr {$padt + 0.34}]
        lappend ca_gates [list $s $uc [expr {$pady - 0.115}] $gate]

        set bary [expr {$y + $w / 2.0 + [dict get $g bar]}]
        lappend ca_bars [list $s $uc $bary [dict get $g ptype]]
        set u [expr {$uc + [dict get $g well]}]
    }
    set ub [expr {$u + 0.5 + 0.25}]
    lappend ca_risers [list $s $ub $yb $bnet]

    # straps
    set e [expr {$short ? 0.13 : 0.16}]
    ca_urect metal2 $s [expr {$ua - 0.2}] [expr {$ya - 0.16}] [expr {$alast + $e}] [expr {$ya + 0.16}]
    ca_urect metal2 $s [expr {$bfirst - $e}] [expr {$yb - 0.16}] [expr {$ub + 0.2}] [expr {$yb + 0.16}]
    return [list $ua $ub [expr {$ub + 0.25}]]
}

# a riser from a strap to its target; targets are {layer y} and bottom risers are metal4, top ones metal3
proc ca_riser {s u ys target layer} {
    lassign $target tlayer ty
    set x [expr {$s * $u}]
    if {$layer eq "metal4"} {
        ca_via 23 $x $ys
        ca_rect metal4 [expr {$x - 0.25}] $ys [expr {$x + 0.25}] $ty
        switch $tlayer {
            metal3 {ca_via 3 $x $ty}
            metal2 {ca_via 32 $x $ty}
            metal5 {ca_via 4 $x $ty}
        }
    } else {
        ca_via 2 $x $ys
        ca_rect metal3 [expr {$x - 0.25}] $ys [expr {$x + 0.25}] $ty
        switch $tlayer {
            metal4 {ca_via 3 $x $ty}
            metal2 {ca_via 2 $x $ty}
        }
    }
}

proc ca_extend {name x} {
    global ca_span
    if {[dict exists $ca_span $name]} {
        lassign [dict get $ca_span $name] a b
        dict set ca_span $name [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ca_span $name [list $x $x]
    }
}

proc array_part_draw {} {
    global ca_risers ca_gates ca_bars ca_count ca_span ca_edge

    # sizes from circuits/sh_array.spice and circuits/sh_cmfb.spice
    # model, finger width, length and fingers; the netlist width is finger width times fingers
    set size(input_n)   {sky130_fd_pr__nfet_01v8_lvt 10 0.35 3}
    set size(input_p)   {sky130_fd_pr__pfet_01v8_lvt 16 0.35 6}
    set size(output_n)  {sky130_fd_pr__nfet_01v8_lvt 4 0.35 2}
    set size(output_p)  {sky130_fd_pr__pfet_01v8_lvt 7 0.35 4}
    set size(plate)     {sky130_fd_pr__nfet_01v8 8 0.15 1}
    set size(reset)     {sky130_fd_pr__nfet_01v8 2 0.15 1}
    set size(cmfb_n)    {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
    set size(cmfb_nlvt) {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1}
    set size(cmfb_p)    {sky130_fd_pr__pfet_01v8_lvt 0.42 0.5 1}
    set unit 15.66
    set sense 12.1
    set refresh 6

    load core_array
    set snap_before [snap]
    snap internal
    set ca_risers {}
    set ca_gates {}
    set ca_bars {}
    set ca_count 0
    set ca_span [dict create]

    # vertical plan, top edge at -4
    set pitch 20.0
    set yvcmfb -6.0
    # xn and xp change tracks at the axis, so that each side sees the mirror image of the other
    set yline(xn_l) -8.0
    set yline(xp_r) -8.0
    set yline(xn_r) -10.2
    set yline(xp_l) -10.2
    set ytop(vcmx) -11.8
    set yrail_top -13.1
    set ysw -18.8
    set ytop(res) -24.25
    set ytop(p2r) -25.25
    set ytop(p2) -26.25
    set ytop(p1e) -27.25
    set yshield -28.4
    set tnets {top1an top1ap top1bn top1bp top3n top3p}
    set i 0
    foreach net $tnets {
        set ytbus($net) [expr {-30.5 - 2.2 * $i}]
        incr i
    }
    set yarray_top [expr {$ytbus(top3p) - 0.7 - 2.0}]
    set ycentre [expr {$yarray_top - 8.03 - 2.5 * $pitch}]
    set yarray_bottom [expr {$ycentre - 2.5 * $pitch - 8.03}]
    set bnets {outp outn bot3n bot3p bot1an bot1ap bot1bn bot1bp}
    set i 0
    foreach net $bnets {
        set ybbus($net) [expr {$yarray_bottom - 2.4 - 1.6 * $i}]
        incr i
    }
    set half_sense [expr {$sense / 2.0 + 0.2}]
    set ysense [expr {$ybbus(bot1bp) - 0.4 - 2.2 - $half_sense}]
    set ytab [expr {$ysense - $half_sense - 1.1}]
    set yvdd [expr {$ytab - 0.5 - 1.0}]
    set yvss [expr {$yvdd - 1.6}]
    set hdev 0
    foreach key {input_n input_p output_n output_p} {
        lassign $size($key) model w l nf
        set hdev [expr {max($hdev, $w / 2.0 + [dict get [ca_mos_geometry $model $w $l $nf] bar] + 0.23)}]
    }
    set ydev [expr {$yvss - 0.5 - 0.6 - $hdev - 0.1}]
    set lines {p1 p1b p2 p2b p1r p1rb res resb inp inn vcm vbcm}
    set i 0
    foreach net $lines {
        set ybot($net) [expr {$ydev - $hdev - 0.9 - $i}]
        incr i
    }
    set ycollect [expr {$ybot(vbcm) - 1.25}]
    set half_refresh [expr {$refresh / 2.0 + 0.2}]
    set yrefresh [expr {$ycollect - 0.25 - 1.6 - $half_refresh}]
    set ybottom [expr {$yrefresh - $half_refresh - 1.0}]

    # capacitor array, 8 by 4 units inside a ring of dummies
    # quads of (+-k, +-row) carry one type, the n side on one diagonal and the p side on the other
    set kind(1,inner) c2
    set kind(1,outer) c3
    set kind(2,inner) c3
    set kind(2,outer) c2
    set kind(3,inner) c1a
    set kind(3,outer) c1b
    set kind(4,inner) c1b
    set kind(4,outer) c1a
    set m2slot {-6 -2 2 6}
    set m5slot {-5.1 -1.7 1.7 5.1}
    set wm [expr {$unit / 2.0}]
    set rows {3 2 1 -1 -2 -3}
    set cols {-5 -4 -3 -2 -1 1 2 3 4 5}
    foreach ci $cols {
        set sc [expr {$ci < 0 ? -1 : 1}]
        set k [expr {abs($ci)}]
        set xc [expr {$sc * ($k - 0.5) * $pitch}]
        foreach ri $rows {
            set sr [expr {$ri < 0 ? -1 : 1}]
            set yc [expr {$ycentre + $sr * (abs($ri) - 0.5) * $pitch}]
            set name cu[expr {$ci + 5}]_[expr {$ri + 3}]
            ca_place $name $xc $yc [expr {$ci < 0}] sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
            if {$k == 5 || abs($ri) == 3} {
                # dummy: plate to bottom-plate strap
                ca_urect metal4 $sc [expr {abs($xc) - 4.0}] [expr {$yc - 1.0}] [expr {abs($xc) + $wm + 0.77}] [expr {$yc + 1.0}]
                continue
            }
            set type $kind($k,[expr {abs($ri) == 2 ? "outer" : "inner"}])
            set side [expr {$sc * $sr < 0 ? "n" : "p"}]
            set j [lsearch $rows $ri]
            set j [expr {$j - 1}]
            switch $type {
                c1a {set top top1a$side; set bot bot1a$side}
                c1b {set top top1b$side; set bot bot1b$side}
                c3 {set top top3$side; set bot bot3$side}
                c2 {set top x$side; set bot [expr {$side eq "n" ? "outp" : "outn"}]}
            }

            # top plate on metal5
            set xt [expr {$xc - $sc * 0.73 + $sc * [lindex $m5slot $j]}]
            ca_via 4 $xt $yc
            if {$type eq "c2"} {
                set top ${top}_[expr {$xt < 0 ? "l" : "r"}]
                set yt $yline($top)
            } else {
                set yt $ytbus($top)
            }
            ca_rect metal5 [expr {$xt - 0.8}] [expr {$yc - 0.8}] [expr {$xt + 0.8}] [expr {$yt + 0.8}]
            ca_via 4 $xt $yt
            ca_extend $top $xt

            # bottom plate on metal2
            set xb [expr {$xc + $sc * [lindex $m2slot $j]}]
            set ybt [expr {$yc - $wm - 0.2}]
            ca_rect metal3 [expr {$xb - 0.4}] [expr {$ybt - 1.3}] [expr {$xb + 0.4}] [expr {$ybt + 0.3}]
            ca_via 2 $xb [expr {$ybt - 0.9}]
            set yend [expr {$ybt - 0.9}]
            ca_rect metal2 [expr {$xb - 0.25}] [expr {$ybbus($bot) - 0.2}] [expr {$xb + 0.25}] $yend
            ca_via 2 $xb $ybbus($bot)
            ca_extend $bot $xb
        }
    }

    # outputs to the top edge: up the gap between the first two columns, then midway between the nearest
    # xn and xp top-plate lines, so that each output couples to both summing nodes alike
    set yturn [expr {$yarray_top + 1.6}]
    set ulane [expr {$pitch - 0.73 + ([lindex $m5slot 0] + [lindex $m5slot 2]) / 2.0}]
    set uport 24.0
    foreach s {-1 1} net {outp outn} {
        set x [expr {$s * $pitch}]
        ca_via 2 $x $ybbus($net)
        ca_rect metal2 [expr {$x - 0.25}] [expr {$ybbus($net) - 0.2}] [expr {$x + 0.25}] $yturn
        ca_via 2 $x $yturn
        ca_urect metal3 $s [expr {$ulane - 0.5}] [expr {$yturn - 0.25}] [expr {$pitch + 0.5}] [expr {$yturn + 0.25}]
        ca_urect metal3 $s [expr {$ulane - 0.5}] [expr {$yturn - 0.25}] [expr {$ulane + 0.5}] -4.5
        ca_urect metal3 $s [expr {$ulane - 0.5}] -5.0 [expr {$uport + 0.5}] -4.5
        ca_urect metal3 $s [expr {$uport - 0.5}] -5.0 [expr {$uport + 0.5}] -4.0
        ca_label $net metal3 [expr {$s * $uport}] -4.1
        ca_extend $net $x
    }

    # devices below the array, n side first, from the axis outward
    set ca_end 0
    foreach s {-1 1} {
        set sfx [expr {$s < 0 ? "n" : "p"}]
        set out [expr {$s < 0 ? "outp" : "outn"}]
        set other [expr {$s < 0 ? "outn" : "outp"}]
        set in [expr {$s < 0 ? "inp" : "inn"}]
        set resdev [expr {$s < 0 ? [concat $size(cmfb_n) res] : [concat $size(cmfb_p) resb]}]

        # cmfb switches, each refresh gate with its two halves on either side of a tp riser
        set r [ca_group $s 0.4 $ydev vbcm tp$sfx [list [concat $size(cmfb_p) p1b]] 1]
        set utp [lindex $r 1]
        set r [ca_group $s 0 $ydev tp$sfx vbcm [list [concat $size(cmfb_nlvt) p1]] 1 [lindex $r 1]]
        set r [ca_group $s 0 $ydev vbcm vcmfb [list $resdev] 1 [lindex $r 1]]
        set uvcmfb [lindex $r 1]
        set r [ca_group $s 0 $ydev vcmfb tp$sfx [list [concat $size(cmfb_nlvt) p2]] 1 [lindex $r 1]]
        set utp2 [lindex $r 1]
        set r [ca_group $s 0 $ydev tp$sfx vcmfb [list [concat $size(cmfb_p) p2b]] 1 [lindex $r 1]]
        set uvcmfb2 [lindex $r 1]
        set r [ca_group $s [expr {[lindex $r 2] + 0.6}] $ydev $out bp$sfx [list [concat $size(cmfb_nlvt) p2]] 1]
        set uout [lindex $r 0]
        set ubp0 [lindex $r 1]
        set r [ca_group $s 0 $ydev bp$sfx vcm [list [concat $size(cmfb_nlvt) p1]] 1 [lindex $r 1]]
        set r [ca_group $s 0 $ydev vcm bp$sfx [list [concat $size(cmfb_p) p1b]] 1 [lindex $r 1]]
        set ubp1 [lindex $r 1]
        set r [ca_group $s 0 $ydev bp$sfx $out [list [concat $size(cmfb_p) p2b]] 1 [lindex $r 1]]
        set uout2 [lindex $r 1]
        set u [expr {[lindex $r 2] + 0.6}]

        # transmission gates
        set tg [list \
            $out vcm [list [concat $size(output_n) res] [concat $size(output_p) resb]] \
            $other bot3$sfx [list [concat $size(output_n) p1] [concat $size(output_p) p1b]] \
            bot3$sfx vcm [list [concat $size(output_n) p2] [concat $size(output_p) p2b]] \
            bot1a$sfx vcm [list [concat $size(output_n) p2] [concat $size(output_p) p2b]] \
            $in bot1a$sfx [list [concat $size(input_n) p1] [concat $size(input_p) p1b]] \
            bot1b$sfx vcm [list [concat $size(output_n) p2] [concat $size(output_p) p2b]] \
            $in bot1b$sfx [list [concat $size(input_n) p1r] [concat $size(input_p) p1rb]]]
        foreach {a b devs} $tg {
            set r [ca_group $s $u $ydev $a $b $devs]
            set u [expr {[lindex $r 2] + 0.6}]
        }
        set ca_end [expr {max($ca_end, $u)}]

        # sense and refresh caps of the cmfb
        set uc [expr {$uvcmfb - 1.0 + $sense / 2.0 + 0.535}]
        ca_place cs$sfx [expr {$s * $uc}] $ysense [expr {$s < 0}] sky130::sky130_fd_pr__cap_mim_m3_1 cs$sfx w $sense l $sense
        set ccap($s) $uc
        set plate_top [expr {$ysense - $sense / 2.0 + 0.195}]
        set special [list $uvcmfb [list metal4 $plate_top] $uvcmfb2 [list metal4 $plate_top]]
        if {$uvcmfb2 > $uc + $sense / 2.0 - 0.5} {
            error "second vcmfb riser falls outside its sense cap"
        }
        if {$uout > $uc + $sense / 2.0 + 0.5} {
            error "cmfb output tap falls outside its sense cap"
        }
        ca_urect metal3 $s [expr {$uout - 0.3}] [expr {$ytab - 0.3}] [expr {$uout + 0.3}] [expr {$ysense - $half_sense + 0.1}]
        lappend special $uout [list metal3 $ytab]
        set ustrip [expr {$uc + $sense / 2.0 + 0.67}]
        ca_urect metal4 $s [expr {$ustrip - 0.24}] [expr {$ysense + $sense / 2.0}] [expr {$ustrip + 0.24}] $ybbus($out)
        ca_via 3 [expr {$s * $ustrip}] $ybbus($out)
        ca_extend $out [expr {$s * $ustrip}]
        if {$uout2 < $ustrip + 1.0} {
            error "cmfb output riser runs into the sense cap"
        }

        set ur [expr {$utp + 1.0}]
        ca_place cr$sfx [expr {$s * $ur}] $yrefresh [expr {$s < 0}] sky130::sky130_fd_pr__cap_mim_m3_1 cr$sfx w $refresh l $refresh
        lappend special $utp [list metal4 [expr {$yrefresh + $refresh / 2.0 - 0.195}]]

        # the second tp riser joins the first on a metal4 bar above the refresh cap
        set ybar [expr {$ycollect - 1.0}]
        ca_urect metal4 $s [expr {$utp - 0.25}] [expr {$ybar - 0.25}] [expr {$utp2 + 0.25}] [expr {$ybar + 0.25}]
        lappend special $utp2 [list metal4 [expr {$ybar - 0.25}]]

        set utab [expr {$ur + 2.6}]
        ca_urect metal3 $s [expr {$utab - 0.3}] [expr {$yrefresh + $half_refresh - 0.1}] [expr {$utab + 0.3}] [expr {$ycollect + 0.25}]
        ca_urect metal3 $s [expr {min($utab, $ubp0) - 0.25}] [expr {$ycollect - 0.25}] [expr {max($ubp1, $ubp0) + 0.25}] [expr {$ycollect + 0.25}]
        lappend special $ubp0 [list metal3 $ycollect] $ubp1 [list metal3 $ycollect]
        set spec($s) $special
    }

    # vcmfb on metal5 from the sense caps up the axis
    set uvia [expr {$ccap(1) - $sense / 2.0 - 0.535 + 1.5}]
    ca_rect metal5 [expr {-$uvia - 0.8}] [expr {$ysense - 0.8}] [expr {$uvia + 0.8}] [expr {$ysense + 0.8}]
    ca_via 4 [expr {-$uvia}] $ysense
    ca_via 4 $uvia $ysense
    ca_rect metal5 -0.8 [expr {$ysense - 0.8}] 0.8 [expr {$yvcmfb + 0.8}]
    ca_via 43 0 $yvcmfb
    ca_rect metal3 -0.3 $yvcmfb 0.3 -4.0
    ca_label vcmfb metal3 0 -4.1

    # bottom risers, gates and supply straps
    foreach r $ca_risers {
        lassign $r s u ys net
        set target {}
        foreach {us t} $spec($s) {
            if {abs($us - $u) < 0.01} {set target $t}
        }
        if {$target eq {}} {
            if {[info exists ybbus($net)]} {
                set target [list metal3 $ybbus($net)]
                ca_extend $net [expr {$s * $u}]
            } else {
                set target [list metal2 $ybot($net)]
            }
        }
        ca_riser $s $u $ys $target metal4
    }
    foreach g $ca_gates {
        lassign $g s u yp net
        set x [expr {$s * $u}]
        ca_rect metal1 [expr {$x - 0.15}] [expr {$ybot($net) - 0.16}] [expr {$x + 0.15}] $yp
        ca_via 1 $x $ybot($net)
    }
    foreach b $ca_bars {
        lassign $b s u yb ptype
        set x [expr {$s * $u}]
        if {$ptype} {
            ca_rect metal1 [expr {$x - 0.3}] $yb [expr {$x + 0.3}] [expr {$yvss - 0.81}]
            ca_via 1 $x [expr {$yvss - 0.81}]
            ca_rect metal2 [expr {$x - 0.16}] [expr {$yvss - 0.81}] [expr {$x + 0.16}] $yvdd
            ca_via 1 $x $yvdd
        } else {
            ca_rect metal1 [expr {$x - 0.3}] $yb [expr {$x + 0.3}] [expr {$yvss + 0.5}]
        }
    }

    # plate and reset switches above the array
    set ca_risers {}
    set ca_gates {}
    set ca_bars {}
    set top_end 0
    foreach s {-1 1} {
        set sfx [expr {$s < 0 ? "n" : "p"}]
        set u 27.0
        set sw [list \
            x$sfx vcmx [list [concat $size(reset) res]] \
            x$sfx top3$sfx [list [concat $size(plate) p2]] \
            vcmx top3$sfx [list [concat $size(plate) p1e]] \
            x$sfx top1a$sfx [list [concat $size(plate) p2]] \
            vcmx top1a$sfx [list [concat $size(plate) p1e]] \
            x$sfx top1b$sfx [list [concat $size(plate) p2r]] \
            vcmx top1b$sfx [list [concat $size(plate) p1e]]]
        foreach {a b devs} $sw {
            set r [ca_group $s $u $ysw $a $b $devs]
            set u [expr {[lindex $r 2] + 0.6}]
        }
        set top_end [expr {max($top_end, $u)}]
    }
    foreach r $ca_risers {
        lassign $r s u ys net
        if {$net in {xn xp}} {set net ${net}_[expr {$s < 0 ? "l" : "r"}]}
        if {[info exists ytbus($net)]} {
            set target [list metal4 $ytbus($net)]
        } elseif {[info exists yline($net)]} {
            set target [list metal4 $yline($net)]
        } else {
            set target [list metal2 $ytop($net)]
        }
        if {[lindex $target 0] eq "metal4"} {ca_extend $net [expr {$s * $u}]}
        ca_riser $s $u $ys $target metal3
    }
    foreach g $ca_gates {
        lassign $g s u yp net
        set x [expr {$s * $u}]
        ca_rect metal1 [expr {$x - 0.15}] [expr {$ytop($net) - 0.16}] [expr {$x + 0.15}] $yp
        ca_via 1 $x $ytop($net)
    }
    foreach b $ca_bars {
        lassign $b s u yb ptype
        set x [expr {$s * $u}]
        ca_rect metal1 [expr {$x - 0.3}] $yb [expr {$x + 0.3}] $yrail_top
    }

    # buses and summing lines
    foreach net $tnets {
        lassign [dict get $ca_span $net] a b
        ca_rect metal4 [expr {$a - 0.8}] [expr {$ytbus($net) - 0.7}] [expr {$b + 0.8}] [expr {$ytbus($net) + 0.7}]
    }
    lassign [dict get $ca_span xn_l] a b
    ca_rect metal4 [expr {$a - 0.8}] [expr {$yline(xn_l) - 0.7}] -1.25 [expr {$yline(xn_l) + 0.7}]
    lassign [dict get $ca_span xn_r] a b
    ca_rect metal4 1.25 [expr {$yline(xn_r) - 0.7}] [expr {$b + 0.8}] [expr {$yline(xn_r) + 0.7}]
    lassign [dict get $ca_span xp_l] a b
    ca_rect metal4 [expr {$a - 0.8}] [expr {$yline(xp_l) - 0.7}] 0.75 [expr {$yline(xp_l) + 0.7}]
    lassign [dict get $ca_span xp_r] a b
    ca_rect metal4 0.25 [expr {$yline(xp_r) - 0.7}] [expr {$b + 0.8}] [expr {$yline(xp_r) + 0.7}]

    # crossing at the axis: xp turns on metal4, xn passes under it on metal3
    ca_rect metal4 0.25 $yline(xp_l) 0.75 $yline(xp_r)
    ca_via 3 -1.5 $yline(xn_l)
    ca_via 3 1.5 $yline(xn_r)
    ca_rect metal3 -1.75 $yline(xn_r) -1.25 $yline(xn_l)
    ca_rect metal3 -1.75 [expr {$yline(xn_r) - 0.25}] 1.75 [expr {$yline(xn_r) + 0.25}]
    foreach net $bnets {
        lassign [dict get $ca_span $net] a b
        ca_rect metal3 [expr {$a - 0.4}] [expr {$ybbus($net) - 0.4}] [expr {$b + 0.4}] [expr {$ybbus($net) + 0.4}]
    }
    ca_via 3 -8.0 $yline(xn_l)
    ca_rect metal3 -8.3 $yline(xn_l) -7.7 -4.0
    ca_label xn metal3 -8.0 -4.1
    ca_via 3 8.0 $yline(xp_r)
    ca_rect metal3 7.7 $yline(xp_r) 8.3 -4.0
    ca_label xp metal3 8.0 -4.1

    # dummy ring, its vss spine at each end, and the rails
    set ydt [expr {$ycentre + 2.5 * $pitch}]
    set ydb [expr {$ycentre - 2.5 * $pitch}]
    set xd [expr {4.5 * $pitch}]
    set uspine [expr {max($ca_end, $top_end, $xd + $wm + 1.0) + 1.5}]
    ca_rect metal4 [expr {-$uspine}] [expr {$ydt - 1.0}] $uspine [expr {$ydt + 1.0}]
    ca_rect metal4 [expr {-$uspine}] [expr {$ydb - 1.0}] $uspine [expr {$ydb + 1.0}]
    foreach s {-1 1} {
        ca_urect metal4 $s [expr {$xd - 1.0}] $ydb [expr {$xd + 1.0}] $ydt
        ca_urect metal4 $s [expr {$uspine - 0.5}] [expr {$yvss + 0.5}] [expr {$uspine + 0.5}] [expr {$yrail_top + 0.5}]
        ca_via 321 [expr {$s * $uspine}] [expr {$yvss + 0.5}]
        ca_via 321 [expr {$s * $uspine}] [expr {$yrail_top + 0.5}]
        ca_via 32 [expr {$s * $uspine}] $yshield
    }

    # grounded metal4 in each column gap, so that no top plate sees the bottom-plate strap of its neighbour;
    # the strap ends 1.26 um short of the gap's centre line and the next top plate starts 1.635 um past it
    for {set k 1} {$k < 5} {incr k} {
        set u [expr {$k * $pitch + 0.19}]
        foreach s {-1 1} {
            ca_urect metal4 $s [expr {$u - 0.5}] $ydb [expr {$u + 0.5}] $ydt
        }
    }

    # grounded metal2 between the top phase lines and the top-plate buses
    ca_rect metal2 [expr {-$uspine - 0.2}] [expr {$yshield - 0.25}] [expr {$uspine + 0.2}] [expr {$yshield + 0.25}]

    # phase lines and vcmx that also serve the top row rise at both ends
    set side_nets {p1e p2 p2r res vcmx}
    set i 0
    foreach net $side_nets {
        set uside($net) [expr {$uspine + 2.0 + 1.2 * $i}]
        incr i
    }
    set left_pins {p1 p1b p1r p1rb inp vcm}
    set right_pins {p2b resb inn vbcm}
    set upin0 [expr {$uside(vcmx) + 1.5}]
    set uend [expr {$upin0 + 1.2 * [llength $left_pins] + 0.5}]
    set ca_edge(ports) {}
    set ca_edge(rails) $uend
    foreach s {-1 1} {
        foreach net $side_nets {
            set x [expr {$s * $uside($net)}]
            ca_rect metal3 [expr {$x - 0.25}] $ybottom [expr {$x + 0.25}] [expr {$ytop($net) + 0.25}]
            ca_via 2 $x $ytop($net)
            if {[info exists ybot($net)]} {ca_via 2 $x $ybot($net)}
            if {$s < 0} {
                ca_label $net metal3 $x [expr {$ybottom + 0.1}]
                lappend ca_edge(ports) $net $x
            }
        }
    }
    foreach s {-1 1} pins [list $left_pins $right_pins] {
        set i 0
        foreach net $pins {
            set x [expr {$s * ($upin0 + 1.2 * $i)}]
            ca_rect metal3 [expr {$x - 0.25}] $ybottom [expr {$x + 0.25}] [expr {$ybot($net) + 0.25}]
            ca_via 2 $x $ybot($net)
            ca_label $net metal3 $x [expr {$ybottom + 0.1}]
            lappend ca_edge(ports) $net $x
            incr i
        }
    }
    foreach net $lines {
        ca_rect metal2 [expr {-$uend}] [expr {$ybot($net) - 0.25}] $uend [expr {$ybot($net) + 0.25}]
    }
    foreach net {p1e p2 p2r res vcmx} {
        ca_rect metal2 [expr {-$uside($net) - 0.25}] [expr {$ytop($net) - 0.25}] [expr {$uside($net) + 0.25}] [expr {$ytop($net) + 0.25}]
    }
    ca_rect metal1 [expr {-$uend}] [expr {$yvss - 0.5}] $uend [expr {$yvss + 0.5}]
    ca_rect metal1 [expr {-$uend}] [expr {$yvdd - 0.5}] $uend [expr {$yvdd + 0.5}]
    ca_rect metal1 [expr {-$uend}] [expr {$yrail_top - 0.5}] $uend [expr {$yrail_top + 0.5}]
    foreach s {-1 1} {
        set x [expr {$s * ($uend - 0.3)}]
        ca_label vss metal1 $x $yvss
        ca_label vdd metal1 $x $yvdd
        ca_label vss metal1 $x $yrail_top
    }

    select clear
    writeall force core_array
    snap $snap_before
}

proc core_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc core_port {net layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# ports that the parts bring to their outer edges, with the x of each; the array's follow its width
proc core_edge_ports {} {
    global ca_edge
    return [dict create array $ca_edge(ports) ota {pd -24 vbp -16 vcp -8 vcn 7 vbn 16}]
}

proc core_draw {} {
    global ca_edge
    ota_part_draw
    array_part_draw

    # the array's top edge lies 4 um below the ota's bottom edge
    cellname create sh_core
    load sh_core
    set old_snap [snap]
    snap internal
    box 0 0 0 0
    getcell core_ota child 0 0 parent 0 0
    getcell core_array child 0 0 parent 0 0

    # nets that cross between the parts
    foreach {net x w} {outp -24 1.0 xn -8 0.6 vcmfb 0 0.6 xp 8 0.6 outn 24 1.0} {
        core_port $net metal3 [expr {$x - $w / 2.0}] -4 [expr {$x + $w / 2.0}] 0
    }

    # supply straps outside the array, one pair a side
    set rails [ota_grid $ca_edge(rails)]
    foreach side {-1 1} {
        set vss_in [ota_grid [expr {$side * ($rails + 1.88)}]]
        set vss_out [ota_grid [expr {$side * ($rails + 3.88)}]]
        set vdd_in [ota_grid [expr {$side * ($rails + 5.88)}]]
        set vdd_out [ota_grid [expr {$side * ($rails + 7.88)}]]
        set edge [expr {$side * $rails}]
        set ota_edge [expr {$side * 60.0}]

        core_rect metal2 [expr {min($vss_in, $vss_out)}] -193.66 [expr {max($vss_in, $vss_out)}] 3.0
        core_rect metal2 [expr {min($ota_edge, $vss_out)}] 1.4 [expr {max($ota_edge, $vss_out)}] 3.0
        foreach {bottom top} {-13.6 -12.6 -193.66 -192.66} {
            core_rect metal1 [expr {min($edge, $vss_out)}] $bottom [expr {max($edge, $vss_out)}] $top
            core_rect via1 [expr {min($vss_in, $vss_out)}] $bottom [expr {max($vss_in, $vss_out)}] $top
        }

        core_rect metal2 [expr {min($vdd_in, $vdd_out)}] -192.06 [expr {max($vdd_in, $vdd_out)}] 127.1
        core_rect metal2 [expr {min($ota_edge, $vdd_out)}] 125.5 [expr {max($ota_edge, $vdd_out)}] 127.1
        core_rect metal1 [expr {min($edge, $vdd_out)}] -192.06 [expr {max($edge, $vdd_out)}] -191.06
        core_rect via1 [expr {min($vdd_in, $vdd_out)}] -192.06 [expr {max($vdd_in, $vdd_out)}] -191.06
    }
    core_port vss metal2 [ota_grid [expr {-$rails - 3.88}]] -100.0 [ota_grid [expr {-$rails - 1.88}]] -98.0
    core_port vdd metal2 [ota_grid [expr {-$rails - 7.88}]] -100.0 [ota_grid [expr {-$rails - 5.88}]] -98.0

    # ports at the outer edges of the parts
    set edges [core_edge_ports]
    foreach {net x} [dict get $edges array] {
        core_port $net metal3 [ota_grid [expr {$x - 0.25}]] -234.65 [ota_grid [expr {$x + 0.25}]] -233.65
    }
    foreach {net x} [dict get $edges ota] {
        core_port $net metal3 [expr {$x - 0.2}] 126.1 [expr {$x + 0.2}] 127.1
    }

    select clear
    snap $old_snap
    writeall force sh_core
    gds write sh_core.gds
}

core_draw
quit -noprompt
