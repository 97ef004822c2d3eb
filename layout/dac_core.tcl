# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dac_core.tcl
# run from the project root; writes build/layout/dac_core.gds

drc off
units microns
snap internal
crashbackups stop

# device sizes from the netlist
proc read_netlist {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        dict set devices [lindex $words 0] [list [lrange $nodes 0 end-1] $model $params]
    }
    return $devices
}

proc microns {value} {
    if {![regexp {^([0-9.]+)u$} $value -> number]} {
        error "unreadable size $value"
    }
    return $number
}

set devices [read_netlist cells/dac_core.spice]

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "dac_core.spice has no $name"
    }
    return [dict get $devices $name]
}

# floor plan
# the lower half is the upper half turned by 180 degrees about the centre of cth3, so every
# node's switches and wiring have a partner of the same shape on the opposite side
set cap_pitch 33.0
set device_pitch 2.0
set track_pitch 0.8
set node_track0 50.0
set gate_edge 81.0
set tap_bottom 82.0
set gate_track0 84.0
set trunk_right -69.0
set trunk_pitch 1.0

# switch slots, each the upper switch and its partner below, grouped by the column of their unit
# buf_end's input select sits in the upper row alone, so that end_in stays a short track: any
# wire on end_in is charge that a join puts onto the holder
set slots {
    {r_top1 r_bot1} {t1_top1 t1_bot1} {t2_top1 t2_bot1} {e_top1 e_bot1} {pa_top1 pb_bot1}
    {trim_mid -} {mid_short -}
    {rst_top2 rst_bot2} {t1_top2 t1_bot2} {t2_top2 t2_bot2} {m_top2 m_bot2}
    {pa_top2 pb_bot2} {pa_ref pb_ref} {c3_short -} {es_top2 -} {es_rest -} {es_bot2 -}
    {rst_th1 rst_th2} {x_th1 x_th2} {m_th1 m_th2} {e_th1 e_th2} {c3_share_a c3_share_b}
    {trim_th1 trim_th2}
}

# node tracks, nearest the units first, with a vssa shield between each two
set node_tracks {
    {top1 bot1} {top2 bot2} {th1 th2} {c3a c3b} {bot1 top1} {c3b c3a} {bot2 top2}
    {vref1 vref2} {vref2 vref1}
    {bo_t1 bo_t1} {bo_t2 bo_t2} {bo_m bo_m} {bo_e bo_e} {end_in -} {vin_hold vin_hold}
}

# units: name, column, row, top plate
set units_placed {
    {XC1 -1 1 top1} {XC3 0 1 top2} {XC5 1 1 th1}
    {XC6 -1 -1 th2} {XC4 0 -1 bot2} {XC2 1 -1 bot1}
}
set dummies {{-1 0} {1 0}}

# nets that join the two halves on the left; the floating nodes sit between vssa shields
# top1, c3a and top2 need no trunk, but get one so that each pair of nodes carries the same wire
set trunks {vssa bot1 shield top1 shield c3b shield c3a shield bot2 shield top2 shield vin_hold shield
    vref1 vref2 bo_t1 bo_t2 bo_m bo_e g_rst gb_rst g_c3_share gb_c3_share g_trim_sw gb_trim_sw}

set ports {vref1 vref2 vin_hold top1 bot1 top2 bot2 th1 th2 bo_t1 bo_t2 bo_m bo_e end_in vssa}

# geometry helpers
# side is 1 for the upper half and -1 for the lower one, which is turned about the origin
proc put {layer x1 y1 x2 y2 {side 1}} {
    set ax [expr {$side * $x1}]
    set bx [expr {$side * $x2}]
    set ay [expr {$side * $y1}]
    set by [expr {$side * $y2}]
    box [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
    paint $layer
}

proc square {x y half side} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $side]
}

proc via {kind x y {side 1}} {
    switch $kind {
        via1 {set lower m1; set upper m2}
        via2 {set lower m2; set upper m3}
        via3 {set lower m3; set upper m4}
        via4 {set lower m4; set upper m5}
    }
    put $lower {*}[square $x $y 0.15 $side]
    put $upper {*}[square $x $y 0.15 $side]
    put $kind {*}[square $x $y 0.1 $side]
}

proc top_via {x y {side 1}} {
    put m5 {*}[square $x $y 0.41 $side]
    put m6 {*}[square $x $y 0.82 $side]
    put via5 {*}[square $x $y 0.31 $side]
}

# top plate down to a metal3 track; the lone metal4 pad is grown to the minimum area
proc drop {x y {side 1}} {
    top_via $x $y $side
    via via4 $x $y $side
    via via3 $x $y $side
    put m4 {*}[square $x $y 0.2 $side]
}

proc shift {dx dy} {
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}

proc label_port {name layer x y {side 1}} {
    box [expr {$side * $x - 0.05}] [expr {$side * $y - 0.05}] [expr {$side * $x + 0.05}] [expr {$side * $y + 0.05}]
    label $name c $layer
    port make
}

load dac_core
box 0 0 0 0

# track positions
set track_y [dict create 1 [dict create] -1 [dict create]]
foreach side {1 -1} column [list 0 1] {
    set index 0
    foreach pair $node_tracks {
        set net [lindex $pair $column]
        if {$net ne "-"} {
            dict set track_y $side $net [expr {$node_track0 + 2 * $index * $track_pitch}]
        }
        incr index
    }
}
# the last shield lies between vin_hold's track and the switch row, for the trim switches' shields
set shields {}
for {set index 1} {$index < 2 * [llength $node_tracks]} {incr index 2} {
    lappend shields [expr {$node_track0 + $index * $track_pitch}]
}

# tracks run only as far as their furthest connection, to keep the coupling between nodes small
set reach [dict create]
proc reach {side net x} {
    global reach
    dict lappend reach "$side $net" $x
}

proc track {side net} {
    global track_y
    if {![dict exists $track_y $side $net]} {
        error "no track for $net on side $side"
    }
    return [dict get $track_y $side $net]
}

# gate tracks, in slot order
set gate_nets [dict create 1 {} -1 {}]
foreach pair $slots {
    foreach side {1 -1} column {0 1} {
        set name [lindex $pair $column]
        if {$name eq "-"} continue
        set gate [lindex [lindex [device XM$name] 0] 1]
        set gate_b [lindex [lindex [device XM${name}_da] 0] 1]
        foreach net [list $gate $gate_b] {
            if {$net ni [dict get $gate_nets $side]} {
                dict lappend gate_nets $side $net
            }
        }
    }
}
foreach side {1 -1} {
    dict set track_y $side vssa $gate_track0
    set index 1
    foreach net [dict get $gate_nets $side] {
        dict set track_y $side $net [expr {$gate_track0 + $index * $track_pitch}]
        incr index
    }
}

# switches: the dummy on node a, the switch, the dummy on node b
set row_width [expr {3 * [llength $slots] * $device_pitch}]
set row_left [expr {-$row_width / 2.0 + $device_pitch / 2.0}]
set slot 0
foreach pair $slots {
    foreach side {1 -1} column {0 1} {
        set name [lindex $pair $column]
        if {$name eq "-"} continue
        foreach suffix {_da "" _db} offset {0 1 2} {
            lassign [device XM$name$suffix] nodes model params
            lassign $nodes drain gate source body
            if {$model ne "sg13_hv_nmos" || $body ne "vssa"} {
                error "XM$name$suffix is not an hv nmos on vssa"
            }
            set width [microns [dict get $params w]]
            set length [microns [dict get $params l]]
            set x [expr {$row_left + (3 * $slot + $offset) * $device_pitch}]
            if {$side == 1} {
                set contacts {topc 1 botc 0}
            } else {
                set contacts {topc 0 botc 1}
            }
            box [expr {$side * $x}] 0 [expr {$side * $x}] 0
            magic::gencell sg13g2::sg13_hv_nmos XM$name$suffix w $width l $length nf 1 {*}$contacts
            select cell XM$name$suffix
            lassign [box values] left bottom right top
            set centre [expr {($left + $right) / 2.0}]
            if {$side == 1} {
                shift [expr {$x - $centre}] [expr {$gate_edge - $top}]
            } else {
                shift [expr {-$x - $centre}] [expr {-$gate_edge - $bottom}]
            }
            select clear
            set middle [expr {$gate_edge - 0.37 - $width / 2.0}]

            # drain on the left, source on the right, down to their node tracks
            foreach net [list $drain $source] dx {-0.415 0.415} {
                set y [track $side $net]
                put m2 [expr {$x + $dx - 0.1}] $y [expr {$x + $dx + 0.1}] $middle $side
                via via2 [expr {$x + $dx}] $y $side
                reach $side $net [expr {$x + $dx}]
            }

            # a trim switch joins vin_hold to a dac node, so a vssa stub runs between its two
            # stubs down to the shield beside vin_hold's track: the hold node floats while the
            # dac nodes swing, and each fF between them moves it
            if {[string match trim_* $name] && $suffix eq ""} {
                set shield_y [expr {[track $side vin_hold] + $track_pitch}]
                put m2 [expr {$x - 0.105}] [expr {$shield_y - 0.15}] [expr {$x + 0.105}] \
                    [expr {$gate_edge - 0.37 - $width - 0.4}] $side
                put via2 {*}[square $x $shield_y 0.1 $side]
                put m3 {*}[square $x $shield_y 0.15 $side]
            }

            # gate up to its control track
            set y [track $side $gate]
            put m2 [expr {$x - 0.115}] [expr {$gate_edge - 0.1}] [expr {$x + 0.115}] $y $side
            via via2 $x $y $side
            reach $side $gate $x
        }
    }
    incr slot
}

# substrate ties along each row, strapped to the vssa track between devices
set row_right [expr {$row_left + ($row_width - $device_pitch)}]
foreach side {1 -1} {
    set left [expr {$row_left - 0.8}]
    set right [expr {$row_right + 0.8}]
    if {$side == 1} {
        box $left $tap_bottom $right [expr {$tap_bottom + 0.36}]
    } else {
        box [expr {-$right}] [expr {-$tap_bottom - 0.36}] [expr {-$left}] [expr {-$tap_bottom}]
    }
    sg13g2::subconn_draw
    set y [expr {$tap_bottom + 0.18}]
    for {set index 0} {$index < 3 * [llength $slots]} {incr index 3} {
        set x [expr {$row_left + ($index + 0.5) * $device_pitch}]
        via via1 $x $y $side
        put m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $gate_track0 $side
        via via2 $x $gate_track0 $side
        reach $side vssa $x
    }
}

# trunks
set index 0
foreach net $trunks {
    set x [expr {$trunk_right - $index * $trunk_pitch}]
    incr index
    if {$net eq "shield"} {
        set net vssa
    }
    set top [track 1 $net]
    set bottom [track -1 $net]
    put m4 [expr {$x - 0.15}] [expr {-$bottom}] [expr {$x + 0.15}] $top
    via via3 $x $top
    via via3 $x [expr {-$bottom}]
    reach 1 $net $x
    reach -1 $net [expr {-$x}]
}

# units in a ring about cth3, each opposite its partner
proc unit_cell {name width x y} {
    set half [expr {$width / 2.0 + 0.6}]
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x - $half}] [expr {$y - $half}]
    magic::gencell sg13g2::cap_cmim $name w $width l $width
}

set unit [microns [dict get [lindex [device XC1] 2] w]]
set unit_half [expr {$unit / 2.0 + 0.6}]
foreach placed $units_placed {
    lassign $placed name column row net
    lassign [device $name] nodes model params
    if {[lindex $nodes 0] ne $net || [lindex $nodes 1] ne "vssa"} {
        error "$name is not $net to vssa"
    }
    if {[microns [dict get $params w]] != $unit} {
        error "$name is not a unit"
    }
    set x [expr {$column * $cap_pitch}]
    set y [expr {$row * $cap_pitch}]
    unit_cell $name $unit $x $y

    # top plate straight out to its node track
    set side $row
    set track [track $side $net]
    put m6 [expr {$x * $side - 1.0}] [expr {$cap_pitch - 1.0}] [expr {$x * $side + 1.0}] [expr {$track + 0.82}] $side
    drop [expr {$x * $side}] $track $side
    reach $side $net [expr {$x * $side}]
}

# dummy units, both plates on vssa through a tab on the outer side
set index 0
foreach place $dummies {
    lassign $place column row
    unit_cell dummy$index $unit [expr {$column * $cap_pitch}] [expr {$row * $cap_pitch}]
    set side $column
    set outer [expr {$cap_pitch + $unit_half}]
    put m5 [expr {$cap_pitch}] -1.0 [expr {$outer + 3.0}] 1.0 $side
    put m6 [expr {$cap_pitch}] -1.0 [expr {$outer + 3.0}] 1.0 $side
    put via5 {*}[square [expr {$outer + 2.0}] 0 0.31 $side]
    incr index
}

# vssa from the left dummy's tab to its trunk
put m5 $trunk_right -1.0 [expr {-$cap_pitch - $unit_half}] 1.0
via via4 $trunk_right 0

# bottom plates joined around the ring
foreach side {1 -1} {
    foreach x0 [list [expr {-$cap_pitch}] 0] {
        put m5 $x0 [expr {$cap_pitch - 1.0}] [expr {$x0 + $cap_pitch}] [expr {$cap_pitch + 1.0}] $side
    }
    put m5 [expr {$cap_pitch - 1.0}] 0 [expr {$cap_pitch + 1.0}] $cap_pitch $side
    put m5 [expr {-$cap_pitch - 1.0}] 0 [expr {-$cap_pitch + 1.0}] $cap_pitch $side
}

# cth3 in the centre: c3a leaves right and up on TopMetal1, c3b leaves left and down on Metal5
# and TopMetal1, so both plates see the same length of wire
lassign [device XC7] nodes model params
if {$nodes ne {c3a c3b}} {
    error "XC7 is not cth3 between c3a and c3b"
}
set half_unit [microns [dict get $params w]]
unit_cell XC7 $half_unit 0 0
set gap_x [expr {$cap_pitch / 2.0}]
set c3a_track [track 1 c3a]
put m6 0 -1.0 [expr {$gap_x + 1.0}] 1.0
put m6 [expr {$gap_x - 1.0}] -1.0 [expr {$gap_x + 1.0}] [expr {$c3a_track + 0.82}]
drop $gap_x $c3a_track
reach 1 c3a $gap_x
set c3b_track [track -1 c3b]
put m5 0 -1.0 [expr {$gap_x + 1.0}] 1.0 -1
put m6 [expr {$gap_x - 1.0}] -1.0 [expr {$gap_x + 1.0}] [expr {$c3b_track + 0.82}] -1
put via5 {*}[square $gap_x 0 0.31 -1]
drop $gap_x $c3b_track -1
reach -1 c3b $gap_x

# balance capacitor beside bot1, outside the ring
lassign [device XC8] nodes model params
if {$nodes ne {bot1 vssa}} {
    error "XC8 is not the balance on bot1"
}
set balance [microns [dict get $params w]]
set balance_x [expr {$cap_pitch + $unit_half + 3.0 + $balance / 2.0 + 0.6}]
unit_cell XC8 $balance $balance_x [expr {-$cap_pitch}]
put m5 $cap_pitch [expr {-$cap_pitch - 1.0}] $balance_x [expr {-$cap_pitch + 1.0}]
set bot1_track [track -1 bot1]
put m6 [expr {$balance_x - 1.0}] [expr {-$bot1_track - 0.82}] [expr {$balance_x + 1.0}] [expr {-$cap_pitch}]
drop [expr {-$balance_x}] $bot1_track -1
reach -1 bot1 [expr {-$balance_x}]

# node tracks of a pair span the same length on both sides
foreach pair $node_tracks {
    lassign $pair upper lower
    if {$upper eq "-" || $lower eq "-"} continue
    set xs [concat [dict get $reach "1 $upper"] [dict get $reach "-1 $lower"]]
    dict set reach "1 $upper" $xs
    dict set reach "-1 $lower" $xs
}

# tracks
foreach side {1 -1} {
    dict for {net y} [dict get $track_y $side] {
        set xs [lsort -real [dict get $reach "$side $net"]]
        set left [expr {[lindex $xs 0] - 0.4}]
        set right [expr {[lindex $xs end] + 0.4}]
        dict set ends $side $net $right
        put m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}] $side
    }
}

# shields over the whole length of the node tracks, tied to the vssa trunk
set node_xs {}
foreach side {1 -1} {
    foreach pair $node_tracks {
        set net [lindex $pair [expr {$side == 1 ? 0 : 1}]]
        if {$net ne "-"} {
            lappend node_xs {*}[lmap x [dict get $reach "$side $net"] {expr {$side * $x}}]
        }
    }
}
set node_xs [lsort -real $node_xs]
set shield_left [expr {min([lindex $node_xs 0], $trunk_right) - 0.4}]
set shield_right [expr {[lindex $node_xs end] + 0.4}]
foreach side {1 -1} {
    foreach y $shields {
        put m3 $shield_left [expr {$side * $y - 0.15}] $shield_right [expr {$side * $y + 0.15}]
        via via3 $trunk_right [expr {$side * $y}]
    }
}

# ports on the tracks' right ends
foreach net $ports {
    if {[dict exists $track_y 1 $net]} {
        label_port $net m3 [expr {[dict get $ends 1 $net] - 0.2}] [track 1 $net]
    } else {
        label_port $net m3 [expr {[dict get $ends -1 $net] - 0.2}] [track -1 $net] -1
    }
}
foreach side {1 -1} {
    foreach net [dict get $gate_nets $side] {
        if {$side == -1 && [dict exists $track_y 1 $net]} continue
        label_port $net m3 [expr {[dict get $ends $side $net] - 0.2}] [track $side $net] $side
    }
}

select top cell
file mkdir build/layout
cd build/layout
save dac_core
gds write dac_core.gds
quit -noprompt
