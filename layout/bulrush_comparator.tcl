# bulrush_comparator: the StrongARM comparator of bulrush-adc, drawn in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bulrush_comparator.tcl
# writes build/layout/bulrush_comparator.gds (run from the project's root; `make layout`).
#
# Floorplan, top to bottom, mirror-symmetric about x = 0 (left half the P side: XP, DP, SP ...;
# right half the N side: XN, DN, SN ...):
#   region A  the input pair as one column of fingers at the centre, INN's gate bus on its left
#             and INP's on its right (met3, up to the ports at the top edge); XM3 left, XM4 right
#   C0        channel of met3 tracks: sources and drains of region A and of row P
#   row P     PMOS: the tail XMT (two mirrored halves) at the centre, then the detectors and the
#             decision gates, each PMOS above its NMOS partner (one gate net, one column)
#   C1        channel: every gate net of rows P and N, over the tap rings
#   row N     NMOS: XM5/XM6 and the reset devices XMR1..4 in the centre, then the columns
#   C2        channel: sources and drains of row N
#   block     under the p-ring: SR latch, completion gate and RDY lag in a row of NMOS (flipped,
#             sources and drains up to BT on the ring) and a row of PMOS (gates up to BM, between
#             the rows; sources and drains down to BB on an n-tap line)
# The clock buffer is the left end column of rows P and N. An n-tap ring (VDD) runs round the
# n-well (region A, C0, row P), a p-tap ring (VSS) round row N and C2.
# Wiring: every device pin (met1 of the kit's generator) takes a via1 and a vertical met2 stub
# to its net's met3 track in the channel beside it; a net in two or three channels is joined by
# one vertical met4 link. XP/XN cross over at the centre of C1 (XP on met4), so each side's
# half of a channel is the mirror image of the other half with P and N exchanged.

# ---------------------------------------------------------------- primitives
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc fail {msg} {
    puts "Error: bulrush_comparator: $msg"
    quit -noprompt
}
# via1 on a met1 pin; dir v: the pin runs vertically (met1 0.03 beyond the cut's pad in y)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]} \
    else {rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]}
    rect m2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---------------------------------------------------------------- channels and tracks
set TP 0.7                      ;# met3 track pitch: 0.34 wide (via2 0.28 + 0.025 a side), 0.36 apart
# tracks, from the device row inwards; nets that share a track lie on disjoint x spans
set TRACKS {
    C0 {{DP DN} S {XP XN} VDD {XPB XNB} {SPA SNA} {SP SN} CKB}
    C1 {CKB {XPB XNB} CLK {XP.L XN.R} {XN.L XP.R}}
    C2 {VSS {XP XN} {DP DN} {XPB XNB} {SP SN} CKB}
    BT {VSS {OUTN ZC ZD OUTP D1 D2 RDY} ZB}
    BM {{SP SN} {OUTP D1 D2} OUTN ZB}
    BB {{LNA ZB LPA D1 D2 RDY} {OUTN OUTP} ZA VDD}
}
# vertical placement (um): C2 above the p-ring's bottom side, row N, C1, row P, C0, region A
# Rows P and N as close as the rings between them allow: C1 lies between row N's gate contacts
# (XM5's at 7.7) and row P's (the tail's at 11.3), over the rings; every link 10 um shorter than
# in the first draw (design note: the comparator's wiring load)
set C2LO 1.2                    ;# lowest C2 track (C2's last in the list)
set YNB  5.4                    ;# row N: bottom edge of every NMOS diffusion (sources, drains up to C2 below)
set C1LO 8.1                    ;# lowest C1 track
set YPT  13.65                  ;# row P: top edge of every PMOS diffusion (the tail's gates reach down to 11.3)
set C0LO 14.25                  ;# lowest C0 track
set YAB  20.55                  ;# region A: bottom edge of XM3/XM4; the pair's lowest strip at 20.85
set XR   12.4                   ;# x of the tap rings' sides
# the output block (SR latch, completion gate, RDY lag) under the p-ring: its NMOS row just below
# the ring's bottom side (which taps it), its PMOS row in an n-well of its own with an n-tap line
set BTHI  0.0                   ;# BT, the NMOS sources and drains: VSS on the p-ring's bottom side
set YBN  -2.0                   ;# block row N: top edge of every NMOS diffusion (flipped)
set BMHI -3.6                   ;# BM, the gates: highest track
set YBP  -8.0                   ;# block row P: bottom edge of every PMOS diffusion
set BBHI -8.6                   ;# BB, the PMOS sources and drains: VDD lowest, on the n-tap line

# y of every track: C0 from region A down, C1 from row P down, C2 from row N down
set ytrack [dict create]
foreach {ch list} $TRACKS {
    set n [llength $list]
    set lo [dict get [list C0 $C0LO C1 $C1LO C2 $C2LO BT [expr {$BTHI-($n-1)*$TP}] \
                BM [expr {$BMHI-($n-1)*$TP}] BB [expr {$BBHI-($n-1)*$TP}]] $ch]
    for {set i 0} {$i < $n} {incr i} {
        foreach net [lindex $list $i] {dict set ytrack $ch:$net [expr {$lo + ($n - 1 - $i) * $TP}]}
    }
}
# XP and XN change track at C1's centre: the left half of XP is the mirror of XN's right. Their
# rows are C1's last, away from CKB (XMT's gate lands on C1's first row at x = 0): the clock's
# edge couples into XP and XN through mirror-image wiring only (design note).
proc tkey {ch net x} {
    if {$ch eq "C1" && ($net eq "XP" || $net eq "XN")} {return $ch:$net.[expr {$x < 0 ? "L" : "R"}]}
    return $ch:$net
}
set span  [dict create]         ;# x extent of every track
set stubs {}                    ;# met2 stubs {net x ylo yhi} for the overlap check
proc touch {key x} {
    global span
    if {![dict exists $span $key]} {dict set span $key [list $x $x]; return}
    lassign [dict get $span $key] a b
    dict set span $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# a pin at (x, y) on met1 to its net's track in channel ch: via1, met2 stub, via2
proc pin {net ch x y {dir v}} {
    global ytrack stubs
    set key [tkey $ch $net $x]
    if {![dict exists $ytrack $key]} {fail "no track for $key"}
    set yt [dict get $ytrack $key]
    via1 $x $y $dir
    rect m2 [expr {$x-0.14}] [expr {min($y,$yt)-0.185}] [expr {$x+0.14}] [expr {max($y,$yt)+0.185}]
    via2 $x $yt
    touch $key $x
    lappend stubs [list $net $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
    # the block's supplies: the track lies on a tap line (the p-ring's side, the n-tap line)
    if {$key eq "BT:VSS" || $key eq "BB:VDD"} {via1 $x $yt h}
}

# ---------------------------------------------------------------- devices
# each device is the kit's generator in a cell of its own, placed with getcell. Local pins (orient
# 0): left strip L and right strip R (via at the strip's lower end), gate G (via on the gate's top
# contact, botc 0). Row P is flipped (v): sources and drains up to C0, gates down to C1; row N is
# not: gates up to C1, sources and drains down to C2. The right half is the left one mirrored (h).
set GPC {pfet 0.32 pfetlvt 0.32 nfet 0.275}   ;# the generator's gate-to-poly-contact distance
# The generator centres a device on its bounding box: with the top gate contact only (botc 0)
# the diffusion's centre lies (GPC + 0.165 - 0.13)/2 below the cell's origin (contact pad 0.165
# above it, poly end 0.13 below). device returns that centre and the gate via's height over it.
proc device {name type w l nf x y orient {both 0}} {
    global GPC
    set cell bulrush_comparator_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    set gen [dict get {pfet sky130_fd_pr__pfet_01v8 pfetlvt sky130_fd_pr__pfet_01v8_lvt nfet sky130_fd_pr__nfet_01v8} $type]
    set par [dict merge [sky130::${gen}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc $both]]
    sky130::${gen}_draw $par
    load bulrush_comparator -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    set gpc [dict get $GPC $type]
    return [list [expr {$both ? 0 : -($gpc + 0.035)/2.0}] [expr {$w/2.0 + $gpc + 0.05}]]
}
# place a one-finger device and wire its three pins; xc, the column; row P or N (core), BN or BP
# (the output block: its NMOS flipped, sources and drains up to BT, gates down to BM; its PMOS
# upright, gates up to BM, sources and drains down to BB)
proc mos {name type w l xc row orient L R G} {
    global YPT YNB YBN YBP GPC
    set dc [expr {-([dict get $GPC $type] + 0.035)/2.0}]
    set sy [expr {$orient in {v 180} ? -1 : 1}]
    # the diffusion's edge on the sources' and drains' side: row N's bottom, row P's top (flipped)
    lassign [dict get [list P [list $YPT C0 C1] N [list $YNB C2 C1] BN [list $YBN BT BM] BP [list $YBP BB BM]] $row] ye chsd chg
    set y0 [expr {$ye - $sy*($dc - $w/2.0)}]
    lassign [device $name $type $w $l 1 $xc $y0 $orient] dc yg
    set sd [expr {$l/2.0 + 0.145}]
    set sx [expr {$orient in {h 180} ? -1 : 1}]
    set ysd [expr {$y0 + $sy * ($dc - $w/2.0 + 0.16)}]
    pin $L $chsd [expr {$xc - $sx*$sd}] $ysd
    pin $R $chsd [expr {$xc + $sx*$sd}] $ysd
    pin $G $chg $xc [expr {$y0 + $sy*($dc + $yg)}] h
}

load bulrush_comparator -silent

# ---------------------------------------------------------------- the input pair
# XM1 (A: gate INN, drain DP) and XM2 (B: gate INP, drain DN), 5/0.5 lvt fingers in one column
# at the centre of region A, turned upright (orient 90: local x becomes -y). Finger order
# A A B B B B A A: both centroids at the column's centre. Each like pair is a two-finger unit
# on a diffusion of its own (the generator, nf 2: source, drain, source), so DP and DN each
# have two drain strips of one size and every finger has one shared drain strip, one source
# strip at a diffusion edge and the same poly neighbours (0.79 um on one side, 1.35 on the
# other). A dummy finger (nf 1, wholly on S) at each end of the column, 1.35 um off, on its own
# diffusion. Fingers sharing the column's end source strips with the dummies, or alone at a
# diffusion end, gave the A fingers sources unlike B's and an offset of 1.2 to 1.8 mV (design
# note: comparator layout offset).
set FINGERS {A A B B B B A A}
set PITCH 0.79                  ;# finger pitch of the generator at l = 0.5: l + 2 x 0.145
set UNIT  2.14                  ;# unit pitch: 2 x 0.935 of diffusion (0.395 + 0.54) and 0.27 apart
set YQ 26.2                     ;# y of the pair's centre
set YD [expr {1.5*$UNIT + 0.935 + 0.27 + 0.54}]   ;# dummy gates from the centre
# the finger order: like fingers in pairs (they share a drain), both centroids at the centre
set ca 0; set cb 0; set na 0; set nb 0
for {set i 0} {$i < 8} {incr i} {
    switch [lindex $FINGERS $i] {A {incr na; set ca [expr {$ca + $i}]} B {incr nb; set cb [expr {$cb + $i}]}}
}
if {$na != 4 || $nb != 4 || $ca != $cb} {
    fail "input pair finger order $FINGERS is not common-centroid (A $na at $ca, B $nb at $cb)"
}
for {set i 0} {$i < 8} {incr i 2} {
    if {[lindex $FINGERS $i] ne [lindex $FINGERS [expr {$i+1}]]} {fail "fingers $i and [expr {$i+1}] share a drain but differ"}
}
proc yu {u} {global YQ UNIT; return [expr {$YQ + (1.5 - $u) * $UNIT}]}              ;# unit u, top first
proc yf {i} {global PITCH; return [expr {[yu [expr {$i/2}]] + ($i % 2 ? -0.5 : 0.5) * $PITCH}]}   ;# finger i
for {set u 0} {$u < 4} {incr u} {
    device XMU$u pfetlvt 5 0.5 2 0 [yu $u] 90 1
}
device XMDT pfetlvt 5 0.5 1 0 [expr {$YQ + $YD}] 90 1
device XMDB pfetlvt 5 0.5 1 0 [expr {$YQ - $YD}] 90 1
# strips: each unit's drain at its centre, its sources 0.79 either side; the dummies' two strips
set vias [dict create DP {} DN {} S {}]
for {set u 0} {$u < 4} {incr u} {
    dict lappend vias [expr {[lindex $FINGERS [expr {2*$u}]] eq "A" ? "DP" : "DN"}] [yu $u]
    dict lappend vias S [expr {[yu $u] + $PITCH}] [expr {[yu $u] - $PITCH}]
}
foreach yd [list [expr {$YQ + $YD}] [expr {$YQ - $YD}]] {
    dict lappend vias S [expr {$yd + 0.395}] [expr {$yd - 0.395}]
}
# drains and source: a met2 line over the column for each (DP at -1.2, S at 0, DN at +1.2), a via
# on each of its strips; DN's line is as long as DP's, so each crosses the same strips. S's line
# is 1.4 um wide: the tail current enters it from below, the A units sit at its ends and the B
# units in its middle, and the drop along a 0.28 um line left the A fingers stronger (ff_hot
# -0.18 mV against -0.06 mV at 1.4 um; design note).
set XDS {DP -1.2 S 0 DN 1.2}
foreach {net x} $XDS {
    foreach y [dict get $vias $net] {
        rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
        rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    }
    set top [expr {$net eq "S" ? $YQ + $YD + 0.395 : [yu 0]}]
    set yt [dict get $ytrack C0:$net]
    set hw [expr {$net eq "S" ? 0.7 : 0.14}]
    rect m2 [expr {$x-$hw}] [expr {$yt-0.185}] [expr {$x+$hw}] [expr {$top+0.16}]
    via2 $x $yt
    touch C0:$net $x
    lappend stubs [list $net $x $yt $top]
}
# gates: each finger has a contact on both ends; A's left ends join INN's bus (met3, x = -2.82),
# B's right ends INP's. Both buses run from finger 7's level to the top edge: equal length.
set YNT  [expr {$YQ + $YD + 1.05}]         ;# the n-ring's top side
set YTOP [expr {$YNT + 0.9}]               ;# the cell's top edge: INP and INN
foreach {side net x} {A INN -2.82 B INP 2.82} {
    rect m3 [expr {$x-0.17}] [expr {[yf 7]-0.17}] [expr {$x+0.17}] $YTOP
    for {set i 0} {$i < 8} {incr i} {
        if {[lindex $FINGERS $i] eq $side} {via1 $x [yf $i]; via2 $x [yf $i]}
    }
}
# dummies: gate, source and drain on S (a shorted device, which LVS drops). A met1 line between
# the dummy's two strips joins its two gate contacts and takes a via1 at x = -0.5 and at +0.5,
# joined to S's line by met2.
foreach y [list [expr {$YQ + $YD}] [expr {$YQ - $YD}]] {
    rect m1 -2.82 [expr {$y-0.115}] 2.82 [expr {$y+0.115}]
    via1 -0.5 $y h
    via1 0.5 $y h
    rect m2 -0.5 [expr {$y-0.16}] 0.5 [expr {$y+0.16}]
}

# ---------------------------------------------------------------- XM3, XM4 (region A)
# 8/0.35 lvt as two 4 um fingers (drain, source, drain), beside the pair's buses; sources DP/DN and
# drains XP/XN drop to C0. The gate contacts are joined on met1 at the top; the gate goes out on
# met2 over the outer drain and down beside the device, between row P's first two columns, to
# its track in C1 (no crossover of XP and XN in C0, where the tail's stubs rise at the centre).
foreach {name x orient D G S} {XM3 -4.6 0 XP XN DP XM4 4.6 h XN XP DN} {
    set y0 [expr {$YAB + 2 + (0.32 + 0.035)/2.0}]
    lassign [device $name pfetlvt 4 0.35 2 $x $y0 $orient] dc yg
    set yg [expr {$y0 + $dc + $yg}]
    set s [expr {$orient eq "h" ? -1 : 1}]
    set ysd [expr {$YAB + 0.16}]
    pin $D C0 [expr {$x - $s*0.64}] $ysd
    pin $S C0 $x $ysd
    pin $D C0 [expr {$x + $s*0.64}] $ysd
    rect m1 [expr {$x-0.48}] [expr {$yg-0.13}] [expr {$x+0.48}] [expr {$yg+0.13}]
    via1 [expr {$x - $s*0.32}] $yg h
    set xs [expr {$x - $s*1.2}]
    rect m2 [expr {$x - $s*0.32}] [expr {$yg-0.16}] $xs [expr {$yg+0.16}]
    pin $G C1 $xs $yg
}

# ---------------------------------------------------------------- rows P and N
# columns at 1.6 um, each PMOS above the NMOS on the same gate: the detectors and decision gates
# (the loads of XP and XN, mirrored), the clock buffer at the left end
set XCOL {c1 5.0 c2 6.6 c3 8.2 c4 9.8}
# the tail: two 2 um halves mirrored about the axis (LVS joins them: 4/0.15), drains (S) inside,
# sources (VDD) outside, so XP's and XN's links see the same S and VDD strips on their sides;
# the drains' via2s stand 0.43 um off the pair's source line (via2 spacing)
mos XMTA pfet 2 0.15 -0.65 P v VDD S CKB
mos XMTB pfet 2 0.15 0.65 P 180 VDD S CKB
# left half (P side) and its mirror: name type w l column row L R G
set HALF {
    XMIPP XMINP pfet 1    0.15 c1 P {XPB XNB} VDD        {XP XN}
    XMIPN XMINN nfet 0.42 0.5  c1 N {XPB XNB} VSS        {XP XN}
    XMSP2 XMTP2 pfet 0.84 0.15 c2 P {SP SN}   {SPA SNA}  {XN XP}
    XMSN2 XMTN2 nfet 1    0.15 c2 N {SP SN}   VSS        {XN XP}
    XMSP1 XMTP1 pfet 0.84 0.15 c3 P {SPA SNA} VDD        {XPB XNB}
    XMSN1 XMTN1 nfet 0.42 0.15 c3 N {SP SN}   VSS        {XPB XNB}
}
foreach {ln rn type w l col row L R G} $HALF {
    set x [dict get $XCOL $col]
    foreach side {0 1} name [list $ln $rn] {
        set nets {}
        foreach v [list $L $R $G] {lappend nets [lindex $v [expr {[llength $v] > 1 ? $side : 0}]]}
        set orient [expr {$row eq "P" ? ($side ? "180" : "v") : ($side ? "h" : "0")}]
        mos $name $type $w $l [expr {$side ? $x : -$x}] $row $orient {*}$nets
    }
}
# core NMOS: cross-coupled XM5/XM6 and the resets, mirrored about the centre
foreach {ln rn w l x L G} {XM5 XM6 2 0.3 1.2 {XP XN} {XN XP} XMR1 XMR2 0.5 0.15 2.4 {XP XN} {CKB CKB}
                          XMR3 XMR4 0.5 0.15 3.5 {DP DN} {CKB CKB}} {
    mos $ln nfet $w $l -$x N 0 [lindex $L 0] VSS [lindex $G 0]
    mos $rn nfet $w $l $x N h [lindex $L 1] VSS [lindex $G 1]
}
# clock buffer, left end (c4): CKB's link and tracks stay short
mos XMCKP pfet 2    0.15 -9.8 P v CKB VDD CLK
mos XMCKN nfet 1    0.15 -9.8 N 0 CKB VSS CLK

# ---------------------------------------------------------------- the output block
# SR latch, completion gate and RDY lag under the p-ring, a column a gate net: each output's
# NMOS and PMOS drains 6 um apart (one short met4 link), every net within a few columns. The
# 1st draw put them at the ends of rows P and N, each output on a full-height link and tracks
# 30 um long: D1 and D2 6.9 fF, ZB 11.4 fF, OUTP/OUTN 14 fF, and CLK to RDY 9.7 ns at ss_cold
# (design note). Columns left to right: SR latch's left half (gates SP, OUTP), the completion
# gate's four inputs (SP, OUTP | OUTN, SN), the latch's right half (OUTN, SN), the lag.
# name N/P: name type w l x L R G
set BLOCK {
    XMLN1 nfet 0.42 0.15 -7.2 VSS  OUTN SP      XMLP1 pfet 0.84 0.15 -7.2 VDD  LNA  SP
    XMLN2 nfet 0.42 0.15 -5.6 OUTN VSS  OUTP    XMLP2 pfet 0.84 0.15 -5.6 LNA  OUTN OUTP
    XMAN1 nfet 0.42 0.15 -4.0 ZB   ZC   SP      XMAP1 pfet 0.84 0.15 -4.0 VDD  ZA   SP
    XMAN2 nfet 0.42 0.15 -2.4 ZC   VSS  OUTP    XMAP2 pfet 0.84 0.15 -2.4 ZA   VDD  OUTP
    XMAN4 nfet 0.42 0.15 -0.8 VSS  ZD   OUTN    XMAP4 pfet 0.84 0.15 -0.8 ZA   ZB   OUTN
    XMAN3 nfet 0.42 0.15  0.8 ZD   ZB   SN      XMAP3 pfet 0.84 0.15  0.8 ZB   ZA   SN
    XMLN4 nfet 0.42 0.15  2.4 OUTP VSS  OUTN    XMLP4 pfet 0.84 0.15  2.4 OUTP LPA  OUTN
    XMLN3 nfet 0.42 0.15  4.0 VSS  OUTP SN      XMLP3 pfet 0.84 0.15  4.0 LPA  VDD  SN
    XMD1N nfet 0.42 $LLAG 6.0 VSS  D1   ZB      XMD1P pfet 0.42 $LLAG 6.0 VDD  D1   ZB
    XMD2N nfet 0.42 $LLAG 8.4 VSS  D2   D1      XMD2P pfet 0.42 $LLAG 8.4 VDD  D2   D1
    XMD3N nfet 0.42 0.15 10.4 VSS  RDY  D2      XMD3P pfet 0.84 0.15 10.4 VDD  RDY  D2
}
set LLAG 0.95                   ;# the lag devices' length (the schematic's XMD1P..XMD2N)
foreach {nn nt nw nl nx nL nR nG pn pt pw pl px pL pR pG} [subst $BLOCK] {
    mos $nn $nt $nw $nl $nx BN v $nL $nR $nG
    mos $pn $pt $pw $pl $px BP 0 $pL $pR $pG
}
# the block's n-tap line (VDD) under BB's VDD track, and its n-well
proc tapline {diff cont x0 x1 y} {
    rect $diff [expr {$x0-0.205}] [expr {$y-0.205}] [expr {$x1+0.205}] [expr {$y+0.205}]
    rect li [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x1+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x0-0.115}] [expr {$y-0.115}] [expr {$x1+0.115}] [expr {$y+0.115}]
    rect $cont [expr {$x0+0.3}] [expr {$y-0.085}] [expr {$x1-0.3}] [expr {$y+0.085}]
    rect mcon [expr {$x0+0.3}] [expr {$y-0.085}] [expr {$x1-0.3}] [expr {$y+0.085}]
}
set YBV [dict get $ytrack BB:VDD]
tapline nsd nsc -11.8 11.4 $YBV
rect nwell -12.3 [expr {$YBV-0.7}] 11.9 [expr {$YBP+0.84+2.0}]

# ---------------------------------------------------------------- crossovers and links
# XP/XN cross at the centre of C1: XN jogs on met3 at x = 0, XP bridges on met4 from -0.8 to +0.8
foreach {ch br jg} {C1 XP XN} {
    set yl [dict get $ytrack $ch:$br.L]
    set yr [dict get $ytrack $ch:$br.R]
    touch $ch:$br.L -0.8; touch $ch:$br.R 0.8; touch $ch:$jg.L 0; touch $ch:$jg.R 0
    rect m3 -0.17 $yl 0.17 $yr
    via3 -0.8 $yl
    via3 0.8 $yr
    rect m4 -0.965 $yl -0.635 $yr
    rect m4 -0.965 [expr {$yr-0.165}] 0.965 [expr {$yr+0.165}]
}
# one met4 link a net, joining its tracks in C0, C1 and C2, mirrored where the nets are
set LINKS {XP -2.0 XN 2.0 DP -3.0 DN 3.0 XPB -5.8 XNB 5.8 SP -9.0 SN 9.0 CKB -10.6 CKB 10.6
           OUTN -4.8 OUTP 1.6 ZB 0.0 D1 7.2 D2 9.75 RDY 11.2 VDD -11.6}
set links {}
foreach {net x} $LINKS {
    set ys {}
    foreach ch {C0 C1 C2 BT BM BB} {
        set key [tkey $ch $net $x]
        if {[dict exists $span $key]} {
            touch $key $x
            lappend ys [dict get $ytrack $key]
            via3 $x [dict get $ytrack $key]
        }
    }
    if {[llength $ys] < 2} {fail "link $net at $x joins [llength $ys] track"}
    set ys [lsort -real $ys]
    rect m4 [expr {$x-0.165}] [expr {[lindex $ys 0]-0.165}] [expr {$x+0.165}] [expr {[lindex $ys end]+0.165}]
    lappend links [list $x [lindex $ys 0] [lindex $ys end]]
}
# CKB is mirrored about the axis though the clock buffer is on the left: a second link at +10.6,
# its rows in C0, C1 and C2 from -10.6 to +10.6, and met2 stubs at +10.02 like the buffer's drain
# stubs (ending on no device), so XP and XN see the same CKB wiring: with the buffer at c4 and
# one link, CKB to XP 0.943 fF and to XN 0.978 fF; with short mirror pieces in C0 and C2 the same;
# with the full rows 0.922 and 0.918 (design note). CLK's row stays short: run across C1 beside
# XP's and XN's rows it took 0.74 and 0.83 fF from them.
touch C1:CKB 10.6
foreach {ch ydev} [list C0 [expr {$YPT - 0.16}] C2 [expr {$YNB + 0.16}]] {
    set yt [dict get $ytrack $ch:CKB]
    rect m2 9.88 [expr {min($ydev,$yt)-0.185}] 10.16 [expr {max($ydev,$yt)+0.185}]
    via2 10.02 $yt
    lappend stubs [list CKB 10.02 [expr {min($ydev,$yt)}] [expr {max($ydev,$yt)}]]
}
set NRING [list 10.5 $YNT]
# a VDD shield on CLK's row of C1 (CLK keeps its left end), between CKB's row and XP's and XN's:
# the rows that lay there in the first draw (SP, SN, OUTP, OUTN) left with the output block, and
# CKB then reached XP 0.034 fF less than XN through the gap. Tied at its ends to the n-ring.
set ysh [dict get $ytrack C1:CLK]
rect m3 -8.9 [expr {$ysh-0.17}] 8.9 [expr {$ysh+0.17}]
foreach x {-8.7 8.7} {
    via2 $x $ysh
    via1 $x [lindex $NRING 0] h
    rect m2 [expr {$x-0.14}] [expr {$ysh-0.185}] [expr {$x+0.14}] [expr {[lindex $NRING 0]+0.16}]
    lappend stubs [list VDD $x $ysh [lindex $NRING 0]]
}
# the supplies: VDD's track to the n-ring's sides, VSS's to the p-ring's
set PRING {0 8.5}
foreach x [list -$XR $XR] {
    foreach {net ch} {VDD C0 VSS C2} {
        via1 $x [dict get $ytrack $ch:$net]
        via2 $x [dict get $ytrack $ch:$net]
        touch $ch:$net $x
    }
}

# ---------------------------------------------------------------- checks of the drawn wiring
# stubs of two nets closer than a stub's width plus spacing, where they overlap in y
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] na xa ya0 ya1
    for {set j [expr {$i+1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] nb xb yb0 yb1
        if {$na ne $nb && abs($xa-$xb) < 0.42 && $ya0 < $yb1 + 0.51 && $yb0 < $ya1 + 0.51} {
            fail "met2 stubs $na at $xa ($ya0..$ya1) and $nb at $xb ($yb0..$yb1) collide"
        }
    }
}
# links 0.7 apart where they overlap in y
for {set i 0} {$i < [llength $links]} {incr i} {
    lassign [lindex $links $i] xa ya0 ya1
    for {set j [expr {$i+1}]} {$j < [llength $links]} {incr j} {
        lassign [lindex $links $j] xb yb0 yb1
        if {abs($xa-$xb) < 0.7 && $ya0 < $yb1 + 0.5 && $yb0 < $ya1 + 0.5} {fail "met4 links at $xa and $xb too close"}
    }
}
# tracks: the ends 0.2 beyond the last via, at least 0.8 long (met3 area); two nets on one track
# 0.3 apart
set drawn {}
dict for {key sp} $span {
    lassign $sp a b
    set a [expr {$a - 0.2}]; set b [expr {$b + 0.2}]
    if {$b - $a < 0.8} {set m [expr {($a+$b)/2}]; set a [expr {$m-0.4}]; set b [expr {$m+0.4}]}
    lassign [split $key :] ch net
    set y [dict get $ytrack $key]
    foreach d $drawn {
        lassign $d k2 ch2 y2 a2 b2
        if {$ch2 eq $ch && $y2 == $y && $a < $b2 + 0.3 && $a2 < $b + 0.3} {fail "tracks $key and $k2 overlap"}
    }
    lappend drawn [list $key $ch $y $a $b]
    rect m3 $a [expr {$y-0.17}] $b [expr {$y+0.17}]
}

# ---------------------------------------------------------------- wells and tap rings
# a ring's side: tap diffusion 0.41, a contact strip 0.17 (0.3 short of the corners), li and a
# met1 strip over its length (mcon strip)
proc ring {diff cont x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1 dir} [list $x0 $y0 $x1 $y0 h $x0 $y1 $x1 $y1 h $x0 $y0 $x0 $y1 v $x1 $y0 $x1 $y1 v] {
        if {$dir eq "h"} {
            rect $diff [expr {$a0-0.205}] [expr {$b0-0.205}] [expr {$a1+0.205}] [expr {$b0+0.205}]
            rect li [expr {$a0-0.085}] [expr {$b0-0.085}] [expr {$a1+0.085}] [expr {$b0+0.085}]
            rect m1 [expr {$a0-0.115}] [expr {$b0-0.115}] [expr {$a1+0.115}] [expr {$b0+0.115}]
            rect $cont [expr {$a0+0.3}] [expr {$b0-0.085}] [expr {$a1-0.3}] [expr {$b0+0.085}]
            rect mcon [expr {$a0+0.3}] [expr {$b0-0.085}] [expr {$a1-0.3}] [expr {$b0+0.085}]
        } else {
            rect $diff [expr {$a0-0.205}] [expr {$b0-0.205}] [expr {$a0+0.205}] [expr {$b1+0.205}]
            rect li [expr {$a0-0.085}] [expr {$b0-0.085}] [expr {$a0+0.085}] [expr {$b1+0.085}]
            rect m1 [expr {$a0-0.115}] [expr {$b0-0.115}] [expr {$a0+0.115}] [expr {$b1+0.115}]
            rect $cont [expr {$a0-0.085}] [expr {$b0+0.3}] [expr {$a0+0.085}] [expr {$b1-0.3}]
            rect mcon [expr {$a0-0.085}] [expr {$b0+0.3}] [expr {$a0+0.085}] [expr {$b1-0.3}]
        }
    }
}
lassign $NRING y0 y1
rect nwell [expr {-$XR-0.5}] [expr {$y0-0.5}] [expr {$XR+0.5}] [expr {$y1+0.5}]
ring nsd nsc -$XR $y0 $XR $y1
lassign $PRING y0 y1
ring psd psc -$XR $y0 $XR $y1

# ---------------------------------------------------------------- labels
# ports in the schematic's order, then the inner nets, each on a met3 track of its own
proc lab {name x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c m3
}
# a label sits at its track's outer end (the left end for a net of the left half, the right end
# for one of the right half): Magic's resistance extraction grows each net's network from its
# label, so mirror nets get mirror networks only from mirror label places
proc labtrack {name key} {
    global span ytrack
    lassign [dict get $span $key] a b
    lab $name [expr {$a + $b > 0 ? $b : $a}] [dict get $ytrack $key]
}
set i 0
foreach {name x y} [list INP 2.82 [expr {$YTOP-0.2}] INN -2.82 [expr {$YTOP-0.2}]] {
    lab $name $x $y
    port make [incr i]
}
foreach {name key} {CLK C1:CLK OUTP BM:OUTP OUTN BM:OUTN RDY BT:RDY VDD C0:VDD VSS C2:VSS} {
    labtrack $name $key
    port make [incr i]
}
foreach {name key} {XP C2:XP XN C2:XN S C0:S DP C0:DP DN C0:DN CKB C1:CKB XPB C0:XPB XNB C0:XNB
                    SP C0:SP SN C0:SN SPA C0:SPA SNA C0:SNA LNA BB:LNA LPA BB:LPA ZA BB:ZA
                    ZB BM:ZB ZC BT:ZC ZD BT:ZD D1 BM:D1 D2 BM:D2} {
    labtrack $name $key
}

file mkdir build/layout
gds write build/layout/bulrush_comparator.gds
quit -noprompt
