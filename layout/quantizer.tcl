# ----------------------------------------------------------------------------
# quantizer.tcl  Layout of the preamplifier, latches and clock buffer
# ----------------------------------------------------------------------------

drc off
set cellname quantizer
load $cellname

# ----------------------------------------------------------------------------
# Drawing helpers, in microns
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    rect $layer [expr {min($x1, $x2) - $width/2}] [expr {$y - $width/2}] [expr {max($x1, $x2) + $width/2}] [expr {$y + $width/2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width/2}] [expr {min($y1, $y2) - $width/2}] [expr {$x + $width/2}] [expr {max($y1, $y2) + $width/2}]
}

# Each metal gets a pad 0.46 um long across or along the wire (h or v), for
# the 0.05 um end caps of V1.c1 to V3.c1. The cuts are painted last, because
# metal painted over a cut would erase it.
set cuts {}
proc via {level x y {lower v} {upper v}} {
    foreach layer [list m$level m[expr {$level + 1}]] direction [list $lower $upper] {
        lassign [expr {$direction eq "v" ? {0.13 0.23} : {0.23 0.13}}] dx dy
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    lappend ::cuts [list via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# Reads the terminals of a generated cell: {port x y bottom top} in microns,
# where bottom and top bound the contact strip under the label.
proc terminals {cell} {
    global terminals
    if {[info exists terminals($cell)]} { return $terminals($cell) }
    load $cell
    save $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    load $::cellname
    set layer ""
    set shapes {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {metal1 ndiffc pdiffc polycont} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y port]} {
            set bottom $y
            set top $y
            foreach shape $shapes {
                lassign $shape x1 y1 x2 y2
                if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                    set bottom [expr {min($bottom, $y1)}]
                    set top [expr {max($top, $y2)}]
                }
            }
            lappend found [list $port [expr {$x*0.005}] [expr {$y*0.005}] [expr {$bottom*0.005}] [expr {$top*0.005}]]
        }
    }
    return [set terminals($cell) $found]
}

# Places a generated cell so that the terminal named anchor lands on x y,
# flipped left to right if asked. term(NAME,PORT) is {x y bottom top}.
proc place {name cell x y flip anchor} {
    global term
    set sign [expr {$flip ? -1 : 1}]
    set list [terminals $cell]
    foreach entry $list {
        if {[lindex $entry 0] eq $anchor} { set y0 [expr {$y - [lindex $entry 2]}] }
    }
    box 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent $x $y0
    } else {
        getcell $cell child 0 0 parent $x $y0
    }
    identify $name
    foreach entry $list {
        lassign $entry port px py bottom top
        set term($name,$port) [list [expr {$x + $sign*$px}] [expr {$y0 + $py}] [expr {$y0 + $bottom}] [expr {$y0 + $top}]]
    }
}

# A MOS device with its gate contact at x ygate, on the side named (top or
# bottom of the channel).
proc mos {name type w l x ygate flip side} {
    set ::side($name) $side
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 guard 0 \
                  topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] viasrc 0 viadrn 0 viagate 0]
    place $name $cell $x $ygate $flip G
}

proc at {name port {index 0}} { lindex $::term($name,$port) $index }

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------

# Via1 at the end of a source or drain strip away from the gate
proc sdvia {name port} {
    if {$::side($name) eq "top"} {
        set y [expr {[at $name $port 2] - 0.07}]
    } else {
        set y [expr {[at $name $port 3] + 0.07}]
    }
    via 1 [at $name $port] $y
    return $y
}

# Strip to a rail, on metal1
proc tie {name port yrail} {
    set end [expr {$::side($name) eq "top" ? [at $name $port 2] : [at $name $port 3]}]
    vwire m1 [at $name $port] $end $yrail
}

# Strip down or up to a track, on metal2
proc drop {name port ytrack} {
    set x [at $name $port]
    vwire m2 $x [sdvia $name $port] $ytrack
    via 2 $x $ytrack v h
}

# Metal2 between the strips of a pMOS and an nMOS; a jog at ymid if they
# are not aligned
proc dlink {p pport n nport {ymid 0}} {
    set yp [sdvia $p $pport]
    set yn [sdvia $n $nport]
    set xp [at $p $pport]
    set xn [at $n $nport]
    if {abs($xp - $xn) < 0.001} {
        vwire m2 $xp $yn $yp
    } else {
        vwire m2 $xn $yn $ymid
        hwire m2 $ymid $xn $xp
        vwire m2 $xp $ymid $yp
    }
}

# Metal1 from a gate contact to y. It starts flush with the contact's
# centre, so that it keeps the contact's 0.21 um from the strips.
proc gwire {x ygate y} {
    set end [expr {$y > $ygate ? $y + 0.13 : $y - 0.13}]
    rect m1 [expr {$x - 0.13}] $ygate [expr {$x + 0.13}] $end
}

# Shared gate of a pMOS over an nMOS, bent at ymid where the two are not aligned
proc glink {p n ymid} {
    set xn [at $n G]
    set xp [at $p G]
    gwire $xn [at $n G 1] $ymid
    hwire m1 $ymid $xn $xp
    gwire $xp [at $p G 1] $ymid
}

# Gate link to a via1 beside it, at y
proc jog {name dx y} {
    set x [at $name G]
    hwire m1 $y $x [expr {$x + $dx}]
    via 1 [expr {$x + $dx}] $y h v
    return [expr {$x + $dx}]
}

# Lone gate contact to a via1 beside it, at the contact's own height. The
# wire is narrow to keep 0.18 um from the strips.
proc side_jog {name dx} {
    set x [at $name G]
    set y [at $name G 1]
    hwire m1 $y $x [expr {$x + $dx}] 0.16
    via 1 [expr {$x + $dx}] $y h v
    return $y
}

# Gate contact to a via1 straight above or below it
proc stub {name dy} {
    set x [at $name G]
    set y [at $name G 1]
    gwire $x $y [expr {$y + $dy}]
    via 1 $x [expr {$y + $dy}]
    return [expr {$y + $dy}]
}

proc riser {x y1 y2} {
    vwire m2 $x $y1 $y2
    via 2 $x $y2 v h
}

proc track {y x1 x2} { hwire m3 $y [expr {min($x1, $x2) - 0.1}] [expr {max($x1, $x2) + 0.1}] }

# Larger metal2 and metal3 under a via stack, for the 0.144 um2 of M2.d and M3.d
proc stack {x y} {
    foreach layer {m2 m3} { rect $layer [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}] }
}

proc jump {x y1 y2} {
    via 3 $x $y1 h v
    via 3 $x $y2 h v
    vwire m4 $x $y1 $y2
}

# Dummy with drain, gate and source joined on metal1
proc blob {name} {
    set left [expr {min([at $name D], [at $name S]) - 0.13}]
    set right [expr {max([at $name D], [at $name S]) + 0.13}]
    set bottom [expr {min([at $name D 2], [at $name G 1] - 0.08)}]
    set top [expr {max([at $name D 3], [at $name G 1] + 0.08)}]
    rect m1 $left $bottom $right $top
}

proc rail {y x1 x2} { rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

proc taps {kind y x1 x2} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend ::cuts [list $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom: preamplifier (A), StrongARM (B), SR latch (C), slave
# latches and drivers (D), clock buffer (E). Every latch is mirrored about
# x = 0, the right half holding the set side (sa_on, q, sp_*, dp).
set left  -14.5
set right  14.5
set vssrail {0 14.3 29.9 38.3 50.6}
set vddrail {27.3 37.0 49.3 60.6}

# ----------------------------------------------------------------------------
# Preamplifier: tail mirror, input pair, loads
# ----------------------------------------------------------------------------

# Tail mirror MB1 (4 x 4u/1u) around the diode MB0, dummies at the ends
set gateA1 4.95
mos MB0 nmos 4 1 0 $gateA1 0 top
foreach {name x} {MB1a -5.2 MB1b -2.6 MB1c 2.6 MB1d 5.2 DA1l -7.8 DA1r 7.8} {
    mos $name nmos 4 1 $x $gateA1 [expr {$x < 0}] top
}
foreach name {MB0 MB1a MB1b MB1c MB1d} { tie $name S 0 }
foreach name {DA1l DA1r} {
    blob $name
    vwire m1 [expr {([at $name D] + [at $name S])/2}] 0 [at $name D 2] 1.64
}
hwire m1 $gateA1 -5.2 5.2 0.16
rect m1 [expr {[at MB0 D] - 0.13}] [expr {[at MB0 D 3] - 0.1}] 0 [expr {$gateA1 + 0.08}]

# ptail: mirror drains joined under the row, one riser in the middle. A
# second ptail track above gives an and ap the same neighbours.
set ptail 5.7
set an    6.3
set ap    6.9
set shield 7.5
foreach name {MB1a MB1b MB1c MB1d} { sdvia $name D }
hwire m2 [expr {[at MB1a D 2] - 0.07}] [at MB1a D] [at MB1d D]
riser 0 [expr {[at MB1a D 2] - 0.07}] $ptail

# Input pair, 4 fingers each of 3u/0.5u in ABBA ABBA order, dummies at the ends
set gateA2 10.75
set inp 11.75
set inn 12.35
set order {MI1 MI2 MI2 MI1}
foreach sign {-1 1} {
    foreach index {0 1 2 3} {
        set x [expr {$sign*(0.9 + 1.8*$index)}]
        set name [lindex $order $index][expr {$sign < 0 ? "l" : "r"}]$index
        mos $name nmos 3 0.5 $x $gateA2 [expr {$sign < 0}] top
        drop $name S $ptail
        via 2 [at $name S] $shield v h
        if {[string match MI1* $name]} {
            drop $name D $an
            riser $x [stub $name 0.45] $inp
        } else {
            drop $name D $ap
            riser $x [stub $name 0.45] $inn
        }
    }
    set dummy DA2[expr {$sign < 0 ? "l" : "r"}]
    mos $dummy nmos 3 0.5 [expr {$sign*8.1}] $gateA2 [expr {$sign < 0}] top
    blob $dummy
    vwire m1 [expr {$sign*8.1}] [at $dummy D 2] [at DA1[expr {$sign < 0 ? "l" : "r"}] D 3] 0.77
}
track $ptail -6.74 6.74
track $shield -6.74 6.74
track $inp -9.0 6.3
track $inn -6.3 9.0

# Loads R1 and R2, 0.5u x 24.7u rppd, with the supply end on top
# Magic writes no EXTBlock over an rppd, so the cell gets one as a mask hint,
# over its pSD.
set load [magic::gencell_makecell sg13g2::rppd w 0.5 l 24.7 m 1 nx 1 bar 0 guard 0]
load $load
property MASKHINTS_EXTBLOCK "-0.43 -12.96 0.43 12.96"
load $cellname
place R1 $load -17.5 [expr {$an - 0.5}] 0 R2
place R2 $load  17.5 [expr {$ap - 0.5}] 0 R2
riser [at R1 R2] [at R1 R2 1] $an
riser [at R2 R2] [at R2 R2 1] $ap
track $an -17.5 5.86
track $ap -5.86 17.5

# Supply ends of the loads to rail C of vdd
vwire m2 [at R1 R1] [at R1 R1 1] [lindex $vddrail 1]
hwire m2 [lindex $vddrail 1] [at R1 R1] -14.2
via 1 -14.2 [lindex $vddrail 1] h h
vwire m2 [at R2 R1] [at R2 R1 1] [lindex $vddrail 1]
hwire m2 [lindex $vddrail 1] [at R2 R1] 15.5
via 1 15.5 [lindex $vddrail 1] h h

# ib: gate line of the mirror, carried up on metal4 to the bleeders
set ibx 1.3
via 1 $ibx $gateA1 h v
via 2 $ibx $gateA1 v h
stack $ibx $gateA1

# ----------------------------------------------------------------------------
# StrongARM
# ----------------------------------------------------------------------------

# Tail bleeder MS12 below rail B
set gateMS12 13.45
mos MS12 nmos 0.15 10 0 $gateMS12 0 top
rect m1 [expr {[at MS12 D] - 0.5}] [at MS12 D 2] [at MS12 D] [at MS12 D 3]
set xtail [expr {[at MS12 D] - 0.38}]
via 1 $xtail [expr {([at MS12 D 2] + [at MS12 D 3])/2}] h v
rect m1 [at MS12 S] [at MS12 S 2] [expr {[at MS12 S] + 0.55}] [at MS12 S 3]
vwire m1 [expr {[at MS12 S] + 0.42}] [at MS12 S 3] [lindex $vssrail 1]
via 1 $ibx $gateMS12 h v
via 2 $ibx $gateMS12 v h
stack $ibx $gateMS12
jump $ibx $gateA1 $gateMS12

# Input pair MS9/MS10, 1u fingers in ABBA order, dummies, tail switch MS11
# in two halves. Gate contacts face down to the tracks from the preamp.
set gateB1 17.2
# an and ap lie on either side of clkm, so that the clock couples into both
# alike, and sa_dn and sa_dp on either side of sa_tail.
set anB   15.0
set clkmB 15.6
set apB   16.2
set sdp   19.1
set stail 19.7
set sdn   20.3
foreach sign {-1 1} {
    set flip [expr {$sign < 0}]
    set s [expr {$sign < 0 ? "l" : "r"}]
    mos MS9$s  nmos 1 0.13 [expr {$sign*1.2}] $gateB1 $flip bottom
    mos MS10$s nmos 1 0.13 [expr {$sign*3.6}] $gateB1 $flip bottom
    mos DB1$s  nmos 1 0.13 [expr {$sign*6.0}] $gateB1 $flip bottom
    mos MS11$s nmos 1 0.13 [expr {$sign*8.4}] $gateB1 [expr {!$flip}] bottom
    riser [expr {$sign*1.2}] [stub MS9$s -0.45] $apB
    riser [expr {$sign*3.6}] [stub MS10$s -0.45] $anB
    riser [expr {$sign*8.4}] [stub MS11$s -0.45] $clkmB
    drop MS9$s D $sdn
    drop MS9$s S $stail
    drop MS10$s D $sdp
    drop MS10$s S $stail
    drop MS11$s D $stail
    blob DB1$s
    vwire m1 [expr {$sign*6.0}] [lindex $vssrail 1] [at DB1$s D 2] 0.77
    rect m1 [expr {$sign*6.0}] [expr {[at MS11$s S 2] + 0.1}] [at MS11$s S] [expr {[at MS11$s S 3] - 0.1}]
}
track $apB -3.6 3.6
track $anB -3.6 3.6
track $clkmB -8.4 8.4
jump -2.0 $an $anB
jump  2.0 $ap $apB
vwire m2 $xtail [expr {([at MS12 D 2] + [at MS12 D 3])/2}] $stail
via 2 $xtail $stail v h
track $stail -8.655 8.655

# Cross-coupled pairs: MS5/MS6 under MS2/MS3, precharge MS1/MS4 and MS7/MS8
set gateB2 22.15
set gateB3 25.0
set bendB  22.75
set sonB   23.3
set clkmB3 23.8
set sopB   24.3
foreach sign {-1 1} {
    set flip [expr {$sign < 0}]
    set s [expr {$sign < 0 ? "l" : "r"}]
    set pair [expr {$sign < 0 ? "MS6 MS3 MS4 MS8" : "MS5 MS2 MS1 MS7"}]
    lassign $pair lower upper precharge tailpull
    mos $lower     nmos 1   0.13 [expr {$sign*2.0}] $gateB2 $flip top
    mos $upper     pmos 1   0.13 [expr {$sign*2.0}] $gateB3 $flip bottom
    mos $precharge pmos 0.5 0.13 [expr {$sign*4.4}] $gateB3 $flip bottom
    mos $tailpull  pmos 0.5 0.13 [expr {$sign*6.8}] $gateB3 $flip bottom
    dlink $upper D $lower D
    glink $upper $lower $bendB
    set y [expr {($sign > 0 ? $sopB : $sonB) - 0.55}]
    riser [jog $upper [expr {-$sign*0.8}] $y] $y [expr {$sign > 0 ? $sopB : $sonB}]
    drop $lower S [expr {$sign > 0 ? $sdn : $sdp}]
    drop $tailpull D [expr {$sign > 0 ? $sdn : $sdp}]
    foreach name [list $upper $precharge $tailpull] { tie $name S [lindex $vddrail 0] }
    foreach name [list $precharge $tailpull] {
        set y [side_jog $name [expr {$sign*0.8}]]
        riser [expr {[at $name G] + $sign*0.8}] $y $clkmB3
    }
    set y [expr {[at $upper D 3] + 0.35}]
    vwire m2 [at $precharge D] [sdvia $precharge D] $y
    hwire m2 $y [at $precharge D] [at $upper D]
    via 2 [at $upper D] [expr {$sign > 0 ? $sonB : $sopB}] v h
}
track $sdn [at MS10l D] [at MS7 D]
track $sdp [at MS8 D] [at MS10r D]
track $sonB -1.2 10.0
track $sopB -10.0 1.2
track $clkmB3 -7.6 7.6

# ----------------------------------------------------------------------------
# SR latch with its input buffers, and the stack bleeders
# ----------------------------------------------------------------------------

# Bleeders MQNC and MQBNC between rail B of vdd and rail C of vss
set gateBC 28.95
foreach sign {-1 1} {
    set name [expr {$sign < 0 ? "MQBNC" : "MQNC"}]
    mos $name nmos 0.15 10 [expr {$sign*6.0}] $gateBC [expr {$sign < 0}] top
    rect m1 [at $name D] [at $name D 2] [expr {$sign*0.3}] [at $name D 3]
    via 1 [expr {$sign*0.3}] [expr {([at $name D 2] + [at $name D 3])/2}]
    rect m1 [at $name S] [at $name S 2] [expr {[at $name S] + $sign*0.55}] [at $name S 3]
    vwire m1 [expr {[at $name S] + $sign*0.42}] [at $name S 3] [lindex $vssrail 2]
    via 1 [expr {$sign*$ibx}] $gateBC h v
    via 2 [expr {$sign*$ibx}] $gateBC v h
    stack [expr {$sign*$ibx}] $gateBC
}
jump $ibx $gateMS12 $gateBC
track $gateBC -$ibx $ibx

# Buffers MB1..MB4, NAND gates; q_mid and qb_mid strapped under the row
set gateC  31.95
set gateCP 34.8
set bendC  32.55
set levelC1 33.1
set levelC2 33.6
set levelC3 34.1
foreach sign {-1 1} {
    set flip [expr {$sign < 0}]
    if {$sign > 0} {
        lassign {MQNB MQPB MQNA MQPA MB2N MB2P MB1N MB1P} stackN feedP nandN nandP secondN secondP firstN firstP
    } else {
        lassign {MQBNB MQBPB MQBNA MQBPA MB4N MB4P MB3N MB3P} stackN feedP nandN nandP secondN secondP firstN firstP
    }
    mos $stackN  nmos 1   0.13 [expr {$sign*1.2}] $gateC  [expr {!$flip}] top
    mos $feedP   pmos 1   0.13 [expr {$sign*1.2}] $gateCP [expr {!$flip}] bottom
    mos $nandN   nmos 1   0.13 [expr {$sign*3.6}] $gateC  [expr {!$flip}] top
    mos $nandP   pmos 1   0.13 [expr {$sign*3.6}] $gateCP [expr {!$flip}] bottom
    mos $secondN nmos 0.5 0.13 [expr {$sign*6.0}] $gateC  $flip top
    mos $secondP pmos 1   0.13 [expr {$sign*6.0}] $gateCP $flip bottom
    mos $firstN  nmos 0.5 0.13 [expr {$sign*8.4}] $gateC  $flip top
    mos $firstP  pmos 1   0.13 [expr {$sign*8.4}] $gateCP $flip bottom

    foreach {upper lower} [list $feedP $stackN $nandP $nandN $secondP $secondN $firstP $firstN] {
        glink $upper $lower $bendC
        tie $upper S [lindex $vddrail 1]
    }
    foreach name [list $stackN $secondN $firstN] { tie $name S [lindex $vssrail 2] }
    dlink $nandP D $nandN D
    dlink $secondP D $secondN D
    dlink $firstP D $firstN D

    # q or qb: the second pMOS drain joins the NAND output above the row
    set y [sdvia $feedP D]
    sdvia $nandP D
    hwire m2 $y [at $feedP D] [at $nandP D]

    # Stack node to its bleeder
    set strap [expr {[at $stackN D 2] - 0.3}]
    vwire m1 [at $stackN D] [at $stackN D 2] $strap
    vwire m1 [at $nandN S] [at $nandN S 2] $strap
    hwire m1 $strap [at $stackN D] [at $nandN S]
    via 1 [expr {$sign*2.4}] $strap h h
    hwire m2 $strap [expr {$sign*0.3}] [expr {$sign*2.4}]
    vwire m2 [expr {$sign*0.3}] [expr {([at MQNC D 2] + [at MQNC D 3])/2}] $strap

    # Gates from their tracks
    riser [jog $feedP   [expr {-$sign*0.8}] $bendC] $bendC [expr {$sign > 0 ? $levelC2 : $levelC1}]
    riser [jog $nandP   [expr { $sign*0.8}] $bendC] $bendC $levelC3
    riser [jog $secondP [expr { $sign*0.8}] $bendC] $bendC $levelC1
    riser [jog $firstP  [expr { $sign*0.8}] $bendC] $bendC $levelC3
    via 2 [at $nandN D]   [expr {$sign > 0 ? $levelC1 : $levelC2}] v h
    via 2 [at $secondN D] $levelC3 v h
    via 2 [at $firstN D]  $levelC1 v h
    track $levelC3 [expr {$sign*4.4}] [at $secondN D]
    track $levelC1 [expr {$sign*6.8}] [at $firstN D]
    track $levelC3 [expr {$sign*9.2}] [expr {$sign*10.0}]
}
track $levelC1 -0.4 [at MQNA D]
track $levelC2 [at MQBNA D] 0.4
jump  10.0 $sonB $levelC3
jump -10.0 $sopB $levelC3

# ----------------------------------------------------------------------------
# Slave latches and drivers
# ----------------------------------------------------------------------------

set gateD  40.25
set gateDP 44.1
set bendD  40.85
set clksnD 41.4
set xD     41.9
set yD     42.4
set zD     42.9
set clksD  43.4
foreach sign {-1 1} {
    set flip [expr {$sign > 0}]
    set s [expr {$sign < 0 ? "N" : "P"}]
    mos MT${s}1N nmos 1   0.13 [expr {$sign*1.2}]  $gateD  $flip top
    mos MT${s}1P pmos 1   0.13 [expr {$sign*1.2}]  $gateDP $flip bottom
    mos ML${s}1N nmos 1   0.13 [expr {$sign*3.6}]  $gateD  $flip top
    mos ML${s}1P pmos 2   0.13 [expr {$sign*3.6}]  $gateDP $flip bottom
    mos ML${s}2N nmos 0.3 0.26 [expr {$sign*6.0}]  $gateD  $flip top
    mos ML${s}2P pmos 0.3 0.26 [expr {$sign*6.0}]  $gateDP $flip bottom
    mos MT${s}2N nmos 0.3 0.13 [expr {$sign*8.4}]  $gateD  $flip top
    mos MT${s}2P pmos 0.3 0.13 [expr {$sign*8.4}]  $gateDP $flip bottom
    mos MD${s}N  nmos 0.2 0.3  [expr {$sign*10.685}] $gateD  $flip top
    mos MD${s}P  pmos 4   0.13 [expr {$sign*10.8}] $gateDP $flip bottom

    # Transmission gates: drains and sources linked, gates to the clock tracks
    foreach gate [list MT${s}1 MT${s}2] {
        dlink ${gate}P D ${gate}N D
        dlink ${gate}P S ${gate}N S
    }
    riser [expr {$sign*2.0}] [side_jog MT${s}1N [expr {$sign*0.8}]] $clksnD
    riser [expr {$sign*0.4}] [side_jog MT${s}1P [expr {-$sign*0.8}]] $clksD
    riser [expr {$sign*9.2}] [side_jog MT${s}2N [expr {$sign*0.8}]] $clksD
    riser [expr {$sign*7.6}] [side_jog MT${s}2P [expr {-$sign*0.8}]] $clksnD

    # Inverters
    foreach stage [list ML${s}1 ML${s}2 MD${s}] {
        glink ${stage}P ${stage}N $bendD
        dlink ${stage}P D ${stage}N D $bendD
        tie ${stage}P S [lindex $vddrail 2]
        tie ${stage}N S [lindex $vssrail 3]
    }
    riser [jog ML${s}1P [expr {-$sign*0.8}] $bendD] $bendD $xD
    riser [jog ML${s}2P [expr {-$sign*0.8}] $bendD] $bendD $yD
    riser [jog MD${s}P  [expr {-$sign*0.8}] $bendD] $bendD $yD

    via 2 [at MT${s}1N D] $xD v h
    via 2 [at MT${s}2N D] $xD v h
    via 2 [at MT${s}1N S] $zD v h
    via 2 [at ML${s}1N D] $yD v h
    via 2 [at ML${s}2N D] $zD v h
    via 2 [at MT${s}2N S] $zD v h
    track $xD [at MT${s}1N D] [at MT${s}2N D]
    track $yD [at ML${s}1N D] [expr {$sign*10.0}]
    track $zD [at MT${s}1N S] [expr {$sign*3.0}]
    track $zD [at ML${s}2N D] [at MT${s}2N S]
}

# dout buffer on the set side only
mos MDON nmos 0.5 0.13 13.2 $gateD  1 top
mos MDOP pmos 1   0.13 13.2 $gateDP 1 bottom
glink MDOP MDON $bendD
dlink MDOP D MDON D
tie MDOP S [lindex $vddrail 2]
tie MDON S [lindex $vssrail 3]
riser [jog MDOP -0.8 $bendD] $bendD $yD
track $yD 10.0 12.4

track $clksnD -7.6 7.6
track $clksD  -9.2 9.2
jump  3.0 $levelC1 $zD
jump -3.0 $levelC2 $zD

# ----------------------------------------------------------------------------
# Clock buffer
# ----------------------------------------------------------------------------

# clks_n and clks for the slaves, and four more stages to clkm for the master
set gateE  53.5
set gateEP 55.4
set bendE  54.1
set chain  54.7
set clkmE  55.25
set index 0
foreach {stage wp wn} {MC1 2 1 MC2 2 1 MC3 1 0.5 MC4 1 0.5 MC5 2 1 MC6 4 2} {
    set x [expr {-6.0 + 2.4*$index}]
    mos ${stage}N nmos $wn 0.13 $x $gateE  1 top
    mos ${stage}P pmos $wp 0.13 $x $gateEP 1 bottom
    glink ${stage}P ${stage}N $bendE
    dlink ${stage}P D ${stage}N D
    tie ${stage}P S [lindex $vddrail 3]
    tie ${stage}N S [lindex $vssrail 4]
    riser [jog ${stage}P -0.8 $bendE] $bendE $chain
    via 2 [at ${stage}N D] [expr {$stage eq "MC6" ? $clkmE : $chain}] v h
    if {$index > 0} { track $chain [expr {$x - 2.4 + 0.255}] [expr {$x - 0.8}] }
    incr index
}
track $chain -8.5 -6.8
track $clkmE 0 [at MC6N D]
jump -5.0 $chain $clksnD
jump -2.2 $chain $clksD
jump  0 $clkmE $clkmB3
jump  0 $clkmB3 $clkmB

# ----------------------------------------------------------------------------
# Supplies, taps and wells
# ----------------------------------------------------------------------------

foreach y $vssrail {
    rail $y -16.0 $right
    taps p $y [expr {$left + 0.5}] $right
}
foreach y $vddrail {
    rail $y $left 16.0
    taps n $y $left [expr {$right - 0.5}]
}
rect m1 -16.0 [expr {[lindex $vssrail 0] - 0.25}] -15.0 [expr {[lindex $vssrail end] + 0.25}]
rect m1 15.0 [expr {[lindex $vddrail 0] - 0.25}] 16.0 [expr {[lindex $vddrail end] + 0.25}]
foreach bottom [list $gateB3 $gateCP $gateDP $gateEP] top $vddrail {
    rect nwell [expr {$left - 0.5}] [expr {$bottom - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.6}]
}

foreach cut $cuts { rect {*}$cut }

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin vdd  m1 15.5 [lindex $vddrail 2]
pin vss  m1 -15.5 [lindex $vssrail 2]
pin inp  m3 -8.8 $inp
pin inn  m3 8.8 $inn
pin clk  m3 -8.3 $chain
pin ib   m1 -3.9 $gateA1
pin dp   m2 [at MDPN D] $gateD
pin dn   m2 [at MDNN D] $gateD
pin dout m2 [at MDON D] $gateD

select top cell
gds write $cellname.gds
quit -noprompt
