drc off

# FLOORPLAN (um)
# Two transistor rows with the gate channel between them. Sources and drains are strapped by met2
# tracks laid over the rows, so the output nets stay within a few fingers of the centre line.
set pitch 2.4                  ;# device slot; keeps 0.4 um between the select layers of neighbours
set nmos_y 0.0                 ;# nMOS row centre
set pmos_y 13.6                ;# pMOS row centre
set track_width 0.3
set line_width 0.4             ;# met3 verticals

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via1 on a 0.23 um strip gets a 0.29 um pad, so met1 runs past the cut in y across its whole width
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.23}] [expr {$x + 0.145}] [expr {$y + 0.23}]
    square via1 $x $y 0.26
}
proc via2 {x y} { square via2 $x $y 0.28 }
proc via3 {x y} { square via3 $x $y 0.32 }

# DEVICE CELLS
# Every transistor is one finger in its own guard ring, so each instance is DRC-clean on its own.
# One gate contact per finger leaves the source and drain strips free for vias at any height.
cellname create divider_scratch
load divider_scratch
set scratch 0
proc device_cell {kind args} {
    global scratch
    box [expr {$scratch * 40}]um 0 [expr {$scratch * 40}]um 0
    set before [cellname list children divider_scratch]
    magic::gencell sky130::sky130_fd_pr__$kind scratch$scratch {*}$args
    incr scratch
    foreach child [cellname list children divider_scratch] {
        if {[lsearch $before $child] < 0} { return $child }
    }
    error "no cell made for $kind $args"
}

set ring {viagl 100 viagr 100 viagt 0 viagb 0}
set cell(n4)   [device_cell nfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 0 {*}$ring]
set cell(n042) [device_cell nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 {*}$ring]
set cell(p72)  [device_cell pfet_01v8 w 7.2 l 0.15 nf 1 topc 0 botc 1 {*}$ring]
set cell(p5)   [device_cell pfet_01v8 w 5 l 0.15 nf 1 topc 0 botc 1 {*}$ring]
set cell(p6)   [device_cell pfet_01v8 w 6 l 0.15 nf 1 topc 0 botc 1 {*}$ring]
set cell(p042) [device_cell pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1 {*}$ring]
set cell(r135) [device_cell res_xhigh_po_0p35 l 13.5 viagl 0 viagr 0 viagt 100 viagb 100]
set cell(r9)   [device_cell res_xhigh_po_0p35 l 9 viagl 0 viagr 0 viagt 100 viagb 100]
set cell(c7)   [device_cell cap_mim_m3_1 w 7 l 7]
set cell(c45)  [device_cell cap_mim_m3_1 w 4.5 l 4.5]

# finger width, for the strip and gate-pad heights
array set width {n4 4 n042 0.42 p72 7.2 p5 5 p6 6 p042 0.42}

# TRACKS
# Over the nMOS row (n), the gate channel (g), over the pMOS row (p), and the passive channels below
# (b) and above (u). A track may hold a left-half and a right-half net.
array set track {
    b.vss -5.0  b.bn -4.3  b.gt -3.6
    n.bias -1.15  n.vss -0.5  n.tail 0.15  n.ibq 0.8  n.iqb 1.45
    g.bn 3.5  g.gt 4.2  g.i 4.9  g.q 5.6  g.ib 6.3  g.qb 7.0  g.gl 7.7  g.bp 8.4
    p.iq 11.6  p.ibqb 12.25  p.vdd 12.9  p.bp 13.55
    u.gl 18.9  u.bp 19.6  u.vss 20.3
}
# which track of a channel carries a net
array set share {
    n.i iqb n.qb iqb n.ib ibq n.q ibq n.tail1 tail n.tail2 tail n.bn bias n.bp bias
    g.gt1 gt g.gt2 gt g.gl1 gl g.gl2 gl
    p.i iq p.q iq p.ib ibqb p.qb ibqb
    b.gt1 gt b.gt2 gt u.gl1 gl u.gl2 gl
}
proc track_of {channel net} {
    global track share
    set key $channel.$net
    if {[info exists share($key)]} { set key $channel.$share($key) }
    if {![info exists track($key)]} { error "no track for $net in channel $channel" }
    return $track($key)
}

# every point a net needs on a track; the segments are drawn from them at the end
proc need {net y x} {
    global needs
    lappend needs([list $net $y]) $x
}

# DEVICES
# slot kind left-strip right-strip gate (schematic device). Slots count outwards from the centre
# line, the nMOS on half pitches so that no nMOS gate strap meets a pMOS one in the gate channel.
# The right half is the Q latch, each finger mirrored from the I latch finger of the same slot.
# The bias mirror takes one slot a side, Mnd left and Mnm right, and Mpd has a finger either side.
set nmos {
    -1 n4   i     tail1 q     M1_1
    -2 n4   ib    tail1 qb    M2_1
    -3 n4   vss   tail1 gt1   Mb_1
    -4 n4   vss   vss   -     dummy
    -5 n4   vss   bn    bn    Mnd
    -6 n042 gt1   bn    gt1   Mct1
     1 n4   tail2 qb    i     M1_2
     2 n4   tail2 q     ib    M2_2
     3 n4   tail2 vss   gt2   Mb_2
     4 n4   vss   vss   -     dummy
     5 n4   bp    vss   bn    Mnm
     6 n042 bn    gt2   gt2   Mct2
}
set pmos {
    -1 p5   i     vdd   ib    M5_1
    -2 p5   ib    vdd   i     M6_1
    -3 p72  i     vdd   gl1   M3_1
    -4 p72  ib    vdd   gl1   M4_1
    -5 p72  vdd   vdd   -     dummy
    -6 p6   vdd   bp    bp    Mpd
    -7 p042 gl1   bp    gl1   Mcl1
     1 p5   vdd   q     qb    M6_2
     2 p5   vdd   qb    q     M5_2
     3 p72  vdd   q     gl2   M4_2
     4 p72  vdd   qb    gl2   M3_2
     5 p72  vdd   vdd   -     dummy
     6 p6   bp    vdd   bp    Mpd
     7 p042 bp    gl2   gl2   Mcl2
}

cellname create divider
load divider
set placed 0

proc place {kind x y {orientation 0}} {
    global cell placed
    box 0 0 0 0
    getcell $cell($kind) $orientation child 0 0 parent ${x}um ${y}um
    identify x[incr placed]
}

proc slot_x {slot half} {
    global pitch
    set magnitude [expr {abs($slot) - ($half ? 0.5 : 0.0)}]
    return [expr {($slot < 0 ? -1 : 1) * $magnitude * $pitch}]
}

proc transistor_row {table row_y pmos} {
    global width
    set row [expr {$pmos ? "p" : "n"}]
    set ring_net [expr {$pmos ? "vdd" : "vss"}]
    set outer [expr {$pmos ? "u" : "b"}]
    foreach {slot kind left right gate name} $table {
        set x [slot_x $slot [expr {!$pmos}]]
        place $kind $x $row_y
        set w $width($kind)
        if {$pmos} {
            set pad_high [expr {$row_y - $w / 2.0 + 0.18 - 0.205}]
            set pad_low [expr {$pad_high - 0.23}]
        } else {
            set pad_low [expr {$row_y + $w / 2.0 - 0.155 + 0.16}]
            set pad_high [expr {$pad_low + 0.23}]
        }

        # sources and drains: a via on the strip where the net's track passes, or for the
        # narrow clamps a strap out to the passive channel
        foreach {offset net} [list -0.22 $left 0.22 $right] {
            set xs [expr {$x + $offset}]
            if {$w < 1} {
                set yt [track_of $outer $net]
                set reach [expr {$yt > $row_y ? 0.2 : -0.2}]
                rect metal1 [expr {$xs - 0.115}] [expr {$row_y + ($pmos ? 0.18 : -0.155)}] [expr {$xs + 0.115}] [expr {$yt + $reach}]
            } else {
                set yt [track_of $row $net]
            }
            via1 $xs $yt
            need $net $yt $xs
        }

        # ring sides to the supply track over the row
        foreach offset {-0.79 0.79} {
            set yt [track_of $row $ring_net]
            via1 [expr {$x + $offset}] $yt
            need $ring_net $yt [expr {$x + $offset}]
        }

        # gate: strapped into the gate channel, or for a dummy to its own ring
        if {$gate eq "-"} {
            rect metal1 [expr {$x - 0.79}] $pad_low [expr {$x + 0.145}] $pad_high
            continue
        }
        set yt [track_of g $gate]
        if {$pmos} {
            rect metal1 [expr {$x - 0.145}] [expr {$yt - 0.2}] [expr {$x + 0.145}] $pad_high
        } else {
            rect metal1 [expr {$x - 0.145}] $pad_low [expr {$x + 0.145}] [expr {$yt + 0.2}]
        }
        via1 $x $yt
        need $gate $yt $x
    }
}

transistor_row $nmos $nmos_y 0
transistor_row $pmos $pmos_y 1

# one well for the whole pMOS row
rect nwell [expr {-7 * $pitch - 1.055}] [expr {$pmos_y - 4.52}] [expr {7 * $pitch + 1.055}] [expr {$pmos_y + 4.52}]

# PASSIVES
# Resistors lie along x. Each terminal and each ring end is strapped to its passive channel.
proc resistor {kind x y left right channel} {
    place $kind $x $y 90
    set reach [expr {$kind eq "r135" ? 7.75 : 5.5}]
    set ends [expr {$kind eq "r135" ? 9.395 : 7.145}]
    foreach {offset net} [list [expr {-$reach}] $left $reach $right [expr {-$ends}] vss $ends vss] {
        if {$net eq ""} { continue }
        set xs [expr {$x + $offset}]
        set yt [track_of $channel $net]
        set over [expr {$yt > $y ? 0.2 : -0.2}]
        rect metal1 [expr {$xs - 0.125}] $y [expr {$xs + 0.125}] [expr {$yt + $over}]
        via1 $xs $yt
        need $net $yt $xs
    }
}

set bias_row -6.6
set rref_row -9.2
set load_row 21.85
resistor r135 -10.2 $bias_row gt1 bn b     ;# Rbt1
resistor r135 10.2 $bias_row bn gt2 b      ;# Rbt2
resistor r9 0 $rref_row bn "" b            ;# Rref; its vdd end starts the vdd vertical
resistor r135 -10.2 $load_row gl1 bp u     ;# Rbl1
resistor r135 10.2 $load_row bp gl2 u      ;# Rbl2

set vdd_x 5.5
rect metal1 [expr {$vdd_x - 0.2}] [expr {$rref_row - 0.2}] [expr {$vdd_x + 0.2}] [expr {$rref_row + 0.2}]
via1 $vdd_x $rref_row
rect metal2 [expr {$vdd_x - 0.2}] [expr {$rref_row - 0.2}] [expr {$vdd_x + 0.2}] [expr {$rref_row + 0.2}]
via2 $vdd_x $rref_row

# Coupling capacitors: ck or ckb on the top plate (met4), the gate node on the bottom plate (met3).
# The left ones are flipped so that every bottom-plate contact strip faces outwards.
set cap_x 13.0
set tail_cap_y -11.75
set load_cap_y 25.75
place c7 -$cap_x $tail_cap_y h     ;# Cct1, ck to gt1
place c7 $cap_x $tail_cap_y        ;# Cct2, ckb to gt2
place c45 -$cap_x $load_cap_y h    ;# Ccl1, ckb to gl1
place c45 $cap_x $load_cap_y       ;# Ccl2, ck to gl2

# VERTICALS
# met3 lines join a net's tracks
proc vertical {net x y_low y_high tracks} {
    global line_width
    rect metal3 [expr {$x - $line_width / 2}] [expr {$y_low - 0.25}] [expr {$x + $line_width / 2}] [expr {$y_high + 0.25}]
    foreach y $tracks {
        via2 $x $y
        need $net $y $x
    }
}

foreach {net x} {i -1.8 q 1.8 ib -4.2 qb 4.2} {
    set tracks [list [track_of n $net] [track_of g $net] [track_of p $net]]
    vertical $net $x [track_of n $net] [track_of p $net] $tracks
}
vertical gt1 -$cap_x [expr {$tail_cap_y + 3.0}] $track(g.gt) [list $track(b.gt) $track(g.gt)]
vertical gt2 $cap_x [expr {$tail_cap_y + 3.0}] $track(g.gt) [list $track(b.gt) $track(g.gt)]
vertical gl1 -$cap_x $track(g.gl) [expr {$load_cap_y - 1.5}] [list $track(g.gl) $track(u.gl)]
vertical gl2 $cap_x $track(g.gl) [expr {$load_cap_y - 1.5}] [list $track(g.gl) $track(u.gl)]
vertical bn -12.0 $track(b.bn) $track(g.bn) [list $track(b.bn) $track(n.bias) $track(g.bn)]
vertical bp 12.0 $track(n.bias) $track(u.bp) [list $track(n.bias) $track(g.bp) $track(p.bp) $track(u.bp)]
vertical vss 0.0 $track(b.vss) $track(u.vss) [list $track(b.vss) $track(n.vss) $track(u.vss)]
vertical vdd $vdd_x $rref_row $track(p.vdd) [list $track(p.vdd)]

# TRACK SEGMENTS
foreach key [array names needs] {
    lassign $key net y
    set xs $needs($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - $track_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $track_width / 2}]
}

# CLOCKS
# met4 trunks from the bottom edge: ck left of centre feeds Cct1 and, over the top, Ccl2; ckb
# feeds Cct2 and Ccl1. Where ckb turns left under the ck trunk it drops to met3 for 2 um.
set bottom [expr {$tail_cap_y - 3.7}]
set ck_x -0.8
set ckb_x 0.8
set ck_top [expr {$load_cap_y + 1.0}]
set ckb_top [expr {$load_cap_y - 1.0}]
set plate_edge [expr {$cap_x - 2.2}]
rect metal4 [expr {$ck_x - 0.3}] $bottom [expr {$ck_x + 0.3}] [expr {$ck_top + 0.3}]
rect metal4 [expr {$ckb_x - 0.3}] $bottom [expr {$ckb_x + 0.3}] [expr {$ckb_top + 0.3}]
rect metal4 -$plate_edge [expr {$tail_cap_y - 0.3}] [expr {$ck_x + 0.3}] [expr {$tail_cap_y + 0.3}]
rect metal4 [expr {$ckb_x - 0.3}] [expr {$tail_cap_y - 0.3}] $plate_edge [expr {$tail_cap_y + 0.3}]
rect metal4 [expr {$ck_x - 0.3}] [expr {$ck_top - 0.3}] [expr {$cap_x - 2.4}] [expr {$ck_top + 0.3}]
rect metal4 0.2 [expr {$ckb_top - 0.3}] [expr {$ckb_x + 0.3}] [expr {$ckb_top + 0.3}]
rect metal4 [expr {2.4 - $cap_x}] [expr {$ckb_top - 0.3}] -1.8 [expr {$ckb_top + 0.3}]
via3 0.4 $ckb_top
via3 -2.0 $ckb_top
rect metal3 -2.2 [expr {$ckb_top - 0.2}] 0.6 [expr {$ckb_top + 0.2}]

# PORTS
proc port_label {name layer x y index} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}
port_label vdd metal3 $vdd_x 0.0 1
port_label vss metal3 0.0 2.6 2
port_label ck metal4 $ck_x [expr {$bottom + 0.3}] 3
port_label ckb metal4 $ckb_x [expr {$bottom + 0.3}] 4
port_label i metal3 -1.8 9.0 5
port_label ib metal3 -4.2 9.0 6
port_label q metal3 1.8 9.0 7
port_label qb metal3 4.2 9.0 8

# OUTPUT
# divider.mag and divider.gds go to the folder that Magic was started in
select top cell
save divider
gds write divider
quit -noprompt
