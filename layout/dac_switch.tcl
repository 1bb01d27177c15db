# ----------------------------------------------------------------------------
# dac_switch.tcl  Layout of the DAC steering pair
# ----------------------------------------------------------------------------

drc off
set cellname dac_switch
load $cellname

# ----------------------------------------------------------------------------
# Drawing helpers, in microns
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} { rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}] }
proc vwire {layer x y1 y2 {width 0.26}} { rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2 }

# Both metals get 0.1 um end caps along the wire, as V1.c1 and V2.c1 ask.
proc via {level x y {direction v}} {
    lassign [expr {$direction eq "v" ? {0.13 0.23} : {0.23 0.13}}] dx dy
    foreach layer [list m$level m[expr {$level + 1}]] {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# Places a kit device with its origin at x y. The centre of each terminal
# contact goes into term(NAME,PORT) as {x y bottom top}.
proc device {name type x y flip args} {
    global term
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load $cell
    save $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    load $::cellname
    box 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
    set sign [expr {$flip ? -1 : 1}]
    set shapes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {metal1 ndiffc pdiffc polycont} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend shapes [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> lx ly port]} {
            set bottom $ly
            set top $ly
            foreach shape $shapes {
                lassign $shape x1 y1 x2 y2
                if {$x1 <= $lx && $lx <= $x2 && $y1 <= $ly && $ly <= $y2} {
                    set bottom [expr {min($bottom, $y1)}]
                    set top [expr {max($top, $y2)}]
                }
            }
            set term($name,$port) [list [expr {$x + $sign*$lx*0.005}] [expr {$y + $ly*0.005}] \
                                       [expr {$y + $bottom*0.005}] [expr {$y + $top*0.005}]]
        }
    }
}

proc at {name port {index 0}} { lindex $::term($name,$port) $index }

# ----------------------------------------------------------------------------
# Steering pair, mirrored about x = 0 with the tail in the middle
# ----------------------------------------------------------------------------

set mos {sg13_lv_nmos w 4 l 0.13 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0}
device M1 {*}[lindex $mos 0] -1.0 0 0 {*}[lrange $mos 1 end]
device M2 {*}[lindex $mos 0]  1.0 0 1 {*}[lrange $mos 1 end]

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

rect m1 [expr {[at M1 S] - 0.13}] [at M1 S 2] [expr {[at M2 S] + 0.13}] [at M1 S 3]
via 1 0 -1.0
vwire m2 0 -1.0 -3.2
pin tail m2 0 -3.0

# ----------------------------------------------------------------------------
# Outputs, equal lengths to the top edge
# ----------------------------------------------------------------------------

foreach {device port} {M1 outp M2 outn} {
    set x [at $device D]
    via 1 $x [expr {[at $device D 3] - 0.25}]
    vwire m2 $x [expr {[at $device D 3] - 0.48}] 3.2
    pin $port m2 $x 3.0
}

# ----------------------------------------------------------------------------
# Gates, down to the bottom edge
# ----------------------------------------------------------------------------

foreach {device port} {M1 gp M2 gn} {
    set x [at $device G]
    vwire m1 $x [at $device G 1] -3.2
    pin $port m1 $x -3.0
}

# ----------------------------------------------------------------------------
# Substrate tap
# ----------------------------------------------------------------------------

rect psd -2.0 -4.0 2.0 -3.5
rect psc -1.9 -3.83 1.9 -3.67
rect m1 -1.95 -3.88 2.4 -3.62
pin vss m1 2.2 -3.75

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write $cellname.gds
quit -noprompt
