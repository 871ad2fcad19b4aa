# grenlo_lna layout: the LNA core, drawn with the kit's device generators.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/grenlo_lna.tcl </dev/null
# It writes build/gds/grenlo_lna.gds and nothing else.
#
# Floorplan (x east, y north; um):
#   west     CIN, 3 x 3 units of 23.67 um (the generator draws at most 30 um a side): top plates
#            (TopMetal1) joined along the north to RFG, a TopMetal2 pad at the west edge; bottom
#            plates (Metal5) joined between the columns, and a narrow bar up the east side is G
#            (CIN's bottom plate is G's largest load to the substrate: no more Metal5 than that).
#   middle   beside the G bar: CEX (G-SRC) next to M1's gate feed, CG (G-VSS), then RB and RC
#            (rppd 1 x 38.5 um, upright) with their G ends on one Metal5 strip to the bar.
#   core     M1 below M2, each as two mirrored halves of 30 fingers (5 um) side by side. M1's
#            fingers have their gates contacted at both ends (a Metal1 strip along the top and the
#            bottom of the row), M2's at the D1 end only. Each strip carries a Via1-Via3 stack at
#            every column whose own stub leaves at the other end, up to a Metal4 and Metal5 gate
#            bus (M1's over its row, M2's a band over its strip): G reaches M1's bus on a 5 um
#            Metal4 strap under CEX from the G bar, and M2's goes on up to TopMetal1, which runs
#            north to CDEC as VCAS.
#            Between the rows runs D1 (Metal3, 1.4 um), as short as the rows are wide. Each
#            diffusion column leaves by Metal2 from its end nearest its bus, so drain and source
#            stubs never run side by side (M1's source stubs run on along most of the column).
#            SRC (Metal3) runs under M1, strapped through every via level to a TopMetal2 plate
#            that is the SRC pad on the south edge; DRN (Metal3) runs over M2, strapped to
#            TopMetal1. A ptap ring closes round the core.
#   south    the VSS pad (TopMetal2) beside SRC's, where Ls's return lands, on CT's bottom plate;
#            a TopMetal2 strip runs north from it to CDEC's apron and west to CG's return.
#   north    CDEC, 4 x 4 units of 25 um, 10.6 um over the core's ring; between them RSH and a
#            Metal5 apron under CDEC's south edge, joined to the VSS strip by TopVia1 and TopVia2.
#   east     CT (top plate DRN) and COUT (bottom plate DRN, top plate OUT, so that OUT carries no
#            bottom plate to the substrate) on the DRN line, the OUT, DRN and VDD pads (TopMetal2)
#            on the east edge; RSH north of the DRN line, its VDD end on TopMetal1 to the VDD pad.
#   northwest the pre-charge clamp and the three inverters in two rows (drawn as
#            layout/grenlo_bias.tcl draws its rows: a channel of Metal3 tracks below and above each
#            row, Metal4 straps; NMOS in a ptap ring, PMOS in an NWell with an ntap ring), MNR
#            drawn exactly as the generator's NM5; CGC beside them on GC. Each net leaving the
#            block has a strap at its east side; VSS, VDD and G leave in Metal5 over the straps
#            (VSS to CDEC's bottom plate, VDD to RSH's VDD end).
# Magic leaves EXTBlock (111/0) out of the resistors it writes; the script adds it to the GDS.

set CELL grenlo_lna
set GDS  build/gds/grenlo_lna.gds

# ---- Device sizes (build/netlists/grenlo_lna.spice)
set M1H {5 0.2 30}      ;# half of M1: 150/0.2 um in 30 fingers of 5 um (M1 is 300/0.2, ng 60)
set M2H {5 0.13 30}     ;# half of M2: 150/0.13 um in 30 fingers (M2 is 300/0.13, ng 60)
set CIN_A  23.67        ;# CIN unit side, 3 x 3 units (schematic m=9): the area of 71 x 71 um
set CDEC_A 25.0         ;# CDEC unit side, 4 x 4 units (schematic m=16): the area of 100 x 100 um
set CDEC_N 4
set CEX_A  14.0
set CT_A   10.9
set COUT_A 12.0
set CG_A   6.3
set CGC_A  26.0
set RB     {1 38.5}     ;# rppd w l: RB and RC
set RSH    {2 5.9}      ;# rppd w l: RSH

# The clamp and the inverters: unit devices {n|p w_finger l nf}, rows of {unit drain gate source}.
# MNR is the generator's NM5: w 4.3 l 0.6 nf 2, unrotated, drains at both ends, gates at the bottom.
set UNITS {
    nm5      {n 4.3  0.6  2}
    n10x013  {n 10   0.13 4}
    n2x013   {n 2    0.13 1}
    n1x013   {n 1    0.13 1}
    n05x013  {n 0.5  0.13 1}
    p93x1    {p 9.3  1    8}
    p8x013   {p 8    0.13 1}
    p2x013   {p 2    0.13 1}
    p2x013n2 {p 2    0.13 2}
    p1x013   {p 1    0.13 1}
}
# Order: the delay inverter (MDN, MDP) beside MNSD, whose gate it drives, and under MSHP; the
# PCHG inverter (MPCN, MPCP) next to them: PCHGB and PCHGD are short, so their wiring adds little
# to the delay that times MNSD against MNS (the release error follows it).
set ROWS {
    {{n2x013 G ENB VSS} {n05x013 ENB EN VSS} {n2x013 VBP PCHG VBPC} {nm5 GC GC NRS}
     {n10x013 NRS PCHG VSS} {n10x013 NRS PCHGD VSS} {n1x013 PCHGD PCHGB VSS} {n2x013 PCHGB PCHG VSS}}
    {{p1x013 ENB EN VDD} {p8x013 VBPC PCHG VDD} {p93x1 GC VBPC VDD} {p2x013 VBPC PCHGB VBP}
     {p2x013 PCHGD PCHGB VDD} {p2x013n2 PCHGB PCHG VDD}}
}
set NROWS_N 1
# Nets leaving the clamp block, strapped in Metal4 at its east side (west to east): GC and G,
# the nodes the release must not kick, each between quiet straps, PCHG farthest from them.
set CPORTS {PCHG EN VBP G VSS VDD GC}
# Track order in each channel, from the bottom up: GC lowest, beside nets that are still
# at the release (EN, ENB, VSS, VDD), the switched nets (PCHG, PCHGB, PCHGD, VBPC, NRS) away from it
set TRACKORDER {GC EN ENB G VSS VDD VBP NRS VBPC PCHGB PCHGD PCHG}

# Ports in order, and the inner net the benches probe
set PORTS {VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT}

# ---- Helpers (um; Magic's grid is 5 nm)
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
# Vias from metal level lo to hi over one rectangle (Magic fills it with cuts): every metal in
# between covers it with 0.05 um to spare; TopMetal1 (m6) grows 0.32 um round TopVia1 (via5) to its
# enclosure rule, and is at least 1.64 um wide.
proc vstack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k <= $hi} {incr k} {
        set e [expr {$k == 6 && $hi > 5 && $lo < 6 ? 0.32 : 0.05}]
        if {$k == 7} {set e 0}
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
# A gate stack: Via1 to Via3 on a gate strip centred at (x, y), its Metal2 and Metal3 pads grown
# 0.3 um toward the row (dir +1 north, -1 south) for their minimum area.
proc gstack {x y dir} {
    set y1 [expr {$y - 0.13}]
    set y2 [expr {$y + 0.13}]
    set p1 [expr {$dir > 0 ? $y1 - 0.05 : $y1 - 0.35}]
    set p2 [expr {$dir > 0 ? $y2 + 0.35 : $y2 + 0.05}]
    foreach m {m2 m3} {rect $m [expr {$x - 0.15}] $p1 [expr {$x + 0.15}] $p2}
    foreach v {via1 via2 via3} {rect $v [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
}
proc putcell {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}
proc cellbox {} {
    select top cell
    return [box values]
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
proc ring {diff cont x1 y1 x2 y2 w} {
    # a tap ring of width w, its contact strip and Metal1 along the middle
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

drc off
snap internal

# ---- Unit cells
proc mos_cell {name kind w l nf topc} {
    # a core half, its gates joined by the generator along the bottom (and the top if topc)
    load $name
    sg13g2::sg13_lv_${kind}mos_draw [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l nf $nf m 1 topc $topc botc 1 guard 0 doports 0 conn_gates 1 viagate 0 \
              polycov 100 viasrc 0 viadrn 0]]
}
proc cap_cell {name a ny} {
    # ny units of a x a um in a column, plates joined by the generator (tconnect, bconnect)
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $a l $a nx 1 ny $ny guard 0 doports 0]]
}
proc res_cell {name w l} {
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 doports 0]]
}
mos_cell ${CELL}_m1h n {*}$M1H 1
mos_cell ${CELL}_m2h n {*}$M2H 0
cap_cell ${CELL}_cin  $CIN_A 3
cap_cell ${CELL}_cdec $CDEC_A $CDEC_N
foreach {c a} [list cex $CEX_A ct $CT_A cout $COUT_A cg $CG_A cgc $CGC_A] {cap_cell ${CELL}_$c $a 1}
res_cell ${CELL}_rb {*}$RB
res_cell ${CELL}_rsh {*}$RSH

# clamp units, drawn as layout/grenlo_bias.tcl draws its units
foreach {u spec} $UNITS {
    lassign $spec kind w l nf
    load ${CELL}_$u
    set p [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
        [list w $w l $l nf $nf m 1 topc 0 botc 1 guard 0 doports 0 conn_gates [expr {$nf > 1}] \
              viagate [expr {$l < 0.42 || $w < 0.5 || $nf > 1 ? 0 : 100}] \
              polycov [expr {$w < 0.5 ? 20 : 100}] \
              viasrc [expr {$l < 0.42 || $w < 0.5 ? 0 : 100}] viadrn [expr {$l < 0.42 || $w < 0.5 ? 0 : 100}]]]
    sg13g2::sg13_lv_${kind}mos_draw $p
    lassign [cellbox] x1 y1 x2 y2
    # a PMOS cell's box includes its own NWell (0.31 um round the diffusion); neighbours share
    # the block's NWell, so they are placed (and their fingers found) by their diffusion
    if {$kind == "p"} {set x1 [expr {$x1 + 0.31}]; set x2 [expr {$x2 - 0.31}]}
    # contact columns: fingers at pitch dx, each column gate_to_diffcont (0.19 um) beyond the
    # gate's edge; the first column is a drain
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
    set UBOX($u) [list $x1 $y1 $x2 $y2]
    set UCOLS($u) $cols
    set UGATES($u) $gates
    set USHORT($u) [expr {$l < 0.42 || $w < 0.5}]
    set UM1GATE($u) [expr {$l < 0.42 || $w < 0.5 || $nf > 1}]
}

load $CELL
box values 0 0 0 0

# =====================================================================================
# ---- Core: M1 and M2, D1, SRC and DRN, ptap ring
set CRX1 100.0                      ;# ring's outer edges
set CRY1 4.0
set XC   [expr {$CRX1 + 21.2}]      ;# core's centre line
set CRX2 [expr {$XC + 21.2}]
set CRY2 [expr {$CRY1 + 23.4}]
set HP   9.65                       ;# half centre to core centre
set YM1  [expr {$CRY1 + 7.2}]       ;# M1 row centre
set YM2  [expr {$CRY1 + 16.2}]      ;# M2 row centre
set SRCB [list [expr {$CRY1 + 1.4}] [expr {$CRY1 + 3.4}]]     ;# SRC bus (Metal3) y range
set D1B  [list [expr {$CRY1 + 11.0}] [expr {$CRY1 + 12.4}]]   ;# D1 bus
set DRNB [list [expr {$CRY1 + 19.4}] [expr {$CRY1 + 21.4}]]   ;# DRN bus
set BUSX [list [expr {$XC - 18.5}] [expr {$XC + 18.5}]]
set GBAR [list [expr {$XC - 19.4}] $XC [expr {$XC + 19.4}]]   ;# gate bars (Metal2)

ring psd psc $CRX1 $CRY1 $CRX2 $CRY2 0.6

# M1's gate is contacted at both ends of every finger (gate resistance, noise); M2's, whose gate
# is held by CDEC, only at the D1 end, so that no DRN stub crosses a VCAS strip. The generator
# centres a cell with one gate strip 0.095 um below its diffusion's centre (yoff).
foreach {cell spec yrow up dn strips yoff} [list ${CELL}_m1h $M1H $YM1 D1 SRC {1 -1} 0 \
                                                 ${CELL}_m2h $M2H $YM2 DRN D1 {-1} 0.095] {
    lassign $spec w l nf
    set hw [expr {$w / 2.0}]
    set dx [expr {$l + 0.38}]
    foreach xh [list [expr {$XC - $HP}] [expr {$XC + $HP}]] {
        # each half has drains (even columns) at both ends, so the east half is the west one
        # mirrored about the core's centre line
        putcell $cell $xh [expr {$yrow - $yoff}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$xh + ($k - $nf / 2.0) * $dx}]
            # each column leaves by Metal2 from its end nearest its bus only (0.6 um of via1):
            # drain and source stubs never run side by side, which keeps D1 off DRN and SRC
            if {$k % 2 == 0} {
                # up to the bus above, via2 in its lower half
                if {$up == "D1"} {set yv [expr {[lindex $D1B 0] + 0.35}]} else {set yv [expr {[lindex $DRNB 0] + 0.35}]}
                rect via1 [expr {$x - 0.1}] [expr {$yrow + $hw - 0.9}] [expr {$x + 0.1}] [expr {$yrow + $hw - 0.3}]
                rect m2 [expr {$x - 0.1}] [expr {$yrow + $hw - 0.95}] [expr {$x + 0.1}] [expr {$yv + 0.15}]
            } else {
                if {$dn == "SRC"} {set yv [expr {[lindex $SRCB 1] - 0.35}]} else {set yv [expr {[lindex $D1B 1] - 0.35}]}
                rect via1 [expr {$x - 0.1}] [expr {$yrow - $hw + 0.3}] [expr {$x + 0.1}] [expr {$yrow - $hw + 0.9}]
                rect m2 [expr {$x - 0.1}] [expr {$yv - 0.15}] [expr {$x + 0.1}] [expr {$yrow - $hw + 0.95}]
            }
            if {$k % 2 == 1 && $dn == "SRC"} {
                # M1's sources are Ls's return path, whose resistance degenerates M1: Via1 along most
                # of the column and two Via2 cuts (SRC's stubs have no drain stub beside them there)
                set yv [expr {[lindex $SRCB 1] - 0.4}]
                rect via1 [expr {$x - 0.1}] [expr {$yrow - $hw + 0.3}] [expr {$x + 0.1}] [expr {$yrow + $hw - 1.6}]
                rect m2 [expr {$x - 0.1}] [expr {$yv - 0.35}] [expr {$x + 0.1}] [expr {$yrow + $hw - 1.55}]
                rect via2 [expr {$x - 0.1}] [expr {$yv - 0.3}] [expr {$x + 0.1}] [expr {$yv + 0.3}]
            } else {
                via via2 $x $yv
            }
            # a gate stack (Via1-Via3) on every strip where this column leaves none of its own
            foreach st $strips {
                if {($st > 0) == ($k % 2 == 1)} {gstack $x [expr {$yrow + $st * ($hw + 0.42)}] [expr {-$st}]}
            }
        }
    }
    # gate strips (Metal1, widened outward) and the bars that join the two of M1 at its west end,
    # its middle and its east end; M2's one strip leaves by its west bar only
    foreach s $strips {
        rect m1 [expr {[lindex $GBAR 0] - 0.25}] [expr {$yrow + $s * ($hw + 0.14)}] \
                [expr {[lindex $GBAR 2] + 0.25}] [expr {$yrow + $s * ($hw + 0.7)}]
    }
    foreach xb [expr {[llength $strips] > 1 ? $GBAR : [lrange $GBAR 0 0]}] {
        rect m2 [expr {$xb - 0.2}] [expr {$yrow - $hw - 0.7}] [expr {$xb + 0.2}] [expr {$yrow + ([llength $strips] > 1 ? $hw + 0.7 : 0.5)}]
        foreach s $strips {
            rect via1 [expr {$xb - 0.15}] [expr {$yrow + $s * ($hw + 0.27)}] [expr {$xb + 0.15}] [expr {$yrow + $s * ($hw + 0.57)}]
        }
    }
}
# buses
foreach b [list $SRCB $D1B $DRNB] {rect m3 [lindex $BUSX 0] [lindex $b 0] [lindex $BUSX 1] [lindex $b 1]}
# SRC: the bus strapped through every level to TopMetal2, which runs on to the south edge
# (the stack stops 0.5 um short of the bus's north edge, away from M1's gate bus)
vstack 3 6 [lindex $BUSX 0] [lindex $SRCB 0] [lindex $BUSX 1] [expr {[lindex $SRCB 1] - 0.5}]
rect m6 [lindex $BUSX 0] 0 [lindex $BUSX 1] [expr {[lindex $SRCB 1] - 0.5}]
vstack 6 7 [lindex $BUSX 0] 0.5 [lindex $BUSX 1] [expr {[lindex $SRCB 1] - 0.8}]
rect m7 [lindex $BUSX 0] 0 [lindex $BUSX 1] [lindex $SRCB 1]
# DRN: the bus's east half strapped to TopMetal1 (its west end leaves room for VCAS)
vstack 3 6 $XC [lindex $DRNB 0] [lindex $BUSX 1] [lindex $DRNB 1]
set YDRN1 [expr {[lindex $DRNB 0] - 0.3}]
set YDRN2 [expr {[lindex $DRNB 1] + 0.3}]
# Gate buses: Metal4 and Metal5 on the gate stacks, joined by a Via4 array; M1's covers its row.
# M2's is a 2 um band over its gate strip, up to TopMetal1, and leaves M2's drain stubs uncovered:
# over the whole row it coupled 8 fF more from DRN to VCAS, which lowered the drain tank.
set XGW [lindex $GBAR 0]
set GX1 [expr {[lindex $GBAR 0] - 0.3}]
set GX2 [expr {[lindex $GBAR 2] + 0.3}]
set hw [expr {[lindex $M1H 0] / 2.0}]
set G1Y [list [expr {$YM1 - $hw - 0.75}] [expr {$YM1 + $hw + 0.75}]]
set G2Y [list [expr {$YM2 - $hw - 0.75}] [expr {$YM2 - $hw + 1.25}]]
foreach b [list $G1Y $G2Y] {
    lassign $b y1 y2
    rect m4 $GX1 $y1 $GX2 $y2
    vstack 4 5 [expr {$GX1 + 0.3}] [expr {$y1 + 0.3}] [expr {$GX2 - 0.3}] [expr {$y2 - 0.3}]
}
rect m6 $GX1 [lindex $G2Y 0] $GX2 [lindex $G2Y 1]
vstack 5 6 [expr {$GX1 + 0.4}] [expr {[lindex $G2Y 0] + 0.32}] [expr {$GX2 - 0.4}] [expr {[lindex $G2Y 1] - 0.32}]

# =====================================================================================
# ---- CIN: three columns of three units; G bar on the east, RFG on the north and west
set CINX 6.0
set CINY 4.0
set cu [expr {$CIN_A + 1.2}]         ;# unit's bottom plate
set cp [expr {$cu + 0.6}]            ;# pitch
set CINX2 [expr {$CINX + 3 * $cu + 2 * 0.6}]
set CINY2 [expr {$CINY + 3 * $cu + 2 * 0.6}]
set cyc [expr {($CINY + $CINY2) / 2.0}]
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$CINX + $cu / 2.0 + $i * $cp}]
    putcell ${CELL}_cin $x $cyc
    # bottom plates: the gaps between columns filled (one G plate)
    if {$i > 0} {rect m5 [expr {$x - $cp / 2.0 - 0.35}] $CINY [expr {$x - $cp / 2.0 + 0.35}] $CINY2}
    # top plates: a TopMetal1 tab from each column's top unit up to the RFG bar
    set ytp [expr {$CINY2 - 0.8}]
    rect m6 [expr {$x - 3}] [expr {$ytp - 1.0}] [expr {$x + 3}] [expr {$CINY2 + 1.0}]
}
# G: a bar up the east side (XG1-XGB); pads out to XG2 where TopVia1 and Via4 land, clear of
# CIN's top plates
set XG1 [expr {$CINX2 - 0.3}]
set XGB [expr {$CINX2 + 1.0}]
set XG2 [expr {$CINX2 + 2.3}]
set YGB [expr {$YM1 - 2.0}]
rect m5 $XG1 $YGB $XGB $CINY2
proc gpad {y h} {
    global XG1 XG2
    rect m5 $XG1 [expr {$y - $h}] $XG2 [expr {$y + $h}]
}
# RFG: TopMetal1 bar along the north, down the west side, TopMetal2 pad at the west edge
set YR1 [expr {$CINY2 + 1.0}]
set YR2 [expr {$CINY2 + 3.0}]
rect m6 0.5 $YR1 [expr {$CINX2 - 0.8}] $YR2
rect m6 0.5 [expr {$cyc - 15}] 4.5 $YR2
vstack 6 7 0.5 [expr {$cyc - 15}] 4.5 [expr {$cyc + 15}]
# and a TopMetal2 strip from the pad over CIN's middle row, with TopVia2 onto each unit's top plate:
# the TopMetal1 bar alone left 0.8 ohm in series with Lg
rect m7 0.5 [expr {$cyc - 10.5}] [expr {$CINX2 - 1.5}] [expr {$cyc + 10.5}]
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$CINX + $cu / 2.0 + $i * $cp}]
    vstack 6 7 [expr {$x - 10}] [expr {$cyc - 10}] [expr {$x + 10}] [expr {$cyc + 10}]
}

# G feed to M1: a Via4 array on the G bar's pad, then a Metal4 strap under CEX to M1's bus; 5 um
# wide, since its overlap with CEX's bottom plate adds to Cgs
gpad $YM1 2.6
vstack 4 5 [expr {$XG1 + 0.7}] [expr {$YM1 - 2.4}] [expr {$XG2 - 0.3}] [expr {$YM1 + 2.4}]
rect m4 [expr {$XG1 + 0.6}] [expr {$YM1 - 2.5}] [expr {$GX1 + 0.5}] [expr {$YM1 + 2.5}]

# =====================================================================================
# ---- CEX (G-SRC), CG (G-VSS), RB (VBIAS-G), RC (G-GC)
proc cap_box {a} {return [expr {$a / 2.0 + 0.6}]}
set xcx [expr {$XG2 + 0.6 + [cap_box $CEX_A]}]
set ycx 10.5
putcell ${CELL}_cex $xcx $ycx
# top plate from the G bar through TopVia1
gpad $ycx 1.1
vstack 5 6 [expr {$XG2 - 1.0}] [expr {$ycx - 1.0}] [expr {$XG2 - 0.2}] [expr {$ycx + 1.0}]
rect m6 [expr {$XG2 - 1.35}] [expr {$ycx - 1.35}] [expr {$xcx - $CEX_A / 2.0 + 1.0}] [expr {$ycx + 1.35}]
# bottom plate to the SRC bus's Metal5
rect m5 [expr {$xcx + [cap_box $CEX_A] - 1.2}] [lindex $SRCB 0] [expr {[lindex $BUSX 0] + 0.8}] \
        [expr {$ycx - [cap_box $CEX_A] + 0.6}]

set xcg $xcx
set ycg [expr {$ycx + [cap_box $CEX_A] + 2.0 + [cap_box $CG_A]}]
putcell ${CELL}_cg $xcg $ycg
gpad $ycg 1.1
vstack 5 6 [expr {$XG2 - 1.0}] [expr {$ycg - 1.0}] [expr {$XG2 - 0.2}] [expr {$ycg + 1.0}]
rect m6 [expr {$XG2 - 1.35}] [expr {$ycg - 1.35}] [expr {$xcg - $CG_A / 2.0 + 1.0}] [expr {$ycg + 1.35}]
# bottom plate east to the core ring's west side
set ycgv [expr {$ycg - [cap_box $CG_A] + 1.0}]
rect m5 [expr {$xcg + [cap_box $CG_A] - 1.0}] [expr {$ycgv - 0.9}] [expr {$CRX1 + 0.6}] [expr {$ycgv + 0.9}]
vstack 1 5 [expr {$CRX1 + 0.2}] [expr {$ycgv - 0.8}] [expr {$CRX1 + 0.4}] [expr {$ycgv + 0.8}]
# and north from its corner to the VSS strip: Metal5 clear of RB's and RC's G strip, TopVia1, TopVia2
set XCGR [expr {$XG2 + 10.7}]         ;# 1.2 um east of RC
rect m5 $XCGR [expr {$ycg + [cap_box $CG_A] - 1.6}] [expr {$CRX1 + 1.0 - 1.82}] [expr {$ycg + [cap_box $CG_A] + 5.4}]
vstack 5 7 [expr {$XCGR + 0.4}] [expr {$ycg + [cap_box $CG_A] + 1.5}] [expr {$CRX1 + 1.0 - 1.82 - 0.4}] \
        [expr {$ycg + [cap_box $CG_A] + 5.0}]
# and along its north edge, under RB's and RC's G strip, with TopVia1 into the same TopMetal1
set ycgn [expr {$ycg + [cap_box $CG_A]}]
rect m5 [expr {$xcg - [cap_box $CG_A]}] [expr {$ycgn - 1.6}] [expr {$CRX1 + 1.0 - 1.82}] [expr {$ycgn + 2.85}]
rect m5 [expr {$xcg + [cap_box $CG_A]}] [expr {$ycg - [cap_box $CG_A]}] [expr {$CRX1 + 1.0 - 1.82}] $ycgn
# Magic keeps a MIM's bottom plate only in the 0.6 um rim round the MIM: Metal5 round the rest too
rect m5 [expr {$xcg - [cap_box $CG_A] - 1.5}] [expr {$ycg - [cap_box $CG_A] - 0.8}] \
        [expr {$xcg - [cap_box $CG_A]}] [expr {$ycgn + 2.85}]
rect m5 [expr {$xcg - [cap_box $CG_A] - 1.5}] [expr {$ycg - [cap_box $CG_A] - 0.8}] \
        [expr {$CRX1 + 1.0 - 1.82}] [expr {$ycg - [cap_box $CG_A]}]
vstack 5 6 [expr {$xcg - [cap_box $CG_A] + 0.4}] [expr {$ycgn + 1.42}] [expr {$XCGR + 1.0}] [expr {$ycgn + 2.52}]
# TopVia2 cuts stand 1.96 um apart: a TopMetal1 pad over all of CG's width takes ten
vstack 6 7 [expr {$xcg - [cap_box $CG_A] + 0.4}] [expr {$ycgn + 1.5}] [expr {$CRX1 + 1.0 - 1.82 - 0.4}] [expr {$ycgn + 6.0}]

lassign $RB rw rl
set rh [expr {$rl / 2.0 + 0.24}]     ;# head centre from the body's centre
set yr [expr {$ycg + [cap_box $CG_A] + 3.5 + $rh}]
set XRB [expr {$XG2 + 3.5}]
set XRC [expr {$XG2 + 9.5}]
foreach xr [list $XRB $XRC] {
    putcell ${CELL}_rb $xr $yr
    vstack 2 5 [expr {$xr - 0.15}] [expr {$yr - $rh - 0.15}] [expr {$xr + 0.15}] [expr {$yr - $rh + 0.15}]
}
rect m5 $XG1 [expr {$yr - $rh - 0.4}] [expr {$XRC + 0.5}] [expr {$yr - $rh + 0.4}]
set YRT [expr {$yr + $rh}]
# RB's top: VBIAS on a Metal4 pad
vstack 2 4 [expr {$XRB - 0.15}] [expr {$YRT - 0.15}] [expr {$XRB + 0.15}] [expr {$YRT + 0.15}]
rect m4 [expr {$XRB - 0.6}] [expr {$YRT - 0.6}] [expr {$XRB + 0.6}] [expr {$YRT + 0.6}]
set VBIASPAD [list [expr {$XRB - 0.6}] [expr {$YRT - 0.6}] [expr {$XRB + 0.6}] [expr {$YRT + 0.6}]]
# RC's top: GC, up to TopMetal1 for CGC
vstack 2 4 [expr {$XRC - 0.15}] [expr {$YRT - 0.15}] [expr {$XRC + 0.15}] [expr {$YRT + 0.15}]
vstack 4 6 [expr {$XRC - 0.4}] [expr {$YRT - 0.4}] [expr {$XRC + 0.4}] [expr {$YRT + 0.4}]

# =====================================================================================
# ---- CDEC over the core, four columns of four units; VCAS from M2's bus in TopMetal1
# CDEC stands 10.6 um above the ring, which leaves room under it for RSH and the VSS strip.
set cu [expr {$CDEC_A + 1.2}]
set cp [expr {$cu + 0.6}]
set DX1 $CRX1
set DY1 [expr {$CRY2 + 10.6}]
set DY2 [expr {$DY1 + $CDEC_N * $cu + ($CDEC_N - 1) * 0.6}]
set dyc [expr {($DY1 + $DY2) / 2.0}]
for {set i 0} {$i < $CDEC_N} {incr i} {
    set x [expr {$DX1 + $cu / 2.0 + $i * $cp}]
    putcell ${CELL}_cdec $x $dyc
    if {$i == 0} continue
    # plates joined across the gap: bottoms in Metal5, tops by TopMetal1 tabs at each unit
    set xgap [expr {$x - $cp / 2.0}]
    rect m5 [expr {$xgap - 0.35}] $DY1 [expr {$xgap + 0.35}] $DY2
    for {set j 0} {$j < $CDEC_N} {incr j} {
        set yu [expr {$DY1 + $cu / 2.0 + $j * $cp}]
        rect m6 [expr {$xgap - 2.5}] [expr {$yu - 6}] [expr {$xgap + 2.5}] [expr {$yu + 6}]
    }
}
set DX2 [expr {$DX1 + $CDEC_N * $cu + ($CDEC_N - 1) * 0.6}]
# VCAS: M2's TopMetal1 band north into the first row of the west column, 3.3 um wide over the
# core (wider, it coupled to DRN's stubs and bus) and 16 um beyond
set XV1 [expr {$XGW - 0.82}]
set XV2 [expr {$XV1 + 16.0}]
rect m6 $XV1 [lindex $G2Y 0] [expr {$XV1 + 3.3}] [expr {$CRY2 + 1.0}]
rect m6 $XV1 [expr {$CRY2 + 1.0}] $XV2 [expr {$DY1 + 3.0}]
# CDEC's return: its bottom plates down to the ring's north side, and a Metal5 apron under their
# south edge with TopVia1 to a TopMetal1 strip, which TopVia2 joins to the VSS strip (TopMetal2)
set xdv1 [expr {$XC + 7.0}]
set xdv2 [expr {$XC + 15.0}]
vstack 1 4 $xdv1 [expr {$CRY2 - 0.45}] $xdv2 [expr {$CRY2 - 0.15}]
rect m5 $xdv1 [expr {$CRY2 - 0.5}] $xdv2 [expr {$DY1 + 0.5}]
vstack 4 5 $xdv1 [expr {$CRY2 - 0.45}] $xdv2 [expr {$CRY2 - 0.15}]
set XA1 [expr {$XV2 + 2.0}]
set XA2 [expr {$CRX2 + 4.0}]
set YA1 [expr {[lindex $DRNB 1] + 0.32 + 2.8}]   ;# 1.2 um clear of TopMetal1's spacing: DRN's load
set YA2 [expr {$DY1 - 2.0}]
rect m5 $XA1 [expr {$YA1 - 0.4}] $XA2 [expr {$DY1 + 0.6}]
vstack 5 6 [expr {$XA1 + 0.4}] [expr {$YA1 + 0.32}] [expr {$XA2 - 0.4}] [expr {$YA2 - 0.32}]
rect m6 $XA1 $YA1 $XA2 $YA2

# =====================================================================================
# ---- CT, COUT and RSH at DRN; DRN and OUT pads on the east edge
set yct [expr {$CRY1 + 11.0}]
set xct [expr {$CRX2 + 1.5 + [cap_box $CT_A]}]
set xco [expr {$xct + [cap_box $CT_A] + 0.6 + [cap_box $COUT_A]}]
putcell ${CELL}_ct $xct $yct
putcell ${CELL}_cout $xco $yct
set XE2 [expr {$xco + [cap_box $COUT_A] + 6.0}]    ;# east edge
set XP1 [expr {$XE2 - 4.0}]
# DRN: TopMetal1 from the bus east over CT (top plate) and COUT (bottom plate, through TopVia1)
rect m6 [expr {$XC - 0.3}] $YDRN1 $XE2 $YDRN2
rect m6 [expr {$xct - 2}] [expr {$yct + $CT_A / 2.0 - 1.5}] [expr {$xct + 2}] $YDRN2
rect m5 [expr {$xco - 2}] [expr {$yct + [cap_box $COUT_A] - 0.5}] [expr {$xco + 2}] [expr {$YDRN1 + 1.4}]
vstack 5 6 [expr {$xco - 1.5}] [expr {$YDRN1 + 0.4}] [expr {$xco + 1.5}] [expr {$YDRN1 + 1.3}]
vstack 6 7 $XP1 $YDRN1 $XE2 $YDRN2
rect m7 $XP1 $YDRN1 $XE2 [expr {$YDRN2 + 2.0}]
set DRNPAD [list $XP1 $YDRN1 $XE2 [expr {$YDRN2 + 2.0}]]
# CT's bottom plate west to the core ring's east side
set yctv [expr {$yct - 4.0}]
rect m5 [expr {$CRX2 - 0.6}] [expr {$yctv - 1.0}] [expr {$xct - $CT_A / 2.0}] [expr {$yctv + 1.0}]
vstack 1 5 [expr {$CRX2 - 0.4}] [expr {$yctv - 0.8}] [expr {$CRX2 - 0.2}] [expr {$yctv + 0.8}]
# OUT: COUT's top plate east to the OUT pad, short: OUT's own capacitance divides the gain
rect m6 [expr {$xco + $COUT_A / 2.0 - 1.0}] [expr {$yct - 1.5}] $XE2 [expr {$yct + 1.5}]
vstack 6 7 $XP1 [expr {$yct - 1.5}] $XE2 [expr {$yct + 1.5}]
rect m7 $XP1 [expr {$yct - 3.0}] $XE2 [expr {$yct + 3.0}]
set OUTPAD [list $XP1 [expr {$yct - 3.0}] $XE2 [expr {$yct + 3.0}]]
# RSH north of the DRN line, east of CDEC: DRN end down to the line, VDD end up to the VDD line
lassign $RSH sw sl
set sh [expr {$sl / 2.0 + 0.24}]
set XRS $xco
set YRSB [expr {$YDRN2 + 1.2}]
set YRS [expr {$YRSB + $sh}]
putcell ${CELL}_rsh $XRS $YRS
vstack 2 3 [expr {$XRS - 0.15}] [expr {$YRSB - 0.15}] [expr {$XRS + 0.15}] [expr {$YRSB + 0.15}]
rect m3 [expr {$XRS - 0.5}] [expr {$YDRN1 + 0.3}] [expr {$XRS + 0.5}] [expr {$YRSB + 0.2}]
vstack 3 6 [expr {$XRS - 0.4}] [expr {$YDRN1 + 0.5}] [expr {$XRS + 0.4}] [expr {$YDRN1 + 1.3}]
set YRSB [expr {$YRS + $sh}]   ;# the VDD end
vstack 2 4 [expr {$XRS - 0.15}] [expr {$YRSB - 0.15}] [expr {$XRS + 0.15}] [expr {$YRSB + 0.15}]
set XVD [expr {$XRS + 2.5}]
rect m4 [expr {$XRS - 0.3}] [expr {$YRSB - 0.3}] [expr {$XVD + 0.5}] [expr {$YRSB + 0.3}]
# VDD arrives on a TopMetal2 pad at the east edge, beside DRN's, where Ld's supply end lands;
# TopMetal1 west to RSH's VDD end
set YVP1 [expr {$YDRN2 + 4.5}]
set YVP2 [expr {$YVP1 + 6.0}]
vstack 4 6 [expr {$XRS - 0.4}] [expr {$YRSB - 0.4}] [expr {$XRS + 0.4}] [expr {$YRSB + 0.4}]
rect m6 [expr {$XRS - 0.82}] [expr {$YRSB - 0.82}] $XE2 [expr {$YRSB + 0.82}]
rect m6 $XP1 [expr {$YRSB - 0.82}] $XE2 $YVP2
vstack 6 7 $XP1 $YVP1 $XE2 $YVP2
set VDDPAD [list $XP1 $YVP1 $XE2 $YVP2]

# =====================================================================================
# ---- VSS: a TopMetal2 pad on the south edge beside SRC's, where Ls's return lands, and a
# TopMetal2 strip north from it to CDEC's apron and west to CG
set XS1 [expr {[lindex $BUSX 1] + 2.0}]
set XS2 [expr {$XS1 + 4.0}]
set XSP [expr {$xct + [cap_box $CT_A]}]
set YSP [lindex $SRCB 1]
rect m7 $XS1 0 $XSP $YSP
# CT's bottom plate south into the pad: Metal5, TopVia1, TopMetal1, TopVia2
rect m5 [expr {$xct - [cap_box $CT_A]}] 0.6 [expr {$xct + [cap_box $CT_A]}] [expr {$yct - $CT_A / 2.0}]
vstack 5 7 [expr {$xct - [cap_box $CT_A] + 0.4}] 1.0 [expr {$xct + [cap_box $CT_A] - 0.4}] [expr {$YSP - 1.0}]
rect m7 $XS1 0 $XS2 $YA2
vstack 6 7 [expr {$XA1 + 0.2}] [expr {$YA1 + 0.2}] [expr {$XA2 - 0.2}] [expr {$YA2 - 0.2}]
rect m7 [expr {$xcg - [cap_box $CG_A]}] $YA1 $XA2 $YA2

# =====================================================================================
# ---- The clamp and the inverters: rows and channels as in layout/grenlo_bias.tcl
set GAP     0.6
set TP      0.6
set TW      0.3
set CLR     0.5
set SP      0.8
set RING    0.6
set RCL     1.0
set NWENC   0.6
set CLX     $CINX
set CLY     [expr {$YR2 + 2.5}]

proc row_nets {row which} {
    global TRACKORDER
    set nets {}
    foreach dev $row {
        lassign $dev u dn gn sn
        if {$which == "g"} {lappend nets $gn} else {lappend nets $dn $sn}
    }
    set out {}
    foreach n $TRACKORDER {if {[lsearch -exact $nets $n] >= 0} {lappend out $n}}
    foreach n $nets {if {[lsearch -exact $TRACKORDER $n] < 0} {error "net $n has no place in TRACKORDER"}}
    return $out
}
set nrows [llength $ROWS]
set tracks [dict create]
set rowy {}
set ringgap [expr {2 * ($RING + $RCL) + 2 * $NWENC}]
set y $CLY
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [row_nets [lindex $ROWS [expr {$c - 1}]] sd] : {}}]
    set upper [expr {$c < $nrows ? [row_nets [lindex $ROWS $c] g] : {}}]
    if {$c == 0} {set y [expr {$y + $RING + $RCL}]}
    set y [expr {$y + $CLR}]
    foreach n $lower {dict set tracks $c sd $n [g [expr {$y + $TW / 2}]]; set y [expr {$y + $TP}]}
    if {$c == $NROWS_N} {
        set ymid $y
        set y [expr {$y + $ringgap}]
    } else {
        set y [expr {$y + $TP}]
    }
    foreach n $upper {dict set tracks $c g $n [g [expr {$y + $TW / 2}]]; set y [expr {$y + $TP}]}
    set y [expr {$y + $CLR - $TP + $TW}]
    if {$c == $nrows} {set ytop [expr {$y + $RCL + $RING}]; break}
    set h 0
    foreach dev [lindex $ROWS $c] {
        lassign $UBOX([lindex $dev 0]) x1 y1 x2 y2
        if {$y2 - $y1 > $h} {set h [expr {$y2 - $y1}]}
    }
    lappend rowy $y
    set y [expr {$y + $h}]
}
set x0 [expr {$CLX + $RING + $RCL + 2.0}]
set xmax 0
set stubs {}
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
        set xg [expr {$xc + [lindex $UGATES($u) 0]}]
        if {$UM1GATE($u)} {
            rect m1 [expr {$xg - 0.13}] [expr {$yb - 0.4}] [expr {$xg + 0.13}] [expr {$yb + 0.15}]
            via via1 $xg [expr {$yb - 0.3}]
            lappend stubs [list $r g $gn $xg [expr {$yb - 0.3}]]
        } else {
            lappend stubs [list $r g $gn $xg [expr {$yb + 0.2}]]
        }
        set x [expr {$xc + $x2 + $GAP}]
        if {$x > $xmax} {set xmax $x}
    }
}
# rings: ptap round the NMOS row, ntap in an NWell round the PMOS row
set xr1 $CLX
set xr2 [expr {$xmax - $GAP + 2.0 + $RCL + $RING}]
set yn2 [expr {$ymid + $RCL + $RING}]
set yp1 [expr {$yn2 + 2 * $NWENC}]
ring psd psc $xr1 $CLY $xr2 $yn2 $RING
rect nwell [expr {$xr1 - $NWENC}] [expr {$yp1 - $NWENC}] [expr {$xr2 + $NWENC}] [expr {$ytop + $NWENC}]
ring nsd nsc $xr1 $yp1 $xr2 $ytop $RING
set xtie [expr {$xr1 + $RING / 2.0}]

set span [dict create]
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
    # a stub is at least 0.75 um long (Metal2 area, M2.d)
    if {$part == "sd" && $yt + 0.1 - $ytip < 0.75} {set ytip [expr {$yt + 0.1 - 0.75}]}
    if {$part == "g" && $ytip - $yt + 0.1 < 0.75} {set ytip [expr {$yt - 0.1 + 0.75}]}
    if {$part == "sd"} {
        rect m2 [expr {$x - 0.1}] $ytip [expr {$x + 0.1}] [expr {$yt + 0.1}]
        rect m1 [expr {$x - 0.13}] [expr {$ytip - 0.05}] [expr {$x + 0.13}] [expr {$ytip + 0.45}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] $ytip
    }
    via via2 $x $yt
    extend [list $c $part $net] $x
}
# straps: a net in two channels over its own taps; the block's exits at the east side
set netchans [dict create]
dict for {key v} $span {dict lappend netchans [lindex $key 2] $key}
set placed {}
set strapped {}
foreach net [lsort [dict keys $netchans]] {
    if {[lsearch -exact $CPORTS $net] >= 0 || [llength [dict get $netchans $net]] < 2} continue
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
foreach net $CPORTS {set XS($net) [g [expr {$xs0 + $i * $SP}]]; incr i}
set strapped [concat $strapped $CPORTS]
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
    if {![info exists SY($net)]} {error "clamp net $net reaches no track"}
    set ys [lsort -real $SY($net)]
    # at least 0.5 um long (Metal4 area, M4.d)
    set SLO($net) [expr {min([lindex $ys 0] - 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 - 0.25)}]
    set SHI($net) [expr {max([lindex $ys end] + 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 + 0.25)}]
    rect m4 [expr {$XS($net) - 0.15}] $SLO($net) [expr {$XS($net) + 0.15}] $SHI($net)
}
if {$XS(GC) + 0.6 > $XG1} {error "the clamp block reaches the G bar"}

# ---- The clamp's exits (Metal5 over its straps, except GC)
# VSS: its highest track east to CDEC's bottom plate
set yv [lindex [lsort -real $SY(VSS)] end]
vstack 4 5 [expr {$XS(VSS) - 0.1}] [expr {$yv - 0.1}] [expr {$XS(VSS) + 0.1}] [expr {$yv + 0.1}]
set xcgc [expr {$XG2 + 0.6 + [cap_box $CGC_A]}]
set ycgc [expr {$DY2 + 2.5 + [cap_box $CGC_A]}]
rect m5 [expr {$XS(VSS) - 0.15}] [expr {$yv - 0.15}] [expr {$DX1 + 1.0}] [expr {$yv + 0.15}]
if {$yv < $DY1 + 1.0 || $yv > $DY2 - 1.0} {error "the clamp's VSS exit misses CDEC's bottom plate"}
# G: its track east to the G bar, down the bar's line
set yg [lindex $SY(G) 0]
vstack 4 5 [expr {$XS(G) - 0.1}] [expr {$yg - 0.1}] [expr {$XS(G) + 0.1}] [expr {$yg + 0.1}]
rect m5 [expr {$XS(G) - 0.15}] [expr {$yg - 0.15}] [expr {$XG1 + 0.6}] [expr {$yg + 0.15}]
rect m5 $XG1 [expr {$CINY2 - 1.0}] [expr {$XG1 + 0.6}] [expr {$yg + 0.15}]
if {$yv < $yg + 0.6} {error "the clamp's VSS exit is not above its G exit"}
# VDD: its highest track up to a Metal5 line over the block, east and down (Metal4) to RSH
set yd [lindex [lsort -real $SY(VDD)] end]
vstack 4 5 [expr {$XS(VDD) - 0.1}] [expr {$yd - 0.1}] [expr {$XS(VDD) + 0.1}] [expr {$yd + 0.1}]
set YVDD [expr {max($ytop + $NWENC + 1.0, $ycgc + [cap_box $CGC_A] + 1.0)}]
rect m5 [expr {$XS(VDD) - 0.3}] [expr {$yd - 0.2}] [expr {$XS(VDD) + 0.3}] [expr {$YVDD + 1.0}]
rect m5 [expr {$XS(VDD) - 0.3}] $YVDD [expr {$XVD + 0.5}] [expr {$YVDD + 1.0}]
vstack 4 5 [expr {$XVD - 0.3}] [expr {$YVDD + 0.2}] [expr {$XVD + 0.3}] [expr {$YVDD + 0.8}]
rect m4 [expr {$XVD - 0.5}] [expr {$YRSB - 0.3}] [expr {$XVD + 0.5}] [expr {$YVDD + 1.0}]
# GC: its lowest track east in Metal4, down to RC's top
set ygc [lindex [lsort -real $SY(GC)] 0]
rect m4 [expr {$XS(GC) - 0.15}] [expr {$ygc - 0.15}] [expr {$XRC + 0.4}] [expr {$ygc + 0.15}]
rect m4 [expr {$XRC - 0.4}] [expr {$YRT - 0.4}] [expr {$XRC + 0.4}] [expr {$ygc + 0.15}]

# ---- CGC beside the clamp, on GC and VSS; its bottom plate joins CDEC's
putcell ${CELL}_cgc $xcgc $ycgc
rect m6 [expr {$XRC - 0.82}] [expr {$YRT - 0.8}] [expr {$XRC + 0.82}] [expr {$ycgc - $CGC_A / 2.0 + 1.0}]
rect m5 [expr {$DX1 + 1.0}] [expr {$DY2 - 0.5}] [expr {$xcgc + [cap_box $CGC_A] - 1.0}] \
        [expr {$ycgc - [cap_box $CGC_A] + 0.5}]

# =====================================================================================
# ---- Port labels on metal, and G
portlabel VDD m7 {*}$VDDPAD
portlabel VSS m7 $XS1 0 $XSP $YSP
foreach net {EN PCHG VBP} {
    portlabel $net m4 [expr {$XS($net) - 0.15}] $SLO($net) [expr {$XS($net) + 0.15}] $SHI($net)
}
portlabel VBIAS m4 {*}$VBIASPAD
portlabel VCAS m6 $XV1 [expr {$YM2 + 2}] $XV2 [expr {$DY1 - 1}]
portlabel RFG m7 0.5 [expr {$cyc - 15}] 4.5 [expr {$cyc + 15}]
portlabel SRC m7 [lindex $BUSX 0] 0 [lindex $BUSX 1] [expr {[lindex $SRCB 0] - 0.5}]
portlabel DRN m7 {*}$DRNPAD
portlabel OUT m7 {*}$OUTPAD
portlabel G m5 $XG1 [expr {$CINY + 40}] $XGB [expr {$CINY + 60}]

lassign [cellbox] bx1 by1 bx2 by2
puts "grenlo_lna: [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um"
file mkdir [file dirname $GDS]
gds write $GDS

# ---- EXTBlock (111/0) over each rppd: Magic leaves it out of the GDS (signoff help drawn), so it
# is added to the resistor cells' structures here, as the body's pSD box (the poly grown 0.18 um).
proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}
proc gds_add_box {file boxes} {
    # boxes: structure name -> {layer datatype x1 y1 x2 y2} in um
    set f [open $file rb]
    set data [read $f]
    close $f
    set out ""
    set pos 0
    set cur ""
    set done {}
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
        if {$rt == 7 && [dict exists $boxes $cur]} {
            lassign [dict get $boxes $cur] layer dtype x1 y1 x2 y2
            set pts {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend pts [expr {round($x * 1000)}] [expr {round($y * 1000)}]
            }
            append out [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S $layer]] \
                [gds_record 0x0E02 [binary format S $dtype]] [gds_record 0x1003 [binary format I* $pts]] \
                [gds_record 0x1100 ""]
            lappend done $cur
        }
        append out $rec
        incr pos $len
    }
    foreach name [dict keys $boxes] {
        if {[lsearch -exact $done $name] < 0} {error "$file: no structure $name for its EXTBlock"}
    }
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}
set ext [dict create]
foreach {name spec} [list ${CELL}_rb $RB ${CELL}_rsh $RSH] {
    lassign $spec w l
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.61}]
    dict set ext $name [list 111 0 -$hx -$hy $hx $hy]
}
gds_add_box $GDS $ext
quit -noprompt
