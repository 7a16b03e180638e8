# Magic script that draws lunmix_core from the kit's device generators.

# SIZES
set main_width 6.0
set main_length 0.18
set main_fingers 10
set bias_width 6.42
set bias_length 0.18
set bias_fingers 2
set switch_width 4.0
set switch_length 0.15
set switch_fingers 16
set cin_side 17.32
set cb_side 22.36
# Resistor lengths as extracted; the generator's l is the extracted length.
set re_length 4.75
set rb_length 49.04

# DRAWING HELPERS
proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {width 0.4} {height 0.4}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Horizontal wire centred on y, vertical wire centred on x
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Via stack from metal1 up to the named metal
proc stack {x y top} {
    via via1 $x $y
    if {$top eq "metal2"} return
    via via2 $x $y 0.5 0.5
    if {$top eq "metal3"} return
    via via3 $x $y 0.5 0.5
}

proc pin {name layer x y {index ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# One cell definition per device size; the placed copy is removed again.
proc device_def {device params} {
    box 0um 0um 0um 0um
    set defaults [sky130::${device}_defaults]
    magic::gencell sky130::$device scratch {*}[dict merge $defaults $params]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y {orientation ""}} {
    box 0um 0um 0um 0um
    getcell $def {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

proc substrate_tap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    hwire metal1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y 0.5
    # metal2 on the tap shields the buses on either side from each other
    hwire metal2 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y 0.5
    set cuts [expr {int(ceil(($x2 - $x1 - 1.0) / 4.0))}]
    for {set i 0} {$i <= $cuts} {incr i} {
        via via1 [expr {$x1 + 0.5 + $i * ($x2 - $x1 - 1.0) / $cuts}] $y
    }
}

# Mirrored common-centroid row: each half holds half of every device, with
# the main devices alternating and the bias units in the middle of the half.
# A dummy closes each half, so both ends of every half see the same neighbour.
proc mirrored_row {main bias} {
    if {$main % 2 || $bias % 2} {
        error "the mirrored row needs even finger counts"
    }
    set alternate {}
    for {set i 0} {$i < $main} {incr i} {
        lappend alternate [expr {$i % 2 ? "M2" : "M1"}]
    }
    set split [expr {$main / 2}]
    set middle {}
    for {set i 0} {$i < $bias} {incr i} {
        lappend middle [expr {$i % 2 ? "M4" : "M3"}]
    }
    set half [concat [lrange $alternate 0 [expr {$split - 1}]] $middle \
        [lrange $alternate $split end]]
    return [concat dummy $half dummy [lreverse $half] dummy]
}

load lunmix_core -silent

# DEVICE DEFINITIONS
set unit_params {nf 1 guard 0 topc 1 botc 0}
set main_def [device_def sky130_fd_pr__nfet_01v8 \
    [dict merge $unit_params [list w $main_width l $main_length]]]
set bias_def [device_def sky130_fd_pr__nfet_01v8 \
    [dict merge $unit_params [list w $bias_width l $bias_length]]]
set dummy_def [device_def sky130_fd_pr__nfet_01v8 \
    [dict merge $unit_params [list w $main_width l $main_length botc 1]]]
set switch_def [device_def sky130_fd_pr__nfet_01v8_lvt \
    [list w $switch_width l $switch_length nf $switch_fingers guard 0 topc 1 botc 1]]
set cin_def [device_def sky130_fd_pr__cap_mim_m3_1 [list w $cin_side l $cin_side]]
set cb_def [device_def sky130_fd_pr__cap_mim_m3_1 [list w $cb_side l $cb_side]]
set re_def [device_def sky130_fd_pr__res_high_po_2p85 [list l $re_length guard 0]]
set rb_def [device_def sky130_fd_pr__res_high_po_0p69 [list l $rb_length guard 0]]

# SYMMETRY
# The p and n halves of the core are drawn to give the same parasitics under
# the swap DP<->DN, G1<->G2, IFP<->IFN, LOP and LON kept: each half of the
# input row and the quad map onto themselves turned through 180 deg, and the
# columns beyond the ends mirror about the centre, each as tall as its mirror.

# INPUT ROW
# Unit per finger at y = 0. The p units (M1, M3) are drawn as generated, gate
# contact at the top and source on the left; the n units (M2, M4) are turned
# through 180 deg, gate contact at the bottom and source on the right.
set tall [expr {max($main_width, $bias_width)}]
set pitch [expr {max($main_length, $bias_length) + 1.02}]
set row [mirrored_row $main_fingers $bias_fingers]
set last [expr {([llength $row] - 1) * $pitch}]
set centre [expr {$last / 2}]
if {$main_width < 4.6 || $bias_width < 0.5} {
    error "the row tracks need main fingers of 4.6 um and bias fingers of 0.5 um"
}

# Track heights over the fingers, and gate buses beyond the gate ends: the p
# side above, the n side mirrored below. The two sides keep apart, because
# coupling between them counts twice.
array set track {DP 2.0 SP 1.0 NB 0.0 SN -1.0 DN -2.0}
set gate_bus(G1) [expr {$tall / 2 + 1.0}]
set gate_bus(GB1) [expr {$gate_bus(G1) + 0.7}]
set gate_bus(G2) [expr {-$gate_bus(G1)}]
set gate_bus(GB2) [expr {-$gate_bus(GB1)}]
set tap_y [expr {$gate_bus(GB1) + 1.2}]
array set turn {M1 1 M3 1 dummy 1 M2 -1 M4 -1}

array set unit_nets {
    M1 {SP G1 DP} M2 {SN G2 DN} M3 {VSS GB1 NB} M4 {VSS GB2 NB} dummy {VSS VSS VSS}
}
set index 0
foreach kind $row {
    set x [expr {$index * $pitch}]
    if {$kind in {M3 M4}} {
        set def $bias_def
        set width $bias_width
        set length $bias_length
    } else {
        set def [expr {$kind eq "dummy" ? $dummy_def : $main_def}]
        set width $main_width
        set length $main_length
    }
    set s $turn($kind)
    place $def ${kind}_$index $x 0 [expr {$s < 0 ? "180" : ""}]
    lassign $unit_nets($kind) source gate drain
    set strip [expr {$length / 2 + 0.145}]
    set pad [expr {$width / 2 + 0.16}]

    # Dummies: one metal1 column over the whole unit, from tap to tap
    if {$kind eq "dummy"} {
        rect metal1 [expr {$x - $strip - 0.115}] [expr {-$tap_y}] \
            [expr {$x + $strip + 0.115}] $tap_y
        incr index
        continue
    }

    # source and drain to their tracks; a bias source runs on to the tap
    # beyond the unit's free end
    foreach net [list $source $drain] end {-1 1} {
        set sx [expr {$x + $s * $end * $strip}]
        if {$net eq "VSS"} {
            vwire metal1 $sx [expr {-$s * $tap_y}] [expr {-$s * $width / 2}] 0.23
        } else {
            via via1 $sx $track($net) 0.26 0.4
        }
    }

    # gate to its bus
    vwire metal1 $x [expr {$s * $pad}] [expr {$gate_bus($gate) + $s * 0.2}] 0.26
    via via1 $x $gate_bus($gate) 0.26 0.3
    incr index
}

# SWITCH QUAD
# xs1 xs2 xs4 xs3 in one row, centred under the input row, between two taps.
# Turned through 180 deg about its centre the quad maps xs1 onto xs3 and xs2
# onto xs4: the DP/DN track on the centre line, IFP and IFN tracks equally
# above and below it, gate contacts alternating top and bottom, and each LO
# phase on a top and a bottom bus joined at both ends.
set quad_gap 5.5
set quad_y [expr {-$tap_y - $quad_gap}]
set quad_pitch [expr {($switch_fingers + 2) * ($switch_length + 0.33) + 0.5}]
array set quad_track [list DP $quad_y DN $quad_y \
    IFP [expr {$quad_y + 1.0}] IFN [expr {$quad_y - 1.0}]]
set quad_bus(LOP) [expr {$switch_width / 2 + 0.75}]
set quad_bus(LON) [expr {$switch_width / 2 + 1.45}]
set lo_column(LOP) 1.2
set lo_column(LON) 2.2
array set switch_nets {xs1 {DP LOP IFP} xs4 {DN LON IFP} xs3 {DN LOP IFN} xs2 {DP LON IFN}}
set strip_pitch [expr {$switch_length + 0.33}]
set position 0
foreach name {xs1 xs2 xs4 xs3} {
    set x [expr {$centre + ($position - 1.5) * $quad_pitch}]
    set quad_x($name) $x
    place $switch_def $name $x $quad_y
    lassign $switch_nets($name) source gate drain
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set sx [expr {$x + ($k - $switch_fingers / 2.0) * $strip_pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        via via1 $sx $quad_track($net) 0.26 0.4
    }

    # gate contacts alternate between the top and bottom ends
    for {set j 0} {$j < $switch_fingers} {incr j} {
        set gx [expr {$x + ($j + 0.5 - $switch_fingers / 2.0) * $strip_pitch}]
        set side [expr {$j % 2 ? 1 : -1}]
        set pad [expr {$quad_y + $side * ($switch_width / 2 + 0.16)}]
        set bus [expr {$quad_y + $side * $quad_bus($gate)}]
        vwire metal1 $gx $pad [expr {$bus + $side * 0.2}] 0.26
        via via1 $gx $bus 0.26 0.3
    }
    incr position
}
set quad_left [expr {$quad_x(xs1) - $quad_pitch / 2}]
set quad_right [expr {$quad_x(xs3) + $quad_pitch / 2}]

# COLUMNS BEYOND THE ENDS
# Left of the row the main and bias gate columns, left of the quad the LO
# columns, and outside both the drain column down to the quad; the right
# side mirrors them.
set g_x(1) -2.0
set g_x(2) [expr {$last + 2.0}]
set gb_x(1) -3.0
set gb_x(2) [expr {$last + 3.0}]
set dp_x [expr {min($gb_x(1), $quad_left - $lo_column(LON)) - 1.0}]
set dn_x [expr {$last - $dp_x}]

# row tracks and buses; each bus reaches its own column
set left -0.6
set right [expr {$last + 0.6}]
hwire metal2 [expr {$dp_x - 0.3}] $right $track(DP) 0.4
hwire metal2 $left [expr {$dn_x + 0.3}] $track(DN) 0.4
foreach net {SP NB SN} {
    hwire metal2 $left $right $track($net) 0.4
}
hwire metal2 [expr {$g_x(1) - 0.3}] $right $gate_bus(G1) 0.4
hwire metal2 [expr {$gb_x(1) - 0.3}] $right $gate_bus(GB1) 0.4
hwire metal2 $left [expr {$g_x(2) + 0.3}] $gate_bus(G2) 0.4
hwire metal2 $left [expr {$gb_x(2) + 0.3}] $gate_bus(GB2) 0.4

# quad tracks and LO buses
hwire metal2 [expr {$dp_x - 0.3}] [expr {$quad_x(xs2) + $quad_pitch / 2 - 0.5}] $quad_track(DP) 0.5
hwire metal2 [expr {$quad_x(xs4) - $quad_pitch / 2 + 0.5}] [expr {$dn_x + 0.3}] $quad_track(DN) 0.5
hwire metal2 [expr {$quad_left - 0.6}] [expr {$quad_x(xs4) + $quad_pitch / 2 - 0.5}] $quad_track(IFP) 0.5
hwire metal2 [expr {$quad_x(xs2) - $quad_pitch / 2 + 0.5}] [expr {$quad_right + 0.6}] $quad_track(IFN) 0.5
foreach phase {LOP LON} {
    set reach [expr {$lo_column($phase) + 0.3}]
    foreach side {1 -1} {
        hwire metal2 [expr {$quad_left - $reach}] [expr {$quad_right + $reach}] \
            [expr {$quad_y + $side * $quad_bus($phase)}] 0.4
    }

    # top and bottom buses joined at both ends of the quad
    foreach x [list [expr {$quad_left - $lo_column($phase)}] [expr {$quad_right + $lo_column($phase)}]] {
        vwire metal3 $x [expr {$quad_y - $quad_bus($phase) - 0.2}] \
            [expr {$quad_y + $quad_bus($phase) + 0.2}] 0.6
        via via2 $x [expr {$quad_y + $quad_bus($phase)}]
        via via2 $x [expr {$quad_y - $quad_bus($phase)}]
    }
}
set lop_x [expr {$quad_left - $lo_column(LOP)}]
set lon_x [expr {$quad_right + $lo_column(LON)}]

# drains of the input pair to the switch sources; DN's column rises as high
# as DP's
foreach x [list $dp_x $dn_x] net {DP DN} {
    vwire metal3 $x [expr {$quad_y - 0.3}] [expr {$track(DP) + 0.3}] 0.6
    via via2 $x $track($net)
    via via2 $x $quad_track($net)
}

# SUBSTRATE TAPS
# above and below the row, and below the quad, joined at both ends
set tap_left [expr {$dp_x - 1.5}]
set tap_right [expr {$last - $tap_left}]
set quad_tap_y [expr {$quad_y - $quad_gap}]
foreach y [list $tap_y [expr {-$tap_y}] $quad_tap_y] {
    substrate_tap $tap_left $tap_right $y
}
vwire metal1 [expr {$tap_left + 0.4}] $quad_tap_y $tap_y 0.5
vwire metal1 [expr {$tap_right - 0.4}] $quad_tap_y $tap_y 0.5

# BIAS GATE CAPACITORS
# Side 1 on the left, side 2 mirrored on the right. The generator puts a via
# column on one edge of each bottom plate, so each pair is turned with its
# columns on the outer edges, where the main gate reaches them on metal4.
set cap_plate [expr {$cb_side / 2 + 0.93}]
set cap_inner [expr {$cap_plate + 3.0}]
# A side's two Cb share one bottom plate, their capm 1.0 um apart.
set cap_outer [expr {$cap_inner + 2 * $cap_plate + 0.6}]
set cap_column [expr {$cb_side / 2 + 0.71}]
set cap_y [expr {$tap_y + 3.9 + $cb_side / 2 + 0.2}]
set cap_top [expr {$cap_y + $cb_side / 2 + 0.2}]
set cap_bottom [expr {$cap_y - $cb_side / 2 - 0.2}]
place $cb_def xcb1a [expr {$centre - $cap_outer}] $cap_y h
place $cb_def xcb1b [expr {$centre - $cap_inner}] $cap_y
place $cb_def xcb2b [expr {$centre + $cap_inner}] $cap_y h
place $cb_def xcb2a [expr {$centre + $cap_outer}] $cap_y
# The gate columns start under the lowest bus on both sides, so each is as
# tall as its mirror and crossed by its own bias bus.
set column_foot [expr {$gate_bus(GB2) - 0.2}]
foreach side {-1 1} index {1 2} {
    set inner [expr {$centre + $side * $cap_inner}]
    set outer [expr {$centre + $side * $cap_outer}]

    # main gate: its column up into the shared bottom plate
    vwire metal3 $g_x($index) $column_foot [expr {$cap_bottom + 0.5}] 0.6
    via via2 $g_x($index) $gate_bus(G$index)
    rect metal3 [expr {$outer - $side * ($cap_plate - 0.1)}] $cap_bottom \
        [expr {$inner + $side * ($cap_plate - 0.1)}] $cap_top

    # Bias gate: metal3 stops 1.35 um under the plate (capm.2b, capm.11),
    # then metal4 climbs onto the inner top plate; the top plates are
    # strapped on metal4.
    set gb_y [expr {$cap_bottom - 1.6}]
    vwire metal3 $gb_x($index) $column_foot $gb_y 0.6
    via via2 $gb_x($index) $gate_bus(GB$index)
    via via3 $gb_x($index) $gb_y 0.5 0.5
    vwire metal4 $gb_x($index) $gb_y [expr {$cap_y - 5.6}] 0.8
    hwire metal4 $outer $inner [expr {$cap_y - 6.0}] 0.8
}

# INPUT CAPACITORS AND RESISTORS
set row_b [expr {$cap_top + 3.5}]
set cin_y [expr {$row_b + $cin_side / 2 + 0.7}]
place $cin_def xcin1 [expr {$centre - $cap_outer}] $cin_y
place $cin_def xcin2 [expr {$centre + $cap_outer}] $cin_y h

# Each resistor's bottom terminal sits at the same height.
set terminal_y [expr {$row_b + 1.1}]
proc resistor_centre {length} {
    global terminal_y
    return [expr {$terminal_y + ($length - 0.16) / 2 + 1.08}]
}
set re_top [expr {$terminal_y + $re_length - 0.16 + 2.16}]
set rb_top [expr {$terminal_y + $rb_length - 0.16 + 2.16}]
foreach side {-1 1} index {1 2} {
    set re_x [expr {$centre + $side * 3.5}]
    set rb_x [expr {$centre + $side * 7.5}]
    set nr_x [expr {$centre + $side * 5.6}]
    set cin_x [expr {$centre + $side * $cap_outer}]
    place $re_def xre$index $re_x [resistor_centre $re_length]
    place $rb_def xrb$index $rb_x [resistor_centre $rb_length]

    # R_E to the inner via column, R_B down onto the inner Cb top plate
    set inner_column [expr {$centre + $side * ($cap_inner - $cap_column)}]
    stack $re_x $terminal_y metal4
    hwire metal4 $re_x $inner_column $terminal_y 0.6
    vwire metal4 $inner_column [expr {$cap_y + 10.0}] [expr {$terminal_y + 0.3}] 0.4
    stack $rb_x $terminal_y metal4
    vwire metal4 $rb_x [expr {$cap_y + 5.0}] $terminal_y 0.6

    # Cin top plate to the outer via column
    set outer_column [expr {$centre + $side * ($cap_outer + $cap_column)}]
    set link_y [expr {$cap_top + 0.8}]
    vwire metal4 $cin_x [expr {$link_y - 0.3}] $cin_y 0.8
    hwire metal4 $cin_x $outer_column $link_y 0.6
    vwire metal4 $outer_column [expr {$cap_y + 10.0}] [expr {$link_y + 0.3}] 0.4

    # NR joins the resistor tops
    via via1 $re_x $re_top
    via via1 $rb_x $rb_top
    vwire metal2 $nr_x $re_top $rb_top 0.4
    hwire metal2 $nr_x $rb_x $rb_top 0.4

    # RF pin on the Cin bottom plate
    set edge [expr {$cin_x + $side * ($cin_side / 2 + 0.93)}]
    hwire metal3 [expr {$edge - $side * 0.5}] [expr {$edge + $side * 2.0}] $cin_y 1.0
}
hwire metal2 [expr {$centre - 5.8}] [expr {$centre + 5.8}] $re_top 0.4

# PORTS
set cin_edge [expr {$cap_outer + $cin_side / 2 + 0.93 + 1.5}]
pin RFP metal3 [expr {$centre - $cin_edge}] $cin_y 1
pin RFN metal3 [expr {$centre + $cin_edge}] $cin_y 2
pin LOP metal3 $lop_x $quad_y 3
pin LON metal3 $lon_x $quad_y 4
pin IFP metal2 [expr {$quad_left - 0.3}] $quad_track(IFP) 5
pin IFN metal2 [expr {$quad_right + 0.3}] $quad_track(IFN) 6
pin NB metal2 [expr {$right - 0.3}] $track(NB) 7
pin NR metal2 $centre $re_top 8
pin SP metal2 [expr {$left + 0.3}] $track(SP) 9
pin SN metal2 [expr {$right - 0.3}] $track(SN) 10
pin VSS metal1 $centre $tap_y 11

# inner nets, labelled for probes
pin xgm_G1 metal2 [expr {$last / 2}] $gate_bus(G1)
pin xgm_G2 metal2 [expr {$last / 2}] $gate_bus(G2)
pin xgm_GB1 metal2 [expr {$last / 2}] $gate_bus(GB1)
pin xgm_GB2 metal2 [expr {$last / 2}] $gate_bus(GB2)
pin DP metal2 [expr {$last / 2}] $track(DP)
pin DN metal2 [expr {$last / 2}] $track(DN)

# OUTPUT
select top cell
writeall force
gds write lunmix_core.gds
quit -noprompt
