# bulrush_array: the differential binary MiM array of bulrush-adc, drawn in Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bulrush_array.tcl
# writes build/layout/bulrush_array.gds (run from the project's root; `make layout`).
#
# Floorplan: 34 x 34 sites of PX x PY; the outer ring is dummies (both plates on VSS), the inner
# 32 x 32 holds the 2 x 512 active units. Columns go P N N P | P N N P ..., and the N unit beside
# each P unit belongs to the same group, so the P and N arrays share one centroid. In each side's
# 16 x 32 grid (u, v), cap 9 takes the checkerboard (u + v odd); the other 16 sites of a column
# all belong to one group, by column pair (u, 15 - u): four pairs cap 8, two cap 7, one cap 6 and
# one pair shared by cap 5 and caps 4..0 (proc group). Every group is thus symmetric under the
# 180 degree turn about the centre (cap 1 and cap 0 are each other's image), and each of the
# large groups has the same track length per unit (see below).
# Columns q = 1 and 3 of each P N N P group are mirrored (proc flip): every gap between columns
# then has two bottom-plate sides (the generator's via3 strips) or two top-plate sides of one net
# facing each other, and no plate looks across at the other side's top plate.
# Wiring: top plate = the generator's capm and its met4 patch, which rises past the capm (mimcc
# does not stack) and joins the next unit's patch: one met4 line a column, over the units' own
# plates. Only the top row's units have a via4 and a met5 pad (a pad in every unit joined nothing
# the risers do not, and carried 56 fF of the TOPP-TOPN coupling across the P|N column gaps:
# design note); from the top row's pad a met5 strip crosses the
# top dummy row to the TOPP bus (met5), or drops through met4 to met3 and passes under it to the
# TOPN bus (met4), 2 um above the TOPP bus. Bottom plate = met3: via2 to a met2 stub (the same in
# every unit), via1 to its group's met1 track under the column; the tracks leave through the bottom
# dummy row to 20 met2 buses BPk/BNk. Magic puts the MiM contact below met3 in its stack and
# couples every lower route near it to the top plate (2 to 6 aF a unit passed; design note
# doc/notes/array-layout.md). So a group's track capacitance follows its track length: the
# floorplan gives each column just two tracks, cap 9's and its group's, both about two rows long a
# unit and 0.4 um either side of the contact's centre, under the edges of the met4 riser. The small
# groups' tracks (long per unit) lie from the via2 out to the plate's edge, away from the riser, so
# that with no shield in the gaps between rows they still see little of the top plate. No met2
# shields: on VSS under the row gaps they were over half of each bottom plate's capacitance to
# ground (design note).

set PX 5.2                ;# site pitch in x (um): met3 plate 3.96 + capm.11 space to the next capm
set PY 5.1                ;# site pitch in y: met3 plate 3.9 (room for the via4 above the capm) + 1.2 (capm.11)
set N 34                  ;# sites a side, dummy ring included
# x of each group's met1 track in a site (0.26 wide): cap 9 and the column's own group at 0.4 um
# either side of the MiM contact's centre (x = -0.73; 0.54 um apart, half the side coupling of
# 0.14 um), the small groups at pitch 0.4 from the via2 (x 0.56..0.84) to the plate's edge
set TRK {9 -1.13 8 -0.33 7 -0.33 6 -0.33 5 -0.33 4 1.87 3 1.07 2 1.47 1 0.67 0 0.67}
set BUSP 0.6              ;# pitch of the 20 met2 bottom-plate buses under the array

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# the group (9..1, 0 = termination) of site (u, v) of one side's 16 x 32 grid
proc group {u v} {
    if {($u + $v) & 1} {return 9}
    set d [expr {min($u, 15 - $u)}]             ;# column pair, 0 at the array's edge
    if {$d != 5} {return [lindex {8 7 6 8 8 - 7 8} $d]}
    # the shared pair: its 16 sites by a ruler sequence, cap 5 on every other one; the right
    # column is the left one turned about the centre, with cap 1 in place of cap 0
    set i [expr {((($u < 8) ? $v : 31 - $v) / 2 + 8) % 16}]
    if {$i == 0} {return [expr {$u < 8 ? 0 : 1}]}
    set k 5
    while {!($i & 1)} {set i [expr {$i >> 1}]; incr k -1}
    return $k
}

# side and (u) of active column x (0..31): P N N P repeated
proc column {x} {
    set q [expr {$x & 3}]
    set u [expr {2 * ($x >> 2) + ($q == 2 || $q == 3)}]
    return [list [expr {($q == 0 || $q == 3) ? "P" : "N"}] $u]
}

# mirror (1) or not (0) of the sites of column c (0..33); the dummy columns continue the pattern
proc flip {c} {return [expr {($c - 1) & 1}]}

# paint x a..b of a site at x0, mirrored when f is 1
proc srect {layer x0 f a b y0 y1} {
    set s [expr {$f ? -1 : 1}]
    rect $layer [expr {$x0 + min($s * $a, $s * $b)}] $y0 [expr {$x0 + max($s * $a, $s * $b)}] $y1
}

# --- unit cell: the kit's generator, met4 riser on its top plate, via2 and a met2 stub on its
# bottom plate (the top row's via4 and met5 pad are drawn in the top cell)
set dev [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2.1 l 2.1}]
load bulrush_array_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $dev
# the capm's met4 patch (x -1.585..0.125, y -0.855..0.855) rises to a via4 above the capm (mimcc
# does not stack), over the unit's own plate, which grows up to cover it, and on towards the
# next row
rect m3 -1.98 1.2 1.98 2.65
rect m4 -1.32 0.8 -0.14 3.9             ;# up to 0.345 under the next unit's patch: a joint closes it
rect via2 0.56 -0.14 0.84 0.14          ;# on the plate's met3 beside the capm (capm.8)
rect m2 -1.33 -0.14 2.07 0.14           ;# stub across every track position (the same in every unit)

# --- dummy cell: the same device with its top plate's met4 joined to the bottom plate's met4
load bulrush_array_dummy -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $dev
rect m3 -1.98 1.2 1.98 2.65
rect m4 -1.32 0.8 -0.14 3.9
rect m4 0.0 -0.5 1.6 0.5

# --- top cell
load bulrush_array -silent
set top {}   ;# highest row of each (column, group) track
for {set c 0} {$c < $N} {incr c} {
    for {set r 0} {$r < $N} {incr r} {
        set x0 [expr {$c * $PX}]
        set y0 [expr {$r * $PY}]
        set f [flip $c]
        set orient [expr {$f ? "h" : "0"}]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        if {$c == 0 || $r == 0 || $c == $N - 1 || $r == $N - 1} {
            getcell bulrush_array_dummy $orient child 0 0
            continue
        }
        getcell bulrush_array_unit $orient child 0 0
        if {$r < $N - 2} {srect m4 $x0 $f -1.32 -0.14 [expr {$y0 + 3.8}] [expr {$y0 + 4.3}]}
        if {$r == $N - 2} {                  ;# the top row: via4 and met5 pad (4.1 um2, met5.4)
            srect via4 $x0 $f -1.32 -0.14 [expr {$y0 + 1.26}] [expr {$y0 + 2.44}]
            srect m5 $x0 $f -1.63 0.17 [expr {$y0 + 0.7}] [expr {$y0 + 3.0}]
        }
        lassign [column [expr {$c - 1}]] side u
        set k [group $u [expr {$r - 1}]]
        set tx [expr {$x0 + ($f ? -1 : 1) * [dict get $TRK $k]}]
        rect via1 [expr {$tx - 0.13}] [expr {$y0 - 0.13}] [expr {$tx + 0.13}] [expr {$y0 + 0.13}]
        dict set top $c,$k [list $side $r]
    }
}

# dummy ring on VSS: met3 bridges between neighbouring dummies
for {set i 0} {$i < $N - 1} {incr i} {
    foreach r [list 0 [expr {$N - 1}]] {
        set y [expr {$r * $PY}]
        rect m3 [expr {$i * $PX + 1.9}] [expr {$y - 0.5}] [expr {($i + 1) * $PX - 1.9}] [expr {$y + 0.5}]
    }
    foreach c [list 0 [expr {$N - 1}]] {
        set x [expr {$c * $PX}]
        rect m3 [expr {$x - 1.0}] [expr {$i * $PY + 2.6}] [expr {$x}] [expr {($i + 1) * $PY - 1.2}]
    }
}
# bottom-plate tracks (met1) down to their buses (met2) under the bottom dummy row
set order {}
foreach side {P N} {for {set k 9} {$k >= 0} {incr k -1} {lappend order $side$k}}
proc busy {name} {
    global order BUSP
    return [expr {-2.2 - $BUSP * [lsearch $order $name]}]
}
dict for {key val} $top {
    lassign [split $key ,] c k
    lassign $val side r
    set tx [expr {$c * $PX + ([flip $c] ? -1 : 1) * [dict get $TRK $k]}]
    set yb [busy $side$k]
    rect m1 [expr {$tx - 0.13}] [expr {$yb - 0.18}] [expr {$tx + 0.13}] [expr {$r * $PY + 0.18}]
    rect via1 [expr {$tx - 0.13}] [expr {$yb - 0.13}] [expr {$tx + 0.13}] [expr {$yb + 0.13}]
}
set bx0 [expr {$PX - 2.5}]
set bx1 [expr {($N - 2) * $PX + 2.5}]
foreach name $order {
    set y [busy $name]
    rect m2 $bx0 [expr {$y - 0.15}] $bx1 [expr {$y + 0.15}]
}

# top plates: from each column's top unit a met5 strip; N strips drop to met3 above the top dummy
# row (via4 on via3) and rise into the TOPN bus. TOPP-TOPN coupling here (design note, extracted
# variants): the buses 0.5 um apart gave 8.9 fF and the N strips' met4 under the TOPP bus 8.6 fF;
# 2 um apart and met3 under met5 leave 2.3 and 4.4. VSS lines between the buses or over the
# crossings cost each plate more to ground than they saved (C_ground + 2 C_TOPP-TOPN).
set yt [expr {($N - 1) * $PY}]
set yv [expr {$yt + 4.5}]               ;# via4 of the N strips, clear of the dummies' met4 (to yt + 3.9)
set yp [expr {$yv + 3.0}]               ;# TOPP bus (met5), 2 um
set yn [expr {$yp + 4.0}]               ;# TOPN bus (met4), 2 um, 2 um clear of the TOPP bus
set ys [expr {($N - 2) * $PY + 0.7}]    ;# the top row's met5 pad
for {set c 1} {$c < $N - 1} {incr c} {
    set x [expr {$c * $PX}]
    set f [flip $c]
    lassign [column [expr {$c - 1}]] side u
    if {$side eq "P"} {
        srect m5 $x $f -1.63 0.17 $ys [expr {$yp + 2.0}]
    } else {
        srect m5 $x $f -1.63 0.17 $ys [expr {$yv + 1.3}]
        srect via4 $x $f -1.32 -0.14 $yv [expr {$yv + 1.18}]
        srect m4 $x $f -1.32 -0.14 $yv [expr {$yv + 1.18}]
        srect via3 $x $f -1.13 -0.33 [expr {$yv + 0.19}] [expr {$yv + 0.99}]   ;# under the via4
        srect m3 $x $f -1.13 -0.33 [expr {$yv + 0.19}] [expr {$yn + 1.0}]      ;# 0.8 wide, under the TOPP bus
        srect via3 $x $f -1.13 -0.33 [expr {$yn + 0.2}] [expr {$yn + 1.0}]
    }
}
set tx0 [expr {$PX - 1.63}]
set tx1 [expr {($N - 2) * $PX + 1.63}]
rect m5 $tx0 $yp $tx1 [expr {$yp + 2.0}]
rect m4 $tx0 $yn $tx1 [expr {$yn + 2.0}]

# ports, in the schematic's order
set ports [list TOPP m5 $tx0 $yp TOPN m4 $tx0 $yn]
foreach name $order {
    lappend ports B$name m2 $bx0 [expr {[busy $name] - 0.15}]
}
lappend ports VSS m3 [expr {1.9}] -0.5
set i 0
foreach {name layer x y} $ports {
    box values ${x}um ${y}um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    label $name c $layer
    port make [incr i]
}

file mkdir build/layout
gds write build/layout/bulrush_array.gds
quit -noprompt
