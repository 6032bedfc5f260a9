# Dauro core layout: tia, shunt, peakdet and ota5t, from the kit's Magic device generators.
# Run by `make layout`; writes build/layout/CELL.gds for each cell and core.gds with all four.

set output_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output_dir
units microns
snap internal
drc off

# ---------------------------------------------------------------------------
# Drawing helpers (all coordinates in um)

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Via area (x1 y1 x2 y2) with both metals grown around it
proc via {layer x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Square via centred on a point
proc via_at {layer x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    via $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Port label on metal in the current top cell
proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# Substrate tie: p+ strip with contacts and Metal1 on top
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Well tie: n+ strip in NWell; the kit's deck wants it 1 um wide (NBL.a)
proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Place a generated cell with its origin at x y
proc place {name generator x y params} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$params
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [grid $x]um [grid $y]um]
    select cell $instance
    identify $name
    select clear
    return $cell
}

# One multi-finger MOS centred on x, its diffusion centred on y. w is the finger width.
# dir up: gate contacts above the fingers, dir down: below. Metal2 runs over every
# source and drain contact unless vias is 0, and the contacts cover the middle coverage
# percent of each finger. Returns the contact columns and the gate strap's height.
proc mos {name type x y w l nf dir {vias 100} {coverage 100}} {
    if {$dir eq "up"} {
        set topc 1; set botc 0; set sign 1
    } else {
        set topc 0; set botc 1; set sign -1
    }
    # the generator centres the bounding box, not the diffusion
    set shift [expr {-$sign * (0.37 - 0.18) / 2.0}]
    place $name sg13g2::sg13_lv_$type $x [expr {$y - $shift}] \
        [list w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc $topc botc $botc \
             viagate 0 viasrc $vias viadrn $vias diffcov $coverage doports 0]
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [grid [expr {$x + ($k - $nf / 2.0) * $pitch}]]
    }
    # narrow fingers leave too little Metal1 on a contact (M1.d)
    if {$w < 0.6} {
        foreach column $columns {
            rect m1 [expr {$column - 0.24}] [expr {$y - 0.1}] [expr {$column + 0.24}] [expr {$y + 0.1}]
        }
    }
    set drains {}
    set sources {}
    set k 0
    foreach column $columns {
        if {$k % 2 == 0} {lappend drains $column} else {lappend sources $column}
        incr k
    }
    set reach [expr {($w - 0.14) * $coverage / 200.0}]
    return [dict create columns $columns drains $drains sources $sources \
        contact_top [expr {$y + $reach}] contact_bottom [expr {$y - $reach}] \
        strap [grid [expr {$y + $sign * ($w / 2.0 + 0.22)}]] \
        top [expr {$y + $w / 2.0}] bottom [expr {$y - $w / 2.0}] \
        left [lindex $columns 0] right [lindex $columns end] pitch $pitch]
}

# Gate strap taken out sideways in Metal1 to a via1 at pin_x; returns pin_x
proc gate_pin {device side {offset 0.6}} {
    set strap [dict get $device strap]
    if {$side eq "right"} {
        set edge [dict get $device right]
        set pin_x [expr {$edge + $offset}]
    } else {
        set edge [dict get $device left]
        set pin_x [expr {$edge - $offset}]
    }
    hwire m1 $strap $edge $pin_x 0.16
    via_at via1 $pin_x $strap
    return $pin_x
}

# Gate strap taken out sideways in Metal1 only, to x
proc gate_m1 {device side x} {
    set strap [dict get $device strap]
    set edge [dict get $device [expr {$side eq "right" ? "right" : "left"}]]
    hwire m1 $strap $edge $x 0.16
}

# Metal2 columns of a device extended to y (joining the contact strips)
proc extend {device which y {width 0.3}} {
    set middle [expr {([dict get $device top] + [dict get $device bottom]) / 2.0}]
    foreach x [dict get $device $which] {
        vwire m2 $x $middle $y $width
    }
}

# via2 between a metal2 column and a metal3 bus
proc tap_bus {x y} {
    via_at via2 $x $y
}

# Via stack from Metal2 up to top (m3 to m6) at a point
proc stack {x y top} {
    via_at via2 $x $y 0.3
    if {$top eq "m3"} return
    via_at via3 $x $y 0.3
    if {$top eq "m4"} return
    via_at via4 $x $y 0.3
    if {$top eq "m5"} return
    # TopVia1 needs wide pads on both sides
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# MIM capacitor centred on x y; returns the points (Metal2) of its top and bottom plates.
# The top plate leaves in TopMetal1 to the left, the bottom plate in Metal5 downwards.
proc mim {name x y size} {
    place $name sg13g2::cap_cmim $x $y [list w $size l $size doports 0]
    set half [expr {$size / 2.0}]
    set top_x [expr {$x - $half - 1.6}]
    rect m6 $top_x [expr {$y - 1.0}] [expr {$x - $half + 0.2}] [expr {$y + 1.0}]
    stack $top_x $y m6
    set bottom_y [expr {$y - $half - 1.3}]
    rect m5 [expr {$x - 0.6}] [expr {$bottom_y - 0.2}] [expr {$x + 0.6}] [expr {$y - $half}]
    stack $x $bottom_y m5
    return [list $top_x $y $x $bottom_y]
}

# Straight rppd segment centred on x y; returns the heights of its two end pads
proc resistor {name x y w l} {
    place $name sg13g2::rppd $x $y [list w $w l $l m 1 nx 1 guard 0 bar 0 doports 0]
    set end [expr {$l / 2.0 + 0.24}]
    return [list [expr {$y - $end}] [expr {$y + $end}]]
}

# ---------------------------------------------------------------------------
# ota5t: NMOS pair on a tail, PMOS mirror load

# total width, length, fingers (from xschem/ota5t.sch)
set ota_tail {7.5 0.5 3}
set ota_pair {40 2 8}
set ota_load {32 2 8}
# fingers a unit; pair and load share their drain columns, so keep their l equal
set ota_unit 2

proc draw_ota5t {} {
    global ota_tail ota_pair ota_load ota_unit
    lassign $ota_tail tail_w tail_l tail_nf
    lassign $ota_pair pair_w pair_l pair_nf
    lassign $ota_load load_w load_l load_nf

    cellname create ota5t
    load ota5t

    # common-centroid order, a dummy at each end
    set units [expr {2 * $pair_nf / $ota_unit}]
    set order [concat dummy {*}[lrepeat [expr {$units / 4}] A B B A] dummy]

    set pitch [expr {$ota_unit * ($pair_l + 0.38) + 1.4}]
    set x0 4.0

    # heights
    set y_vss 0.25
    set y_tail_dev 2.75
    set y_tail 5.0
    set y_pair [expr {5.6 + $pair_w / $pair_nf / 2.0}]
    set y_pair_top [expr {$y_pair + $pair_w / $pair_nf / 2.0}]
    set bus(inp) [expr {$y_pair_top + 1.0}]
    set bus(inn) [expr {$bus(inp) + 0.7}]
    set bus(mir) [expr {$bus(inn) + 0.7}]
    set bus(out) [expr {$bus(mir) + 0.7}]
    set load_strap [expr {$bus(out) + 0.9}]
    set y_load [expr {$load_strap + 0.22 + $load_w / $load_nf / 2.0}]
    set y_vdd [expr {$y_load + $load_w / $load_nf / 2.0 + 1.5}]

    set x_last [expr {$x0 + ([llength $order] - 1) * $pitch}]
    set x_right [expr {$x_last + $pitch / 2.0 + 0.5}]

    # rails and ties
    ptap 0.5 [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    via via1 0.7 [expr {$y_vss - 0.15}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.15}]
    hwire m2 $y_vss 0.2 $x_right 0.6
    ntap 0.5 [expr {$y_vdd - 0.5}] $x_right [expr {$y_vdd + 0.5}]
    via via1 0.7 [expr {$y_vdd - 0.3}] [expr {$x_right - 0.2}] [expr {$y_vdd + 0.3}]
    hwire m2 $y_vdd 0.2 $x_right 0.8
    rect nwell 0.1 [expr {$load_strap - 0.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.9}]

    # tail
    set tail [mos xmt nmos [expr {($x0 + $x_last) / 2.0}] $y_tail_dev \
        [expr {$tail_w / $tail_nf}] $tail_l $tail_nf up]
    extend $tail sources $y_vss
    extend $tail drains $y_tail
    gate_m1 $tail left 0.5
    hwire m2 $y_tail [expr {$x0 - $pitch / 2.0}] [expr {$x_last + $pitch / 2.0}] 0.4

    # buses
    foreach net {inp inn mir out} {
        hwire m3 $bus($net) 0.2 [expr {$x_last + $pitch / 2.0}] 0.4
    }

    set i 0
    foreach kind $order {
        set x [expr {$x0 + $i * $pitch}]
        set pair [mos xp$i nmos $x $y_pair [expr {$pair_w / $pair_nf}] $pair_l $ota_unit up]
        set load [mos xl$i pmos $x $y_load [expr {$load_w / $load_nf}] $load_l $ota_unit down]
        set pair_gate [gate_pin $pair right]
        set load_gate [gate_pin $load right]
        extend $pair sources $y_tail
        extend $load sources $y_vdd
        if {$kind eq "dummy"} {
            # dummies are shorted to the tail and to vdd
            extend $pair drains $y_tail
            vwire m2 $pair_gate $y_tail [dict get $pair strap]
            extend $load drains $y_vdd
            vwire m2 $load_gate [dict get $load strap] $y_vdd
        } else {
            set drain [expr {$kind eq "A" ? "mir" : "out"}]
            set input [expr {$kind eq "A" ? "inp" : "inn"}]
            extend $pair drains [expr {$bus(out) + 0.2}]
            extend $load drains [expr {$bus(mir) - 0.2}]
            foreach column [dict get $pair drains] {tap_bus $column $bus($drain)}
            vwire m2 $pair_gate [dict get $pair strap] [expr {$bus($input) + 0.2}]
            tap_bus $pair_gate $bus($input)
            vwire m2 $load_gate [expr {$bus(mir) - 0.2}] [dict get $load strap]
            tap_bus $load_gate $bus(mir)
        }
        incr i
    }

    pin vss m2 0.4 $y_vss
    pin vdd m2 0.4 $y_vdd
    pin vbn m1 0.6 [dict get $tail strap]
    foreach net {inp inn out} {
        pin $net m3 0.4 $bus($net)
    }
}

# ---------------------------------------------------------------------------
# peakdet: divider level shift, active diode on the hold cap, droop source

# resistor w l, segments each; capacitor sides; MOS w l
set peak_r {0.5 192}
set peak_segments 6
set peak_c1 7.9
set peak_c2 7
set peak_ch 29
set peak_msh {0.3 0.5}
set peak_mx {0.3 0.5}
set peak_m2 {2 0.5}
set peak_m1 {4 0.5}
set peak_mr {0.5 0.5}

# Series rppd strips joined alternately at the ends; start is the free end of the first
proc chain {xs bottom top start} {
    set side [expr {$start eq "bottom" ? "top" : "bottom"}]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        hwire m2 [expr {$side eq "top" ? $top : $bottom}] [lindex $xs $k] [lindex $xs $k+1]
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    return $side
}

proc draw_peakdet {} {
    global peak_r peak_segments peak_c1 peak_c2 peak_ch peak_msh peak_mx peak_m2 peak_m1 peak_mr
    cellname create peakdet
    load peakdet

    # divider: R1 split around R2 so both see the same gradient
    lassign $peak_r r_w r_l
    set segment [expr {$r_l / $peak_segments}]
    set r_mid [expr {4.0 + $segment / 2.0}]
    set half [expr {$peak_segments / 2}]
    set xs {}
    for {set j 0} {$j < 2 * $peak_segments} {incr j} {
        lappend xs [expr {1.5 + 1.2 * $j}]
        lassign [resistor xr$j [lindex $xs end] $r_mid $r_w $segment] pad_bottom pad_top
    }
    set r1a [lrange $xs 0 [expr {$half - 1}]]
    set r2 [lrange $xs $half [expr {$half + $peak_segments - 1}]]
    set r1b [lrange $xs [expr {$half + $peak_segments}] end]
    chain $r1a $pad_bottom $pad_top bottom
    chain $r2 $pad_bottom $pad_top bottom
    chain $r1b $pad_bottom $pad_top top
    # R1's halves joined over R2
    set y_jump [expr {$pad_top + 1.0}]
    foreach x [list [lindex $r1a end] [lindex $r1b 0]] {
        vwire m2 $x $pad_top $y_jump
        tap_bus $x $y_jump
    }
    hwire m3 $y_jump [lindex $r1a end] [lindex $r1b 0] 0.4

    # rails
    set y_vss 1.0
    set x_right [expr {50.0 + $peak_ch + 2.0}]
    ptap 0.5 [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    via via1 0.7 [expr {$y_vss - 0.15}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.15}]
    hwire m2 $y_vss 0.2 $x_right 0.6

    # capacitors
    lassign [mim xc2 23.5 9.0 $peak_c2] c2_top_x c2_top_y c2_bottom_x c2_bottom_y
    set c1_y [expr {9.0 + $peak_c2 / 2.0 + $peak_c1 / 2.0 + 4.5}]
    lassign [mim xc1 23.0 $c1_y $peak_c1] c1_top_x c1_top_y c1_bottom_x c1_bottom_y
    set ch_x [expr {50.0 + $peak_ch / 2.0}]
    set ch_y [expr {4.0 + $peak_ch / 2.0 + 1.5}]
    lassign [mim xch $ch_x $ch_y $peak_ch] ch_top_x ch_top_y ch_bottom_x ch_bottom_y
    foreach x [list $c2_bottom_x $ch_bottom_x] y [list $c2_bottom_y $ch_bottom_y] {
        vwire m2 $x $y_vss $y
    }
    # C1's bottom plate meets C2's top plate in Metal5
    set c1_plate [expr {$c1_y - $peak_c1 / 2.0 - 0.6}]
    rect m5 [expr {$c2_top_x - 0.3}] $c2_top_y [expr {$c2_top_x + 0.3}] [expr {$c1_plate + 1.0}]
    rect m5 [expr {$c2_top_x - 0.3}] [expr {$c1_plate + 0.4}] [expr {$c1_bottom_x}] [expr {$c1_plate + 1.0}]

    # transistors: NMOS up, PMOS down, tracks between them
    set y_n 6.0
    set track(vbn) 8.5
    set track(ls) 9.2
    set track(x) 9.9
    set track(pk) 10.6
    set strap_p 11.6
    foreach net {vbn ls x pk} {set reach($net) {}}

    lassign $peak_msh w l
    set msh [mos xmsh nmos 30.0 $y_n $w $l 1 up]
    lassign $peak_mx w l
    set mx [mos xmx nmos 33.0 $y_n $w $l 1 up]
    lassign $peak_m2 w l
    set m2 [mos xm2 nmos 36.0 [expr {$y_n + $w / 2.0 - 0.15}] $w $l 1 up]
    foreach device [list $msh $mx $m2] drain {ls x pk} gate {vbn vbn x} {
        extend $device sources $y_vss
        extend $device drains [expr {$track($drain) + 0.2}]
        tap_bus [dict get $device drains] $track($drain)
        set pin [gate_pin $device right]
        vwire m2 $pin [dict get $device strap] [expr {$track($gate) + 0.2}]
        tap_bus $pin $track($gate)
        lappend reach($drain) [dict get $device drains]
        lappend reach($gate) $pin
    }

    lassign $peak_m1 w l
    set m1 [mos xm1 pmos 39.5 [expr {$strap_p + 0.22 + $w / 2.0}] $w $l 1 down]
    lassign $peak_mr w l
    set mr [mos xmr pmos 44.5 [expr {$strap_p + 0.22 + $w / 2.0}] $w $l 1 down]

    # M1 in its own well on pk
    set m1_top [dict get $m1 top]
    rect nwell 37.9 [expr {$strap_p - 0.6}] 42.0 [expr {$m1_top + 2.4}]
    ntap 38.4 [expr {$m1_top + 0.8}] 41.4 [expr {$m1_top + 1.8}]
    set m1_source [dict get $m1 sources]
    vwire m2 $m1_source [expr {$track(pk) - 0.2}] [expr {$m1_top + 1.3}]
    via_at via1 $m1_source [expr {$m1_top + 1.3}]
    tap_bus $m1_source $track(pk)
    extend $m1 drains [expr {$track(x) - 0.2}]
    tap_bus [dict get $m1 drains] $track(x)
    set pin [gate_pin $m1 right]
    vwire m2 $pin [expr {$track(ls) - 0.2}] [dict get $m1 strap]
    tap_bus $pin $track(ls)
    lappend reach(pk) $m1_source
    lappend reach(x) [dict get $m1 drains]
    lappend reach(ls) $pin

    # droop source MR in the vdd well
    set mr_top [dict get $mr top]
    set y_vdd [expr {$mr_top + 1.3}]
    rect nwell 43.0 [expr {$strap_p - 0.6}] 47.5 [expr {$y_vdd + 0.9}]
    ntap 43.5 [expr {$y_vdd - 0.5}] 47.0 [expr {$y_vdd + 0.5}]
    via via1 43.7 [expr {$y_vdd - 0.3}] 46.8 [expr {$y_vdd + 0.3}]
    hwire m2 $y_vdd 43.5 47.0 0.8
    extend $mr sources $y_vdd
    extend $mr drains [expr {$track(pk) - 0.2}]
    tap_bus [dict get $mr drains] $track(pk)
    lappend reach(pk) [dict get $mr drains]
    set vbp_pin [gate_pin $mr right]
    vwire m2 $vbp_pin [expr {$track(vbn)}] [dict get $mr strap]

    # tracks
    foreach net {vbn x} {
        hwire m3 $track($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] 0.4
    }
    # ls from the divider's middle and C2's top plate
    set ls_end [lindex $r2 end]
    set r1_end [lindex $r1b end]
    set y_ls [expr {$pad_bottom - 0.9}]
    foreach x [list $ls_end $r1_end] {
        vwire m2 $x $y_ls $pad_bottom
        tap_bus $x $y_ls
    }
    hwire m3 $y_ls $ls_end $c2_top_x 0.4
    vwire m3 $c2_top_x $y_ls $track(ls) 0.4
    hwire m3 $track(ls) $c2_top_x [expr {[tcl::mathfunc::max {*}$reach(ls)] + 0.2}] 0.4
    # pk on to the hold capacitor
    hwire m3 $track(pk) [expr {[tcl::mathfunc::min {*}$reach(pk)] - 0.2}] $ch_top_x 0.4
    vwire m3 $ch_top_x $track(pk) $ch_top_y 0.4
    # sig from R1's start up to C1's top plate in Metal4
    set y_sig [expr {$pad_bottom - 1.6}]
    set sig_x [lindex $r1a 0]
    vwire m2 $sig_x $y_sig $pad_bottom
    tap_bus $sig_x $y_sig
    hwire m3 $y_sig 0.5 $c1_top_x 0.4
    via_at via3 $c1_top_x $y_sig 0.3
    vwire m4 $c1_top_x $y_sig $c1_top_y 0.4
    # R2's grounded end
    set r2_start [lindex $r2 0]
    vwire m2 $r2_start $y_vss $pad_bottom

    pin vss m2 0.4 $y_vss
    pin vdd m2 45.0 $y_vdd
    pin sig m3 0.7 $y_sig
    pin pk m3 [expr {$ch_top_x - 0.5}] $track(pk)
    pin vbn m3 [expr {[tcl::mathfunc::min {*}$reach(vbn)]}] $track(vbn)
    pin vbp m2 $vbp_pin $track(vbn)
}

# ---------------------------------------------------------------------------
# tia: M1 common source, MP load, Rf feedback

# total width, length, fingers; Rf w l (from xschem/tia.sch)
set tia_m1 {160 0.13 16}
set tia_mp {1600 0.5 80}
set tia_rf {1 5}
# slices of the replica's size (tia_rep has 1/8 of M1 and MP), two slices an MP device
set tia_slices 8
set tia_pair 2
# room between MP devices for a well tie
set tia_gap 3.0
# MP's contacts cover only the middle half of each finger, because its contact columns
# and their fringe to the gates made most of out's wiring. The uncontacted ends drop
# about a millivolt.
set tia_mp_coverage 50

# out stays on Metal1 between the rows: MP's drains reach down and M1's drains reach up
# to one bus, while every supply and gate strap sits on the far side of its row. The
# contact columns carry no Metal2, because Metal2 beside the vdd columns more than
# doubled out's coupling to vdd.
proc draw_tia {} {
    global tia_m1 tia_mp tia_rf tia_slices tia_pair tia_gap tia_mp_coverage
    lassign $tia_m1 m1_w m1_l m1_nf
    lassign $tia_mp mp_w mp_l mp_nf
    lassign $tia_rf rf_w rf_l
    cellname create tia
    load tia

    set m1_finger [expr {double($m1_w) / $m1_nf}]
    set mp_finger [expr {double($mp_w) / $mp_nf}]
    set m1_unit [expr {$m1_nf / $tia_slices}]
    set mp_unit [expr {$mp_nf / $tia_slices}]
    set mp_fingers [expr {$mp_unit * $tia_pair}]
    set devices [expr {$tia_slices / $tia_pair}]
    set mp_pitch [expr {$mp_l + 0.38}]
    set pitch [expr {$mp_fingers * $mp_pitch + $tia_gap}]
    set x_tie 1.2
    set x_right [expr {$x_tie + $devices * $pitch + 0.8}]

    # heights: vss rail, in strap, M1 row, out bus, MP row, vbp strap, vdd rail
    set y_vss 0.5
    set y_in 2.2
    set y_m1 [expr {$y_in + 0.22 + $m1_finger / 2.0}]
    set y_out [expr {$y_m1 + $m1_finger / 2.0 + 1.0}]
    set y_mp [expr {$y_out + 1.0 + $mp_finger / 2.0}]
    set y_vbp [expr {$y_mp + $mp_finger / 2.0 + 0.22}]
    set y_vdd [expr {$y_vbp + 1.6}]

    # rails
    ptap 0.5 [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    via via1 0.7 [expr {$y_vss - 0.15}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.15}]
    hwire m2 $y_vss 0.2 $x_right 0.6
    ntap 0.5 [expr {$y_vdd - 0.5}] $x_right [expr {$y_vdd + 0.5}]
    via via1 0.7 [expr {$y_vdd - 0.3}] [expr {$x_right - 0.2}] [expr {$y_vdd + 0.3}]
    hwire m2 $y_vdd 0.2 $x_right 0.8
    rect nwell 0.1 [expr {$y_out + 0.5}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.9}]

    # well ties between the MP devices keep every p+ within 20 um of one (LU.a)
    set tie_bottom [expr {$y_mp - $mp_finger / 2.0 + 0.3}]
    set tie_top [expr {$y_mp + $mp_finger / 2.0 - 0.6}]
    for {set j 0} {$j <= $devices} {incr j} {
        set x [expr {$x_tie + $j * $pitch}]
        ntap [expr {$x - 0.5}] $tie_bottom [expr {$x + 0.5}] $tie_top
        via_at via1 $x [expr {$tie_top - 0.3}]
        vwire m2 $x [expr {$tie_top - 0.3}] $y_vdd
    }

    # MP: even columns vdd, odd columns out; M1 under each slice's middle, drain in the middle
    set drains {}
    set m1_right 0
    for {set j 0} {$j < $devices} {incr j} {
        set x [expr {$x_tie + ($j + 0.5) * $pitch}]
        set mp [mos xmp_$j pmos $x $y_mp $mp_finger $mp_l $mp_fingers up 0 $tia_mp_coverage]
        set k 0
        foreach column [dict get $mp columns] {
            if {$k % 2 == 0} {
                set top [expr {[dict get $mp contact_top] - 0.2}]
                via_at via1 $column $top
                vwire m2 $column $top $y_vdd
            } else {
                vwire m1 $column $y_out [expr {[dict get $mp contact_bottom] + 0.3}] 0.16
                lappend drains $column
            }
            incr k
        }
        for {set s 0} {$s < $tia_pair} {incr s} {
            set middle [lindex [dict get $mp columns] [expr {$mp_unit / 2 + $s * $mp_unit}]]
            set m1 [mos xm1_[expr {$j * $tia_pair + $s}] nmos $middle $y_m1 $m1_finger $m1_l $m1_unit down 0]
            set k 0
            foreach column [dict get $m1 columns] {
                if {$k % 2 == 0} {
                    set bottom [expr {[dict get $m1 bottom] + 0.4}]
                    via_at via1 $column $bottom
                    vwire m2 $column $y_vss $bottom
                } else {
                    vwire m1 $column [expr {[dict get $m1 top] - 0.5}] $y_out 0.16
                }
                incr k
            }
            set m1_right [dict get $m1 right]
        }
    }

    # straps: vbp over MP, in under M1, each widened away from its devices
    rect m1 0.5 [expr {$y_vbp - 0.08}] [lindex $drains end] [expr {$y_vbp + 0.3}]
    set rf_x 3.5
    rect m1 [expr {$rf_x - 0.2}] [expr {$y_in - 0.3}] $m1_right [expr {$y_in + 0.08}]

    # out bus
    hwire m1 $y_out $rf_x [lindex $drains end]

    # Rf between the in strap and the out bus
    set rf_y [expr {($y_in + $y_out) / 2.0}]
    lassign [resistor xrf $rf_x $rf_y $rf_w $rf_l] rf_bottom rf_top
    vwire m1 $rf_x $y_in $rf_bottom 0.4
    vwire m1 $rf_x $rf_top $y_out 0.4

    pin vss m2 0.4 $y_vss
    pin vdd m2 0.4 $y_vdd
    pin in m1 $rf_x [expr {$y_in - 0.1}]
    pin out m1 $rf_x $y_out
    pin vbp m1 0.8 [expr {$y_vbp + 0.1}]
}

# ---------------------------------------------------------------------------
# shunt: compression shunt MS with its drive, ML, and the RC load on out

# MOS: total width, length, fingers; rppd: w l, and segments for the long ones; MIM sides
# (from xschem/shunt.sch)
set shunt_mu {60 0.3 6}
set shunt_mu2 {30 0.3 3}
set shunt_me {2 0.13 1}
set shunt_md {16 0.5 2}
set shunt_mg {12 0.13 2}
set shunt_ms {24 0.13 4}
set shunt_mh {5 0.13 1}
set shunt_ml {30 0.13 3}
set shunt_mk {12 0.13 2}
set shunt_mb {0.5 0.5 1}
set shunt_mr {2 0.5 1}
set shunt_mq {2 0.5 1}
set shunt_ma {8 0.13 2}
set shunt_rd {2 2.3}
set shunt_rg {1 5.5}
set shunt_rh {1 8}
set shunt_ra {2 0.5}
set shunt_re {0.5 93 5}
set shunt_rb {0.5 100 5}
set shunt_cd 21.2
set shunt_ch 20
set shunt_ca 60
set shunt_cs 25.8

proc draw_shunt {} {
    foreach name {mu mu2 me mr mq md mg ms mh ml mk mb ma rd rg rh ra re rb cd ch cs ca} {
        global shunt_$name
        set size($name) [set shunt_$name]
    }
    cellname create shunt
    load shunt

    # heights: vss rail, NMOS row, tracks, PMOS row, vdd rail
    set y_vss 0.5
    set n_tallest 0
    foreach name {md mg ms mh ml mk mb ma} {
        lassign $size($name) w l nf
        set n_tallest [expr {max($n_tallest, double($w) / $nf)}]
    }
    set strap_n [expr {1.6 + $n_tallest + 0.22}]
    # out lowest, so that only its own columns reach it
    set nets {out in g sd h sense enable bottom vc rr vbn}
    set y [expr {$strap_n + 0.9}]
    foreach net $nets {
        set track($net) $y
        set reach($net) {}
        set y [expr {$y + 0.7}]
    }
    set strap_p [expr {$y + 0.3}]
    set p_tallest 0
    foreach name {mu mu2 me mr mq} {
        lassign $size($name) w l nf
        set p_tallest [expr {max($p_tallest, double($w) / $nf)}]
    }
    set y_vdd [expr {$strap_p + 0.22 + $p_tallest + 1.4}]

    # long rppd as series strips on the left, first end at the bottom, last end at the top
    set x 1.5
    foreach name {re rb} {
        lassign $size($name) w l segments
        set segment [expr {double($l) / $segments}]
        set y_res [expr {1.6 + $segment / 2.0 + 0.24}]
        set xs {}
        for {set j 0} {$j < $segments} {incr j} {
            lappend xs $x
            lassign [resistor x${name}_$j $x $y_res $w $segment] pad_bottom pad_top
            set x [expr {$x + 1.2}]
        }
        chain $xs $pad_bottom $pad_top bottom
        set first($name) [lindex $xs 0]
        set last($name) [lindex $xs end]
        set low($name) $pad_bottom
        set high($name) $pad_top
        set x [expr {$x + 0.8}]
    }
    # the free ends run over their own strip to the tracks
    foreach name {re rb} net {enable bottom} {
        vwire m2 $first($name) $y_vss $low($name)
        vwire m2 $last($name) [expr {$track($net) - 0.2}] $high($name)
        tap_bus $last($name) $track($net)
        lappend reach($net) $last($name)
    }

    # short rppd, vss at their bottom ends
    set x [expr {$x + 0.6}]
    foreach name {rd rg rh} net {sd g h} {
        lassign $size($name) w l
        set y_res [expr {$strap_n - 0.6 - $l / 2.0 - 0.24}]
        lassign [resistor x$name $x $y_res $w $l] bottom top
        vwire m2 $x $y_vss $bottom
        vwire m2 $x $top [expr {$track($net) + 0.2}]
        tap_bus $x $track($net)
        lappend reach($net) $x
        set x [expr {$x + $w + 1.4}]
    }

    # PMOS row, left of every NMOS column that crosses the tracks
    set x_p [expr {$x + 0.5}]
    set x_well [expr {$x_p - 0.7}]
    foreach name {mu mu2 me mr mq} drain {g h enable rr sense} gate {vc vc sense rr rr} {
        lassign $size($name) w l nf
        set finger [expr {double($w) / $nf}]
        set half [expr {$nf * ($l + 0.38) / 2.0}]
        set x_p [expr {$x_p + $half}]
        set device [mos x$name pmos $x_p [expr {$strap_p + 0.22 + $finger / 2.0}] $finger $l $nf down]
        extend $device sources $y_vdd
        extend $device drains [expr {$track($drain) - 0.2}]
        foreach column [dict get $device drains] {tap_bus $column $track($drain)}
        lappend reach($drain) {*}[dict get $device drains]
        set pin [gate_pin $device right]
        vwire m2 $pin [expr {$track($gate) - 0.2}] $strap_p
        tap_bus $pin $track($gate)
        lappend reach($gate) $pin
        set x_p [expr {$pin + 0.9}]
    }
    ntap [expr {$x_well + 0.4}] [expr {$y_vdd - 0.5}] [expr {$x_p + 0.5}] [expr {$y_vdd + 0.5}]
    via via1 [expr {$x_well + 0.6}] [expr {$y_vdd - 0.3}] [expr {$x_p + 0.3}] [expr {$y_vdd + 0.3}]
    set vdd_left [expr {$x_well + 0.4}]
    set vdd_right [expr {$x_p + 0.5}]
    rect nwell $x_well [expr {$strap_p - 0.6}] [expr {$x_p + 0.9}] [expr {$y_vdd + 0.9}]

    # NMOS row; MG sits between the halves of MS, same fingers and orientation
    lassign $size(ms) w l nf
    set ms_half [list [expr {$w / 2.0}] $l [expr {$nf / 2}]]
    set rows [list \
        ma $size(ma) {bottom vss enable} \
        mk $size(mk) {sense vss g} \
        mb $size(mb) {rr vss vbn} \
        mh $size(mh) {h vss h} \
        ms_0 $ms_half {in vss g} \
        mg $size(mg) {g vss g} \
        ms_1 $ms_half {in vss g} \
        md $size(md) {g sd out} \
        ml $size(ml) {out vss h}]
    set x_n [expr {$x_p + 2.0}]
    foreach {name dims terminals} $rows {
        lassign $dims w l nf
        set finger [expr {double($w) / $nf}]
        set half [expr {$nf * ($l + 0.38) / 2.0}]
        set x_n [expr {$x_n + $half}]
        set device [mos x$name nmos $x_n [expr {$strap_n - 0.22 - $finger / 2.0}] $finger $l $nf up]
        lassign $terminals drain source gate
        foreach which {drains sources} net [list $drain $source] {
            if {$net eq "vss"} {
                extend $device $which $y_vss
            } else {
                extend $device $which [expr {$track($net) + 0.2}]
                foreach column [dict get $device $which] {tap_bus $column $track($net)}
                lappend reach($net) {*}[dict get $device $which]
            }
        }
        set pin [gate_pin $device right]
        vwire m2 $pin $strap_n [expr {$track($gate) + 0.2}]
        tap_bus $pin $track($gate)
        lappend reach($gate) $pin
        set x_n [expr {$pin + 0.9}]
    }

    # CA right of ML: top plate to out in TopMetal1 at the out track, so out stays a few um long
    set out_x [expr {$x_n + 1.0}]
    set ca_left [expr {$out_x + 1.6}]
    set ca_half [expr {$size(ca) / 2.0}]
    set ca_y [expr {$y_vss + 1.6 + $ca_half}]
    # Magic's generator stops at 30 um unless told otherwise; the deck allows 60 um
    place xca sg13g2::cap_cmim [expr {$ca_left + $ca_half}] $ca_y \
        [list w $size(ca) l $size(ca) wmax $size(ca) lmax $size(ca) doports 0]
    rect m6 $out_x [expr {$track(out) - 1.0}] [expr {$ca_left + 0.2}] [expr {$track(out) + 1.0}]
    stack $out_x $track(out) m6
    lappend reach(out) $out_x

    # RA above the tracks; its upper end meets CA's bottom plate (load) in Metal5
    lassign $size(ra) w l
    set y_ra [expr {$track(vc) + 0.9 + $l / 2.0 + 0.24}]
    lassign [resistor xra $out_x $y_ra $w $l] ra_bottom ra_top
    vwire m2 $out_x [expr {$track(bottom) - 0.2}] $ra_bottom
    tap_bus $out_x $track(bottom)
    lappend reach(bottom) $out_x
    stack $out_x $ra_top m5
    rect m5 [expr {$out_x - 0.6}] [expr {$ra_top - 0.6}] [expr {$ca_left + 0.2}] [expr {$ra_top + 0.6}]

    # CD and CH above the PMOS row, left of CA; bottom plates drop to the vss rail in Metal4
    set y_plate [expr {$y_vdd + 2.0}]
    set ch_left [expr {$ca_left - 3.0 - $size(ch)}]
    set cd_left [expr {$ch_left - 5.0 - $size(cd)}]
    set cs_left [expr {$cd_left - 5.0 - $size(cs)}]
    foreach name {cd ch cs} left [list $cd_left $ch_left $cs_left] net {sd h sense} rail {vss vss vdd} {
        set half [expr {$size($name) / 2.0}]
        lassign [mim x$name [expr {$left + $half}] [expr {$y_plate + 1.3 + $half}] $size($name)] \
            top_x top_y bottom_x bottom_y
        if {$rail eq "vss"} {
            vwire m4 $bottom_x $y_vss $bottom_y 0.4
            stack $bottom_x $y_vss m4
        } else {
            # CS returns to vdd, so sense follows the supply at start-up
            vwire m2 $bottom_x $y_vdd $bottom_y
            set vdd_left [expr {min($vdd_left, $bottom_x - 0.5)}]
            set vdd_right [expr {max($vdd_right, $bottom_x + 0.5)}]
        }
        vwire m4 $top_x $track($net) $top_y 0.4
        via_at via3 $top_x $track($net) 0.3
        lappend reach($net) $top_x
    }

    hwire m2 $y_vdd $vdd_left $vdd_right 0.8

    # tracks between their outermost taps
    foreach net $nets {
        hwire m3 $track($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] 0.4
    }

    # vss rail with the substrate ties under the NMOS row and the resistors
    set x_right [expr {$ca_left - 1.0}]
    ptap 0.5 [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
    via via1 0.7 [expr {$y_vss - 0.15}] [expr {$x_right - 0.2}] [expr {$y_vss + 0.15}]
    hwire m2 $y_vss 0.2 $x_right 0.6

    pin vss m2 0.4 $y_vss
    pin vdd m2 [expr {$x_well + 0.8}] $y_vdd
    foreach net {g out in vc vbn} {
        pin $net m3 [tcl::mathfunc::min {*}$reach($net)] $track($net)
    }
}

# ---------------------------------------------------------------------------
# Output

set cells {tia shunt peakdet ota5t}
if {[info exists env(LAYOUT_CELLS)]} {set cells $env(LAYOUT_CELLS)}
foreach cell $cells {
    draw_$cell
    load $cell
    select top cell
    puts "$cell: [box width] x [box height] um"
    gds write $output_dir/$cell.gds
}

# the four side by side, for the picture
if {[llength $cells] == 4} {
    cellname create core
    load core
    set x 0
    foreach cell $cells {
        load $cell
        select top cell
        set width [box width]
        load core
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um 0um
        set x [expr {$x + $width + 5.0}]
    }
    gds write $output_dir/core.gds
}
quit -noprompt
