# magic_lib.tcl -- small helpers for the hand-painted Magic layout scripts
# (cells/<cell>/<cell>_layout.tcl). Sourced inside Magic; coordinates in microns.

namespace eval obra {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Start a fresh top cell CELL (nothing is read from disk).
proc obra::begin {cell} {
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Paint LAYER over the rectangle x1 y1 x2 y2 (microns).
proc obra::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port: NAME on LAYER over the rectangle, port index IDX, optional use.
proc obra::pin {name layer idx x1 y1 x2 y2 {use signal}} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port $name use $use
    port $name class inout
}

# Name an internal net (a label that is not a port).
proc obra::netlabel {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Set the abutment box (the tiling pitch), write .mag and .gds under build/CELL.
proc obra::finish {cell w h} {
    variable root
    property FIXED_BBOX "0 0 $w $h"
    set dir [file join $root build $cell]
    file mkdir $dir
    select clear
    # save from inside DIR: a path in 'save' would become the cell name
    set here [pwd]
    cd $dir
    save $cell
    gds write $cell.gds
    cd $here
    puts "obra: wrote $dir/$cell.mag and $cell.gds"
}

# ---------------------------------------------------------------------------
# Helpers for larger cells (nsrsa, latchsa). All coordinates in microns.

# Metal layer name of level N (1..6; 6 = TopMetal1 = Magic metal6).
proc obra::mname {n} { return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6} $n] }

# Via from metal N to metal N+1 (N = 1..4) centred at x y: 0.20 cut shape with pads LO (on
# metal N) and HI (on metal N+1), each {w h} (default 0.30 x 0.30; an isolated metal2..5 pad
# needs 0.144 um2, e.g. {0.38 0.38}).
proc obra::via {n x y {lo {0.30 0.30}} {hi {0.30 0.30}}} {
    lassign $lo lw lh; lassign $hi hw hh
    obra::rect [obra::mname $n] [expr {$x-$lw/2.0}] [expr {$y-$lh/2.0}] [expr {$x+$lw/2.0}] [expr {$y+$lh/2.0}]
    obra::rect [obra::mname [expr {$n+1}]] [expr {$x-$hw/2.0}] [expr {$y-$hh/2.0}] [expr {$x+$hw/2.0}] [expr {$y+$hh/2.0}]
    obra::rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Stack of vias from metal LO up to metal HI (LO < HI <= 5) at x y; PAD {w h} for all pads.
proc obra::stack {lo hi x y {pad {0.30 0.30}}} {
    for {set n $lo} {$n < $hi} {incr n} { obra::via $n $x $y $pad $pad }
}

# Horizontal / vertical wire of metal level N (width w) between two points; the ends are
# extended by w/2 so that two wires meeting at their end points form a full corner.
proc obra::hw {n x1 x2 y {w 0.20}} {
    set h [expr {$w/2.0}]
    obra::rect [obra::mname $n] [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc obra::vw {n x y1 y2 {w 0.20}} {
    set h [expr {$w/2.0}]
    obra::rect [obra::mname $n] [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# Poly contact centred at x y: 0.30 x 0.30 poly pad, 0.16 contact, metal1 0.26 (x) by 0.16 (y)
# (0.05 metal1 overlap in x; give ydir 1 for the overlap in y instead).
proc obra::pcont {x y {ydir 0}} {
    obra::rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    obra::rect pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    if {$ydir} {
        obra::rect metal1 [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.13}]
    } else {
        obra::rect metal1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]
    }
}

# A row of MOS devices in series sharing diffusion (gates vertical, diffusion along x).
#   type  n | p
#   x0 yc left end and centre line of the diffusion
#   items alternating regions and gates: region {NET LEN}, gate {NET L W}; LEN of a region is
#         its length along x (end regions: outer enclosure 0.07 + contact 0.16 + gap to gate).
# A region is as tall as max(0.30, W of its gates); where a gate is narrower than the region
# the diffusion steps down to W at 0.07 from the poly. Poly: gate + 0.18 end caps only.
# Returns a list: for each region {r NET xc yc}, for each gate {g NET xl xr W}.
proc obra::chain {type x0 yc items} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    set n [llength $items]
    # positions
    set x $x0
    set pos {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {$i % 2 == 0} { set len [lindex $it 1] } else { set len [lindex $it 1] }
        lappend pos [list $x [expr {$x+$len}]]
        set x [expr {$x+$len}]
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        lassign [lindex $pos $i] xa xb
        if {$i % 2 == 1} {
            lassign $it net L W
            set h [expr {$W/2.0}]
            obra::rect $diff [expr {$xa-0.07}] [expr {$yc-$h}] [expr {$xb+0.07}] [expr {$yc+$h}]
            obra::rect poly $xa [expr {$yc-$h-0.18}] $xb [expr {$yc+$h+0.18}]
            lappend out [list g $net $xa $xb $W]
        } else {
            set net [lindex $it 0]
            set wl 0; set wr 0
            if {$i > 0}    { set wl [lindex [lindex $items [expr {$i-1}]] 2] }
            if {$i < $n-1} { set wr [lindex [lindex $items [expr {$i+1}]] 2] }
            set H [expr {max(0.30, $wl, $wr)}]
            set a $xa; set b $xb
            if {$i > 0 && $wl < $H} { set a [expr {$xa+0.07}] }
            if {$i < $n-1 && $wr < $H} { set b [expr {$xb-0.07}] }
            obra::rect $diff $a [expr {$yc-$H/2.0}] $b [expr {$yc+$H/2.0}]
            # contact: centred in inner regions, 0.07 from the outer end in end regions
            if {$i == 0}         { set cx [expr {$xa+0.15}] } \
            elseif {$i == $n-1}  { set cx [expr {$xb-0.15}] } \
            else                 { set cx [expr {($xa+$xb)/2.0}] }
            obra::rect $dc [expr {$cx-0.08}] [expr {$yc-0.08}] [expr {$cx+0.08}] [expr {$yc+0.08}]
            obra::rect metal1 [expr {$cx-0.08}] [expr {$yc-0.13}] [expr {$cx+0.08}] [expr {$yc+0.13}]
            lappend out [list r $net $cx $yc]
        }
    }
    return $out
}

# Unit MiM capacitor (top plate = MIM + Vmim contact + TopMetal1 over it) with its lower-left
# corner at x y, side s (or s wide by sy tall). The MIM contact covers the whole MIM: with a bare MIM ring around it,
# Magic's MIM.e check (MiM cap to unrelated TopMetal1) flags the ring once the cell is saved and
# read back, even for the kit's own cap_cmim gencell. The bottom plate (metal5) and the
# TopMetal1 plate must be drawn by the caller BEFORE this (painting TopMetal1 over the MIM
# contact afterwards replaces the contact).
proc obra::mimunit {x y {s 1.16} {sy ""}} {
    if {$sy eq ""} { set sy $s }
    obra::rect mimcap $x $y [expr {$x+$s}] [expr {$y+$sy}]
    obra::rect mimcc $x $y [expr {$x+$s}] [expr {$y+$sy}]
}

# TopVia1 (metal5 - TopMetal1), drawn 0.62 x 0.62 (0.42 cut), lower-left corner x y.
proc obra::topvia {x y} {
    obra::rect metal5 $x $y [expr {$x+0.62}] [expr {$y+0.62}]
    obra::rect via5 $x $y [expr {$x+0.62}] [expr {$y+0.62}]
}

# Tap strip (psd/psc for type p = substrate tie, nsd/nsc for type n = well tie) over the
# rectangle, with metal1 over it and contacts every ~0.5 um along its long side.
proc obra::tapstrip {type x1 y1 x2 y2 {inset 0}} {
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    obra::rect $d $x1 $y1 $x2 $y2
    obra::rect metal1 $x1 $y1 $x2 $y2
    # contacts only between the strip ends shrunk by INSET (along the long side)
    if {$inset > 0} {
        if {$x2-$x1 >= $y2-$y1} { set x1 [expr {$x1+$inset}]; set x2 [expr {$x2-$inset}] } \
        else { set y1 [expr {$y1+$inset}]; set y2 [expr {$y2-$inset}] }
    }
    set w [expr {$x2-$x1}]; set h [expr {$y2-$y1}]
    if {$w >= $h} {
        set n [expr {max(1, int(($w-0.30)/0.50)+1)}]
        set p [expr {$n > 1 ? ($w-0.30)/($n-1) : 0}]
        set yc [expr {($y1+$y2)/2.0}]
        for {set i 0} {$i < $n} {incr i} {
            set xc [expr {$n > 1 ? $x1+0.15+$i*$p : ($x1+$x2)/2.0}]
            obra::rect $c [expr {$xc-0.08}] [expr {$yc-0.08}] [expr {$xc+0.08}] [expr {$yc+0.08}]
        }
    } else {
        set n [expr {max(1, int(($h-0.30)/0.50)+1)}]
        set p [expr {$n > 1 ? ($h-0.30)/($n-1) : 0}]
        set xc [expr {($x1+$x2)/2.0}]
        for {set i 0} {$i < $n} {incr i} {
            set yc [expr {$n > 1 ? $y1+0.15+$i*$p : ($y1+$y2)/2.0}]
            obra::rect $c [expr {$xc-0.08}] [expr {$yc-0.08}] [expr {$xc+0.08}] [expr {$yc+0.08}]
        }
    }
}

# Closed tap ring: outer rectangle x1 y1 x2 y2, side width w (contacts on every side).
proc obra::tapring {type x1 y1 x2 y2 {w 0.30}} {
    obra::tapstrip $type $x1 $y1 $x2 [expr {$y1+$w}]
    obra::tapstrip $type $x1 [expr {$y2-$w}] $x2 $y2
    obra::tapstrip $type $x1 [expr {$y1+$w}] [expr {$x1+$w}] [expr {$y2-$w}] 0.20
    obra::tapstrip $type [expr {$x2-$w}] [expr {$y1+$w}] $x2 [expr {$y2-$w}] 0.20
}
