# grenlo_mixload layout: the mixer load (a copy of the mixer's input pair with its tail), drawn with
# the kit's device generators.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/grenlo_mixload.tcl </dev/null
# It writes build/gds/grenlo_mixload.gds and nothing else.
#
# Floorplan (x east, y north):
#   three NMOS rows in a ptap ring and two PMOS rows above them in an NWell with an ntap ring, drawn
#   as layout/grenlo_bias.tcl draws its rows (a channel of Metal3 tracks below and above each row:
#   drain and source stubs up in Metal2 into the lower half, gate stubs down into the upper half;
#   Metal4 straps join a net's tracks; the ptap ring's north side and the ntap ring's south side
#   run between the halves of the channel under the first PMOS row):
#     row 1  the pair, 4-finger units of 2/0.13 um: D B A A B D (A = MA, B = MB): common-centroid,
#            at the bottom, so that its gate channel is the ring's south one
#     row 2  the mirror, 2-finger units of 5/0.5 um: D T x 7 M T x 7 D (T = MT, M = MD,
#            D = dummy at VSS): both centroids on the row's centre, every unit in the same orientation
#     row 3  the reference: D F F F F R F F F F S D (F = MF, R = MR, S = MS, the start-up device)
#     rows 4, 5  the PMOS mirror, single fingers of 5/0.5 um, each row D 3 3 3 2 2 2 1 1 1 1 1 1 2 2 2
#            3 3 3 D (MP1 at the centre, MP2 and MP3 about it, dummies at VDD)
#   IN's strap leaves the pair's centre line (between MA's two units) straight south, out of the
#   ring, to RA's west head. West of the rows, inside the ring, INB's strap runs south to RB's west
#   head and VDD's north to the ntap ring; the TAIL strap joins the pair and the mirror east of the
#   pair, and the NB, X, Y and P straps run east of the rows, Y's north to RR's east head. A VSS
#   strap over the rings' west side takes RR's west head to the ptap ring.
#   South of the ring, lying east-west: RA (IN - VCM) next to the ring and RB (INB - VCM) below it,
#   side by side, their west heads west of IN's strap and their east heads VCM, joined in Metal2;
#   RA and RB are 0.5 um wide (the kit's least). North of the NWell: RR (Y - VSS), 1 um wide.
#   East of the ring: CB, its bottom plate (Metal5) on the ring (VSS), its top plate (TopMetal1)
#   fed along the ring's south side from the INB strap. IN's wiring is kept short: every fF on IN
#   adds to the load that the LNA's drain tank was centred with (design/mixload_notes.md).
# Magic leaves EXTBlock (111/0) out of the resistors it writes; the script adds it to the GDS.

set CELL grenlo_mixload
set GDS  build/gds/grenlo_mixload.gds

# ---- Devices (build/netlists/grenlo_mixload.spice): unit {n w_finger l nf}
set UNITS {
    pa  {n 2   0.13 4}
    pd  {n 2   0.13 1}
    mu  {n 5   0.5  2}
    md  {n 5   0.5  1}
    ms  {n 0.5 10   1}
    pu  {p 5   0.5  1}
}
# MA, MB 16/0.13 um ng 8: two pa units each; MT 140/0.5 um ng 28: fourteen mu units; MD and MR 10/0.5 um
# ng 2: one mu unit; MF 80/0.5 um ng 16: eight mu units; MS 0.5/10 um; MP1-MP3 60/0.5 um ng 12:
# twelve single-finger pu units each, six a row (the PMOS cell's box includes its NWell, so multi-finger columns would
# be placed from the wrong edges). Rows from the bottom, each device {unit drain gate source}.
set MT   {mu TAIL NB VSS}
set MD   {mu NB NB VSS}
set MF   {mu P X Y}
set MR   {mu X Y VSS}
set MS   {ms VDD VDD X}
set MP1  {pu P P VDD}
set MP2  {pu X P VDD}
set MP3  {pu NB P VDD}
set DUMM {md VSS VSS VSS}
set DUMP {pd VSS VSS VSS}
set DUMV {pu VDD VDD VDD}
set ROWS [list \
    [list $DUMP {pa VDD INB TAIL} {pa VDD IN TAIL} {pa VDD IN TAIL} {pa VDD INB TAIL} $DUMP] \
    [list $DUMM $MT $MT $MT $MT $MT $MT $MT $MD $MT $MT $MT $MT $MT $MT $MT $DUMM] \
    [list $DUMM $MF $MF $MF $MF $MR $MF $MF $MF $MF $MS $DUMM] \
    [list $DUMV $MP3 $MP3 $MP3 $MP2 $MP2 $MP2 $MP1 $MP1 $MP1 $MP1 $MP1 $MP1 $MP2 $MP2 $MP2 $MP3 $MP3 $MP3 $DUMV] \
    [list $DUMV $MP3 $MP3 $MP3 $MP2 $MP2 $MP2 $MP1 $MP1 $MP1 $MP1 $MP1 $MP1 $MP2 $MP2 $MP2 $MP3 $MP3 $MP3 $DUMV]]
set PROW 3              ;# the first PMOS row: the channel under it holds the ptap and ntap ring sides
# the pair as B A A B: MA's two units side by side at the row's centre, so IN's track spans one
# unit pitch and its strap leaves from the row's centre; INB's track (the longer one) is held by CB.
# Track order in every channel, from the bottom up: IN's gate track nearest the row (its stubs the
# shortest, crossing no track), an empty slot (_) below it, since every fF on IN adds to the load
set TRACKORDER {VSS Y X P NB TAIL _ INB _ IN VDD}
set RES  {0.5 38.31}    ;# rppd w l: RA, RB (19.6 kohm at the kit's least width, Rppd.a: their body
                        ;# capacitance is part of the LNA's load)
set RESR {1 38}         ;# rppd w l: RR (9.9 kohm, VGS(MR) / 36 uA)
set CB_A 20.0           ;# cap_cmim side

set PORTS {IN VCM VDD VSS}

# ---- Geometry (um; Magic's grid is 5 nm)
set GAP   0.6    ;# between device boxes in a row
set TP    0.6    ;# track pitch (Metal3 0.3 wide)
set TW    0.3
set CLR   0.5    ;# device box to the nearest track edge
set SPW   1.6    ;# pitch of the west straps (Metal4 0.3 wide; room for a via stack's pad)
set RING  0.6    ;# tap ring width
set RCL   1.0    ;# ring to devices and tracks
set RPITCH 3.0   ;# resistor pitch (RA to RB, south of the ring)
set NWENC 0.6    ;# NWell over the ntap ring, and from the ptap ring

proc g {x} {return [expr {round($x * 200) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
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
# vias from metal lo to hi over one rectangle, each metal covering it by 0.05 um; TopMetal1 (m6) by
# 0.32 um round TopVia1 and at least 1.64 um wide (as layout/grenlo_lna.tcl draws them)
proc vstack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k <= $hi} {incr k} {
        set e [expr {$k == 6 && $lo < 6 ? 0.32 : 0.05}]
        set a1 [expr {$x1 - $e}]; set a2 [expr {$x2 + $e}]
        set b1 [expr {$y1 - $e}]; set b2 [expr {$y2 + $e}]
        if {$k == 6} {
            if {$a2 - $a1 < 1.64} {set d [expr {(1.64 - $a2 + $a1) / 2}]; set a1 [expr {$a1 - $d}]; set a2 [expr {$a2 + $d}]}
            if {$b2 - $b1 < 1.64} {set d [expr {(1.64 - $b2 + $b1) / 2}]; set b1 [expr {$b1 - $d}]; set b2 [expr {$b2 + $d}]}
        }
        rect m$k $a1 $b1 $a2 $b2
    }
    for {set k $lo} {$k < $hi} {incr k} {rect via$k $x1 $y1 $x2 $y2}
}
proc putcell {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
}
proc ring {diff cont x1 y1 x2 y2 w} {
    # a tap ring of width w, its contact strip and Metal1 along the middle
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}
proc portlabel {net layer x1 y1 x2 y2} {
    global PORTS
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $net c $layer
    set i [lsearch -exact $PORTS $net]
    if {$i >= 0} {
        select area label
        port make [expr {$i + 1}]
    }
}

drc off
snap internal

# ---- Unit cells, each drawn once; contact columns and gates found as layout/grenlo_bias.tcl does
foreach {u spec} $UNITS {
    lassign $spec kind w l nf
    load ${CELL}_$u
    set short [expr {$l < 0.42}]
    sg13g2::sg13_lv_${kind}mos_draw [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l nf $nf m 1 topc 0 botc 1 guard 0 doports 0 conn_gates [expr {$nf > 1}] \
              viagate [expr {$short || $nf > 1 ? 0 : 100}] polycov 100 \
              viasrc [expr {$short ? 0 : 100}] viadrn [expr {$short ? 0 : 100}]]]
    select top cell
    lassign [box values] x1 y1 x2 y2
    # fingers at pitch dx; each column gate_to_diffcont (0.19 um) beyond its gate; column 0 a drain
    set d [expr {$l / 2.0 + 0.19}]
    set fw [expr {2 * $d + 0.30}]
    set dx [expr {$nf > 1 ? ($x2 - $x1 - $fw) / ($nf - 1) : 0}]
    set cols {}
    for {set k 0} {$k < $nf} {incr k} {
        set xc [expr {($k - ($nf - 1) / 2.0) * $dx}]
        if {$k == 0} {lappend cols [expr {$xc - $d}]}
        lappend cols [expr {$xc + $d}]
    }
    set UBOX($u) [list $x1 $y1 $x2 $y2]
    set UCOLS($u) $cols
    set UGATE($u) [expr {-($nf - 1) / 2.0 * $dx}]
    # short devices get no vias from the generator: their columns leave in Metal1 to a via above
    set USHORT($u) $short
    set UM1GATE($u) [expr {$short || $nf > 1}]
}
foreach {rc rs} [list res $RES resr $RESR] {
    load ${CELL}_$rc
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w [lindex $rs 0] l [lindex $rs 1] guard 0 bar 0 doports 0]]
}
load ${CELL}_cb
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $CB_A l $CB_A nx 1 ny 1 guard 0 doports 0]]

load $CELL
box values 0 0 0 0

# ---- Channels and rows, from the bottom (channel c lies below row c)
proc row_nets {row which} {
    global TRACKORDER
    set nets {}
    foreach dev $row {
        lassign $dev u dn gn sn
        if {$which == "g"} {lappend nets $gn} else {lappend nets $dn $sn}
    }
    set out {}
    set hasin [expr {[lsearch -exact $nets IN] >= 0}]
    foreach n $TRACKORDER {
        if {[lsearch -exact $nets $n] >= 0 || ($n eq "_" && $hasin)} {lappend out $n}
    }
    return $out
}
set nrows [llength $ROWS]
set tracks [dict create]
set rowy {}
set y [expr {$RING + $RCL}]
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [row_nets [lindex $ROWS [expr {$c - 1}]] sd] : {}}]
    set upper [expr {$c < $nrows ? [row_nets [lindex $ROWS $c] g] : {}}]
    set y [expr {$y + $CLR}]
    foreach n $lower {
        if {$n ne "_"} {dict set tracks $c sd $n [g [expr {$y + $TW / 2}]]}
        set y [expr {$y + $TP}]
    }
    if {$c == $PROW} {
        # the ptap ring's north side, the NWell's edge and the ntap ring's south side
        set YN2 [expr {$y + $CLR - $TP + $TW + $RING}]
        set YP1 [expr {$YN2 + 2 * $NWENC}]
        set y [expr {$YP1 + $RING + $CLR}]
    } else {
        set y [expr {$y + $TP}]
    }
    foreach n $upper {
        if {$n ne "_"} {dict set tracks $c g $n [g [expr {$y + $TW / 2}]]}
        set y [expr {$y + $TP}]
    }
    set y [expr {$y + $CLR - $TP + $TW}]
    if {$c == $nrows} {set YR2 [expr {$y + $RCL + $RING}]; break}
    set h 0
    foreach dev [lindex $ROWS $c] {
        lassign $UBOX([lindex $dev 0]) x1 y1 x2 y2
        if {$y2 - $y1 > $h} {set h [expr {$y2 - $y1}]}
    }
    lappend rowy $y
    set y [expr {$y + $h}]
}

# west straps (VDD, INB), then the rows
set XR1 0.0
set XSW [expr {$XR1 + $RING + $RCL + 0.5}]
set XS(VDD) [g $XSW]
set XS(INB) [g [expr {$XSW + $SPW}]]
set x0 [expr {$XSW + $SPW + 1.2}]
set stubs {}
set rowx2 {}
for {set r 0} {$r < $nrows} {incr r} {
    set yb [lindex $rowy $r]
    set x $x0
    foreach dev [lindex $ROWS $r] {
        lassign $dev u dn gn sn
        lassign $UBOX($u) x1 y1 x2 y2
        set xc [g [expr {$x - $x1}]]
        set yc [g [expr {$yb - $y1}]]
        putcell ${CELL}_$u $xc $yc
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
        set xg [expr {$xc + $UGATE($u)}]
        if {$UM1GATE($u)} {
            rect m1 [expr {$xg - 0.13}] [expr {$yb - 0.4}] [expr {$xg + 0.13}] [expr {$yb + 0.15}]
            via via1 $xg [expr {$yb - 0.3}]
            lappend stubs [list $r g $gn $xg [expr {$yb - 0.3}]]
        } else {
            lappend stubs [list $r g $gn $xg [expr {$yb + 0.2}]]
        }
        set x [expr {$xc + $x2 + $GAP}]
    }
    lappend rowx2 [expr {$x - $GAP}]
}
# IN's strap on the pair's centre line (the gap between MA's units), TAIL's east of the pair, the
# others east of the widest row
set XS(IN)   [g [expr {($x0 + [lindex $rowx2 0]) / 2.0}]]
set XS(TAIL) [g [expr {[lindex $rowx2 0] + 1.0}]]
set xeast [expr {[tcl::mathfunc::max {*}$rowx2] + 1.0}]
foreach net {NB X Y P} {
    set XS($net) [g $xeast]
    set xeast [expr {$xeast + $SPW}]
}
set XR2 [expr {$XS(P) + 1.0 + $RCL + $RING}]
ring psd psc $XR1 0 $XR2 $YN2 $RING
rect nwell [expr {$XR1 - $NWENC}] [expr {$YP1 - $NWENC}] [expr {$XR2 + $NWENC}] [expr {$YR2 + $NWENC}]
ring nsd nsc $XR1 $YP1 $XR2 $YR2 $RING
set xtie [expr {$XR1 + $RING / 2.0}]

# ---- Stubs into tracks; tracks run to their net's strap (or, for VSS, to the ring's west side)
set span [dict create]
proc extend {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
foreach s $stubs {
    lassign $s c part net x ytip
    set yt [dict get $tracks $c $part $net]
    # a stub is at least 0.75 um long (Metal2 area, M2.d)
    if {$part == "sd" && $yt + 0.1 - $ytip < 0.75} {set ytip [expr {$yt + 0.1 - 0.75}]}
    if {$part == "g" && $ytip - $yt + 0.1 < 0.75} {set ytip [expr {$yt - 0.1 + 0.75}]}
    if {$part == "sd"} {
        rect m2 [expr {$x - 0.1}] $ytip [expr {$x + 0.1}] [expr {$yt + 0.1}]
        # Metal1 over the contact column's middle (Metal1 area, M1.d)
        rect m1 [expr {$x - 0.13}] [expr {$ytip - 0.05}] [expr {$x + 0.13}] [expr {$ytip + 0.45}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] $ytip
    }
    via via2 $x $yt
    extend [list $c $part $net] $x
}
dict for {key v} $span {
    lassign $key c part net
    set yt [dict get $tracks $c $part $net]
    if {$net == "VSS"} {
        if {$yt > $YN2} {error "a VSS track at $yt um lies in the NWell"}
        via via1 $xtie $yt
        via via2 $xtie $yt
        rect m2 [expr {$xtie - 0.22}] [expr {$yt - 0.22}] [expr {$xtie + 0.22}] [expr {$yt + 0.22}]
        extend $key $xtie
    } else {
        if {![info exists XS($net)]} {error "net $net has no strap"}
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

# ---- Resistors lying east-west (rotated): RA and RB south of the ring, RR north of it
# a head's centre lies 0.24 um inside the generator's cell from the body's end
set rh  [expr {[lindex $RES 1] / 2.0 + 0.24}]
set rhr [expr {[lindex $RESR 1] / 2.0 + 0.24}]
set XHA [expr {$XS(IN) - 0.5}]              ;# RA's and RB's west heads, 0.5 um west of IN's strap
set XHE [expr {$XHA + 2 * $rh}]             ;# RA's and RB's east heads (VCM)
set XHW [expr {$XS(VDD) - 1.0}]             ;# RR's west head
set XHR [expr {$XHW + 2 * $rhr}]            ;# RR's east head (NB)
set YRA -1.3                                ;# RA next to the ring: IN's strap no longer than it must be
                                            ;# (EXTBlock 0.87 um from the ring's pSD, EXTB.c 0.31)
set YRB [expr {$YRA - $RPITCH}]
set YRR [expr {$YR2 + $NWENC + 1.5}]
foreach yr [list $YRA $YRB] {putcell ${CELL}_res [expr {$XHA + $rh}] $yr 90}
putcell ${CELL}_resr [expr {$XHW + $rhr}] $YRR 90
# a head's Metal2 pad widened, a via2 on it
proc head {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.43}] [expr {$x + 0.2}] [expr {$y + 0.43}]
    via via2 $x $y
}
# west heads: each strap runs north to its head's row, a Metal3 jog to the head
set XS(VSS) $xtie
foreach {net yr xh} [list IN $YRA $XHA INB $YRB $XHA VSS $YRR $XHW] {
    head $xh $yr
    rect m3 [expr {min($xh, $XS($net)) - 0.15}] [expr {$yr - 0.15}] [expr {max($xh, $XS($net)) + 0.15}] [expr {$yr + 0.15}]
    via via3 $XS($net) $yr
    lappend SY($net) $yr
}
# RR's east head: Y, from its strap by a Metal3 jog along RR
head $XHR $YRR
rect m3 [expr {min($XS(Y), $XHR) - 0.15}] [expr {$YRR - 0.15}] [expr {max($XS(Y), $XHR) + 0.15}] [expr {$YRR + 0.15}]
via via3 $XS(Y) $YRR
lappend SY(Y) $YRR
# the VSS strap's foot on the ptap ring's west side, and VDD's strap onto the ntap ring's south side
set YVT [expr {$RING + $RCL / 2.0}]
foreach kind {via1 via2 via3} {via $kind $xtie $YVT}
foreach layer {m2 m3} {rect $layer [expr {$xtie - 0.22}] [expr {$YVT - 0.22}] [expr {$xtie + 0.22}] [expr {$YVT + 0.22}]}
lappend SY(VSS) $YVT
set YDT [expr {$YP1 + $RING / 2.0}]
foreach kind {via1 via2 via3} {via $kind $XS(VDD) $YDT}
foreach layer {m2 m3} {rect $layer [expr {$XS(VDD) - 0.22}] [expr {$YDT - 0.22}] [expr {$XS(VDD) + 0.22}] [expr {$YDT + 0.22}]}
lappend SY(VDD) $YDT
# RA's and RB's east heads: VCM, joined in Metal2
rect m2 [expr {$XHE - 0.2}] [expr {$YRB - 0.43}] [expr {$XHE + 0.2}] [expr {$YRA + 0.43}]

# ---- Straps (Metal4), at least 0.5 um long (M4.d)
foreach net [array names SY] {
    set ys [lsort -real $SY($net)]
    set SLO($net) [expr {min([lindex $ys 0] - 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 - 0.25)}]
    set SHI($net) [expr {max([lindex $ys end] + 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 + 0.25)}]
    rect m4 [expr {$XS($net) - 0.15}] $SLO($net) [expr {$XS($net) + 0.15}] $SHI($net)
}

# ---- CB east of the ring: bottom plate (Metal5) onto the ring's east side, top plate (TopMetal1)
# fed from the INB strap along the ring's south side
set CBH [expr {$CB_A / 2.0 + 0.6}]          ;# half the bottom plate
set XCB [expr {$XR2 + 1.0 + $CBH}]
set YCB $CBH                                ;# its bottom plate level with the ring's south edge
if {$YCB + $CBH > $YN2} {error "CB reaches past the ptap ring's north side"}
putcell ${CELL}_cb $XCB $YCB
rect m5 [expr {$XR2 - 0.6}] [expr {$YCB - 1.0}] [expr {$XCB - $CBH + 1.0}] [expr {$YCB + 1.0}]
vstack 1 5 [expr {$XR2 - 0.4}] [expr {$YCB - 0.8}] [expr {$XR2 - 0.2}] [expr {$YCB + 0.8}]
set YTM [expr {$RING / 2.0}]
vstack 4 6 [expr {$XS(INB) - 0.4}] [expr {$YTM - 0.4}] [expr {$XS(INB) + 0.4}] [expr {$YTM + 0.4}]
rect m6 [expr {$XS(INB) - 0.82}] [expr {$YTM - 0.82}] [expr {$XCB}] [expr {$YTM + 0.82}]
if {$YTM < $SLO(INB) || $YTM > $SHI(INB)} {error "the INB strap does not pass the TopMetal1 feed"}

# ---- Labels: the ports, and TAIL and NB, which the bench probes
portlabel IN  m4 [expr {$XS(IN) - 0.15}] $SLO(IN) [expr {$XS(IN) + 0.15}] $SHI(IN)
portlabel VDD m4 [expr {$XS(VDD) - 0.15}] $SLO(VDD) [expr {$XS(VDD) + 0.15}] $SHI(VDD)
portlabel VCM m2 [expr {$XHE - 0.2}] [expr {$YRB + 0.43}] [expr {$XHE + 0.2}] [expr {$YRA - 0.43}]
portlabel VSS m1 [expr {$XR1 + 5}] 0.02 [expr {$XR1 + 10}] [expr {$RING - 0.02}]
foreach net {TAIL NB} {
    portlabel $net m4 [expr {$XS($net) - 0.15}] $SLO($net) [expr {$XS($net) + 0.15}] $SHI($net)
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts "grenlo_mixload: [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um"
file mkdir [file dirname $GDS]
gds write $GDS

# ---- EXTBlock (111/0) over the rppd: Magic leaves it out of the GDS (signoff help drawn), so it
# is added to the resistor cell's structure here, as the body's pSD box (the poly grown 0.18 um)
proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}
proc gds_add_box {file name layer dtype x1 y1 x2 y2} {
    set f [open $file rb]
    set data [read $f]
    close $f
    set out ""
    set pos 0
    set cur ""
    set done 0
    while {$pos < [string length $data]} {
        binary scan $data @${pos}Sucu len rt
        if {$len < 4} {error "$file: unreadable GDS record at byte $pos"}
        set rec [string range $data $pos [expr {$pos + $len - 1}]]
        if {$rt == 3} {
            # UNITS: 1e-3 user unit, 1e-9 m database unit, so 1 nm a step
            binary scan $rec @4H8x4H8 uu du
            if {$uu ne "3e418937" || $du ne "3944b82f"} {error "$file: database unit is not 1 nm"}
        }
        if {$rt == 6} {set cur [string trimright [string range $rec 4 end] "\0"]}
        if {$rt == 7 && $cur eq $name} {
            set pts {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend pts [expr {round($x * 1000)}] [expr {round($y * 1000)}]
            }
            append out [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S $layer]] \
                [gds_record 0x0E02 [binary format S $dtype]] [gds_record 0x1003 [binary format I* $pts]] \
                [gds_record 0x1100 ""]
            set done 1
        }
        append out $rec
        incr pos $len
    }
    if {!$done} {error "$file: no structure $name for its EXTBlock"}
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}
foreach {rc rs} [list res $RES resr $RESR] {
    lassign $rs rw rl
    set hx [expr {$rw / 2.0 + 0.18}]
    set hy [expr {$rl / 2.0 + 0.61}]
    gds_add_box $GDS ${CELL}_$rc 111 0 -$hx -$hy $hx $hy
}
quit -noprompt
