# integ1 layout: sc_int1 around ota1

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/integ1.gds}
set wires {}

# ---- Painting ----------------------------------------------------------------------------

proc g {v} {return [expr {round($v / 0.005) * 0.005}]}

proc rect {layer net x1 y1 x2 y2} {
    global wires
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    lappend wires [list $layer $net $xa $ya $xb $yb]
}

# A shape that a generator drew, kept for the check only
proc keep {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]]
}

# Square via of the given contact type, with both metals grown around it
proc via {type net x y {size 0.26}} {
    set below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5 via6 m6}
    set above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
    set grow [dict get {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.0 via6 0.0} $type]
    set h [expr {$size / 2.0}]
    set m [expr {$h + $grow}]
    rect [dict get $below $type] $net [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    rect [dict get $above $type] $net [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    box values [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
    paint $type
}

# ---- Devices ------------------------------------------------------------------------------

# Gates are contacted at the bottom only, so that source and drain stripes rise on Metal2
# into the channel above the row, where each net has its own Metal3 track; gates drop on
# Metal2 to their own tracks in the channel below. Metal4 risers join a net's tracks.

# Draw a generator cell once and return its name
proc devcell {type w l nf} {
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set kit [dict merge [sg13g2::sg13_hv_${type}_defaults] \
                     [list w $w l $l nf $nf topc 0 botc 1 doports 0 guard 0]]
        sg13g2::sg13_hv_${type}_draw $kit
        load $::topcell -silent
    }
    return $name
}

# Place a device of nf fingers centred at (x, y). stripes: the net of each source/drain stripe,
# left to right; gates: the net of each finger (one name for all). Stripes rise to the tracks
# of channel up, gates drop to the tracks of channel down.
proc mos {type w l nf x y stripes gates up down} {
    global chan
    set cell [devcell $type $w $l $nf]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set p [expr {$l + 0.38}]
    if {[llength $gates] == 1} {set gates [lrepeat $nf [lindex $gates 0]]}
    if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {
        error "mos at ($x, $y): $nf fingers need [expr {$nf + 1}] stripes and $nf gates"
    }
    # With its gate contacts at the bottom only, the generator centres the cell's box, so the
    # diffusion sits 0.095 um above y
    set top [expr {$y + $w / 2.0 + 0.095}]
    set bottom [expr {$y - $w / 2.0 + 0.095}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes $k]
        set xs [expr {$x + ($k - $nf / 2.0) * $p}]
        keep m2 $net [expr {$xs - 0.1}] [expr {$bottom + 0.03}] [expr {$xs + 0.1}] [expr {$top - 0.03}]
        if {$net eq "-"} continue
        set yt [track $up $net $xs]
        rect m2 $net [expr {$xs - 0.1}] [expr {$top - 0.3}] [expr {$xs + 0.1}] $yt
        via via2 $net $xs $yt
    }
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}]
        set half [expr {max(0.1, $l / 2.0 - 0.11)}]
        keep m2 $net [expr {$xg - $half}] [expr {$bottom - 0.365}] [expr {$xg + $half}] [expr {$bottom - 0.075}]
        set key [expr {[dict exists $chan $down $net.g] ? "$net.g" : $net}]
        set yt [track $down $key $xg]
        rect m2 $net [expr {$xg - 0.1}] [expr {$bottom - 0.3}] [expr {$xg + 0.1}] $yt
        via via2 $net $xg $yt
    }
}

# A substrate (psd) or well (nsd) tap strip with one connection to the net's track
proc tap {kind net x1 x2 y up xc} {
    set d [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set c [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rect $d $net $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    box values [g [expr {$x1 + 0.07}]]um [g [expr {$y - 0.2}]]um [g [expr {$x2 - 0.07}]]um [g [expr {$y + 0.2}]]um
    paint $c
    rect m1 $net [expr {$x1 + 0.02}] [expr {$y - 0.25}] [expr {$x2 - 0.02}] [expr {$y + 0.25}]
    via via1 $net $xc $y
    set yt [track $up $net $xc]
    rect m2 $net [expr {$xc - 0.1}] $y [expr {$xc + 0.1}] $yt
    via via2 $net $xc $yt
}

# ---- Channels, tracks and risers ---------------------------------------------------------

# A channel: one Metal3 track for each net (NET.g: a second one for gates), upwards from y
# at a pitch of 0.8 um; the nets of one group share a height and must keep apart in x
proc channel {name y nets} {
    global chan
    set k 0
    foreach group $nets {
        foreach net $group {dict set chan $name $net [list [expr {$y + 0.8 * $k}] {}]}
        incr k
    }
    return [expr {$y + 0.8 * ($k - 1)}]
}

proc track {name net x} {
    global chan
    if {![dict exists $chan $name $net]} {error "channel $name has no track for $net"}
    lassign [dict get $chan $name $net] y xs
    dict set chan $name $net [list $y [concat $xs $x]]
    return $y
}

# A Metal4 riser at x between y1 and y2, with a via onto each of the net's tracks there
# (it runs only as far as those tracks, to keep the net's capacitance down, unless whole)
proc riser {net x y1 y2 {whole 0} {width 0.6}} {
    global chan
    set ys {}
    dict for {name tracks} $chan {
        foreach key [list $net $net.g] {
            if {![dict exists $tracks $key]} continue
            set y [lindex [dict get $tracks $key] 0]
            if {$y >= $y1 && $y <= $y2} {
                track $name $key $x
                via via3 $net $x $y
                lappend ys $y
            }
        }
    }
    if {[llength $ys] == 0} {error "riser $net at $x meets none of its tracks"}
    set ys [lsort -real [concat $ys [expr {$whole ? [list $y1 $y2] : {}}]]]
    rect m4 $net [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.3}]
}

# A short Metal4 drop from (x, y) onto the net's track in a channel
proc down {net x y name {width 0.6}} {
    set yt [track $name $net $x]
    rect m4 $net [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $yt
    via via3 $net $x $yt
}

proc tracks {} {
    global chan
    dict for {name nets} $chan {
        dict for {key entry} $nets {
            set net [lindex [split $key .] 0]
            lassign $entry y xs
            if {[llength $xs] == 0} continue
            set xs [lsort -real $xs]
            rect m3 $net [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
        }
    }
}

# Stripes and gates of a row of two-finger units that share their outer stripes (src): each
# letter of pattern is a unit, kinds maps it to {drain gate}; ends adds a shorted dummy finger
# at each end (outer stripe and gate on dummy)
proc fingers {pattern kinds src {dummy ""}} {
    set stripes [list $src]
    set gates {}
    if {$dummy ne ""} {set stripes [list $dummy $src]; set gates [list $dummy]}
    foreach letter [split $pattern ""] {
        lassign [dict get $kinds $letter] drain gate
        lappend stripes $drain $src
        lappend gates $gate $gate
    }
    if {$dummy ne ""} {lappend stripes $dummy; lappend gates $dummy}
    return [list $stripes $gates]
}

# MIM capacitor cell of side a (um), top plate first: top tab below the plate, bottom tab to
# its right; returns the places where the two plates reach Metal4
proc mim {top bottom a x y {tabs 1}} {
    set name [string map {. p} "mim_a$a"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $a l $a doports 0]]
        load $::topcell -silent
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    set h [expr {$a / 2.0}]
    keep m5 $bottom [expr {$x - $h - 0.6}] [expr {$y - $h - 0.6}] [expr {$x + $h + 0.6}] [expr {$y + $h + 0.6}]
    keep m6 $top [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
    if {!$tabs} return
    rect m6 $top [expr {$x - 0.82}] [expr {$y - $h + 0.2}] [expr {$x + 0.82}] [expr {$y - $h - 2.9}]
    via via5 $top $x [expr {$y - $h - 2.2}] 0.62
    via via4 $top $x [expr {$y - $h - 2.2}] 0.4
    set xb [expr {$x + $h - 1.0}]
    rect m5 $bottom [expr {$xb - 0.5}] [expr {$y - $h}] [expr {$xb + 0.5}] [expr {$y - $h - 2.6}]
    via via4 $bottom $xb [expr {$y - $h - 2.2}] 0.4
    return [list $x [expr {$y - $h - 2.2}] $xb [expr {$y - $h - 2.2}]]
}

# ---- Checks -------------------------------------------------------------------------------

# Stop on any two wires of different nets on one layer closer than its spacing
proc check {} {
    global wires
    set space {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64 m7 2.0 hvnsd 0.21 hvpsd 0.21}
    set bad 0
    foreach layer [dict keys $space] {
        set s [dict get $space $layer]
        set list [lsort -real -index 2 [lsearch -all -inline -index 0 $wires $layer]]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] _ na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] _ nb bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $s} break
                if {$na eq $nb || $na eq "-" || $nb eq "-"} continue
                set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
                if {hypot($dx, $dy) < $s - 1e-6} {
                    puts "CHECK $layer: $na ($ax1 $ay1 $ax2 $ay2) near $nb ($bx1 $by1 $bx2 $by2)"
                    incr bad
                }
            }
        }
    }
    return $bad
}

# ---- ota1 ----------------------------------------------------------------------------------

# Rows run across the axis of symmetry x = 0 (ox in the block): the N half (FN, SN, OUTN)
# left, the P half (FP, SP, OUTP) right; NMOS at the bottom, PMOS in one well at the top.
proc ota {ox oy low} {
    global chan
    # Half width of the rows (taps, well, risers): the mirror row's 62 fingers and M2 set it
    set hw 49

    # Small NMOS: CMFB switches, power-down pull-downs (the tail's at the right end, beside
    # its riser), the VCN stack's triode device
    set y [expr {$oy + [channel g0 $oy {P1 P2 PD VCN}] - $oy + 0.9}]
    set small {
        -18.5 CBN VBN P2 -16.5 CBN CMC P1 -14.5 CTN VCM P2 -12.5 CTN OUTN P1
        -10.5 OUTN VSS PD -8.5 FN VSS PD -6 CMC VSS PD -3.5 VCN VSS PD
        3.5 VBN VSS PD 8.5 VSS FP PD 10.5 VSS OUTP PD 12.5 OUTP CTP P1
        14.5 VCM CTP P2 16.5 CMC CBP P1 18.5 VBN CBP P2 20.5 VSS TAIL PD
    }
    set top [expr {$y + 1.0}]
    set c0 [expr {$top + 1.6}]
    set end [channel c0 $c0 {{CBN CBP} {CTN CTP} VCM {OUTN OUTP} {CMC TAIL} {FN FP} VCS VCN VSS VBN}]
    foreach {x a b gate} $small {
        mos nmos 1 0.45 1 [expr {$ox + $x}] [expr {$y + 0.5}] [list $a $b] $gate c0 g0
    }
    mos nmos 1 4 1 $ox [expr {$y + 0.5}] {VCS VSS} VCN c0 g0
    tap p VSS [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c0 [expr {$ox - $hw + 0.5}]

    # Sinks M12 (A, FN) and M13 (B, FP) in two rows of 18 fingers, crossed for a common
    # centroid; the VBN diode M3 and M7 close the first row, shorted dummies the second
    set y [expr {$end + 1.7}]
    lassign [fingers ABBAABBAA {A {FN VBN} B {FP VBN}} VSS] stripes gates
    set top [expr {$y + 2}]
    set end [channel c1 [expr {$top + 1.6}] {VBN VCP FN FP VSS VBN.g}]
    mos nmos 2 4 20 $ox [expr {$y + 1}] [concat VBN $stripes VCP] [concat VBN $gates VBN] c1 c0
    tap p VSS [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c1 [expr {$ox - $hw + 0.5}]

    set y [expr {$end + 0.9}]
    lassign [fingers BAABBAABB {A {FN VBN} B {FP VBN}} VSS VSS] stripes gates
    set top [expr {$y + 2}]
    set end [channel c2 [expr {$top + 1.6}] {FN FP VSS CMC}]
    mos nmos 2 4 20 $ox [expr {$y + 1}] $stripes $gates c2 c1
    tap p VSS [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c2 [expr {$ox - $hw + 0.5}]

    # CMFB sinks M14 (A, FN) and M15 (B, FP)
    set y [expr {$end + 0.9}]
    lassign [fingers ABBAABBAABBA {A {FN CMC} B {FP CMC}} VSS VSS] stripes gates
    set top [expr {$y + 1}]
    set end [channel c3 [expr {$top + 1.6}] {FN FP VSS VCN}]
    mos nmos 1 2 26 $ox [expr {$y + 0.5}] $stripes $gates c3 c2
    tap p VSS [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c3 [expr {$ox - $hw + 0.5}]

    # NMOS cascodes M16, M17 mirrored, VCN diode M5 on the axis
    set y [expr {$end + 0.9}]
    set top [expr {$y + 6}]
    set end [channel c4 [expr {$top + 1.6}] {{FN FP} {OUTN OUTP} VCS VCN VSS VCP}]
    mos nmos 6 0.7 6 [expr {$ox - 7}] [expr {$y + 3}] {FN OUTN FN OUTN FN OUTN FN} VCN c4 c3
    mos nmos 6 0.7 6 [expr {$ox + 7}] [expr {$y + 3}] {FP OUTP FP OUTP FP OUTP FP} VCN c4 c3
    mos nmos 3 0.7 1 $ox [expr {$y + 1.5}] {VCS VCN} VCN c4 c3
    tap p VSS [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c4 [expr {$ox - $hw + 0.5}]
    set well [expr {$end + 0.2}]

    # PMOS cascodes M18, M19 mirrored
    set y [expr {$end + 0.9}]
    set top [expr {$y + 10}]
    set end [channel c5 [expr {$top + 1.6}] {{SN SP} {OUTN OUTP} AVDD VGNA TAIL VGPA}]
    mos pmos 10 0.5 8 [expr {$ox - 7}] [expr {$y + 5}] {SN OUTN SN OUTN SN OUTN SN OUTN SN} VCP c5 c4
    mos pmos 10 0.5 8 [expr {$ox + 7}] [expr {$y + 5}] {SP OUTP SP OUTP SP OUTP SP OUTP SP} VCP c5 c4
    tap n AVDD [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c5 [expr {$ox - $hw + 0.5}]

    # Input pair M10 (A, INP = VGNA) and M11 (B, INN = VGPA): ABBA units, one centroid
    set y [expr {$end + 0.9}]
    lassign [fingers [string repeat ABBA 12] {A {FN VGNA} B {FP VGPA}} TAIL TAIL] stripes gates
    set top [expr {$y + 10}]
    set end [channel c6 [expr {$top + 1.6}] {FN FP TAIL AVDD IB}]
    mos pmos 10 0.5 98 $ox [expr {$y + 5}] $stripes $gates c6 c5
    tap n AVDD [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c6 [expr {$ox - $hw + 0.5}]

    # Mirror row on IB: diode M1 and M4 at the ends, top sources M20 (SN) and M21 (SP)
    # either side of the tail M9; M2 apart
    set y [expr {$end + 0.9}]
    lassign [fingers [string repeat N 5][string repeat T 20][string repeat P 5] \
                 {N {SN IB} T {TAIL IB} P {SP IB}} AVDD] stripes gates
    set top [expr {$y + 10}]
    set end [channel c7 [expr {$top + 1.6}] {VBN VCN IB {SN SP} TAIL AVDD VCP P1B P2B PDB}]
    mos pmos 10 1 62 $ox [expr {$y + 5}] [concat IB $stripes VCN] [concat IB $gates IB] c7 c6
    mos pmos 10 1 1 [expr {$ox - 46}] [expr {$y + 5}] {VBN AVDD} IB c7 c6
    tap n AVDD [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c7 [expr {$ox - $hw + 0.5}]

    # Small PMOS: CMFB switches, power-down pull-ups, the VCP diode M8
    set y [expr {$end + 0.9}]
    set small {
        -18.5 CBN VBN P2B 2 -16.5 CBN CMC P1B 2 -14.5 CTN VCM P2B 2 -12.5 CTN OUTN P1B 2
        -10.5 SN AVDD PDB 1 10.5 AVDD SP PDB 1 12.5 OUTP CTP P1B 2 14.5 VCM CTP P2B 2
        16.5 CMC CBP P1B 2 18.5 VBN CBP P2B 2 -3 IB AVDD PDB 1 3 AVDD VCP PDB 1
    }
    set top [expr {$y + 2}]
    set end [channel c8 [expr {$top + 1.6}] {{CBN CBP} {CTN CTP} VCM {OUTN OUTP} CMC {SN SP} IB VCP VBN AVDD}]
    foreach {x a b gate w} $small {
        mos pmos $w 0.45 1 [expr {$ox + $x}] [expr {$y + $w / 2.0}] [list $a $b] $gate c8 c7
    }
    mos pmos 1.4 1 1 $ox [expr {$y + 0.7}] {AVDD VCP} VCP c8 c7
    tap n AVDD [expr {$ox - $hw}] [expr {$ox + $hw}] [expr {$top + 0.9}] c8 [expr {$ox - $hw + 0.5}]
    rect nwell AVDD [expr {$ox - $hw - 1}] $well [expr {$ox + $hw + 1}] [expr {$top + 2.0}]

    # CMFB capacitors C1..C4 above the well: sense caps on CMC inside, refresh caps outside
    set y [expr {$end + 9.5}]
    foreach {x top bottom} {-18 CBN CTN -6 CMC OUTN 6 CMC OUTP 18 CBP CTP} {
        lassign [mim $top $bottom 9 [expr {$ox + $x}] $y] xt yt xb yb
        down $top $xt $yt c8
        down $bottom $xb $yb c8
    }
    set capstop [expr {$y + 5.1}]

    # Risers: the N half's nets left, the P half's mirrored right, shared nets by their use;
    # they reach down to low, where the switches' channels meet them
    set x [expr {$ox - $hw - 1}]
    foreach net {FN OUTN SN CTN CBN CMC VCM VSS AVDD IB P1 P2 PD P1B P2B PDB VGNA VGPA} {
        riser $net $x $low $capstop
        set x [expr {$x - 1.2}]
    }
    set x [expr {$ox + $hw + 1}]
    foreach net {FP OUTP SP CTP CBP TAIL VBN VCN VCS VCP} {
        riser $net $x $low $capstop
        set x [expr {$x + 1.2}]
    }
    return $capstop
}

# ---- sc_int1 switches ----------------------------------------------------------------------

# One NMOS and one PMOS row under the array, mirrored about xm: the N side's groups left, the
# P side's right, the top-plate group next to the axis, DAC units 0, 1, 2 outwards. Each
# group: sampling switch, DAC switch to the unit's own reference (d), DAC switch to the other
# (d's partner), from the axis outwards.
proc switches {xm y} {
    global chan
    # Top-plate tracks keep to one side of VSS, bottom plates and outputs to the other, so
    # that no DAC unit's bottom plate couples into a top plate; each half's top plate lies
    # beside its own virtual ground, and a VSS track shields both from the PMOS gates
    set end [channel sg $y {P1 DP0 DP1 DP2 DN0 DN1 DN2 P1E P2 RSTI}]
    set bottom [expr {$end + 0.9}]
    set top [expr {$bottom + 5}]
    set sa [expr {$top + 1.6}]
    set end [channel sa $sa {OUTP INP INN VREFP VREFN BN0 BP0 BN1 BP1 BN2 BP2 OUTN VSS TP VGP
        VCM TN VGN VSS.g P1B DPB0 DPB1 DPB2 DNB0 DNB1 DNB2 P1EB P2B RSTIB}]
    track sa VSS.g [expr {$xm - 50}]
    track sa VSS.g [expr {$xm + 50}]
    set well [expr {$end + 0.2}]
    set pbottom [expr {$end + 0.9}]
    set ptop [expr {$pbottom + 10}]
    set sb [expr {$ptop + 1.6}]
    set end [channel sb $sb {OUTP INP INN VREFP VREFN BN0 BP0 BN1 BP1 BN2 BP2 OUTN VSS TP VGP
        VCM TN VGN AVDD}]

    foreach side {P N} sign {1 -1} {
        set in [expr {$side eq "P" ? "INP" : "INN"}]
        set own [expr {$side eq "P" ? "VREFP" : "VREFN"}]
        set other [expr {$side eq "P" ? "VREFN" : "VREFP"}]
        set t T$side
        set vg VG$side
        set out OUT$side

        # Top plate: bottom-plate sampling to VCM (P1E), to the virtual ground (P2), reset
        set x [expr {$xm + $sign * 8}]
        mos nmos 5 0.45 2 [expr {$x - $sign * 3.5}] [expr {$bottom + 2.5}] [list VCM $t VCM] P1E sa sg
        mos nmos 5 0.45 4 $x [expr {$bottom + 2.5}] [list $vg $t $vg $t $vg] P2 sa sg
        mos nmos 2 0.45 1 [expr {$x + $sign * 3.5}] [expr {$bottom + 1}] [list $vg $out] RSTI sa sg
        mos pmos 10 0.45 2 [expr {$x - $sign * 3.5}] [expr {$pbottom + 5}] [list VCM $t VCM] P1EB sb sa
        mos pmos 10 0.45 4 $x [expr {$pbottom + 5}] [list $vg $t $vg $t $vg] P2B sb sa
        mos pmos 4 0.45 1 [expr {$x + $sign * 3.5}] [expr {$pbottom + 2}] [list $vg $out] RSTIB sb sa

        # DAC units: input, own reference by DP, other reference by DN
        foreach k {0 1 2} {
            set x [expr {$xm + $sign * (20 + 12 * $k)}]
            set b B$side$k
            mos nmos 3 0.45 1 [expr {$x - $sign * 2.6}] [expr {$bottom + 1.5}] [list $in $b] P1 sa sg
            mos nmos 5 0.45 2 $x [expr {$bottom + 2.5}] [list $own $b $own] DP$k sa sg
            mos nmos 5 0.45 2 [expr {$x + $sign * 2.9}] [expr {$bottom + 2.5}] [list $other $b $other] DN$k sa sg
            mos pmos 6 0.45 1 [expr {$x - $sign * 2.6}] [expr {$pbottom + 3}] [list $in $b] P1B sb sa
            mos pmos 10 0.45 2 $x [expr {$pbottom + 5}] [list $own $b $own] DPB$k sb sa
            mos pmos 10 0.45 2 [expr {$x + $sign * 2.9}] [expr {$pbottom + 5}] [list $other $b $other] DNB$k sb sa
        }
    }
    tap p VSS [expr {$xm - 50}] [expr {$xm + 50}] [expr {$top + 0.9}] sa [expr {$xm - 49.5}]
    tap n AVDD [expr {$xm - 50}] [expr {$xm + 50}] [expr {$ptop + 0.9}] sb [expr {$xm - 49.5}]
    rect nwell AVDD [expr {$xm - 51}] $well [expr {$xm + 51}] [expr {$ptop + 2.0}]

    # Risers between the two channels: N side's nets left, P side's right
    set x 3
    foreach net {INN BN0 BN1 BN2 VREFN} {
        riser $net $x $sa $end
        set x [expr {$x + 1.2}]
    }
    set x 164
    foreach net {INP BP0 BP1 BP2 VREFP} {
        riser $net $x $sa $end
        set x [expr {$x + 1.2}]
    }
    return [list $sa $end]
}

# ---- Capacitor array -----------------------------------------------------------------------

# Units of 23.5 um on a 26 um by 32.32 um pitch, 7 by 5 with the outer ring dummy. The 15 inner
# places hold Cs1 and Ci1 of both halves, each half's three units on the array's centre, so a
# linear gradient cancels in every group; DAC unit k's P and N halves (CSPk, CSNk) sit point
# symmetric about the centre, so each DAC element, as it acts (both halves averaged), is
# centred too. Three inner places are dummies. Core places (column, row) from bottom left:
#   row 2:  CIP   dummy  CIN   CSP1  CSN0
#   row 1:  CIN   CSN2   dummy CSP2  CIP
#   row 0:  CSP0  CSN1   CIP   dummy CIN
# Top plates reach TopMetal2 tracks in the gaps between rows on TopMetal1 tabs (the P half's
# TP and VGP in the first and third gap, the N half's in the second and fourth, so that no
# gap holds both halves); bottom plates drop on Metal4 to the
# switches' channel below, under the units of their column.
proc capacitors {ax ay risers} {
    set core {
        0 0 TP BP0 1 0 TN BN1 2 0 VGP OUTP 3 0 - - 4 0 VGN OUTN
        0 1 VGN OUTN 1 1 TN BN2 2 1 - - 3 1 TP BP2 4 1 VGP OUTP
        0 2 VGP OUTP 1 2 - - 2 2 VGN OUTN 3 2 TP BP1 4 2 TN BN0
    }
    set px 26.0
    set py 32.32
    foreach {cc rr top bottom} $core {
        set plates([expr {$cc + 1}],[expr {$rr + 1}]) [list $top $bottom]
    }
    for {set c 0} {$c < 7} {incr c} {
        for {set r 0} {$r < 5} {incr r} {
            set xc($c) [expr {$ax + 12.35 + $px * $c}]
            set yc($r) [expr {$ay + 12.35 + $py * $r}]
            lassign {VSS VSS} top bottom
            if {[info exists plates($c,$r)] && [lindex $plates($c,$r) 0] ne "-"} {
                lassign $plates($c,$r) top bottom
            }
            mim $top $bottom 23.5 $xc($c) $yc($r) 0
        }
    }

    # TopMetal2 tracks: the lower and upper one of each gap
    set nets {0 {TP VGP} 1 {TN VGN} 2 {TP VGP} 3 {TN VGN}}
    for {set i 0} {$i < 4} {incr i} {
        set yl [expr {$yc($i) + 11.55}]
        set t($i,[lindex [dict get $nets $i] 0]) [expr {$yl + 2.61}]
        set t($i,[lindex [dict get $nets $i] 1]) [expr {$yl + 6.61}]
    }

    foreach {cc rr top bottom} $core {
        set c [expr {$cc + 1}]
        set r [expr {$rr + 1}]
        set x $xc($c)
        set y $yc($r)
        set line [expr {$x + ($rr - 1) * 5}]
        if {$top eq "-"} {
            # Dummy: top plate to bottom plate through a tab into the gap that has no tabs
            set side [dict get {0 -1 1 1 2 1} $rr]
            set edge [expr {$y + $side * 12.35}]
            rect m5 VSS [expr {$x - 0.5}] [expr {$edge - $side * 0.5}] [expr {$x + 0.5}] [expr {$edge + $side * 2.2}]
            rect m6 VSS [expr {$x - 0.82}] [expr {$edge - $side * 1.3}] [expr {$x + 0.82}] [expr {$edge + $side * 2.6}]
            via via5 VSS $x [expr {$edge + $side * 1.6}] 0.62
            via via4 VSS $line $y 0.4
            down VSS $line $y sb
            continue
        }
        # Top plate tab: the P half's down in rows 0 and 2, the N half's down in row 1
        set up [expr {($top in {TP VGP}) == ($rr == 1)}]
        set gap [expr {$up ? $r : $r - 1}]
        set ty $t($gap,$top)
        set tx [expr {$up ? $x - 4 : $x + 4}]
        set edge [expr {$up ? $y + 11.05 : $y - 11.05}]
        set end [expr {$up ? $ty + 0.95 : $ty - 0.95}]
        rect m6 $top [expr {$tx - 0.95}] $edge [expr {$tx + 0.95}] $end
        via via6 $top $tx $ty 1.9
        lappend reach($gap,$top) $tx
        via via4 $bottom $line $y 0.4
        down $bottom $line $y sb
    }

    # Tracks to the risers right of the array, and down to Metal4 there
    foreach key [array names reach] {
        lassign [split $key ,] gap net
        set xr [dict get $risers $net]
        set xs [lsort -real $reach($key)]
        rect m7 $net [expr {[lindex $xs 0] - 1.0}] [expr {$t($key) - 1.0}] [expr {$xr + 1.0}] [expr {$t($key) + 1.0}]
        via via6 $net $xr $t($key) 1.9
        via via5 $net $xr $t($key) 0.62
        via via4 $net $xr $t($key) 0.4
    }

    # Dummy ring: plates joined around the ring, top to bottom at one bridge, one line to VSS
    for {set c 0} {$c < 6} {incr c} {
        foreach r {0 4} {
            set x [expr {$xc($c) + 13.0}]
            rect m5 VSS [expr {$x - 1.2}] [expr {$yc($r) - 3}] [expr {$x + 1.2}] [expr {$yc($r) + 3}]
            rect m6 VSS [expr {$x - 2.0}] [expr {$yc($r) - 3}] [expr {$x + 2.0}] [expr {$yc($r) + 3}]
        }
    }
    for {set r 0} {$r < 4} {incr r} {
        foreach c {0 6} {
            set y [expr {$yc($r) + $py / 2}]
            rect m5 VSS [expr {$xc($c) - 3}] [expr {$y - $py / 2 + 11.8}] [expr {$xc($c) + 3}] [expr {$y + $py / 2 - 11.8}]
            rect m6 VSS [expr {$xc($c) - 3}] [expr {$y - $py / 2 + 11.0}] [expr {$xc($c) + 3}] [expr {$y + $py / 2 - 11.0}]
        }
    }
    via via5 VSS [expr {$xc(0) + 13.0}] $yc(0) 0.62
    via via4 VSS [expr {$ax + 20}] $yc(0) 0.4
    down VSS [expr {$ax + 20}] $yc(0) sb
    return [list $t(3,VGN) [expr {$ay + 4 * $py + 24.7}]]
}

# ---- integ1 --------------------------------------------------------------------------------

proc trackpin {net text} {
    global chan
    foreach name {sa sb sg} {
        if {[dict exists $chan $name $net]} {
            lassign [dict get $chan $name $net] y xs
            set x [g [expr {[lindex [lsort -real $xs] 0] - 0.22}]]
            box values ${x}um [g $y]um ${x}um [g $y]um
            label $text FreeSans 0.3 0 0 0 c metal3
            return
        }
    }
    error "no track for $net"
}

proc riserpin {net text} {
    global wires
    set best {}
    foreach wire $wires {
        lassign $wire l n x1 y1 x2 y2
        if {$l eq "m4" && $n eq $net && ($best eq "" || $y2 - $y1 > [lindex $best 3] - [lindex $best 1])} {
            set best [lrange $wire 2 end]
        }
    }
    if {$best eq ""} {error "no riser for $net"}
    lassign $best x1 y1 x2 y2
    box values [g [expr {($x1 + $x2) / 2}]]um [g [expr {$y2 - 0.3}]]um [g [expr {($x1 + $x2) / 2}]]um [g [expr {$y2 - 0.3}]]um
    label $text FreeSans 0.3 0 0 0 c metal4
}

proc integ1 {} {
    global chan
    set chan {}
    # Top-plate risers: each half's pair together, the halves apart
    set risers {TP 183 VGP 185 TN 190 VGN 192}
    lassign [switches 90.35 0] sa sb
    set ay [expr {$sb + 4}]
    lassign [capacitors 0 $ay $risers] ttop atop
    dict for {net x} $risers {riser $net $x $sa [expr {$ttop + 1}] 1}
    ota 272 $ay -0.4
    tracks

    # Ports, then the inner nets that benches probe, by their names in the schematic
    foreach net {INP INN VCM VREFP VREFN P1 P1B P1E P1EB P2 P2B RSTI RSTIB DP0 DPB0 DN0 DNB0
                 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 AVDD VSS} {
        trackpin $net $net
    }
    foreach net {VGP VGN VGPA VGNA OUTP OUTN IB PD PDB} {riserpin $net $net}
    foreach net {TP TN} {riserpin $net xnet/[string tolower $net]}
    foreach net {BP0 BP1 BP2 BN0 BN1 BN2} {trackpin $net xnet/[string tolower $net]}
    foreach net {VBN CMC FP FN} {riserpin $net xota/[string tolower $net]}
}

# ---- Run ----------------------------------------------------------------------------------

set topcell integ1
puts "integ1: drawing"
load integ1 -silent
integ1
set bad [check]
if {$bad} {puts "integ1: $bad wiring conflicts"; quit -noprompt}
select top cell
lassign [box values] x1 y1 x2 y2
puts "integ1: [format {%.1f x %.1f um} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
puts "integ1: writing $out"
gds write $out
quit -noprompt
