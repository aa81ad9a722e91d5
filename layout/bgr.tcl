gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
snap internal
load bgr

# DRAWING HELPERS
proc q {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layers x y {width 0.4} {height 0.4}} {
    foreach layer $layers {
        rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
            [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
}

proc place {cell x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

proc labelled {cell name} {
    load $cell
    findlabel $name
    set where [box values]
    load bgr
    return [list [lindex $where 0] [lindex $where 1]]
}

# A terminal is a via2 at (x, y) whose M3 stub runs to the net's track in a channel.
set terminals {}
proc terminal {net channel x y} {
    lappend ::terminals [list $net $channel $x $y]
}

# MOS ROWS
# name, finger width, length, fingers, drain, gate, source. Dummies tie all three to the body.
# The cascode row sits above the mirror row, and the NMOS row below it.
set cascode_row {
    {MC1 10 1 45 VA VG P1}
    {MC2 10 1 45 VB VG P2}
    {MC3 10 1 45 VM3 VG P3}
    {MLAC 10 1 14 VG ND LA}
    {MLBC 10 1 14 ND ND LB}
}

set mirror_row {
    {MH 5 0.3 8 VR PD VDD}
    {MPG 1 0.3 1 VG PDB VR}
    {DUM 9.165 4 1 VDD VDD VDD}
    {M4 8.5 4 1 IBUF VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M3 9.165 4 1 P3 VG VR}
    {M2 9.165 4 1 P2 VG VR}
    {M1 9.165 4 1 P1 VG VR}
    {M4 8.5 4 1 IBUF VG VR}
    {DUM 9.165 4 1 VDD VDD VDD}
    {DUM 8.5 4 1 VDD VDD VDD}
    {MLA 8.5 4 2 LA ND VR}
    {MLB 8.5 4 2 LB ND VR}
    {DUM 8.5 4 1 VDD VDD VDD}
    {M5 8.5 2 2 NB VG VR}
    {M6 0.65 4 1 DET VG VR}
    {MDH 0.5 0.3 1 DET PDB VDD}
    {MBP1 0.5 0.13 1 DETB DET VDD}
    {MBP2 0.5 0.13 1 DETD DETB VDD}
    {MDT 2 0.5 1 DT PD VDD}
    {MCLA 2 2 1 CO CD VDD}
    {MCLB 2 2 1 CD CD VDD}
    {MCP 0.5 0.13 1 CO PDB VDD}
    {MIP 2 2 1 SUP CO VDD}
    {MJP 0.5 0.13 1 SUPB SUP VDD}
    {MNP1 1 0.13 1 N1 PD VDD}
    {MNP2 1 0.13 1 N2 SUPB N1}
    {MNP3 1 0.13 1 CORE_OK DETD N2}
}

set nmos_row {
    {MNB 5 4 4 NB NB VSS}
    {MNBPD 0.5 0.3 1 NB PD VSS}
    {MT 5 4 4 NT NB VSS}
    {DUM 10 10 1 VSS VSS VSS}
    {MIA 10 10 1 VG TA NT}
    {MIB 10 10 1 ND TB NT}
    {MIB 10 10 1 ND TB NT}
    {MIA 10 10 1 VG TA NT}
    {MIA 10 10 1 VG TA NT}
    {MIB 10 10 1 ND TB NT}
    {MIB 10 10 1 ND TB NT}
    {MIA 10 10 1 VG TA NT}
    {DUM 10 10 1 VSS VSS VSS}
    {MST1 0.5 2 1 VG DET NTS}
    {MST2 0.5 2 1 NTS DET NS}
    {MSW 0.5 0.13 1 NS PDB VSS}
    {MBN1 0.5 0.13 1 DETB DET VSS}
    {MBN2 0.5 0.13 1 DETD DETB VSS}
    {MHS 2 0.13 1 H SUPB VSS}
    {MCT 1 4 1 CT NB VSS}
    {MCA 8 4 1 CO X CT}
    {MCB 8 4 1 CD VBGC CT}
    {MIN 1 8 1 SUP NB VSS}
    {MSP 0.5 0.3 1 SUP PD VSS}
    {MSQ 0.5 0.13 1 SUP DETD VSS}
    {MJN 0.5 0.13 1 SUPB SUP VSS}
    {MNN1 0.5 0.13 1 CORE_OK PD VSS}
    {MNN2 0.5 0.13 1 CORE_OK SUPB VSS}
    {MNN3 0.5 0.13 1 CORE_OK DETD VSS}
}

# Generated devices are drawn without vias. Drain and source leave on M2 across the far gate pads,
# and each gate pad gets its own via and M2 tail on the near side. Both pads are widened to 0.43 um
# because the bare pads of short devices fall below the M1 area rule.
proc mos_row {devices kind body sd_channel gate_channel direction} {
    set cells {}
    set x 0
    set reach 0
    foreach device $devices {
        lassign $device name width length fingers drain gate source
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $width l $length nf $fingers m 1 \
            guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
        set suffix [expr {$fingers > 1 ? "0" : ""}]
        set first [labelled $cell D$suffix]
        set second [labelled $cell S[expr {$fingers > 1 ? "1" : ""}]]
        set pad [lindex [labelled $cell G$suffix] 1]
        set ring [expr {abs([lindex [labelled $cell B] 1])}]
        set x0 [lindex $first 0]
        set pitch [expr {[lindex $second 0] - $x0}]
        set half [expr {-$x0 + 0.51}]
        set centre [expr {$x + $half + 0.5}]
        lappend cells [list $cell $centre $x0 $pitch $pad $ring $fingers $drain $gate $source]
        set x [expr {$centre + $half + 1.5}]
        set reach [expr {max($reach, $ring + 0.75)}]
    }
    return [list $cells $reach $x $body $sd_channel $gate_channel $direction]
}

proc draw_mos_row {row y} {
    lassign $row cells reach width body sd_channel gate_channel direction
    foreach entry $cells {
        lassign $entry cell centre x0 pitch pad ring fingers drain gate source
        place $cell $centre $y
        set out [expr {$ring + 0.6}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$centre + $x0 + $k * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            via v1 $x $y 0.26 0.29
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $direction * ($out + 0.145)}]
            via v2 $x [expr {$y + $direction * $out}] 0.29 0.29
            terminal $net $sd_channel $x [expr {$y + $direction * $out}]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$centre + $x0 + ($k + 0.5) * $pitch}]
            set pad_y [expr {$y - $direction * $pad}]
            rect m1 [expr {$x - 0.215}] [expr {$y + $pad - 0.105}] [expr {$x + 0.215}] [expr {$y + $pad + 0.105}]
            rect m1 [expr {$x - 0.215}] [expr {$y - $pad - 0.105}] [expr {$x + 0.215}] [expr {$y - $pad + 0.105}]
            via v1 $x $pad_y 0.29 0.21
            rect m2 [expr {$x - 0.145}] $pad_y [expr {$x + 0.145}] [expr {$y - $direction * ($out + 0.145)}]
            via v2 $x [expr {$y - $direction * $out}] 0.29 0.29
            terminal $gate $gate_channel $x [expr {$y - $direction * $out}]
        }
        set corner_x [expr {$centre + $x0 - 0.51}]
        set corner_y [expr {$y + $direction * $ring}]
        via {v1 v2} $corner_x $corner_y
        terminal $body $sd_channel $corner_x $corner_y
    }
}

# RESISTORS
# The core's resistors use one unit rppd segment, 2 um by 7.985 um: R1 9 units, R2A and R2C 13,
# R2B and R2D 53, R3 38. Each is split in runs laid out as a mirror image about the block's centre.
# A run is a list of resistor, units, first net, last net, and the side of its first head.
set core_runs {
    {R2B 13 TA r2b1 bottom} {R2D 13 TB r2d1 bottom} {R3 9 VBG r31 bottom}
    {R2A 3 VA r2a1 bottom} {R2C 3 VB r2c1 bottom} {R1 3 VB r11 bottom}
    {R2B 14 r2b1 r2b2 top} {R2D 14 r2d1 r2d2 top} {R3 10 r31 r32 top}
    {R2A 4 r2a1 r2a2 top} {R2C 4 r2c1 r2c2 top} {R1 2 r11 r12 top}
    {R1 2 r12 r13 top} {R2C 4 r2c2 r2c3 top} {R2A 4 r2a2 r2a3 top}
    {R3 10 r32 r33 top} {R2D 14 r2d2 r2d3 top} {R2B 14 r2b2 r2b3 top}
    {R1 2 r13 VE top} {R2C 2 r2c3 TB top} {R2A 2 r2a3 TA top}
    {R3 9 r33 VSS top} {R2D 12 r2d3 VSS top} {R2B 12 r2b3 VSS top}
}

# R4 only sets M3's drain voltage, so it is one segment of its own length.
set r4_runs {
    {R4 1 VM3 VBG bottom}
}

# The detector's divider and VBG filter: RT, RB and RBF are drawn as the straight segments that
# their bends model.
set divider_runs {
    {RT 18 DT X top} {RB 22 X H top} {RH 1 H VSS top} {RBF 10 VBG VBGC top}
}

# Heads without a channel on their side, and dummies, are tied to the guard ring (VSS).
proc draw_resistors {width length runs dummies x y top bottom} {
    set count [expr {2 * $dummies}]
    foreach run $runs {
        incr count [lindex $run 1]
    }
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length nx $count bar 0]
    set first [labelled $cell R1_0]
    set x0 [lindex $first 0]
    set head [lindex $first 1]
    set pitch [expr {[lindex [labelled $cell R1_1] 0] - $x0}]
    set ring [expr {abs([lindex [labelled $cell B] 1])}]
    set centre [expr {$x - $x0 + $width / 2 + 1.0}]
    place $cell $centre $y
    set sign(top) 1
    set sign(bottom) -1
    set other(top) bottom
    set other(bottom) top
    set channel(top) $top
    set channel(bottom) $bottom

    for {set k 0} {$k < $dummies} {incr k} {
        foreach stripe [list $k [expr {$count - 1 - $k}]] {
            foreach side {top bottom} {
                ring_tie [expr {$centre + $x0 + $stripe * $pitch}] [expr {$y + $sign($side) * $head}] [expr {$y + $sign($side) * $ring}]
            }
        }
    }

    set stripe $dummies
    foreach run $runs {
        lassign $run name units from to side
        set x [expr {$centre + $x0 + $stripe * $pitch}]
        resistor_head $from $channel($side) $x [expr {$y + $sign($side) * $head}] [expr {$y + $sign($side) * $ring}]
        for {set k 1} {$k < $units} {incr k} {
            set side $other($side)
            set x [expr {$centre + $x0 + ($stripe + $k) * $pitch}]
            set head_y [expr {$y + $sign($side) * $head}]
            rect m2 [expr {$x - $pitch}] [expr {$head_y - 0.145}] $x [expr {$head_y + 0.145}]
        }
        set side $other($side)
        resistor_head $to $channel($side) $x [expr {$y + $sign($side) * $head}] [expr {$y + $sign($side) * $ring}]
        incr stripe $units
    }

    set corner_x [expr {$centre + $x0 - $width / 2 - 0.56}]
    via {v1 v2} $corner_x [expr {$y + $ring}]
    terminal VSS $top $corner_x [expr {$y + $ring}]
    return [expr {$centre - $x0 + $width / 2 + 1.0}]
}

proc ring_tie {x head ring} {
    rect m1 [expr {$x - 0.3}] $head [expr {$x + 0.3}] $ring
}

proc resistor_head {net channel x y ring} {
    if {$channel eq ""} {
        if {$net ne "VSS"} {
            error "$net has no channel on this side of the resistor block"
        }
        ring_tie $x $y $ring
        return
    }
    via v2 $x $y 0.29 0.29
    terminal $net $channel $x $y
}

# NPN ARRAY
# 1 is Q1, 2 is Q2, d a dummy; the outer ring of dummies is added around this map.
set array {
    222222222222
    212212212212
    222222222222
    222222222222
    212212212212
    222222222222
    222222222222
    212212212212
    222222222222
    222222222222
    212212212212
    222222222222
}
set array_pitch_x 6.7
set array_pitch_y 7.11

# Columns carry Q2's VE and Q1's VA on M3 at these offsets from each unit's centre.
set column_track(2) 2.0
set column_track(1) 2.8

proc unit_kind {row column} {
    global array
    set size [llength $array]
    if {$row == 0 || $column == 0 || $row == $size + 1 || $column == $size + 1} {
        return d
    }
    return [string index [lindex $array [expr {$row - 1}]] [expr {$column - 1}]]
}

proc draw_array {x_left y_top} {
    global array array_pitch_x array_pitch_y column_track
    set size [expr {[llength $array] + 2}]
    set bottom_via {}
    for {set row 0} {$row < $size} {incr row} {
        set y [expr {$y_top - 3.78 - $row * $array_pitch_y}]
        for {set column 0} {$column < $size} {incr column} {
            set x [expr {$x_left + 3.35 + $column * $array_pitch_x}]
            place npn13G2 $x $y
            set kind [unit_kind $row $column]

            # emitter to the row's VSS strap
            rect m2 [expr {$x - 0.4}] [expr {$y - 2.3}] [expr {$x + 0.4}] [expr {$y - 0.6}]

            # collector joined to base
            rect m1 [expr {$x + 0.8}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y + 1.25}]
            if {$kind eq "d"} {
                rect m1 [expr {$x + 0.3}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]
                continue
            }
            rect m1 [expr {$x + 1.1}] [expr {$y + 1.0}] [expr {$x + 1.5}] [expr {$y + 2.4}]
            via v1 [expr {$x + 1.3}] [expr {$y + 2.2}]
            set track [expr {$x + $column_track($kind)}]
            rect m2 [expr {$x + 1.1}] [expr {$y + 2.05}] [expr {$track + 0.145}] [expr {$y + 2.35}]
            via v2 $track [expr {$y + 2.2}] 0.29 0.29
            dict set bottom_via $column $kind [expr {$y + 2.2}]
        }
        rect m2 [expr {$x_left - 0.2}] [expr {$y - 2.6}] [expr {$x_left + $size * $array_pitch_x}] [expr {$y - 2.0}]
        lappend ::array_straps [expr {$y - 2.3}]
    }

    # column tracks up to the channel above
    foreach column [dict keys $bottom_via] {
        set x [expr {$x_left + 3.35 + $column * $array_pitch_x}]
        dict for {kind low} [dict get $bottom_via $column] {
            set net [expr {$kind == 1 ? "VA" : "VE"}]
            set track [expr {$x + $column_track($kind)}]
            rect m3 [expr {$track - 0.15}] [expr {$low - 0.145}] [expr {$track + 0.15}] [expr {$y_top + 0.5}]
            terminal $net arr $track [expr {$y_top + 0.5}]
        }
    }

    # substrate ties along the bottom
    set y [expr {$y_top - $size * $array_pitch_y - 2.0}]
    set width [expr {$size * $array_pitch_x}]
    for {set x [expr {$x_left + 1.0}]} {$x < $x_left + $width - 1.0} {set x [expr {$x + 3.0}]} {
        place ptap1 $x $y
    }
    rect m1 [expr {$x_left + 1.0}] [expr {$y + 0.19}] [expr {$x_left + $width}] [expr {$y + 0.59}]
    lappend ::array_straps [list tie [expr {$y + 0.39}]]
    return [list [expr {$x_left + $width}] $y]
}

# Replica of the detector, with C on DET and B on VA; its emitter goes to VSS.
proc draw_replica {x y} {
    place npn13G2 $x $y
    via v2 $x $y 0.29 0.29
    terminal VSS arr $x $y
    via v1 [expr {$x - 0.6}] [expr {$y + 1.13}] 0.29 0.24
    rect m2 [expr {$x - 0.745}] [expr {$y + 1.13}] [expr {$x - 0.455}] [expr {$y + 1.9}]
    via v2 [expr {$x - 0.6}] [expr {$y + 1.75}] 0.29 0.29
    terminal DET arr [expr {$x - 0.6}] [expr {$y + 1.75}]
    rect m1 [expr {$x + 0.8}] [expr {$y - 1.26}] [expr {$x + 1.6}] [expr {$y - 1.02}]
    rect m1 [expr {$x + 1.3}] [expr {$y - 1.26}] [expr {$x + 1.6}] [expr {$y + 2.4}]
    via {v1 v2} [expr {$x + 1.45}] [expr {$y + 2.1}]
    terminal VA arr [expr {$x + 1.45}] [expr {$y + 2.1}]
    place ptap1 [expr {$x + 4.0}] [expr {$y - 0.39}]
    via {v1 v2} [expr {$x + 4.39}] $y
    terminal VSS arr [expr {$x + 4.39}] $y
}

# MIM CAPACITORS
# The top plate leaves on a TopMetal1 tab to an M5 island; both plates drop to M3 there.
proc draw_cap {size top bottom x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    place $cell $x $y
    set edge [expr {$size / 2 + 0.6}]
    rect m5 [expr {$x + 2.5}] [expr {$y + $edge - 0.6}] [expr {$x + 3.5}] [expr {$y + $edge + 1.9}]
    via {v4 v3 v2} [expr {$x + 3.0}] [expr {$y + $edge + 1.6}]
    terminal $bottom arr [expr {$x + 3.0}] [expr {$y + $edge + 1.6}]
    rect m6 [expr {$x - 1.0}] [expr {$y + $edge - 1.6}] [expr {$x + 1.0}] [expr {$y + $edge + 3.3}]
    rect m5 [expr {$x - 0.5}] [expr {$y + $edge + 0.9}] [expr {$x + 0.5}] [expr {$y + $edge + 2.8}]
    via v5 $x [expr {$y + $edge + 2.3}] 1.0 1.0
    via {v4 v3 v2} $x [expr {$y + $edge + 1.2}]
    terminal $top arr $x [expr {$y + $edge + 1.2}]
    return [expr {$y + $edge + 2.8}]
}

# FLOORPLAN
# Top to bottom: cascode row, mirror row and NMOS row, each between its drain-source channel and its
# gate channel, then the resistor row between two channels, and the npn array with the capacitors
# and the detector's divider under the last channel.
set track_pitch 0.8
set ports {VDD VSS PD PDB VBG IBUF CORE_OK}

proc channel_nets {channel} {
    set nets {}
    foreach entry $::terminals {
        if {[lindex $entry 1] eq $channel && [lsearch $nets [lindex $entry 0]] < 0} {
            lappend nets [lindex $entry 0]
        }
    }
    return $nets
}

proc tracks_needed {devices} {
    set nets(sd) VDD
    set nets(gate) {}
    foreach device $devices {
        lassign $device name width length fingers drain gate source
        foreach net [list $drain $source] {
            if {[lsearch $nets(sd) $net] < 0} { lappend nets(sd) $net }
        }
        if {[lsearch $nets(gate) $gate] < 0} { lappend nets(gate) $gate }
    }
    return [list [llength $nets(sd)] [llength $nets(gate)]]
}

proc run_nets {args} {
    set nets VSS
    foreach runs $args {
        foreach run $runs {
            lappend nets {*}[lrange $run 2 3]
        }
    }
    return [llength [lsort -unique $nets]]
}

set y 0
proc add_channel {name count from} {
    global y channel_top stub_from track_pitch
    set channel_top($name) $y
    set stub_from($name) $from
    set y [expr {$y - $count * $track_pitch - 1.2}]
}

proc add_row {devices kind body sd gate direction} {
    global y
    lassign [tracks_needed $devices] sd_count gate_count
    set row [mos_row $devices $kind $body $sd $gate $direction]
    set reach [lindex $row 1]
    if {$direction > 0} {
        add_channel $sd $sd_count below
    } else {
        add_channel $gate $gate_count below
    }
    set y [expr {$y - $reach}]
    draw_mos_row $row $y
    set y [expr {$y - $reach}]
    if {$direction > 0} {
        add_channel $gate $gate_count above
    } else {
        add_channel $sd $sd_count above
    }
}

add_row $cascode_row pmos VDD csd cg 1
add_row $mirror_row pmos VDD psd pg 1
add_row $nmos_row nmos VSS nsd ng -1

set count [run_nets $core_runs $r4_runs]
add_channel rtop $count below
set y [expr {$y - 9.5}]
set right [draw_resistors 2.0 7.985 $core_runs 2 0 $y rtop rbottom]
draw_resistors 2.0 15 $r4_runs 1 [expr {$right + 2.0}] $y rtop rbottom
set y [expr {$y - 9.5}]
add_channel rbottom $count above
add_channel arr 12 below
set array_top [expr {$y - 1.0}]

lassign [draw_array 0 $array_top] array_right array_bottom
draw_replica [expr {$array_right + 8.0}] [expr {$array_top - 3.78 - $array_pitch_y}]
draw_cap 8 VR DET [expr {$array_right + 25.0}] [expr {$array_top - 8.4}]
draw_cap 48 VR VG [expr {$array_right + 70.0}] [expr {$array_top - 28.4}]
draw_cap 36 VBGC VSS [expr {$array_right + 215.0}] [expr {$array_top - 22.4}]
draw_resistors 1.0 50 $divider_runs 2 [expr {$array_right + 105.0}] [expr {$array_top - 28.0}] arr ""

# TRACKS, STUBS AND SPINES
# Channels above a row take stubs from below, channels below a row from above. Nets that reach
# more than one channel, and the ports, get an M3 spine on the left.
foreach channel [array names channel_top] {
    set index 0
    foreach net [channel_nets $channel] {
        if {$stub_from($channel) eq "below"} {
            set track_y($channel,$net) [expr {$channel_top($channel) - 0.6 - ([llength [channel_nets $channel]] - 1 - $index) * $track_pitch}]
        } else {
            set track_y($channel,$net) [expr {$channel_top($channel) - 0.6 - $index * $track_pitch}]
        }
        incr index
    }
}

set spine_nets $ports
foreach net [lsort -unique [lmap entry $terminals {lindex $entry 0}]] {
    set channels {}
    foreach entry $terminals {
        if {[lindex $entry 0] eq $net && [lsearch $channels [lindex $entry 1]] < 0} {
            lappend channels [lindex $entry 1]
        }
    }
    if {[llength $channels] > 1 && [lsearch $spine_nets $net] < 0} {
        lappend spine_nets $net
    }
}
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {-3.0 - $index * 1.0}]
    incr index
}

foreach entry $terminals {
    lassign $entry net channel x y
    set track $track_y($channel,$net)
    rect m3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $track
    via v2 $x $track 0.29 0.29
    lappend reach($channel,$net) $x
}

foreach key [array names reach] {
    lassign [split $key ,] channel net
    set left [tcl::mathfunc::min {*}$reach($key)]
    set right [tcl::mathfunc::max {*}$reach($key)]
    if {[info exists spine_x($net)]} {
        set left [expr {min($left, $spine_x($net))}]
        via v2 $spine_x($net) $track_y($key) 0.29 0.29
        lappend spine_y($net) $track_y($key)
    }
    rect m2 [expr {$left - 0.2}] [expr {$track_y($key) - 0.15}] [expr {$right + 0.2}] [expr {$track_y($key) + 0.15}]
}

# array rows and the substrate tie strap reach VSS directly
foreach strap $array_straps {
    if {[llength $strap] == 2} {
        set y [lindex $strap 1]
        rect m1 $spine_x(VSS) [expr {$y - 0.2}] 1.2 [expr {$y + 0.2}]
        via {v1 v2} $spine_x(VSS) $y
    } else {
        rect m2 $spine_x(VSS) [expr {$strap - 0.3}] 0 [expr {$strap + 0.3}]
        via v2 $spine_x(VSS) $strap 0.29 0.29
    }
    lappend spine_y(VSS) [lindex $strap end]
}

foreach net $spine_nets {
    set low [tcl::mathfunc::min {*}$spine_y($net)]
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    rect m3 [expr {$spine_x($net) - 0.2}] [expr {$low - 0.3}] [expr {$spine_x($net) + 0.2}] [expr {$high + 1.5}]
}

# PORTS
foreach net $ports {
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    box [q [expr {$spine_x($net) - 0.2}]]um [q [expr {$high + 0.8}]]um [q [expr {$spine_x($net) + 0.2}]]um [q [expr {$high + 1.4}]]um
    label $net c metal3
    port make
}

save bgr
gds write bgr.gds
quit -noprompt
