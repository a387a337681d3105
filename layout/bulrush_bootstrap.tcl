# bulrush_bootstrap: the bootstrapped sampling switch of bulrush-adc (one a side), drawn in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bulrush_bootstrap.tcl
# writes build/layout/bulrush_bootstrap.gds (run from the project's root; `make layout`).
#
# Floorplan (x right, y up, um):
#   left, x 0..7.4   the two poly resistors (Rf, and Rs in four series segments), and over them
#                    the three small MiM capacitors Csp, Cs, Cf (bottom plates on VSS)
#   y 3.6..8.0       NMOS row, ring tops aligned at y = 8: the SMP buffers, then the boot devices
#                    MN3 MN3s MNd MNzb MNin, the main switch XMs at the right edge
#   y 8.0..13.0      routing channel: met3 tracks (sp, sbs, sbd/g, n, cb), met2 drops from the
#                    devices, met2 hops between the buffer stages
#   y 13.0..16.2     PMOS row: the buffers' PMOS and MPn in an n-well on VDD; MPc and MPg in their
#                    own n-well, tied to ct (their bulk), 2.2 um from the VDD well
#   y 16.9..29.9     Cb (12 x 12) over the PMOS row, and Cx (4.8 x 4.8) beside it, plates joined
#                    on met3 (cb); every capm 1.34 um from any other met3 (capm.11)
# OUT (the array's top plate) is two drain stripes of XMs, lifted straight to a met4 bar that
# leaves at the right edge: 2.6 um of met4 and two via stacks, nothing else near it. The boosted
# nodes stay left and above it: g reaches XMs on its gate bar (met1) and Cx on a met4 riser
# about 4.8 um from OUT; ct is a short stack from MPg's ring into Cb's top plate, about 15 um away.
# Every device is the kit's generator, each with its own guard ring: psub taps on VSS (rings
# strapped to a met1 VSS rail at the bottom), n-taps on VDD (met1 VDD rail) or on ct.

set NT 8.0                 ;# top of every NMOS ring (gate contacts at 7.29..7.52 for all)
set PB 13.0                ;# bottom of every PMOS ring (gate contacts at 13.485..13.715)
set C1 8.8                 ;# SMP buffer columns: NMOS below, PMOS above, one gate line a column
set CP 2.2                 ;# column pitch: rings 0.45 apart
# channel tracks (met3, 0.3 wide, pitch >= 0.7)
set TSP 8.55
set TSBS 9.35
set TG 10.1                ;# g from x 19.1 right; sbd shares the height left of x 16.9
set TN 10.8
set TCB 11.5
set HOP 12.4               ;# met2 hops and gate jogs between the buffer stages

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# vias as contact areas with metal pads around them (enclosures of the kit's rules)
proc v1 {x y} {   ;# met1-met2, pads 0.26 wide, 0.32 tall
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {   ;# met2-met3
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y {w 0.4}} {   ;# met3-met4; w 0.62 where the met3 pad stands alone (met3.6)
    rect m3 [expr {$x - $w / 2}] [expr {$y - 0.2}] [expr {$x + $w / 2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mc {x y} {   ;# li-met1
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc vw {layer x y0 y1 {w 0.26}} {rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1}
proc hw {layer y x0 x1 {w 0.3}} {rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]}

# --- device cells, each drawn once by the kit's generator (with its guard ring)
proc devcell {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set R sky130_fd_pr__res_high_po_0p35
set C sky130_fd_pr__cap_mim_m3_1
# NMOS: gate contact on top only (the channel side), the bottom free for the source strap
devcell bbs_n042 $N {w 0.42 l 0.15 botc 0}     ;# Mi1n Mi2n Mi3n MNza
devcell bbs_n3   $N {w 3 l 0.15 botc 0}        ;# MN3 MN3s
devcell bbs_n1   $N {w 1 l 0.15 botc 0}        ;# MNd
devcell bbs_nzb  $N {w 0.42 l 2 botc 0}        ;# MNzb
devcell bbs_nin  $N {w 0.42 l 4 botc 0}        ;# MNin
# XMs: four fingers of 1.25 um (gate contacts alternate top and bottom at l = 0.15); the two
# inner stripes are the drain (OUT), so the top plate carries the smaller diffusion
devcell bbs_ms   $N {w 1.25 l 0.15 nf 4}
# PMOS: gate contact at the bottom only (the channel side), the top free for the source strap
devcell bbs_p084 $P {w 0.84 l 0.15 topc 0}     ;# Mi1p Mi2p Mi3p MPn
devcell bbs_pc   $P {w 0.84 l 0.25 topc 0}     ;# MPc
devcell bbs_pg   $P {w 1.68 l 0.25 topc 0}     ;# MPg
devcell bbs_rf   $R {w 0.35 l 21}              ;# Rf, one segment
devcell bbs_rs   $R {w 0.35 l 20 nx 4}         ;# Rs, four segments of 20 um in series (80 um)
devcell bbs_cb   $C {w 12 l 12}
devcell bbs_c48  $C {w 4.8 l 4.8}              ;# Cx, Cf
devcell bbs_c5   $C {w 5 l 5}                  ;# Csp
devcell bbs_c54  $C {w 5.4 l 5.4}              ;# Cs

load bulrush_bootstrap -silent
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell 0 child 0 0
}

# --- placement
# resistors at the left, ring bottoms on the VSS rail (y 1.0..1.4)
set XRF 1.0
set YRF [expr {1.1 + 13.23}]
set XRS 4.3
set YRS [expr {1.1 + 12.73}]
place bbs_rf $XRF $YRF
place bbs_rs $XRS $YRS
# small capacitors over the resistors (bottom plates VSS shield them from the plates above);
# each top plate leaves on a met4 tab to its own track (Csp, Cs) or net (Cf)
set XC 3.7
place bbs_c5  $XC 4.5      ;# Csp: tab up to the sp track
place bbs_c54 $XC 13.6     ;# Cs: tab down to the sbs track
place bbs_c48 $XC 20.3     ;# Cf: tab up, over to smpf
# SMP buffers and MPn/MNza: column k has its NMOS under its PMOS
set cols {}
for {set k 0} {$k < 4} {incr k} {lappend cols [expr {$C1 + $k * $CP}]}
lassign $cols X1 X2 X3 X4
foreach x $cols {
    place bbs_n042 $x [expr {$NT - 0.925}]
    place bbs_p084 $x [expr {$PB + 1.16}]
}
# boot devices, rings 0.45 apart, in the order of their cb / g / n connections
set XMN3  [expr {$X4 + 2.2}]
set XMN3S [expr {$XMN3 + 2.2}]
set XMND  [expr {$XMN3S + 2.2}]
set XMNZB [expr {$XMND + 0.875 + 0.45 + 1.8}]
set XMNIN [expr {$XMNZB + 1.8 + 0.45 + 2.8}]
set XMS   [expr {$XMNIN + 2.8 + 0.45 + 1.615}]
place bbs_n3  $XMN3  [expr {$NT - 2.215}]
place bbs_n3  $XMN3S [expr {$NT - 2.215}]
place bbs_n1  $XMND  [expr {$NT - 1.215}]
place bbs_nzb $XMNZB [expr {$NT - 0.925}]
place bbs_nin $XMNIN [expr {$NT - 0.925}]
place bbs_ms  $XMS   [expr {$NT - 1.495}]
# MPc over MN3s, MPg over MNd: their n-well (ct) starts 2.2 um right of the VDD well
set XMPC $XMN3S
set XMPG $XMND
place bbs_pc $XMPC [expr {$PB + 1.16}]
place bbs_pg $XMPG [expr {$PB + 1.58}]
# Cb over the PMOS row; Cx right of it, over MNin (g reaches it away from OUT)
set XCB 21.5
set YCB 23.7
set XCX 32.5
set YCX 19.5
place bbs_cb $XCB $YCB
place bbs_c48 $XCX $YCX

# --- wells: one n-well over the four VDD PMOS, one over MPc and MPg (ct)
rect nwell [expr {$X1 - 1.055}] [expr {$PB - 0.18}] [expr {$X4 + 1.055}] [expr {$PB + 2.5}]
rect nwell [expr {$XMPC - 1.105}] [expr {$PB - 0.18}] [expr {$XMPG + 1.105}] [expr {$PB + 3.34}]

# --- supplies
set XR [expr {$XMS + 1.9}]              ;# right edge of the cell
hw m1 1.2 0.2 $XR 0.4                   ;# VSS rail
mc $XRF 1.185
mc $XRS 1.185
# NMOS rings to the rail (mcon on the ring's bottom side, met1 down)
foreach {x yb} [list $X1 6.235 $X2 6.235 $X3 6.235 $X4 6.235 $XMN3 3.655 $XMN3S 3.655 \
        $XMND 5.655 $XMNZB 6.235 $XMNIN 6.235 $XMS 5.095] {
    mc $x $yb
    vw m1 $x 1.2 $yb 0.29
}
# NMOS sources on VSS: li strap from the left stripe to the ring's bottom side
foreach {x y0 y1} [list $X1 6.2 6.9 $X2 6.2 6.9 $X3 6.2 6.9 $XMN3 3.6 4.5 $XMN3S 3.6 4.5] {
    rect li [expr {$x - 0.305}] $y0 [expr {$x - 0.135}] $y1
}
# VDD rail over the VDD PMOS rings (mcon on each), on to MPc's source
set YVDD 15.235
hw m1 $YVDD [expr {$X1 - 0.875}] [expr {$XMPC - 0.155}] 0.4
foreach x $cols {
    mc $x $YVDD
    rect li [expr {$x - 0.305}] 14.6 [expr {$x - 0.135}] 15.2   ;# source to the n-tap ring
}
vw m1 [expr {$XMPC - 0.27}] 14.7 15.1 0.23                       ;# MPc source to VDD
# ct: MPc drain and MPg source strapped to their n-tap rings, the two rings joined in li
rect li [expr {$XMPC + 0.185}] 14.6 [expr {$XMPC + 0.355}] 15.2
rect li [expr {$XMPG - 0.355}] 15.4 [expr {$XMPG - 0.185}] 16.05
rect li [expr {$XMPC + 0.6}] $PB [expr {$XMPG - 0.6}] [expr {$PB + 0.17}]
# ct into Cb's top plate: a stack from MPg's ring top straight up (Cb's met3 starts at 16.9)
set XCT [expr {$XMPG + 0.5}]
mc $XCT 16.075
v1 $XCT 16.075
v2 $XCT 16.075
v3 $XCT 16.075 0.62
vw m4 $XCT 15.875 18.4 0.4

# --- resistors
# Rf: SMP at the bottom contact, smpf at the top one
v1 $XRF 2.5
hw m2 2.5 0.0 $XRF 0.32                          ;# SMP pin at the left edge
v1 $XRF 25.8
# Rs: segments at x -1.245 -0.415 0.415 1.245; tops 1-2 and 3-4 joined, bottoms 2-3;
# sbs at segment 1's bottom, sb at segment 4's
set RS1 [expr {$XRS - 1.245}]
set RS2 [expr {$XRS - 0.415}]
set RS3 [expr {$XRS + 0.415}]
set RS4 [expr {$XRS + 1.245}]
rect m1 [expr {$RS1 - 0.125}] 24.5 [expr {$RS2 + 0.125}] 25.0
rect m1 [expr {$RS3 - 0.125}] 24.5 [expr {$RS4 + 0.125}] 25.0
rect m1 [expr {$RS2 - 0.125}] 2.5 [expr {$RS3 + 0.125}] 3.0
v1 $RS1 2.5
vw m2 $RS1 2.5 $TSBS                              ;# sbs up to its track
v2 $RS1 $TSBS
v1 $RS4 2.5
hw m2 2.5 $RS4 [expr {$X1 + 0.22}] 0.32           ;# sb over to the first buffer's output

# --- small capacitors: VSS bottom plates joined by a met4 bar on their via3 strips, down to the rail
rect m4 6.5 [expr {4.5 - 2.64}] 7.35 [expr {20.3 + 2.54}]
rect m3 5.0 1.0 7.0 2.0                 ;# Csp's plate (met3) down to the rail: no lone met3 near a capm
v2 6.5 1.2
v1 6.5 1.2
# Csp top plate (y 2.2..6.8) up to the sp track; Cs top plate (y 11.1..16.1) down to the sbs track;
# each capm stays 1.34 um from the tracks (capm.11)
rect m4 3.9 6.5 4.3 [expr {$TSP + 0.2}]
v3 4.1 $TSP
rect m4 3.9 [expr {$TSBS - 0.2}] 4.3 11.5
v3 4.1 $TSBS
# Cf top plate (y 18.1..22.5) up and over to the smpf line, above the VSS bar
set XSMPF [expr {$X1 - 0.6}]
set YCF 23.45
rect m4 3.9 22.2 4.3 [expr {$YCF + 0.2}]
hw m4 $YCF 3.9 [expr {$XSMPF + 0.2}] 0.4
v3 $XSMPF $YCF 0.62
v2 $XSMPF $YCF
# smpf: Rf's top contact over to x = X1 - 0.6, down to the first gate
hw m2 25.8 $XRF [expr {$XSMPF + 0.13}] 0.32
vw m2 $XSMPF $HOP 25.8

# --- SMP buffers: gate line (met1) NMOS to PMOS at x, output (met2) at x + 0.22
foreach x $cols {
    vw m1 $x 7.29 13.715 0.29
    v1 [expr {$x + 0.22}] 6.92
    v1 [expr {$x + 0.22}] 14.2
    vw m2 [expr {$x + 0.22}] 6.92 14.2
}
# inputs: gate jog left at the hop height, via at x - 0.6 (x - 0.75 in the last column)
foreach x [list $X1 $X2 $X3] {
    hw m1 $HOP [expr {$x - 0.6}] $x 0.3
    v1 [expr {$x - 0.6}] $HOP
}
set XG4 [expr {$X4 - 0.75}]
hw m1 $HOP $XG4 $X4 0.3
v1 $XG4 $HOP
vw m2 $XG4 $TSP $HOP
v2 $XG4 $TSP
# Mi1 output sb: down to Rs and across to Mi2's gate
vw m2 [expr {$X1 + 0.22}] 2.5 6.92
hw m2 $HOP [expr {$X1 + 0.22}] [expr {$X2 - 0.6}] 0.32
# Mi2 output sp: across to Mi3's gate, and onto the sp track (Csp, MPn/MNza)
hw m2 $HOP [expr {$X2 + 0.22}] [expr {$X3 - 0.6}] 0.32
v2 [expr {$X2 + 0.22}] $TSP
hw m3 $TSP 4.1 $XG4
# Mi3 output sbd onto its track, to MN3's gate
v2 [expr {$X3 + 0.22}] $TG
# MNza source (left stripe) is cb; MPn/MNza output is n
v1 [expr {$X4 - 0.22}] 6.92
vw m2 [expr {$X4 - 0.22}] 6.92 $TCB
v2 [expr {$X4 - 0.22}] $TCB
v2 [expr {$X4 + 0.22}] $TN

# --- boot devices
# gate jog: met1 from the gate contact up and left to a via at x - 0.7, above the ring top
proc gatevia {x} {
    vw m1 $x 7.29 8.06 0.29
    hw m1 7.9 [expr {$x - 0.83}] $x 0.3
    v1 [expr {$x - 0.7}] 7.9
}
# MN3: gate sbd, drain (right stripe) cb
gatevia $XMN3
vw m2 [expr {$XMN3 - 0.7}] 7.9 $TG
v2 [expr {$XMN3 - 0.7}] $TG
hw m3 $TG [expr {$X3 + 0.22}] [expr {$XMN3 - 0.7}]
foreach x [list [expr {$XMN3 + 0.22}] [expr {$XMN3S + 0.22}] [expr {$XMND - 0.22}] \
        [expr {$XMNZB - 1.145}] [expr {$XMNIN - 2.145}]] {
    v1 $x 6.92
    vw m2 $x 6.92 $TCB
    v2 $x $TCB
}
# MN3s: gate sbs
gatevia $XMN3S
vw m2 [expr {$XMN3S - 0.7}] 7.9 $TSBS
v2 [expr {$XMN3S - 0.7}] $TSBS
hw m3 $TSBS $RS1 [expr {$XMN3S - 0.7}]
# MNd: gate n, drain (right stripe) g, shared met2 line with MPg's drain
gatevia $XMND
set XN [expr {$XMND - 0.7}]
v1 [expr {$XMND + 0.22}] 6.92
v1 [expr {$XMPG + 0.27}] 14.2
rect m2 [expr {$XMND + 0.09}] 6.76 [expr {$XMPG + 0.4}] 14.36
v2 [expr {$XMND + 0.25}] $TG
# MPg gate n: down and left to the n line
vw m1 $XMPG 12.25 13.715 0.29
hw m1 $HOP $XN $XMPG 0.3
v1 $XN $HOP
vw m2 $XN 7.9 $HOP
v2 $XN $TN
# MPc gate g: down and left, met2 down to the g track
vw m1 $XMPC 12.25 13.715 0.29
hw m1 $HOP [expr {$XMPC - 0.7}] $XMPC 0.3
v1 [expr {$XMPC - 0.7}] $HOP
vw m2 [expr {$XMPC - 0.7}] $TG $HOP
v2 [expr {$XMPC - 0.7}] $TG
# MNzb: gate g (on the g bar), drain (right stripe) n
v1 [expr {$XMNZB + 1.145}] 6.92
vw m2 [expr {$XMNZB + 1.145}] 6.92 $TN
v2 [expr {$XMNZB + 1.145}] $TN
vw m1 $XMNZB 7.29 8.06 0.25
v1 $XMNZB 7.9
vw m2 $XMNZB 7.9 $TG
v2 $XMNZB $TG
# tracks
hw m3 $TN [expr {$X4 + 0.22}] [expr {$XMNZB + 1.145}]
hw m3 $TCB [expr {$X4 - 0.22}] [expr {$XMNIN - 2.145 + 0.2}]
set XGX 30.4
hw m3 $TG [expr {$XMPC - 0.7}] $XGX
# g up to Cx's top plate on met4 (x 29.6..34.0, from y 17.3)
v3 $XGX $TG
vw m4 $XGX $TG 17.8 0.4
# cb up to Cb's bottom plate (met3, from y 16.9), Cb and Cx plates joined on met3
vw m3 [expr {$XMNIN - 2.145}] $TCB 17.8 0.4
rect m3 27.83 17.0 29.3 22.0            ;# Cb and Cx bottom plates joined, over the cb riser
# g bar (met1) along the gate contacts of MNzb, MNin and XMs (top row of XMs)
rect m1 [expr {$XMNZB - 0.98}] 7.29 [expr {$XMS + 0.865}] 7.52
# XMs: bottom gate contacts joined and tied to the top bar left of the first stripe
rect m1 [expr {$XMS - 1.44}] 5.49 [expr {$XMS + 0.385}] 5.72
rect m1 [expr {$XMS - 1.44}] 5.49 [expr {$XMS - 1.24}] 7.52
# XMs source stripes (0, 2, 4) on a met2 bar, the drain stripes (1, 3) lifted to met4 (OUT)
foreach dx {-0.96 0 0.96} {v1 [expr {$XMS + $dx}] 6.21}
hw m2 6.21 [expr {$XMS - 1.09}] [expr {$XMS + 1.09}] 0.32
foreach dx {-0.48 0.48} {
    v1 [expr {$XMS + $dx}] 6.75
    v2 [expr {$XMS + $dx}] 6.75
    v3 [expr {$XMS + $dx}] 6.75 0.62
}
hw m4 6.75 [expr {$XMS - 0.68}] $XR 0.4
# IN: XMs sources and MNin's source (right stripe) down to a met2 bus at the bottom edge
v1 [expr {$XMNIN + 2.145}] 6.92
vw m2 [expr {$XMNIN + 2.145}] 0.2 6.92
vw m2 [expr {$XMS + 0.96}] 0.2 6.21
hw m2 0.36 [expr {$XMNIN + 2.015}] [expr {$XMS + 1.09}] 0.32

# --- labels: ports in the schematic's order, then the inner nets the benches probe
set ports [list IN m2 [expr {$XMNIN + 2.1}] 0.25 \
               OUT m4 [expr {$XR - 0.4}] 6.6 \
               SMP m2 0.05 2.39 \
               VDD m1 [expr {$X1 - 0.8}] [expr {$YVDD - 0.15}] \
               VSS m1 0.3 1.05]
set i 0
foreach {name layer x y} $ports {
    box values ${x}um ${y}um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c $layer
    port make [incr i]
}
foreach {name layer x y} [list smpf m2 [expr {$XSMPF - 0.1}] 18.0 \
        sb m2 [expr {$X1 - 1.2}] 2.4 \
        sp m3 [expr {$X1 - 0.5}] [expr {$TSP - 0.1}] \
        sbd m3 [expr {$X4 + 0.4}] [expr {$TG - 0.1}] \
        sbs m3 [expr {$X1 - 0.5}] [expr {$TSBS - 0.1}] \
        g m3 [expr {$XGX - 1.0}] [expr {$TG - 0.1}] \
        ct m4 [expr {$XCT - 0.1}] 17.0 \
        cb m3 [expr {$XMN3 + 1.0}] [expr {$TCB - 0.1}] \
        n m3 [expr {$XMN3 + 1.0}] [expr {$TN - 0.1}]] {
    box values ${x}um ${y}um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c $layer
}

select top cell
drc check
drc catchup
puts "bulrush_bootstrap: Magic DRC [drc list count total] errors"
file mkdir build/layout
gds write build/layout/bulrush_bootstrap.gds
quit -noprompt
