# grenlo_bias layout: the constant-gm generator, drawn with the kit's device generators.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/grenlo_bias.tcl </dev/null
# It writes build/gds/grenlo_bias.gds and nothing else.
#
# Plan (bottom to top). Every device but NM5 is drawn as single fingers (sg13g2::sg13_lv_nmos_draw
# or sg13_lv_pmos_draw, nf 1, gate contact at the bottom only, drain to the west), so matched
# fingers share one orientation; LVS merges the parallel fingers.
#   NMOS, inside a ptap ring:
#     rows 1-3  NM1:NM2 = 3:48 unit fingers (10/1 um), each row D B8 A B8 D (A = NM1, B = NM2,
#               D = dummy, all terminals at VSS): both centroids on the array's centre column.
#               East of the array, past a gap: NM5 and the power-down pull-downs (row 1), NM2C
#               (row 2), the start-up injectors, their foot switch and the EN inverter (row 3)
#     row 4     NM3 and NM4 side by side, same orientation; the cascode-bias leg NMB, the start-up
#               sense MSN, and the VCAS pair: M1's replica NM7 and its diode NM6, their fingers
#               alternating in one orientation between two dummies
#   PMOS, inside an NWell with an ntap ring:
#     row 5     the cascode-bias diode PMB, the power-down pull-ups, the start-up pull-up MSP
#     row 6     the long replica source PM3, a dummy (at VDD) at each end
#     row 7     the unit mirror (10/1 um): PM1 PM2 PM2 PM1 in the middle, PM5 split evenly about
#               them, PM6 at the west end, a dummy (at VDD) at each end
#     row 8     the cascodes (10/0.5 um), each above its mirror unit
# Wiring: between two rows runs a channel of horizontal Metal3 tracks. The lower half holds the
# drain and source nets of the row below (Metal2 stubs up from each contact column), the upper
# half the gate nets of the row above (Metal2 stubs down from each gate contact), so no two stubs
# cross; between the halves runs a tap strip (latch-up rules LU.a, LU.b). A net in more than one
# channel has a vertical Metal4 strap over its taps; each port has one at the east edge, which
# faces the LNA. The ports and the inner nets that the benches probe (VGN, VG3, VPC) are labelled
# on their straps.
# VSS tracks tie to the ptap ring, VDD tracks to the ntap ring, at the west side.
#
# NM5, the output diode, for the LNA's replica MNR to copy exactly: one cell drawn by
#   sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 4.3 l 0.6 nf 2 m 1
#     topc 0 botc 1 guard 0 doports 0 conn_gates 1 viagate 0 polycov 100 viasrc 100 viadrn 100}]
#   placed unrotated: drains at both ends (west, east), source in the middle, the two gate
#   contacts at the bottom joined in Metal1 by the generator.

# ---- Device counts (from build/netlists/grenlo_bias.spice; design/bias_notes.md "Sizes for layout")
set N_NM1  3      ;# NM1 unit fingers (10/1 um), one per array row (B A B rows)
set N_NM2  48     ;# NM2 unit fingers (10/1 um), half each side of NM1 in every row
set N_PM1  2      ;# unit mirror fingers (10/1 um) and their cascodes (10/0.5 um)
set N_PM2  2
set N_PM3  12     ;# long replica source fingers (unit p14x3 below)
set N_PM5  8
set N_PM6  6
set PM6C   0      ;# 1 once PM6 has its cascode (gate VPC, source P6)
set N_NM2C 1      ;# NM2's cascode (unit n6x05 below)
set N_NM6  2      ;# VCAS diode fingers (unit n05x02)
set N_NM7  2      ;# M1's replica fingers (unit n23x02)
set N_NM3  2      ;# triode source resistor fingers (unit nm3 below)
set N_NM4  7      ;# replica diode fingers (unit nm4 below)

set CELL grenlo_bias
set GDS  build/gds/grenlo_bias.gds

# ---- Unit devices: name {n|p w_finger l nf}, finger sizes from the netlist (w / ng)
set UNITS {
    n10x1    {n 10   1    1}
    n10x05   {n 10   0.5  1}
    n6x05    {n 6    0.5  1}
    n10x2    {n 10   2    1}
    n23x02   {n 2.3  0.2  1}
    n05x02   {n 0.5  0.2  1}
    nm3      {n 4.29 5.5  1}
    nm4      {n 0.9  2.8  1}
    nm5      {n 4.3  0.6  2}
    n2x1     {n 2    1    1}
    n05x1    {n 0.5  1    1}
    n05x013  {n 0.5  0.13 1}
    n1x013   {n 1    0.13 1}
    p10x1    {p 10   1    1}
    p10x05   {p 10   0.5  1}
    p39x4    {p 3.9  4    1}
    p14x3    {p 14.15 3   1}
    p1x013   {p 1    0.13 1}
    p03x30   {p 0.3  30   1}
}

# ---- Rows: each device is {unit drain gate source}; rows from the bottom
proc repeat {n item} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out $item}
    return $out
}
if {$N_NM2 % (2 * $N_NM1) != 0} {error "N_NM2 must be an even multiple of N_NM1 (B A B rows)"}
set half [expr {$N_NM2 / (2 * $N_NM1)}]
set DUMN {n10x1 VSS VSS VSS}
set A    {n10x1 VGN VGN VSS}
set B    {n10x1 N2 VGN VR}
set arow [concat [list $DUMN] [repeat $half $B] [list $A] [repeat $half $B] [list $DUMN]]

# Rows 1-3: the array, then (past a gap) the rest of the NMOS at the east end.
# UNIFORM(r): how many devices of row r, from the west, sit on one pitch.
set ROWS {}
set extras [list \
    {{nm5 VBIAS VBIAS VSS} {n05x013 VGN ENB VSS} {n05x013 VG3 ENB VSS} {n05x013 VBIAS ENB VSS}
     {n05x013 VCAS ENB VSS}} \
    [repeat $N_NM2C {n6x05 VBP VG3 N2}] \
    {{n05x1 VBP X NF} {n05x1 VPC X NF} {n1x013 NF EN VSS} {n05x013 X ENB VSS} {n05x013 ENB EN VSS}}]
for {set r 0} {$r < $N_NM1} {incr r} {
    # one array row per NM1 finger; a last row takes the extras left over
    set UNIFORM($r) [llength $arow]
    set more [expr {$r < $N_NM1 - 1 ? [lindex $extras $r] : [concat {*}[lrange $extras $r end]]}]
    lappend ROWS [concat $arow $more]
}
# Row 4: NM3 and NM4 side by side, then the cascode-bias leg, the start-up sense and the VCAS pair.
if {$N_NM6 != $N_NM7} {error "the VCAS pair alternates NM7 NM6 finger by finger"}
set vcaspair [list {n23x02 VSS VSS VSS}]
for {set i 0} {$i < $N_NM7} {incr i} {lappend vcaspair {n23x02 N6 VCAS VSS} {n05x02 VCAS VCAS N6}}
lappend vcaspair {n05x02 VSS VSS VSS}
lappend ROWS [concat \
    [repeat $N_NM3 {nm3 VR VG3 VSS}] \
    [repeat $N_NM4 {nm4 VG3 VG3 VSS}] \
    {{n10x2 VPC VGN NF} {n2x1 X VGN VSS}} $vcaspair]
set NROWS_N [llength $ROWS]
lappend ROWS {
    {p39x4 VPC VPC VDD}
    {p1x013 ENB EN VDD}
    {p1x013 VBP EN VDD}
    {p1x013 VPC EN VDD}
    {p03x30 X ENB VDD}
}
# PM3's row, between dummies
lappend ROWS [concat [list {p14x3 VDD VDD VDD}] [repeat $N_PM3 {p14x3 VG3 VBP VDD}] [list {p14x3 VDD VDD VDD}]]
# Unit mirror row: PM6 at the west end, then PM5, PM1 PM2 PM2 PM1 in the middle, and the mirror
# image east of them.
set DUMP {p10x1 VDD VDD VDD}
if {$N_PM1 != 2 || $N_PM2 != 2} {error "the unit row's centre is drawn as PM1 PM2 PM2 PM1"}
if {$N_PM5 % 2} {error "PM5 splits evenly about the centre"}
set outward [repeat [expr {$N_PM5 / 2}] 5]
set order [concat [repeat $N_PM6 6] [lreverse $outward] {1 2 2 1} $outward]
set urow [list $DUMP]
set crow [list {p10x05 VDD VDD VDD}]
foreach k $order {
    lappend urow [list p10x1 [expr {$k == 6 ? "VCAS" : "P$k"}] VBP VDD]
    switch $k {
        1 {lappend crow {p10x05 VGN VPC P1}}
        2 {lappend crow {p10x05 VBP VPC P2}}
        5 {lappend crow {p10x05 VBIAS VPC P5}}
        6 {lappend crow [expr {$PM6C ? {p10x05 VCAS VPC P6} : {p10x05 VDD VDD VDD}}]}
    }
}
if {$PM6C} {lset urow [lsearch -exact $order 6]+1 {p10x1 P6 VBP VDD}}
lappend urow $DUMP
lappend crow {p10x05 VDD VDD VDD}
lappend ROWS $urow $crow

# Nets labelled in the top cell: ports (in order) and the inner nets the benches probe.
set PORTS {VDD VSS EN VBIAS VCAS VBP}
set PROBED {VGN VG3 VPC}

# ---- Geometry (um). Magic's grid is 5 nm.
set GAP     0.6    ;# between device bounding boxes in a row
set TP      0.6    ;# track pitch (Metal3 0.3 wide)
set TW      0.3
set CLR     0.5    ;# device box to the nearest track edge
set SP      0.8    ;# strap pitch (Metal4 0.3 wide)
set RING    0.6    ;# tap ring diffusion width
set RCL     1.0    ;# ring to devices and tracks
set NWENC   0.6    ;# NWell over the ntap ring
set TAPCL   0.4    ;# tap strip to the nearest track

proc g {x} {return [expr {round($x * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc via {kind x y} {
    # a minimum via centred at (x, y), drawn by the kit's via procedures
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    units internal
    sg13g2::${kind}_draw
    units microns
}

drc off
snap internal

# ---- Draw each unit device once, in its own cell
foreach {u spec} $UNITS {
    lassign $spec kind w l nf
    load ${CELL}_$u
    set p [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l nf $nf m 1 topc 0 botc 1 guard 0 doports 0 conn_gates [expr {$nf > 1}] \
              viagate [expr {$l < 0.42 || $w < 0.5 || $nf > 1 ? 0 : 100}] \
              polycov [expr {$w < 0.5 ? 20 : 100}] \
              viasrc [expr {$l < 0.42 || $w < 0.5 ? 0 : 100}] viadrn [expr {$l < 0.42 || $w < 0.5 ? 0 : 100}]]]
    sg13g2::sg13_lv_${kind}mos_draw $p
    select top cell
    lassign [box values] x1 y1 x2 y2
    # contact columns: fingers at pitch dx (shared diffusion), each column gate_to_diffcont
    # (0.19 um) beyond the gate's edge; the first column is a drain
    set d [expr {$l / 2.0 + 0.19}]
    set fw [expr {2 * $d + 0.30}]
    set dx [expr {$nf > 1 ? ($x2 - $x1 - $fw) / ($nf - 1) : 0}]
    set cols {}
    for {set k 0} {$k < $nf} {incr k} {
        set xc [expr {($k - ($nf - 1) / 2.0) * $dx}]
        if {$k == 0} {lappend cols [expr {$xc - $d}]}
        lappend cols [expr {$xc + $d}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [expr {($k - ($nf - 1) / 2.0) * $dx}]}
    # a PMOS cell's box includes its own NWell (0.31 um round the diffusion); neighbours share
    # the block's NWell, so they are placed by their diffusion
    if {$kind == "p"} {set x1 [expr {$x1 + 0.31}]; set x2 [expr {$x2 - 0.31}]}
    set UBOX($u) [list $x1 $y1 $x2 $y2]
    set UCOLS($u) $cols
    set UGATES($u) $gates
    # short or narrow devices get no vias from the generator (its vias would crowd the gate
    # contact): the stubs leave them in Metal1, to vias above (drain, source) and below (gate)
    set USHORT($u) [expr {$l < 0.42 || $w < 0.5}]
    set UM1GATE($u) [expr {$l < 0.42 || $w < 0.5 || $nf > 1}]
}

load $CELL
box values 0 0 0 0

# ---- Rows and channels: place the devices, and collect the stubs for each channel
set nrows [llength $ROWS]
set y 0.0
# channel 0 (below row 0) holds only gate tracks; channel nrows only drain/source tracks
proc row_nets {row which} {
    set nets {}
    foreach dev $row {
        lassign $dev u dn gn sn
        if {$which == "g"} {lappend nets $gn} else {lappend nets $dn $sn}
    }
    return [lsort -unique $nets]
}
# Track y for each channel: lower part (drain/source of the row below), upper part (gates of
# the row above). The channel between the blocks also holds both rings.
set STRIPS {}
set tracks [dict create]
set rowy {}
set ringgap [expr {2 * ($RING + $RCL) + 2 * $NWENC}]
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [row_nets [lindex $ROWS [expr {$c - 1}]] sd] : {}}]
    set upper [expr {$c < $nrows ? [row_nets [lindex $ROWS $c] g] : {}}]
    if {$c == 0} {set y [expr {$y + $RING + $RCL}]}
    set y [expr {$y + $CLR}]
    foreach n $lower {dict set tracks $c sd $n [g [expr {$y + $TW / 2}]]; set y [expr {$y + $TP}]}
    if {$c == $NROWS_N} {
        set ymid $y
        set y [expr {$y + $ringgap}]
    } elseif {$c > 0 && $c < $nrows} {
        # a tap strip between the two halves, within 20 um of every device (LU.a, LU.b)
        lappend STRIPS [list [expr {$c < $NROWS_N ? "n" : "p"}] [expr {$y + $TAPCL - $TP + $TW}]]
        set y [expr {$y + 2 * $TAPCL + $RING - $TP + $TW}]
    } else {
        set y [expr {$y + $TP}]
    }
    foreach n $upper {dict set tracks $c g $n [g [expr {$y + $TW / 2}]]; set y [expr {$y + $TP}]}
    set y [expr {$y + $CLR - $TP + $TW}]
    if {$c == $nrows} {set ytop [expr {$y + $RCL + $RING}]; break}
    # row c: device boxes start at y
    set row [lindex $ROWS $c]
    set h 0
    foreach dev $row {
        set u [lindex $dev 0]
        lassign $UBOX($u) x1 y1 x2 y2
        if {$y2 - $y1 > $h} {set h [expr {$y2 - $y1}]}
    }
    lappend rowy $y
    set y [expr {$y + $h}]
}

# place the rows; the unit mirror and cascode rows share one pitch so each cascode sits over its unit
set x0 [expr {$RING + $RCL + 2.0}]
set xmax 0
set stubs {}   ;# {channel part net x ytip}
for {set r 0} {$r < $nrows} {incr r} {
    set row [lindex $ROWS $r]
    set yb [lindex $rowy $r]
    set x $x0
    set pitch 0
    set prows [expr {$r >= $nrows - 2 ? [lrange $ROWS end-1 end] : [list [lrange $row 0 0]]}]
    foreach dev [concat {*}$prows] {
        set u [lindex $dev 0]
        lassign $UBOX($u) x1 y1 x2 y2
        if {$x2 - $x1 > $pitch} {set pitch [expr {$x2 - $x1}]}
    }
    if {$r >= $nrows - 2} {set UNIFORM($r) [llength $row]}
    set nuni [expr {[info exists UNIFORM($r)] ? $UNIFORM($r) : 0}]
    set i 0
    foreach dev $row {
        lassign $dev u dn gn sn
        lassign $UBOX($u) x1 y1 x2 y2
        set uniform [expr {$i < $nuni}]
        if {$i == $nuni && $nuni > 0} {set x [expr {$x + 2.0}]}
        incr i
        if {$uniform} {set xc [expr {$x + $pitch / 2.0}]} else {set xc [expr {$x - $x1}]}
        set xc [g $xc]
        set yc [g [expr {$yb - $y1}]]
        box values 0 0 0 0
        getcell ${CELL}_$u child 0 0 parent ${xc}um ${yc}um
        set k 0
        foreach cx $UCOLS($u) {
            set net [expr {$k % 2 == 0 ? $dn : $sn}]
            set xs [expr {$xc + $cx}]
            if {$USHORT($u)} {
                set yv [expr {$yc + $y2 + 0.3}]
                rect m1 [expr {$xs - 0.13}] [expr {$yc - 0.05}] [expr {$xs + 0.13}] [expr {$yv + 0.1}]
                via via1 $xs $yv
                lappend stubs [list [expr {$r + 1}] sd $net $xs $yv]
            } else {
                lappend stubs [list [expr {$r + 1}] sd $net $xs $yc]
            }
            incr k
        }
        set xg [expr {$xc + [lindex $UGATES($u) 0]}]
        if {$UM1GATE($u)} {
            rect m1 [expr {$xg - 0.13}] [expr {$yb - 0.4}] [expr {$xg + 0.13}] [expr {$yb + 0.15}]
            via via1 $xg [expr {$yb - 0.3}]
            lappend stubs [list $r g $gn $xg [expr {$yb - 0.3}]]
        } else {
            lappend stubs [list $r g $gn $xg [expr {$yb + 0.2}]]
        }
        set x [expr {$uniform ? $x + $pitch + $GAP : $xc + $x2 + $GAP}]
        if {$x > $xmax} {set xmax $x}
    }
}

# ---- Rings: ptap round the NMOS block, ntap (in an NWell) round the PMOS block
set xr1 [expr {$x0 - 2.0 - $RCL - $RING}]
set xr2 [expr {$xmax - $GAP + 2.0 + $RCL + $RING}]
proc ring {diff cont x1 y1 x2 y2 w} {
    # a tap ring of width w, its contact strip and Metal1 along the middle
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}
set yn2 [expr {$ymid + $RCL + $RING}]
set yp1 [expr {$yn2 + 2 * $NWENC}]
ring psd psc $xr1 0 $xr2 $yn2 $RING
rect nwell [expr {$xr1 - $NWENC}] [expr {$yp1 - $NWENC}] [expr {$xr2 + $NWENC}] [expr {$ytop + $NWENC}]
ring nsd nsc $xr1 $yp1 $xr2 $ytop $RING
set xtie [expr {$xr1 + $RING / 2.0}]
foreach st $STRIPS {
    lassign $st kind ys
    set diff [expr {$kind == "n" ? "psd" : "nsd"}]
    set cont [expr {$kind == "n" ? "psc" : "nsc"}]
    rect $diff $xr1 $ys $xr2 [expr {$ys + $RING}]
    rect m1 [expr {$xr1 + 0.02}] [expr {$ys + 0.02}] [expr {$xr2 - 0.02}] [expr {$ys + $RING - 0.02}]
    rect $cont [expr {$xr1 + 0.07}] [expr {$ys + 0.07}] [expr {$xr2 - 0.07}] [expr {$ys + $RING - 0.07}]
}

# ---- Stubs and tracks
set strapped {}
set span [dict create]   ;# {channel part net} -> {xlo xhi}
proc extend {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        if {$x < $lo} {set lo $x}
        if {$x > $hi} {set hi $x}
        dict set span $key [list $lo $hi]
    } else {
        dict set span $key [list $x $x]
    }
}
foreach s $stubs {
    lassign $s c part net x ytip
    set yt [dict get $tracks $c $part $net]
    if {$part == "sd"} {
        rect m2 [expr {$x - 0.1}] $ytip [expr {$x + 0.1}] [expr {$yt + 0.1}]
        # Metal1 over the contact column's middle: the area rule on narrow devices (M1.d)
        rect m1 [expr {$x - 0.13}] [expr {$ytip - 0.05}] [expr {$x + 0.13}] [expr {$ytip + 0.45}]
    } else {
        # a gate stub at least 0.75 um long, for the Metal2 area rule (M2.d)
        set ylo [expr {min($yt - 0.1, $ytip - 0.75)}]
        rect m2 [expr {$x - 0.1}] $ylo [expr {$x + 0.1}] $ytip
    }
    via via2 $x $yt
    extend [list $c $part $net] $x
}
# A net in more than one channel gets a Metal4 strap over its own taps (the first free place from
# the middle of their span; straps that share a height keep one pitch apart); the ports get
# theirs at the east edge.
set netchans [dict create]
dict for {key v} $span {
    lassign $key c part net
    dict lappend netchans $net $key
}
set placed {}
foreach net [lsort [dict keys $netchans]] {
    if {[lsearch -exact $PORTS $net] >= 0 || [llength [dict get $netchans $net]] < 2} continue
    set xs {}
    set ys {}
    foreach key [dict get $netchans $net] {
        lappend xs {*}[dict get $span $key]
        lappend ys [dict get $tracks {*}$key]
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set want [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set ylo [lindex $ys 0]
    set yhi [lindex $ys end]
    for {set k 0} {1} {incr k} {
        set x [g [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $SP}]]
        set free 1
        foreach q $placed {
            lassign $q qx qlo qhi
            if {abs($qx - $x) < $SP - 0.001 && $qlo < $yhi + 1.0 && $qhi > $ylo - 1.0} {set free 0; break}
        }
        if {$free} break
    }
    lappend placed [list $x $ylo $yhi]
    set XS($net) $x
    lappend strapped $net
}
set xs0 [expr {$xr2 + $NWENC + 1.5}]
set i 0
foreach net $PORTS {set XS($net) [g [expr {$xs0 + $i * $SP}]]; incr i}
set strapped [concat $strapped $PORTS]
# Ring ties: VSS tracks in the NMOS block, VDD tracks in the PMOS block, at the ring's west side
dict for {key v} $span {
    lassign $key c part net
    set yt [dict get $tracks $c $part $net]
    set inN [expr {$yt < $ymid + 0.01}]
    if {($net == "VSS" && $inN) || ($net == "VDD" && !$inN)} {
        via via1 $xtie $yt
        via via2 $xtie $yt
        rect m2 [expr {$xtie - 0.22}] [expr {$yt - 0.22}] [expr {$xtie + 0.22}] [expr {$yt + 0.22}]
        extend $key $xtie
    }
    if {[info exists XS($net)]} {
        via via3 $XS($net) $yt
        extend $key $XS($net)
        lappend SY($net) $yt
    }
}
dict for {key v} $span {
    lassign $key c part net
    lassign $v lo hi
    set yt [dict get $tracks $c $part $net]
    rect m3 [expr {$lo - 0.15}] [expr {$yt - $TW / 2}] [expr {$hi + 0.15}] [expr {$yt + $TW / 2}]
}
foreach net $strapped {
    if {![info exists SY($net)]} {error "port $net reaches no track"}
    set ys [lsort -real $SY($net)]
    set ylo [expr {[lindex $ys 0] - 0.15}]
    set yhi [expr {[lindex $ys end] + 0.15}]
    rect m4 [expr {$XS($net) - 0.15}] $ylo [expr {$XS($net) + 0.15}] $yhi
    if {[lsearch -exact [concat $PORTS $PROBED] $net] >= 0} {
        box values [g [expr {$XS($net) - 0.15}]]um [g $ylo]um [g [expr {$XS($net) + 0.15}]]um [g $yhi]um
        label $net c m4
        if {[lsearch -exact $PORTS $net] >= 0} {
            select area label
            port make [expr {[lsearch -exact $PORTS $net] + 1}]
        }
    }
}
foreach net $PROBED {
    if {[lsearch -exact $strapped $net] < 0} {error "probed net $net has no strap"}
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts "grenlo_bias: [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um"
file mkdir [file dirname $GDS]
gds write $GDS
quit -noprompt
