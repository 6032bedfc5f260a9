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
# source and drain contact. Returns the contact columns and the gate strap's height.
proc mos {name type x y w l nf dir} {
    if {$dir eq "up"} {
        set topc 1; set botc 0; set sign 1
    } else {
        set topc 0; set botc 1; set sign -1
    }
    # the generator centres the bounding box, not the diffusion
    set shift [expr {-$sign * (0.37 - 0.18) / 2.0}]
    place $name sg13g2::sg13_lv_$type $x [expr {$y - $shift}] \
        [list w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc $topc botc $botc \
             viagate 0 viasrc 100 viadrn 100 doports 0]
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [grid [expr {$x + ($k - $nf / 2.0) * $pitch}]]
    }
    set drains {}
    set sources {}
    set k 0
    foreach column $columns {
        if {$k % 2 == 0} {lappend drains $column} else {lappend sources $column}
        incr k
    }
    return [dict create columns $columns drains $drains sources $sources \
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
# Output

set cells {ota5t}
if {[info exists env(LAYOUT_CELLS)]} {set cells $env(LAYOUT_CELLS)}
foreach cell $cells {
    draw_$cell
    load $cell
    select top cell
    puts "$cell: [box width] x [box height] um"
    gds write $output_dir/$cell.gds
}
quit -noprompt
