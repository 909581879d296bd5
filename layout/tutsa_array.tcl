set out [file join [pwd] build layout]
file mkdir $out
set grid_rows 4
set grid_pairs 4

# HELPERS
# Coordinates are in um. A via is drawn with both metal pads, so its surround holds in every direction.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut below above x y {half 0.15}} {
    set pad [expr {$half + 0.05}]
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        via via$level [lindex $metals [expr {$level - 1}]] [lindex $metals $level] $x $y
    }
}

proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

proc place {def x y {orientation 0}} {
    box 0 0 0 0
    getcell $def $orientation child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# DEVICES
# Each device is generated once and placed by its centre. The kit's generator takes w per finger.
load tutsa_array_devices -silent
set devices {}
foreach {name type w l nf contact} {
    logic_n sg13_lv_nmos 0.3 0.5 1 top
    logic_p sg13_lv_pmos 0.3 0.5 1 bottom
    switch_n sg13_lv_nmos 4 0.5 1 top
    switch_p sg13_lv_pmos 8 0.13 1 top
    unit_cap cap_cmim 8.1 8.1 1 none
} {
    box 0 0 0 0
    if {$type eq "cap_cmim"} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
    } else {
        magic::gencell sg13g2::$type $name w $w l $l nf $nf topc [expr {$contact eq "top"}] \
            botc [expr {$contact eq "bottom"}] viasrc 0 viadrn 0 viagate 0
    }
    select cell $name
    dict set devices $name [lindex [instance list celldef] 0]
}

# UNIT TILE
# One tile holds a unit's decoder and switches and sits in the channel under its cap pair, the
# p switches under the p cap. Bands from the bottom: logic rows, address lines (a0 a0b a1 a1b on
# Metal3), select lines (Metal3), the array's address lines (Metal4, drawn by the top cell),
# switch rows, group buses (Metal4) and the bottom-plate drops.
set tile_width 25.6
set y_logic_n 1.2
set y_logic_p 2.8
set y_mid 2.0
set y_input {a0 4.9 a0b 5.55 a1 6.2 a1b 6.85}
set y_select {sel0 7.5 sel1 8.15 sel2 8.8 sel3 9.45 selb1 10.1 selb0 10.75 selb2 11.4 selb3 12.05}
set y_addr_base 12.75
set y_plate 18.6
set y_switch_n 21.2
set y_switch_p 28.0
set y_bus {gb0p 34.0 gb1p 34.6 gb2p 35.2 gb3p 35.8 gb0n 36.4 gb1n 37.0 gb2n 37.6 gb3n 38.2}
set y_stack 44.8
set tile_top 45.7
set pin_x {a0 1.0 a1 24.6}     ;# Metal2 pins up to the array's address lines
proc column_x {column} { return [expr {1.15 + 1.65 * $column}] }

load tutsa_array_tile -silent

# rails, taps and wells
foreach {y1 y2 tap contact} {0 0.5 psd psc 3.6 4.1 nsd nsc 17.65 18.05 psd psc 32.55 33.05 nsd nsc} {
    rect m1 0 $y1 $tile_width $y2
    rect $tap 0.3 [expr {$y1 + 0.05}] [expr {$tile_width - 0.3}] [expr {$y2 - 0.05}]
    rect $contact 0.4 [expr {$y1 + 0.12}] [expr {$tile_width - 0.4}] [expr {$y2 - 0.12}]
}
rect nwell 0 2.2 $tile_width 4.4
rect nwell 0 23.55 $tile_width 33.35
foreach x {5.0 20.6} { stack $x 17.85 1 5 }

# logic columns: gate net, then left and right pads of the nmos and the pmos
set columns {
    a0 {vssa a0b vdda a0b}
    a1 {vssa a1b vdda a1b}
}
foreach {x y} {a1 a0 a1 a0b a1b a0 a1b a0b} s {0 1 2 3} {
    lappend columns $x [list vssa sel$s vdda s${s}x] $y [list vssa sel$s s${s}x sel$s] sel$s [list vssa selb$s vdda selb$s]
}
set column 0
set taps {}
foreach {gate pads} $columns {
    set x [column_x $column]
    place [dict get $devices logic_n] $x $y_logic_n
    place [dict get $devices logic_p] $x $y_logic_p
    rect m1 [expr {$x - 0.15}] [expr {$y_logic_n + 0.2}] [expr {$x + 0.15}] [expr {$y_logic_p - 0.2}]
    rect m1 [expr {$x - 0.8}] [expr {$y_mid - 0.2}] $x [expr {$y_mid + 0.2}]
    via via1 m1 m2 [expr {$x - 0.6}] $y_mid
    if {[dict exists $y_input $gate]} {
        vline m2 [expr {$x - 0.6}] $y_mid [dict get $y_input $gate]
        dict lappend taps $gate [expr {$x - 0.6}]
    }
    foreach {left right} $pads y [list $y_logic_n $y_logic_p] side {-1 1} {
        foreach net [list $left $right] x_pad [list [expr {$x - 0.44}] [expr {$x + 0.44}]] {
            switch -glob $net {
                vssa { rect m1 [expr {$x_pad - 0.13}] 0.4 [expr {$x_pad + 0.13}] [expr {$y - 0.015}] }
                vdda { rect m1 [expr {$x_pad - 0.13}] [expr {$y + 0.015}] [expr {$x_pad + 0.13}] 3.7 }
                s?x {
                    if {$x_pad > $x} {
                        rect m1 [expr {$x_pad - 0.13}] [expr {$y + 0.015}] [expr {$x_pad + 0.95}] [expr {$y + 0.175}]
                    }
                }
                default { via via1 m1 m2 $x_pad [expr {$y + 0.2 * $side}] }
            }
        }
    }
    incr column
}

# decoder wiring
foreach s {0 1 2 3} {
    set x_a [column_x [expr {2 + 3 * $s}]]
    set x_b [column_x [expr {3 + 3 * $s}]]
    set x_i [column_x [expr {4 + 3 * $s}]]
    hline m2 [expr {$x_a + 0.44}] [expr {$x_b + 0.44}] [expr {$y_logic_n - 0.2}]
    vline m2 [expr {$x_b + 0.44}] [expr {$y_logic_n - 0.2}] [dict get $y_select sel$s]
    hline m2 [expr {$x_b + 0.44}] [expr {$x_i - 0.6}] $y_mid
    vline m2 [expr {$x_i + 0.44}] [expr {$y_logic_n - 0.2}] [dict get $y_select selb$s]
    dict lappend taps sel$s [expr {$x_b + 0.44}]
    dict lappend taps selb$s [expr {$x_i + 0.44}]
}
foreach {net column} {a0b 0 a1b 1} {
    set x [expr {[column_x $column] + 0.44}]
    vline m2 $x [expr {$y_logic_n - 0.2}] [dict get $y_input $net]
    dict lappend taps $net $x
}
foreach {net x} $pin_x {
    vline m2 $x [dict get $y_input $net] [expr {$y_addr_base + 4.4}]
    dict lappend taps $net $x
}

# switches: slot s of each half, nmos below pmos
# Both sources are on the slot's centre line. The pmos drain is on its left, so it can pass the nmos on
# the way down to the strap.
foreach half {p n} x_half {0 12.8} {
    foreach s {0 1 2 3} {
        set c [expr {$x_half + 1.6 + 3.2 * $s}]
        place [dict get $devices switch_n] [expr {$c + 0.44}] $y_switch_n
        place [dict get $devices switch_p] [expr {$c - 0.255}] $y_switch_p
        # drains to the bottom-plate straps
        rect m1 [expr {$c + 0.75}] $y_plate [expr {$c + 1.01}] [expr {$y_switch_n - 1.9}]
        rect m1 [expr {$c - 0.64}] $y_plate [expr {$c - 0.38}] [expr {$y_switch_p - 3.9}]
        # gates
        hline m1 [expr {$c + 0.21}] [expr {$c + 1.5}] [expr {$y_switch_n + 2.125}] 0.16
        via via1 m1 m2 [expr {$c + 1.3}] [expr {$y_switch_n + 2.3}]
        vline m2 [expr {$c + 1.3}] [dict get $y_select sel$s] [expr {$y_switch_n + 2.3}]
        hline m1 [expr {$c - 1.5}] [expr {$c - 0.125}] [expr {$y_switch_p + 4.125}] 0.16
        via via1 m1 m2 [expr {$c - 1.3}] [expr {$y_switch_p + 4.125}]
        vline m2 [expr {$c - 1.3}] [dict get $y_select selb$s] [expr {$y_switch_p + 4.125}]
        dict lappend taps sel$s [expr {$c + 1.3}]
        dict lappend taps selb$s [expr {$c - 1.3}]
        # sources to the group bus
        foreach y [list $y_switch_n $y_switch_p] half_length {1.5 3.5} {
            rect via1 [expr {$c - 0.1}] [expr {$y - 0.1 - $half_length}] [expr {$c + 0.1}] [expr {$y - 0.1 + $half_length}]
        }
        set y_gb [dict get $y_bus gb$s$half]
        vline m2 $c [expr {$y_switch_n - 1.65}] $y_gb 0.3
        stack $c $y_gb 2 4
    }
}

# bottom-plate straps of the two halves
hline m1 0.2 12.6 $y_plate 0.4
hline m1 13.0 25.4 $y_plate 0.4

# input and select lines
# Taps of one net closer than a via pitch share one via and a Metal2 strap.
foreach {net xs} $taps {
    set y [expr {[dict exists $y_input $net] ? [dict get $y_input $net] : [dict get $y_select $net]}]
    set xs [lsort -real $xs]
    hline m3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y
    set last -10
    foreach x $xs {
        if {$x - $last < 0.6} {
            hline m2 $last $x $y 0.4
        } else {
            via via2 m2 m3 $x $y
            set last $x
        }
    }
}

# group buses and bottom-plate drops
foreach {net y} $y_bus { hline m4 0 $tile_width $y }
# The n track crosses the drops above the sheet, so each drop gets its own vssa patch there.
foreach {x_drop x_slot} {6.4 4.8 19.2 17.6} {
    rect m5 [expr {$x_drop - 0.4}] 38.5 [expr {$x_drop + 0.4}] 43.5
    vline m3 $x_drop $y_plate $y_stack 0.3
    hline m3 $x_drop $x_slot $y_plate
    stack $x_slot $y_plate 1 3
}

# ARRAY
# Cap row r is centred at y = -56 r. Rows -1 and grid_rows and columns -1 and 2 grid_pairs are
# dummies. Channel k lies between cap rows k - 1 and k. It holds the tiles of row k - 1 with a vssa
# Metal5 sheet over their buses, row k - 1's n track at the top and row k's p track at the bottom,
# so every p cap reaches up and every n cap down and the two nets never cross on TopMetal1. The p
# tracks end on the left spine and the n tracks on the right one.
set pitch_x 12.8
set pitch_y 56.0
set track 1.64
set columns [expr {2 * $grid_pairs}]
set width [expr {$pitch_x * $columns}]
proc cap_x {column} { return [expr {$::pitch_x * $column + 6.4}] }
proc cap_y {row} { return [expr {-$::pitch_y * $row}] }
proc channel_top {k} { return [expr {[cap_y [expr {$k - 1}]] - 4.65}] }
proc channel_bottom {k} { return [expr {[cap_y $k] + 4.65}] }
proc tile_y {row} { return [expr {[channel_bottom [expr {$row + 1}]] + 1.0}] }

load tutsa_array -silent
set cap [dict get $devices unit_cap]
set p_ends {}
set n_ends {}

# active units
for {set row 0} {$row < $grid_rows} {incr row} {
    for {set pair 0} {$pair < $grid_pairs} {incr pair} {
        set x0 [expr {2 * $pair * $pitch_x}]
        set mirrored [expr {$row % 2}]
        if {$mirrored} {
            place tutsa_array_tile [expr {$x0 + $tile_width}] [tile_y $row] h
        } else {
            place tutsa_array_tile $x0 [tile_y $row]
        }
        set y_cap [cap_y $row]
        foreach side {p n} column [list [expr {2 * $pair + $mirrored}] [expr {2 * $pair + 1 - $mirrored}]] {
            set x [cap_x $column]
            place $cap $x $y_cap
            set y_tab [expr {[tile_y $row] + $y_stack}]
            rect m5 [expr {$x - 0.6}] [expr {$y_tab - 0.4}] [expr {$x + 0.6}] [expr {$y_cap - 4.45}]
            stack $x $y_tab 3 5
            if {$side eq "p"} {
                rect m6 [expr {$x + 1}] [expr {$y_cap + 3}] [expr {$x + 1 + $track}] [expr {[channel_bottom $row] + 3.8}]
                dict lappend p_ends $row [expr {$x + 1 + $track}]
            } else {
                rect m6 [expr {$x + 1}] [expr {[channel_top [expr {$row + 1}]] - 4.3}] [expr {$x + 1 + $track}] [expr {$y_cap - 3}]
                dict lappend n_ends [expr {$row + 1}] [expr {$x + 1}]
            }
        }
        foreach bit {0 1} {
            set line [expr {2 * $pair + $bit}]
            set pin [dict get $pin_x a$bit]
            set x [expr {$mirrored ? $x0 + $tile_width - $pin : $x0 + $pin}]
            set y [expr {[tile_y $row] + $y_addr_base + 0.6 * $line}]
            hline m4 -24 $x $y
            stack $x $y 2 4
            label_port addr[expr {$columns * $row + $line}] m4 -23.9 $y
        }
    }
}

# dummy ring, both plates tied to the vssa sheet next to them
for {set row -1} {$row <= $grid_rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row >= 0 && $row < $grid_rows && $column >= 0 && $column < $columns} continue
        set x [cap_x $column]
        set y [cap_y $row]
        place $cap $x $y
        # ties point away from the tracks: up on the right and at the bottom, down elsewhere
        set up [expr {$row == $grid_rows || ($row >= 0 && $column == $columns)}]
        set d [expr {$up ? 1 : -1}]
        set y_via [expr {$y + $d * 5.75}]
        rect m5 [expr {$x + 1}] [expr {$y + $d * 4.55}] [expr {$x + 1 + $track}] [expr {$y + $d * ($up ? 11.25 : 11.85)}]
        rect m6 [expr {$x + 1}] [expr {$y + $d * 3}] [expr {$x + 1 + $track}] [expr {$y_via + $d * 0.85}]
        via via5 m5 m6 [expr {$x + 1 + $track / 2}] $y_via 0.5
    }
}

# vssa sheets, frame and top-plate tracks
set x_left -13.5
set x_right [expr {$width + 13.5}]
for {set k 0} {$k <= $grid_rows} {incr k} {
    set top [channel_top $k]
    set bottom [channel_bottom $k]
    set middle [expr {($top + $bottom) / 2}]
    # The sheet leaves the p track over the static logic rows and the n track over the drop patches,
    # which keeps each top plate's load to ground low. It is split over the pmos switches, because a
    # sheet over 30 um tall would need slits.
    rect m5 $x_left [expr {$bottom + 6.5}] $x_right [expr {$bottom + 25.0}]
    rect m5 $x_left [expr {$bottom + 26.0}] $x_right [expr {$top - 7.1}]
    rect m6 -12.34 [expr {$middle - 1}] [expr {$width + 12.34}] [expr {$middle + 1}]
    for {set x -6.4} {$x < $width + 6.4} {set x [expr {$x + $pitch_x}]} { via via5 m5 m6 $x $middle 0.5 }
    if {[dict exists $p_ends $k]} {
        rect m6 -16 [expr {$bottom + 2.8}] [tcl::mathfunc::max {*}[dict get $p_ends $k]] [expr {$bottom + 2.8 + $track}]
    }
    if {[dict exists $n_ends $k]} {
        rect m6 [tcl::mathfunc::min {*}[dict get $n_ends $k]] [expr {$top - 3.46 - $track}] [expr {$width + 16}] [expr {$top - 3.46}]
    }
}
set y_frame_top [expr {[cap_y -1] + 4.65}]
set y_frame_bottom [expr {[cap_y $grid_rows] - 4.65}]
rect m5 $x_left $y_frame_bottom -12.3 $y_frame_top
rect m5 [expr {$width + 12.3}] $y_frame_bottom $x_right $y_frame_top
label_port vssa m5 -12.9 $y_frame_bottom
rect m6 -16 [expr {[channel_bottom [expr {$grid_rows - 1}]] + 2.8}] [expr {-16 + $track}] [expr {[channel_bottom 0] + 2.8 + $track}]
rect m6 [expr {$width + 16 - $track}] [expr {[channel_top $grid_rows] - 3.46 - $track}] [expr {$width + 16}] [expr {[channel_top 1] - 3.46}]
label_port topp m6 -15.2 [expr {[channel_bottom 0] + 3.6}]
label_port topn m6 [expr {$width + 15.2}] [expr {[channel_top $grid_rows] - 4.3}]

# group bus trunks and the vdda trunk
set y_trunk_top [expr {[tile_y 0] + 38.6}]
set y_trunk_bottom [expr {[tile_y [expr {$grid_rows - 1}]] + 33.6}]
foreach s {0 1 2 3} {
    foreach half {p n} x [list [expr {-18.0 - 0.8 * $s}] [expr {$width + 18.0 + 0.8 * $s}]] {
        vline m3 $x $y_trunk_bottom $y_trunk_top 0.3
        label_port gb$s$half m3 $x $y_trunk_bottom
        for {set row 0} {$row < $grid_rows} {incr row} {
            set y [expr {[tile_y $row] + [dict get $y_bus gb$s$half]}]
            hline m4 [expr {$half eq "p" ? 0 : $width}] $x $y
            stack $x $y 3 4
        }
    }
}
vline m2 -21.8 [expr {[tile_y [expr {$grid_rows - 1}]] + 3.0}] [expr {[tile_y 0] + 33.6}] 0.4
label_port vdda m2 -21.8 [expr {[tile_y [expr {$grid_rows - 1}]] + 3.0}]
for {set row 0} {$row < $grid_rows} {incr row} {
    rect m1 $x_left [tile_y $row] $x_right [expr {[tile_y $row] + 0.5}]
    foreach x [list -12.9 [expr {$width + 12.9}]] { stack $x [expr {[tile_y $row] + 0.25}] 1 5 }
    # the group buses pass under the spines on a tongue of the sheet
    rect m5 -16.3 [expr {[tile_y $row] + 33.6}] $x_left [expr {[tile_y $row] + 36.2}]
    rect m5 $x_right [expr {[tile_y $row] + 36.0}] [expr {$width + 16.3}] [expr {[tile_y $row] + 38.6}]
    foreach y {3.85 32.8} {
        rect m1 -22.0 [expr {[tile_y $row] + $y - 0.25}] 0 [expr {[tile_y $row] + $y + 0.25}]
        via via1 m1 m2 -21.8 [expr {[tile_y $row] + $y}]
    }
}

select top cell
expand
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why at [lindex $boxes 0]" }
gds write [file join $out tutsa_array.gds]
quit -noprompt
