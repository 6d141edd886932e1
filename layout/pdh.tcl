# pdh: one peak detect and hold cell, drawn flat from the kit's device generators.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pdh.tcl
#
# writes build/layout/pdh.gds and build/layout/pdh.mag (never committed).
#
# Floorplan, bottom to top: the two hold capacitors alone, the READ compensation
# capacitors with the hold node's straight capacitor XCHP, then rows of devices in
# signal order: the NMOS quad with the READ resistor XRR and the hold capacitor's
# series resistor XRH, the PMOS top sources, cascodes, output switch and
# second-stage load, the NMOS bias, mirror, cascodes, second stage and READ
# switches, the PMOS quad with the bias, the WRITE nulling chain (XCW, XRZN, XRW,
# XRWA); then the comparator, selector and rectifier NMOS row with M1's source
# resistor, the row of M1 among its replica units, and their PMOS row.
# Each row sits on a met1 supply rail (vss under NMOS rows, vdd under PMOS rows)
# that also ties every device's guard ring. Below each row runs a channel of
# horizontal met3 tracks for its sources and drains (met2 stubs going down), above
# it one for its gates and plates (stubs going up), so no two stubs ever meet.
# A track reaches only from its stubs to its net's trunk, and tracks that do not
# overlap share a lane, so a channel is as tall as its busiest point; two signal
# tracks are never neighbours. A net with tracks in more than one channel gets a
# vertical met4 trunk at the median of its stubs, 3 um from any other signal
# trunk. hold and the hold capacitor's plate hc each have a trunk alone left of
# the rows between two vss trunks, and a vss track on each side of every track;
# vss and vdd tracks end on met2 trunks at the left edge. The script plans in two
# passes: the rows once in a scratch cell to learn where every terminal stands,
# then the cell.
# Units are um throughout.

# ------------------------------------------------------------------ sizes
# One place for every device size: {model W L nf} with W the total width
# (the generator's w is one finger). A resize is a change of one line here.
array set SZ {
    ota.XPB   {pfet_01v8      2    1    1}
    ota.XPN   {pfet_01v8      2    1    1}
    ota.XNB   {nfet_01v8      1    1    1}
    ota.XPCB  {pfet_01v8_lvt  0.42 2    1}
    ota.XNCS  {nfet_01v8      0.5  1    1}
    ota.XPCS  {pfet_01v8      1    1    1}
    ota.XNCB  {nfet_01v8      0.42 4    1}
    ota.XNT   {nfet_01v8      4    1    1}
    ota.XN    {nfet_01v8_lvt  8    0.5  1}
    ota.XPT   {pfet_01v8      8    1    2}
    ota.XP    {pfet_01v8_lvt  16   0.5  1}
    ota.XMT   {pfet_01v8      8    1    1}
    ota.XMCP  {pfet_01v8_lvt  4    0.5  1}
    ota.XMCN  {nfet_01v8      4    0.5  1}
    ota.XMB   {nfet_01v8      4    1    1}
    ota.XS2   {nfet_01v8      6    0.25 2}
    ota.XL    {pfet_01v8      8    1    1}
    ota.XRWA  {res            0.35 10   1}
    ota.XRW   {res            0.35 40   4}
    ota.XRZN  {nfet_01v8      0.42 1.3  1}
    ota.XCW   {mim            8    8    1}
    ota.XSO1  {nfet_01v8_lvt  12   0.5  3}
    ota.XSO2  {pfet_01v8_lvt  24   0.35 6}
    ota.XRR   {res            1    3.5  1}
    ota.XCR   {mim            23   23   1}
    ota.XSR1  {nfet_01v8_lvt  12   0.5  3}
    ota.XSR2  {nfet_01v8_lvt  1    0.5  1}
    ota.XIN   {nfet_01v8      0.5  0.15 1}
    ota.XIP   {pfet_01v8      1    0.15 1}
    rect.XM1  {pfet_01v8      12   0.25 3}
    rect.XRM1 {res            0.35 10   1}
    rect.XCH  {mim            22.4 22.4 1}
    rect.XCHP {mim            18   18   1}
    rect.XRH  {res            1    6    1}
    rect.XWIN {nfet_01v8_lvt  2    0.5  1}
    rect.XWIP {pfet_01v8_lvt  4    0.35 1}
    rect.XFBN {nfet_01v8_lvt  2    0.5  1}
    rect.XFBP {pfet_01v8_lvt  4    0.35 1}
    rect.XWGN {nfet_01v8_lvt  1    0.5  1}
    rect.XWGP {pfet_01v8_lvt  2    0.35 1}
    rect.XPU  {pfet_01v8      0.42 0.5  1}
    rect.XRSN {nfet_01v8      1.68 1    1}
    rect.XRSP {pfet_01v8      1.68 1    1}
    rect.XDP  {pfet_01v8      5    0.15 1}
    rect.XDN  {nfet_01v8      3    0.15 1}
    rect.XIN  {nfet_01v8      0.5  0.15 1}
    rect.XIP  {pfet_01v8      1    0.15 1}
    cmp.XR    {pfet_01v8      24   0.25 6}
    cmp.XA    {nfet_01v8_lvt  6    0.5  2}
    cmp.XC    {pfet_01v8_lvt  1    1    1}
    cmp.XP    {pfet_01v8_lvt  2    0.35 1}
    cmp.XN    {nfet_01v8      0.42 2    1}
    sel.XAN   {nfet_01v8      1    0.15 1}
    sel.XAP   {pfet_01v8      2    0.15 1}
    sel.XBN   {nfet_01v8      0.5  0.15 1}
    sel.XBP   {pfet_01v8      1    0.15 1}
    sel.XN    {nfet_01v8_lvt  6    0.35 2}
    sel.XP    {pfet_01v8_lvt  12   0.35 3}
}
# Units a matched device is split into; LVS merges them back in parallel.
set QUAD_UNITS 4     ;# input pairs: ABBA over BAAB, two units of each device a row
set MT_UNITS   4     ;# folded-cascode top sources, ABAB BABA
set MB_UNITS   2     ;# folded-cascode bottom mirror, ABBA
set L_UNITS    2     ;# second-stage load halves XL1 and XL2, ABAB

# ------------------------------------------------------------------ grid
# Current density: the whole cell draws a few hundred uA, and no row more than
# about 0.2 mA. The met1 rails (0.53 um), the met2 supply trunks (0.6 um), the
# met3 tracks (0.4 um) and the met2 stubs (0.26 um, at most the 80 uA of the
# second stage) are all several times wider than that current needs; their
# widths come from the via landings, not from electromigration.
set DEV_GAP   1.0    ;# between guard rings of neighbours in a row (ring centre lines)
set TRK_PITCH 0.7    ;# met3 tracks, 0.4 wide, 0.3 apart
set TRK_W     0.4
set TRUNK_PITCH 1.0  ;# met4 trunks, 0.4 wide
set SIG_TRUNK_GAP 3.0 ;# between two signal trunks (quiet nets may stand between)
set MILLER_GAP 6.0   ;# between the out and st trunks
set MILLER_LANES 3   ;# lanes between out and st tracks that overlap, at least
set CH_MARGIN 0.8    ;# from a row's edge to its nearest track
set X_VSS     1.3    ;# met2 trunks of the supplies, left of the rows
set X_VDD     2.8
set X_HOLD    5.0    ;# met4 trunk of hold, between two vss trunks, left of the rows
set X_HC      3.0    ;# met4 trunk of hc (the hold capacitor's plate), likewise
set X_ROWS    7.0    ;# left end of the rows

# ------------------------------------------------------------------ helpers
set OUT build/layout
file mkdir $OUT
drc off
snap internal
box 0 0 1um 1um
set G [expr {1.0 / [lindex [box values] 2]}]   ;# um per internal unit

proc s {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [s $x0]um [s $y0]um [s $x1]um [s $y1]um
    paint $layer
}
# Cuts are painted last, over finished wires.
set VIAS {}
proc via {type x y} { lappend ::VIAS [list $type $x $y] }
# via1 with its met1 and met2 pads (0.26 x 0.32, 0.03 more metal on the long side)
proc v1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    via via1 $x $y
}
proc v2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    via via2 $x $y
}
proc v3 {x y} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    via via3 $x $y
}
proc paint_vias {} {
    foreach v $::VIAS {
        lassign $v type x y
        switch $type {
            via1 { set h 0.13 }
            via2 { set h 0.14 }
            via3 { set h 0.16 }
        }
        rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}
# a met3 landing big enough for met3's minimum area (0.24 um2) where a via
# stack meets no track
proc pad3 {x y} { rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
# a met2 stub from y0 to y1 at x
proc stub {x y0 y1} { rect m2 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1 }

# Terminals waiting for a track: {net x y} going up (gates, capacitor plates,
# resistor tops) or down (sources, drains, resistor bottoms), per row.
array set UP {}
array set DOWN {}

proc placed {x y} {
    # centre of the instance just generated, from its bounding box
    lassign [box values] bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0 * $::G}]
    set cy [expr {($by0 + $by1) / 2.0 * $::G}]
    return [list $cx $cy [expr {$cx - $x}] [expr {$cy - $y}] \
                [expr {$bx0 * $::G}] [expr {$by0 * $::G}] [expr {$bx1 * $::G}] [expr {$by1 * $::G}]]
}

# A transistor from the kit's generator, gate contacts on top, guard ring with
# met1 on its bottom (tied to the row rail) and top (for gates tied to the ring).
# (x, y) is the lower left corner of the ring's centre line. Returns the ring's
# width and its top edge.
proc mos {row kind name model W L nf d g s x y} {
    set wf [expr {double($W) / $nf}]
    box [s $x]um [s $y]um [s $x]um [s $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name w [s $wf] l $L nf $nf \
        guard 1 topc 1 botc 0 viagb 100 viagt 100
    lassign [placed $x $y] cx cy hx hy
    set ring [expr {$kind eq "n" ? "vss" : "vdd"}]
    # Under 0.26 um of length the generator has no room for a row of gate
    # contacts: it puts them on the bottom of even fingers and the top of odd
    # ones, with the diffusion centred.
    set alt  [expr {$nf > 1 && $L < 0.26}]
    set off  [expr {$alt ? 0.0 : ($kind eq "n" ? -0.155 : -0.18)}]  ;# diffusion centre below the device centre
    set ggap [expr {$kind eq "n" ? 0.16 : 0.205}]     ;# diffusion contacts to gate contacts
    set p    [expr {$L + 0.29}]                       ;# finger pitch
    set sy0  [expr {$cy + $off - $wf / 2.0}]
    set sy1  [expr {$cy + $off + $wf / 2.0}]
    set yv   [expr {$sy0 + 0.16}]
    # sources on even stripes, drains on odd ones
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $p}]
        set net [expr {$k % 2 == 0 ? $s : $d}]
        v1 $xk $yv
        if {$net eq $ring} {
            v1 $xk [expr {$y - 0.15}]
            stub $xk [expr {$y - 0.15}] $yv
        } else {
            lappend ::DOWN($row) [list $net $xk $yv]
        }
    }
    # one met1 bar over all gate contacts
    set pw  [expr {max($L - 0.04, 0.29)}]
    set gy0 [expr {$sy1 + $ggap}]
    set xg0 [expr {$cx + (0.5 - $nf / 2.0) * $p - $pw / 2.0}]
    set xg1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $p + $pw / 2.0}]
    if {$alt} {
        if {$g eq $ring} { error "mos $name: a short device with its gate on the ring is not drawn" }
        # a bar over the bottom contacts, one over the top ones, and a met1
        # strap between them left of the first stripe, 0.16 um clear of its via
        set xs [expr {$cx - $nf / 2.0 * $p - 0.43}]
        set by1 [expr {$sy0 - $ggap}]
        set by0 [expr {$by1 - 0.23}]
        set je [expr {$nf % 2 ? $nf - 1 : $nf - 2}]   ;# last even finger
        set jt [expr {$nf % 2 ? $nf - 2 : $nf - 1}]   ;# last odd finger
        rect m1 $xs $by0 [expr {$cx + ($je + 0.5 - $nf / 2.0) * $p + $pw / 2.0}] $by1
        rect m1 $xs $gy0 [expr {$cx + ($jt + 0.5 - $nf / 2.0) * $p + $pw / 2.0}] [expr {$gy0 + 0.32}]
        rect m1 $xs $by0 [expr {$xs + 0.14}] [expr {$gy0 + 0.32}]
        # the gate's via on the top contact of the odd finger nearest the middle
        set jm [expr {($nf / 2) | 1}]
        if {$jm >= $nf} { set jm [expr {$jm - 2}] }
        set xgv [expr {$cx + ($jm + 0.5 - $nf / 2.0) * $p}]
        v1 $xgv [expr {$gy0 + 0.16}]
        lappend ::UP($row) [list $g $xgv [expr {$gy0 + 0.16}]]
        return [list [expr {2 * $hx}] [expr {$cy + $hy}]]
    }
    rect m1 $xg0 $gy0 $xg1 [expr {$gy0 + 0.32}]
    if {$g eq $ring} {
        rect m1 [expr {$cx - 0.13}] $gy0 [expr {$cx + 0.13}] [expr {$cy + $hy + 0.1}]
    } else {
        v1 $cx [expr {$gy0 + 0.16}]
        lappend ::UP($row) [list $g $cx [expr {$gy0 + 0.16}]]
    }
    return [list [expr {2 * $hx}] [expr {$cy + $hy}]]
}

# A high-resistance poly resistor in its guard ring (tied to vss, its body).
proc res {row name W L top bot x y} {
    box [s $x]um [s $y]um [s $x]um [s $y]um
    set extra {}
    if {$W > 0.35} { set extra [list wmax $W] }
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $W l $L \
        guard 1 viagb 100 {*}$extra
    lassign [placed $x $y] cx cy hx hy
    set yt [expr {$cy + $L / 2.0 + 1.0}]
    set yb [expr {$cy - $L / 2.0 - 1.0}]
    v1 $cx $yt
    v1 $cx $yb
    lappend ::UP($row) [list $top $cx $yt]
    lappend ::DOWN($row) [list $bot $cx $yb]
    return [list [expr {2 * $hx}] [expr {$cy + $hy}]]
}

# A MIM capacitor: top plate (met4) and bottom plate (met3) both brought up
# on met2 stubs above the plate.
proc mim {row name W L top bot x y} {
    box [s $x]um [s $y]um [s $x]um [s $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $W l $L
    lassign [placed $x $y] cx cy hx hy bx0 by0 bx1 by1
    set xt [expr {$bx0 + 0.2 + $W / 2.0}]   ;# middle of the top plate
    set xb [expr {$bx0 + 0.6}]              ;# left edge of the bottom plate
    set yc [expr {$by1 + 1.5}]
    rect m4 [expr {$xt - 0.25}] [expr {$by1 - 1.0}] [expr {$xt + 0.25}] [expr {$yc + 0.2}]
    v3 $xt $yc
    v2 $xt $yc
    pad3 $xt $yc
    rect m3 [expr {$xb - 0.2}] [expr {$by1 - 0.3}] [expr {$xb + 0.2}] [expr {$yc + 0.2}]
    v2 $xb $yc
    lappend ::UP($row) [list $top $xt $yc] [list $bot $xb $yc]
    return [list [expr {$bx1 - $bx0}] [expr {$yc + 0.2}]]
}

# ------------------------------------------------------------------ blocks
# Each block below lists its devices as row items; the floorplan after them
# stacks the items into rows. Items:
#   {m NAME KEY D G S}        transistor sized by SZ(KEY) (or a unit of it, see UNITS)
#   {r NAME KEY TOP BOT}      resistor (one series segment when KEY has nf > 1)
#   {c NAME KEY TOP BOT}      MIM capacitor, top plate first as in the schematic
#   {dummy KEY NAME}          unit-sized transistor with every terminal on its ring
#   {gap UM}

# Interdigitated pattern of n units of A and n of B, mirrored about its middle
# so both devices share one centroid: n=2 ABBA, n=4 ABABBABA.
proc interdigit {n} {
    set half ""
    for {set i 0} {$i < $n} {incr i} { append half [expr {$i % 2 ? "B" : "A"}] }
    return "$half[string reverse $half]"
}
proc units_row {pattern tag A B} {
    set r {}
    set i 0
    foreach u [split $pattern ""] {
        incr i
        lappend r [concat m ${tag}_$u$i [expr {$u eq "A" ? $A : $B}]]
    }
    return $r
}
# One row of a common-centroid quad, with a dummy at each end so the outer
# units see the same neighbours (poly, diffusion edges) as the inner ones.
proc quad_row {pattern tag A B dkey} {
    return [concat [list [list dummy $dkey ${tag}_d0]] [units_row $pattern $tag $A $B] \
                   [list [list dummy $dkey ${tag}_d1]]]
}
# A resistor drawn as nf series segments, turned alternately so that each
# joint is one short track: nodes TOP, TAG_n1, ..., BOT.
proc res_chain {tag key top bot} {
    set nseg [lindex $::SZ($key) 3]
    set nodes [list $top]
    for {set i 1} {$i < $nseg} {incr i} { lappend nodes ${tag}_n$i }
    lappend nodes $bot
    set r {}
    for {set i 0} {$i < $nseg} {incr i} {
        set a [lindex $nodes $i]
        set b [lindex $nodes [expr {$i + 1}]]
        if {$i % 2} { lappend r [list r ${tag}_$i $key $b $a] } \
        else        { lappend r [list r ${tag}_$i $key $a $b] }
    }
    return $r
}
set QROW_LO [string repeat BAAB [expr {$QUAD_UNITS / 4}]]
set QROW_HI [string repeat ABBA [expr {$QUAD_UNITS / 4}]]

# ---- ota
# Input pairs: each a common-centroid quad, BAAB in the lower row and ABBA in
# the upper one, so a gradient in either direction shifts both devices alike.
# NMOS: A = XN1 (gate inn), B = XN2 (gate hold); PMOS: A = XP1, B = XP2.
set OTA_NQ_LO [quad_row $QROW_LO XNq0 {ota.XN fa inn tn} {ota.XN fb hold tn} ota.XN]
set OTA_NQ_HI [quad_row $QROW_HI XNq1 {ota.XN fa inn tn} {ota.XN fb hold tn} ota.XN]
set OTA_PQ_LO [quad_row $QROW_LO XPq0 {ota.XP fc inn tp} {ota.XP fd hold tp} ota.XP]
set OTA_PQ_HI [quad_row $QROW_HI XPq1 {ota.XP fc inn tp} {ota.XP fd hold tp} ota.XP]
# Folded-cascode mirrors interdigitated, so the two branches carry the same
# current under a gradient: bottom mirror XMB1/XMB2, top sources XMT1/XMT2,
# second-stage load halves XL1/XL2.
set OTA_MB [units_row [interdigit $MB_UNITS] XMB {ota.XMB fc mc vss} {ota.XMB fd mc vss}]
set OTA_MT [units_row [interdigit $MT_UNITS] XMT {ota.XMT fa ib vdd} {ota.XMT fb ib vdd}]
set OTA_L  [units_row [interdigit $L_UNITS]  XL  {ota.XL out ib vdd}  {ota.XL out ib vdd}]
set OTA_N {
    {m XNB ota.XNB nb nb vss} {m XNCS ota.XNCS vcp nb vss}
    {m XNCB ota.XNCB vcn vcn vss} {m XNT ota.XNT tn nb vss}
    {m XMC3 ota.XMCN mc vcn fc} {m XMC4 ota.XMCN st vcn fd}
}
set OTA_S2 {{m XS2 ota.XS2 out st vss}}
set OTA_SW_N {
    {m XSO1 ota.XSO1 out wrtb ro} {m XSR1 ota.XSR1 cr wrtb st}
    {m XSR2 ota.XSR2 cr wi nb} {m ota_XIN ota.XIN wrtb wi vss}
}
set OTA_P {
    {m XPB ota.XPB ib ib vdd} {m XPN ota.XPN nb ib vdd}
    {m XPCB ota.XPCB vcp vcp vdd} {m XPCS ota.XPCS vcn ib vdd}
    {m XPT ota.XPT tp ib vdd}
}
set OTA_SW_P {
    {m XMC1 ota.XMCP mc vcp fa} {m XMC2 ota.XMCP st vcp fb}
    {m XSO2 ota.XSO2 out wi ro} {m ota_XIP ota.XIP wrtb wi vdd}
}
# Write nulling resistor XRWA + XRW in 15 um series segments (LVS adds them
# back up), with XRZN across XRW beside them; the poly bodies' guard rings are vss.
set OTA_R [concat {
    {c XCW ota.XCW zw st} {gap 1}
    {m XRZN ota.XRZN zw vdd zm}
} [res_chain XRW ota.XRW zw zm] [res_chain XRWA ota.XRWA zm out]]

# ---- rectifier
# M1 sits among the comparator's replica units (see comparator).
set RECT_N {
    {m XWIN rect.XWIN inn wi vin} {m XFBN rect.XFBN inn wib out}
    {m XWGN rect.XWGN gate wg out} {m XDN rect.XDN hold wg hold}
    {m XRSN rect.XRSN hold rs vth}
    {m XI1N rect.XIN wib wi vss} {m XI2N rect.XIN wgb wg vss}
    {m XI3N rect.XIN rsb rs vss}
}
set RECT_P {
    {m XWIP rect.XWIP inn wib vin} {m XFBP rect.XFBP inn wi out}
    {m XWGP rect.XWGP gate wgb out} {m XPU rect.XPU gate wg vdd}
    {m XDP rect.XDP hold wg hold} {m XRSP rect.XRSP hold rsb vth}
    {m XI1P rect.XIP wib wi vdd} {m XI2P rect.XIP wgb wg vdd}
    {m XI3P rect.XIP rsb rs vdd}
}
set RECT_M1 {{m XM1 rect.XM1 hold gate m1s}}
set RECT_R {{r XRM1 rect.XRM1 m1s vdd}}
# the hold capacitor's series resistor, by the NMOS quad (hold) and above the
# hold capacitors (hc)
set RECT_RH {{r XRH rect.XRH hold hc}}

# ---- comparator
# The ten replica units of M1 in one row with M1 in the middle, so the
# replica's mean sits on M1's own position and a gradient cancels to first order.
set CMP_REP {}
for {set i 0} {$i < 10} {incr i} {
    if {$i == 5} { set CMP_REP [concat $CMP_REP $RECT_M1] }
    lappend CMP_REP [list m XR$i cmp.XR ref ref vdd]
}
set CMP_N {
    {m XA cmp.XA mirror ref tail} {m XB cmp.XA stage out tail}
    {m cmp_XN cmp.XN pk stage vss}
}
set CMP_P {
    {m XC cmp.XC mirror mirror vdd} {m XD cmp.XC stage mirror vdd}
    {m cmp_XP cmp.XP pk stage vdd}
}

# ---- outsel
set SEL_N {
    {m XAN sel.XAN select_n os vss} {m XBN sel.XBN select select_n vss}
    {m sel_XN sel.XN out select pdd_out}
}
set SEL_P {
    {m XAP sel.XAP select_n os vdd} {m XBP sel.XBP select select_n vdd}
    {m sel_XP sel.XP out select_n pdd_out}
}

# ---- caps
# The hold capacitors (on hc, behind XRH) stand side by side, alone in the
# bottom row, as far as the cell allows from every switch, with their bottom
# plates (vss) under the hold plates as a ground plane.
set CAPS_HOLD {{c XCH1 rect.XCH hc vss} {c XCH2 rect.XCH hc vss}}
set CAPS_COMP {{c XCR1 ota.XCR zr cr} {c XCR2 ota.XCR zr cr} {c XCHP rect.XCHP hold vss}}

# ------------------------------------------------------------------ floorplan
# Rows from the bottom: {kind items}, kind n (NMOS, vss rail), p (PMOS, vdd
# rail, one n-well) or c (capacitors). The two rows of each quad are neighbours.
# The folded cascode sits between the quads: the PMOS top sources and cascodes
# just above the NMOS quad (fa, fb), the NMOS mirror and cascodes just below the
# PMOS quad (fc, fd), so mc and st pass only between those two rows, beside the
# second stage and the output switches.
set G1 {{gap 1}}
set G2 {{gap 2}}
set OTA_NB [lrange $OTA_N 0 3]
set OTA_MCN [lrange $OTA_N 4 5]
set OTA_MCP [lrange $OTA_SW_P 0 1]
set OTA_SO2 [lrange $OTA_SW_P 2 3]
set ROWS [list \
    [list c $CAPS_HOLD] \
    [list c $CAPS_COMP] \
    [list n [concat $OTA_NQ_LO $G1 {{r XRR ota.XRR ro zr}} $G1 $RECT_RH]] \
    [list n [concat $OTA_NQ_HI]] \
    [list p [concat $OTA_MT $G1 $OTA_MCP $OTA_SO2 $G1 $OTA_L]] \
    [list n [concat $OTA_NB $OTA_MB $OTA_MCN $OTA_S2 $G1 $OTA_SW_N]] \
    [list p [concat $OTA_PQ_LO $G1 $OTA_P]] \
    [list p [concat $OTA_PQ_HI]] \
    [list n $OTA_R] \
    [list n [concat $CMP_N $G2 $SEL_N $G1 $RECT_R $G1 $RECT_N]] \
    [list p $CMP_REP] \
    [list p [concat $CMP_P $G2 $SEL_P $G2 $RECT_P]] \
]

# Unit sizes: a split device's W is shared among its units.
proc unit_size {key units} {
    lassign $::SZ($key) model W L nf
    return [list $model [expr {double($W) / $units}] $L $nf]
}
set UNITS(ota.XN)  [expr {$QUAD_UNITS}]
set UNITS(ota.XP)  [expr {$QUAD_UNITS}]
set UNITS(ota.XMT) $MT_UNITS
set UNITS(ota.XMB) $MB_UNITS
set UNITS(ota.XL)  $L_UNITS

# ------------------------------------------------------------------ place
# One row's items from x = X_ROWS + 0.5 at ring bottom y. Returns the row's
# bottom (a capacitor row starts 1.5 um up: unrelated met3 keeps 1.34 um from
# a MIM, capm.11), top, right end, and the x range of each MIM in a transistor row.
proc place_row {r y} {
    global ROWS UNITS SZ X_ROWS DEV_GAP UP DOWN
    lassign [lindex $ROWS $r] kind items
    set UP($r) {}; set DOWN($r) {}
    if {$kind eq "c"} { set y [expr {$y + 1.5}] }
    set ring [expr {$kind eq "n" ? "vss" : "vdd"}]
    set x [expr {$X_ROWS + 0.5}]
    set top $y
    set mims {}
    foreach it $items {
        switch [lindex $it 0] {
            gap { set x [expr {$x + [lindex $it 1]}]; continue }
            dummy {
                lassign $it - key nm
                lassign [unit_size $key $UNITS($key)] model W L nf
                lassign [mos $r $kind $nm $model $W $L $nf $ring $ring $ring $x $y] w t
            }
            m {
                lassign $it - nm key d g s
                if {[info exists UNITS($key)]} {
                    lassign [unit_size $key $UNITS($key)] model W L nf
                } else {
                    lassign $SZ($key) model W L nf
                }
                lassign [mos $r $kind $nm $model $W $L $nf $d $g $s $x $y] w t
            }
            r {
                lassign $it - nm key tp bt
                lassign $SZ($key) model W L nseg
                lassign [res $r $nm $W [expr {double($L) / $nseg}] $tp $bt $x $y] w t
            }
            c {
                lassign $it - nm key tp bt
                lassign $SZ($key) model W L
                if {$kind eq "c"} {
                    lassign [mim $r $nm $W $L $tp $bt $x $y] w t
                } else {
                    # a small MIM among transistors keeps 1.34 um of unrelated
                    # met3 (capm.11) from the channel below, and no trunk crosses it
                    lassign [mim $r $nm $W $L $tp $bt $x [expr {$y + 1.5}]] w t
                    lappend mims [list [expr {$x - 1.0}] [expr {$x + $w + 1.0}]]
                }
            }
        }
        set x [expr {$x + $w + ($kind eq "c" ? 2.0 : $DEV_GAP)}]
        if {$t > $top} { set top $t }
    }
    return [list $y $top $x $mims]
}

# Pass 1, the plan: every row drawn once in a scratch cell, only to learn each
# row's height and where its terminals stand (x does not depend on y).
# Channel 2r is the one below row r (its sources and drains), 2r+1 the one
# above (its gates and plates).
set nrows [llength $ROWS]
set XMAX $X_ROWS     ;# right end of the transistor rows
set MIMBLOCKS {}    ;# {row x0 x1} of each MIM in a transistor row
load pdh_plan -force
for {set r 0} {$r < $nrows} {incr r} {
    # rows apart, as a generator's bounding box may not meet another row
    lassign [place_row $r [expr {80.0 * $r}]] yb top x mims
    set ROWH($r) [expr {$top - $yb}]
    set kind [lindex $ROWS $r 0]
    if {$kind ne "c" && $x > $XMAX} { set XMAX $x }
    foreach m $mims { lappend MIMBLOCKS [list $r {*}$m] }
    set TERMS([expr {2 * $r}]) $DOWN($r)
    set TERMS([expr {2 * $r + 1}]) $UP($r)
}
array set NETX {}
array set NETCH {}
for {set c 0} {$c < 2 * $nrows} {incr c} {
    foreach t $TERMS($c) {
        lassign $t net x
        lappend NETX($net) $x
        if {![info exists NETCH($net)] || [lsearch $NETCH($net) $c] < 0} { lappend NETCH($net) $c }
    }
}
foreach n [array names NETCH] { set NETCH($n) [lsort -integer $NETCH($n)] }

# Trunks: a signal net with terminals in more than one channel gets a vertical
# met4 trunk where its stubs are (the median of their x), in the nearest slot
# that no other trunk within TRUNK_PITCH takes over an overlapping run of
# channels and that crosses no MIM. Its tracks then reach only from their
# stubs to the trunk. hold is the exception (its trunk stands left of the rows).
# Nets with their own trunk left of the rows between two vss trunks, and a vss
# track on each side of every track: hold and the hold capacitor's plate hc.
set SHIELDED [dict create hold $X_HOLD hc $X_HC]
set TRUNKX {}
set order {}
foreach n [lsort [array names NETCH]] {
    if {$n in {vss vdd} || [dict exists $SHIELDED $n]} { continue }
    if {[llength $NETCH($n)] > 1} { lappend order $n }
}
# Nets that may run beside a signal: supplies, bias lines and the slow logic. The
# READ/WRITE and gate controls (wi, wg, their complements and wrtb) count as
# signals here: as neighbours they put 8 fF on out and 4 fF on st.
proc quiet {n} {
    return [expr {$n in {vss vdd ib nb vcp vcn ref tail rs rsb os select select_n pk}}]
}
# out and st are the second stage's output and input: a capacitance between them
# adds to the Miller capacitor ahead of its nulling resistor, so their tracks and
# trunks keep further apart than other signals'.
proc miller {a b} {
    return [expr {($a eq "out" && $b eq "st") || ($a eq "st" && $b eq "out")}]
}
set SLOTS {}
proc trunk_free {n x c0 c1} {
    foreach sl $::SLOTS {
        lassign $sl sx s0 s1 m
        if {$c0 > $s1 || $c1 < $s0} { continue }
        if {abs($sx - $x) < $::TRUNK_PITCH - 1e-6} { return 0 }
        # two signal trunks stand 3 um apart at least where they run side by side
        if {abs($sx - $x) < $::SIG_TRUNK_GAP - 1e-6 && ![quiet $n] && ![quiet $m]} { return 0 }
        if {abs($sx - $x) < $::MILLER_GAP - 1e-6 && [miller $n $m]} { return 0 }
    }
    foreach b $::MIMBLOCKS {
        lassign $b br bx0 bx1
        if {$x > $bx0 && $x < $bx1 && $c0 <= 2 * $br && $c1 >= 2 * $br + 1} { return 0 }
    }
    return 1
}
foreach n $order {
    set xs [lsort -real $NETX($n)]
    set xm [lindex $xs [expr {[llength $xs] / 2}]]
    set xm [expr {round($xm * 10.0) / 10.0}]
    set c0 [lindex $NETCH($n) 0]
    set c1 [lindex $NETCH($n) end]
    for {set k 0} {1} {incr k} {
        set xa [expr {$xm + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        if {$xa > $X_ROWS + 1.0 && [trunk_free $n $xa $c0 $c1]} { break }
    }
    lappend SLOTS [list $xa $c0 $c1 $n]
    dict set TRUNKX $n $xa
}

# Tracks: in each channel a net's track reaches from its leftmost stub (or
# trunk) to its rightmost; vss runs the rows' whole width from its met2 trunk,
# vdd from its met2 trunk, hold from its own trunk. Tracks that do not overlap
# share a lane (0.4 um of met3 between their ends at least). Where hold has a
# track, it takes lane 1 alone between two full vss tracks in lanes 0 and 2.
proc span {n c} {
    set xs {}
    foreach t $::TERMS($c) { if {[lindex $t 0] eq $n} { lappend xs [lindex $t 1] } }
    if {[dict exists $::TRUNKX $n]} { lappend xs [dict get $::TRUNKX $n] }
    if {[llength $xs]} {
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
    } else {
        set x0 $::XMAX; set x1 $::XMAX
    }
    switch $n {
        vss  { set x0 $::X_VSS; set x1 [expr {max($x1, $::XMAX)}] }
        vdd  { set x0 $::X_VDD }
        default { if {[dict exists $::SHIELDED $n]} { set x0 [dict get $::SHIELDED $n] } }
    }
    # at least 1 um long, for met3's minimum area
    if {$x1 < $x0 + 0.6} { set x1 [expr {$x0 + 0.6}] }
    return [list $x0 $x1]
}
for {set c 0} {$c < 2 * $nrows} {incr c} {
    set nets {}
    foreach t $TERMS($c) { if {[lsearch $nets [lindex $t 0]] < 0} { lappend nets [lindex $t 0] } }
    set LANES($c) {}        ;# {net lane x0 x1}
    set ends {}             ;# right end of each lane so far
    set sh {}
    foreach n $nets { if {[dict exists $SHIELDED $n]} { lappend sh $n } }
    if {[llength $sh] > 1} { puts "pdh.tcl: $sh share channel $c"; exit 1 }
    if {[llength $sh]} {
        set h [lindex $sh 0]
        lassign [span vss $c] v0 v1
        set v1 [expr {max($v1, [lindex [span $h $c] 1] + 1.0)}]
        lappend LANES($c) [list vss 0 $v0 $v1] [list $h 1 {*}[span $h $c]] [list vss 2 $v0 $v1]
        set ends [list 1e9 1e9 1e9]
    }
    set rest {}
    foreach n $nets {
        if {[dict exists $SHIELDED $n] || ($n eq "vss" && [llength $ends])} { continue }
        lappend rest [list $n {*}[span $n $c]]
    }
    foreach it [lsort -real -index 1 $rest] {
        lassign $it n x0 x1
        for {set k [expr {[llength $ends] ? 0 : 0}]} {1} {incr k} {
            if {$k < [llength $ends] && $x0 < [lindex $ends $k] + 0.8} { continue }
            if {[quiet $n]} { break }
            # two signal tracks are never neighbours over a common stretch
            set ok 1
            foreach ln $LANES($c) {
                lassign $ln m l m0 m1
                if {abs($l - $k) == 1 && ![quiet $m] && $m0 < $x1 + 1.0 && $m1 > $x0 - 1.0} { set ok 0; break }
                if {abs($l - $k) <= $::MILLER_LANES && [miller $n $m] && $m0 < $x1 + 3.0 && $m1 > $x0 - 3.0} { set ok 0; break }
            }
            if {$ok} { break }
        }
        while {[llength $ends] <= $k} { lappend ends -1e9 }
        lset ends $k $x1
        lappend LANES($c) [list $n $k $x0 $x1]
    }
    set NLANES($c) [llength $ends]
}

# Pass 2: the cell itself, rows stacked with their channels.
set VIAS {}
foreach n $order { puts "trunk $n [dict get $TRUNKX $n] ch=$NETCH($n)" }
for {set c 0} {$c < 2 * $nrows} {incr c} { puts "lanes $c $NLANES($c): $LANES($c)" }
load pdh_build -force
catch {cellname delete pdh_plan}
set y 2.0
set RAILS {}        ;# {kind y} ring bottom of each transistor row
set TRACKS {}       ;# {net y x0 x1}
set YCAPS 0         ;# top of the capacitor rows
set NWELLS {}
for {set r 0} {$r < $nrows} {incr r} {
    set kind [lindex $ROWS $r 0]
    if {$kind ne "c"} {
        set CHY([expr {2 * $r}]) $y
        set y [expr {$y + $NLANES([expr {2 * $r}]) * $TRK_PITCH + 0.415 + 0.5}]
    }
    lassign [place_row $r $y] yb top x
    if {$kind eq "c" && ![llength $RAILS]} { set YCAPS [expr {$top + $CH_MARGIN}] }
    if {$kind ne "c"} { lappend RAILS [list $kind $yb] }
    if {$kind eq "p"} { lappend NWELLS [list [expr {$X_ROWS + 0.2}] [expr {$yb - 0.3}] \
                                           [expr {$x - $DEV_GAP + 0.3}] [expr {$top + 0.3}]] }
    set TERMS([expr {2 * $r}]) $DOWN($r)
    set TERMS([expr {2 * $r + 1}]) $UP($r)
    set y [expr {$top + $CH_MARGIN}]
    set CHY([expr {2 * $r + 1}]) $y
    set y [expr {$y + $NLANES([expr {2 * $r + 1}]) * $TRK_PITCH + $CH_MARGIN}]
}
set YTOP $y

# ------------------------------------------------------------------ tracks
array set NTRK {}
set LABELAT {}
foreach c [lsort -integer [array names CHY]] {
    set yb $CHY($c)
    foreach ln $LANES($c) {
        lassign $ln n lane x0 x1
        set ty [expr {$yb + $lane * $TRK_PITCH + 0.2}]
        lappend NTRK($n) $ty
        rect m3 [expr {$x0 - 0.2}] [expr {$ty - $TRK_W / 2}] [expr {$x1 + 0.2}] [expr {$ty + $TRK_W / 2}]
        set ::LEN(trk,$n) [expr {[info exists ::LEN(trk,$n)] ? $::LEN(trk,$n) + $x1 - $x0 : $x1 - $x0}]
        switch $n {
            vss  { v2 $X_VSS $ty }
            vdd  { v2 $X_VDD $ty }
            default {
                if {[dict exists $SHIELDED $n]} { v3 [dict get $SHIELDED $n] $ty }
                if {[dict exists $TRUNKX $n]} { v3 [dict get $TRUNKX $n] $ty }
            }
        }
        if {![dict exists $LABELAT $n]} { dict set LABELAT $n [list m3 $x0 $ty] }
        set TY($c,$n) [expr {[info exists TY($c,$n)] ? $TY($c,$n) : $ty}]
    }
    # every stub to its net's track (vss stubs to the first vss track)
    foreach t $TERMS($c) {
        lassign $t net x yv
        set ty $TY($c,$net)
        stub $x $yv $ty
        v2 $x $ty
        set ::LEN(stub,$net) [expr {[info exists ::LEN(stub,$net)] ? $::LEN(stub,$net) + abs($ty - $yv) : abs($ty - $yv)}]
    }
}

# ------------------------------------------------------------------ trunks
# The hold trunk stands alone left of the rows between two vss trunks, so
# hold's tracks run leftwards and cross no other signal's track or trunk
# (DR17: coupling from out and inn into hold becomes held error).
set XT $X_ROWS
foreach n $order { set XT [expr {max($XT, [dict get $TRUNKX $n])}] }
set XEND [expr {max($XT, $XMAX) + 1.0}]
set SHIELDS {}      ;# {x y0 y1} of each vss trunk beside a shielded trunk
dict for {h xh} $SHIELDED {
    if {![info exists NTRK($h)] || [llength $NTRK($h)] < 2} { continue }
    dict set TRUNKX $h $xh
    lappend order $h
    set y0 [expr {[tcl::mathfunc::min {*}$NTRK($h)] - 1.0}]
    set y1 [expr {[tcl::mathfunc::max {*}$NTRK($h)] + 1.0}]
    foreach xs [list [expr {$xh - $TRUNK_PITCH}] [expr {$xh + $TRUNK_PITCH}]] {
        lappend SHIELDS [list $xs $y0 $y1]
        rect m4 [expr {$xs - 0.2}] [expr {$y0 - 0.2}] [expr {$xs + 0.2}] [expr {$y1 + 0.2}]
        # tied to every vss track it crosses
        foreach ty $NTRK(vss) { if {$ty > $y0 && $ty < $y1} { v3 $xs $ty } }
    }
}
foreach n $order {
    set xt [dict get $TRUNKX $n]
    set y0 [tcl::mathfunc::min {*}$NTRK($n)]
    set y1 [tcl::mathfunc::max {*}$NTRK($n)]
    if {$xt > $X_ROWS && $y0 < $YCAPS} { puts "pdh.tcl: trunk $n reaches into a capacitor row"; exit 1 }
    rect m4 [expr {$xt - 0.2}] [expr {$y0 - 0.2}] [expr {$xt + 0.2}] [expr {$y1 + 0.2}]
    puts "len $n trunk=[format %.1f [expr {$y1 - $y0}]] trk=[format %.1f [expr {[info exists LEN(trk,$n)] ? $LEN(trk,$n) : 0}]] stub=[format %.1f [expr {[info exists LEN(stub,$n)] ? $LEN(stub,$n) : 0}]]"
    if {![string match vss_* $n]} { dict set LABELAT $n [list m4 $xt $y1] }
}

# ------------------------------------------------------------------ supplies
# Row rails (met1) across the whole cell; each on its own met2 trunk at the left.
foreach rl $RAILS {
    lassign $rl kind yr
    rect m1 0.6 [expr {$yr - 0.415}] $XEND [expr {$yr + 0.115}]
    set yc [expr {$yr - 0.15}]
    if {$kind eq "n"} { v1 $X_VSS $yc } else { v1 $X_VDD $yc }
    # the shields meet every vss rail they cross
    if {$kind eq "n"} {
        foreach sh $SHIELDS {
            lassign $sh xs y0 y1
            if {$yc > $y0 && $yc < $y1} { v1 $xs $yc; v2 $xs $yc; v3 $xs $yc; pad3 $xs $yc }
        }
    }
}
rect m2 [expr {$X_VSS - 0.3}] 0.5 [expr {$X_VSS + 0.3}] $YTOP
rect m2 [expr {$X_VDD - 0.3}] 0.5 [expr {$X_VDD + 0.3}] $YTOP
# one n-well under each PMOS row
foreach nw $NWELLS { rect nwell {*}$nw }

paint_vias

# ------------------------------------------------------------------ ports
# Labels on metal in the top cell, with the schematic's port names and order.
set PORTS {vdd vss vin vth pdd_out pk wi wg rs os ib tail ref}
dict set LABELAT vss [list m2 $X_VSS [expr {$YTOP - 1.0}]]
dict set LABELAT vdd [list m2 $X_VDD [expr {$YTOP - 1.0}]]
set i 0
foreach p $PORTS {
    incr i
    if {![dict exists $LABELAT $p]} { puts "pdh.tcl: no metal for port $p"; exit 1 }
    lassign [dict get $LABELAT $p] layer lx ly
    box [s [expr {$lx - 0.1}]]um [s [expr {$ly - 0.1}]]um [s [expr {$lx + 0.1}]]um [s [expr {$ly + 0.1}]]um
    label $p c $layer
    port make $i
}

# ------------------------------------------------------------------ write
# One flat cell: the generators' instances are flattened into pdh.
select top cell
flatten pdh
load pdh
select top cell
puts "pdh: [format %.2f [expr {[box width] * $G}]] x [format %.2f [expr {[box height] * $G}]] um"
gds write $OUT/pdh.gds
save $OUT/pdh.mag
quit -noprompt
