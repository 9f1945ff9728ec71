# array16_layout.tcl -- 16 x 16 SRAM array with its column periphery (cells/array16/array16.spice),
# tiled from the leaf cells by pitch. Run: tclsh flow/layout.tcl gds array16
# (needs build/<leaf>/<leaf>.mag of bitcell precharge wdrv latchsa nsrsa: tclsh flow/layout.tcl gds LEAF).
# Writes build/array16/array16.mag and .gds (top cell array16, the leaf cells as subcells).
#
# Every leaf is placed by its abutment box (FIXED_BBOX) read from its .mag; pin rectangles are read
# from the leaf's port labels, so a leaf may change size or move a pin (e.g. nsrsa) without edits here.
# Column c sits at x = c * P (P = bitcell width); the column stack, bottom to top:
#   even NSR-SA row  8 x nsrsa at x = 2k*P (columns 2k): BL pin on its top edge, QB pin on the block's
#                    bottom edge
#   latch-SA row     8 x latchsa at x = 2k*P: BL/BLB of column 2k run through it to the NSR-SA below;
#                    Q leaves on metal4 (up over the array)
#   write drivers    16 x wdrv
#   bitcells         16 rows; row r at y = y_arr + r*Hb, odd rows flipped (ptap / VDD rails shared)
#   precharge        16 x precharge (bitlines run through it)
#   odd NSR-SA row   8 x nsrsa flipped upside down at x = (2k+1)*P (columns 2k+1): BL pin on its
#                    bottom edge, QB pin on the block's top edge
# The two SA rows are staggered by one column and sit at opposite ends of the bitlines, so no bitline
# has to cross a sense amplifier (the nsrsa uses metal1..TopMetal1).
# Routing added here (all by loops over rows/columns):
#   left edge   WL<r>, PCB, WE (metal1), SAE (metal3) extended to the pins at x = XL;
#               RST and RSTB: metal4 verticals joining the metal3 straps of both NSR-SA rows
#   D<c>, Q<k>  wdrv D pad -> via stack at the pad's right -> metal4 up; latchsa Q -> via stack -> metal4
#               up; each metal4 ends on its own metal5 track (0.55 pitch) over the bottom bitcell rows -> left pin
#               (metal3 is taken by the vertical BLB lines over the whole array)
#   VSS         metal5 strap across the write-driver row (via2-3-4 stack on every column's VSS metal2,
#               which also runs through the bitcells) + every row's VSS rail -> metal4 strap on the right
#   BL<c>       metal2 (bitcell x 0.16-0.38); BLB<c> metal3 (x 2.38-2.60) through bitcells, precharge and
#               wdrv (metal2 only at via pads and the wdrv->latchsa stub): the columns are not mirrored,
#               so BLB of column c-1 passes 0.32 um from BL of column c, and on metal2 it coupled
#               ~0.5 fF per cell into the single-ended NSR-SA's BL
#   VDD         every row's VDD rail (bitcell VDD rails, precharge, wdrv, latchsa metal1; nsrsa metal3)
#               -> metal2 strap on the right
#   nwell       filled between the latch-SA and write-driver rows (both VDD)
#   QB<c>       pins on the nsrsa QB metal2 at the bottom (even) / top (odd) edge
#   BL<c>/BLB<c> probe pins on the bitline metal2 / metal3 inside the precharge row (no extra routing, so the
#               bitline load stays the schematic's)

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set N 16
set leaves {bitcell precharge wdrv latchsa nsrsa}
foreach c $leaves { addpath [file join $obra::root build $c] }

# ---- leaf data from the .mag files: abutment box and port rectangles (microns)
proc leafinfo {cell} {
    set f [open [file join $obra::root build $cell $cell.mag]]; set t [read $f]; close $f
    if {![regexp -line {^magscale (\d+) (\d+)} $t -> a b]} { set a 1; set b 1 }
    set s [expr {0.01 * $a / $b}]
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} {
        error "$cell.mag has no FIXED_BBOX"
    }
    set d [dict create w [expr {($x2-$x1)*$s}] h [expr {($y2-$y1)*$s}]]
    foreach {- lay a1 b1 a2 b2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $t] {
        dict set d pin $name [list $lay [expr {$a1*$s}] [expr {$b1*$s}] [expr {$a2*$s}] [expr {$b2*$s}]]
    }
    return $d
}
foreach c $leaves { set L($c) [leafinfo $c] }
proc W {c} { global L; dict get $L($c) w }
proc H {c} { global L; dict get $L($c) h }
# pin NAME of CELL placed at x0 y0 (flip: upside down within its abutment box) -> {layer x1 y1 x2 y2}
proc pinat {c name x0 y0 {flip 0}} {
    global L
    lassign [dict get $L($c) pin $name] lay a1 b1 a2 b2
    if {$flip} { set h [H $c]; lassign [list [expr {$h-$b2}] [expr {$h-$b1}]] b1 b2 }
    list $lay [expr {$x0+$a1}] [expr {$y0+$b1}] [expr {$x0+$a2}] [expr {$y0+$b2}]
}
proc ymid {p} { expr {([lindex $p 2]+[lindex $p 4])/2.0} }

# ---- placement: one instance at x y (abutment box lower-left), optionally upside down
proc place {cell id x y {flip 0}} {
    box $x $y $x $y
    if {$flip} { getcell $cell v } else { getcell $cell }
    identify $id
}

obra::begin array16
set P  [W bitcell]; set Hb [H bitcell]
if {abs(2*$P - [W nsrsa]) > 1e-6 || abs(2*$P - [W latchsa]) > 1e-6 || abs($P - [W wdrv]) > 1e-6 || abs($P - [W precharge]) > 1e-6} {
    error "pitch mismatch: bitcell $P, nsrsa [W nsrsa], latchsa [W latchsa], wdrv [W wdrv], precharge [W precharge]"
}
set y_nse 0.0
set y_ls  [expr {$y_nse + [H nsrsa]}]
set y_wd  [expr {$y_ls + [H latchsa]}]
set y_arr [expr {$y_wd + [H wdrv]}]
set y_pc  [expr {$y_arr + $N*$Hb}]
set y_nso [expr {$y_pc + [H precharge]}]
set y_top [expr {$y_nso + [H nsrsa]}]
set XR [expr {$N*$P}]                 ;# right edge of the array
set XRo [expr {$XR + $P}]             ;# right edge of the odd NSR-SA row
set XL -4.0                           ;# left edge (pins)
set xRST -3.0; set xRSTB -2.0         ;# metal4 verticals (left)
set xVDD 48.5; set xVSS 50.5          ;# right straps (centres), 1.0 wide
if {$xVDD - 0.5 < $XRo + 1.0} { set xVDD [expr {$XRo + 1.5}]; set xVSS [expr {$xVDD + 2.0}] }
set XRE [expr {$xVSS + 0.5}]

for {set c 0} {$c < $N} {incr c} {
    set x [expr {$c*$P}]
    for {set r 0} {$r < $N} {incr r} { place bitcell R${r}C$c $x [expr {$y_arr + $r*$Hb}] [expr {$r % 2}] }
    place precharge PC$c $x $y_pc
    place wdrv WD$c $x $y_wd
    if {$c % 2 == 0} {
        place nsrsa SA$c $x $y_nse
        place latchsa LS[expr {$c/2}] $x $y_ls
    } else {
        place nsrsa SA$c $x $y_nso 1
    }
}
select clear

# ---- port list in schematic order (index = position)
# (taken from the schematic that gen_array16.tcl writes, so the two cannot drift apart)
source [file join $obra::root flow common.tcl]
set ports [obra::subckt_ports [file join $obra::root cells array16 array16.spice] array16]
proc portpin {name lay x1 y1 x2 y2} {
    global ports
    set idx [expr {[lsearch -exact $ports $name] + 1}]
    if {$idx == 0} { error "no port $name" }
    obra::rect $lay $x1 $y1 $x2 $y2                ;# the label sits on paint of the top cell
    obra::pin $name $lay $idx $x1 $y1 $x2 $y2 [expr {$name eq "VDD" ? "power" : $name eq "VSS" ? "ground" : "signal"}]
}
# horizontal extension of a leaf rail P (pin rectangle) from xa to xb on its layer
proc ext {p xa xb} {
    lassign $p lay x1 y1 x2 y2
    obra::rect $lay [expr {min($xa,$xb)}] $y1 [expr {max($xa,$xb)}] $y2
}
set P38 {0.38 0.38}
# a 2 x 2 array of via-N cuts at x y: a 0.70 um via area (Magic cuts it into 0.19 um squares at 0.22 um
# space: a 0.60 um area gave one cut) on 0.90 um pads of metal N and N+1
# (Y2: the area runs up to a second centre Y2, for two rails that share it)
proc via2x2 {n x y {y2 ""}} {
    if {$y2 eq ""} { set y2 $y }
    obra::rect [obra::mname $n] [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y2+0.45}]
    obra::rect [obra::mname [expr {$n+1}]] [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y2+0.45}]
    obra::rect via$n [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y2+0.35}]
}

# ---- left edge: word lines, PCB, WE, SAE
for {set r 0} {$r < $N} {incr r} {
    set p [pinat bitcell WL 0 [expr {$y_arr + $r*$Hb}] [expr {$r % 2}]]
    ext $p $XL 0
    lassign $p lay - y1 - y2
    portpin WL$r $lay $XL $y1 [expr {$XL+0.2}] $y2
}
foreach {cell name y0} [list precharge PCB $y_pc wdrv WE $y_wd latchsa SAE $y_ls] {
    set p [pinat $cell $name 0 $y0]
    ext $p $XL 0
    lassign $p lay - y1 - y2
    portpin $name $lay $XL $y1 [expr {$XL+0.2}] $y2
}
# ---- RST / RSTB: metal3 straps of both NSR-SA rows -> metal4 verticals at the left
foreach {name xv} [list RST $xRST RSTB $xRSTB] {
    set pe [pinat nsrsa $name 0 $y_nse]
    set po [pinat nsrsa $name $P $y_nso 1]
    ext $pe $XL 0
    ext $po [expr {$xv-0.25}] $P
    obra::rect metal4 [expr {$xv-0.25}] [ymid $pe] [expr {$xv+0.25}] [ymid $po]
    foreach p [list $pe $po] { obra::via 3 $xv [ymid $p] {0.40 0.40} {0.50 0.50} }
    lassign $pe lay - y1 - y2
    portpin $name $lay $XL $y1 [expr {$XL+0.2}] $y2
}

# ---- D<c> and Q<k>: via stacks to metal4 verticals, metal5 tracks over the array to the left edge
# tracks: D0..D15 then Q0..Q7 over the bottom bitcell rows
set sigs {}
for {set c 0} {$c < $N} {incr c} {
    set p [pinat wdrv D [expr {$c*$P}] $y_wd]
    lassign $p lay x1 y1 x2 y2
    # metal1 from the D pad to the right (between the wdrv's VSS and BLB metal2 columns)
    set xs [expr {$x2 + 0.24}]
    set ys [ymid $p]
    obra::rect metal1 $x1 $y1 [expr {$xs+0.15}] $y2
    obra::via 1 $xs $ys {0.30 0.30} $P38
    obra::via 2 $xs $ys $P38 $P38
    obra::via 3 $xs $ys $P38 $P38
    lappend sigs D$c $xs $ys
}
for {set k 0} {$k < $N/2} {incr k} {
    set p [pinat latchsa Q [expr {2*$k*$P}] $y_ls]
    lassign $p lay x1 y1 x2 y2
    set xs [expr {($x1+$x2)/2.0}]
    set ys [expr {$y1 + 0.25}]
    obra::via 2 $xs $ys $P38 $P38
    obra::via 3 $xs $ys $P38 $P38
    lappend sigs Q$k $xs $ys
}
# tracks packed at 0.55 pitch over the bottom rows (short metal4 risers; the rest of the array is
# left free for metal fill)
set pitch 0.55
set i 0
foreach {name xs ys} $sigs {
    set yt [expr {$y_arr + 0.5 + $i*$pitch}]
    obra::vw 4 $xs $ys $yt 0.24
    obra::via 4 $xs $yt $P38 $P38
    obra::rect metal5 $XL [expr {$yt-0.12}] $xs [expr {$yt+0.12}]
    portpin $name metal5 $XL [expr {$yt-0.12}] [expr {$XL+0.2}] [expr {$yt+0.12}]
    incr i
}

# ---- QB pins: even row at the bottom edge, odd row (flipped) at the top edge
for {set c 0} {$c < $N} {incr c} {
    if {$c % 2 == 0} { set p [pinat nsrsa QB [expr {$c*$P}] $y_nse] } \
    else             { set p [pinat nsrsa QB [expr {$c*$P}] $y_nso 1] }
    portpin QB$c {*}$p
}
# ---- BL jogs at the array edges: the bitcell's BL metal2 runs at x 0.70-0.92 (away from the previous
# column's BLB), the write driver's and precharge's at 0.16-0.38 (the NSR-SA's BL pin x)
for {set c 0} {$c < $N} {incr c} {
    set x [expr {$c*$P}]
    lassign [pinat bitcell BL $x 0] - bx1 - bx2 -
    foreach {cell yb} [list wdrv $y_arr precharge $y_pc] {
        lassign [pinat $cell BL $x 0] - px1 - px2 -
        obra::rect metal2 [expr {min($bx1,$px1)}] [expr {$yb-0.20}] [expr {max($bx2,$px2)}] [expr {$yb+0.20}]
    }
}
# ---- BL / BLB probe pins on the bitline metal2 inside the precharge row
for {set c 0} {$c < $N} {incr c} {
    foreach n {BL BLB} { portpin $n$c {*}[pinat precharge $n [expr {$c*$P}] $y_pc] }
}

# ---- nwell between the latch-SA and write-driver rows (both VDD)
obra::rect nwell -0.25 [expr {$y_wd - 0.40}] [expr {$XR + 0.25}] [expr {$y_wd + 0.40}]

# ---- VSS: metal5 strap across the write-driver row on every column's VSS metal2
# (metal5: the bitlines' BLB runs vertically on metal3 through the write drivers, and the Q risers
# cross the row on metal4)
set yvs [expr {$y_wd + 1.0}]
obra::rect metal5 0 [expr {$yvs-0.25}] [expr {$xVSS+0.5}] [expr {$yvs+0.25}]
for {set c 0} {$c < $N} {incr c} {
    lassign [pinat wdrv VSS [expr {$c*$P}] $y_wd] lay x1 - x2 -
    set xv [expr {($x1+$x2)/2.0}]
    obra::via 2 $xv $yvs {0.29 0.38} $P38
    obra::via 3 $xv $yvs $P38 $P38
    obra::via 4 $xv $yvs $P38 {0.38 0.50}
}
# the write-driver strap onto the Metal4 strap: a 2 x 2 cut array (via2x2), as the amplifier rows' rails: one cut
# carried the sixteen columns' read current through 20 ohm (high-end, 27 C) and raised the even row's VSS (issue 48)
via2x2 4 $xVSS $yvs
# VSS rails of the latch-SA and both NSR-SA rows (metal1) -> stack to the metal4 strap, 2 x 2 cuts a level
# (via2x2): one cut a level gave the amplifier rows 27 ohm (typical) of junction,
# the largest part of their supply bounce (issue 21, flow/rails.tcl)
set vssrails [list [pinat latchsa VSS 0 $y_ls] [pinat nsrsa VSS 0 $y_nse] [pinat nsrsa VSS $P $y_nso 1]]
# (rails whose stacks would stand closer than a via space share one via area: the latch-SA's and the
# even NSR-SA row's VSS rails abut)
set groups {}
foreach p $vssrails { ext $p $XR [expr {$xVSS+0.5}] }
if {[lsort -unique [lmap p $vssrails {lindex $p 0}]] ne "metal1"} { error "a VSS rail is not on metal1" }
foreach y [lsort -real [lmap p $vssrails {ymid $p}]] {
    if {[llength $groups] && $y - [lindex $groups end 1] < 1.0} {
        lset groups end 1 $y
    } else { lappend groups [list $y $y] }
}
foreach g $groups {
    lassign $g ya yb
    for {set n 1} {$n < 4} {incr n} { via2x2 $n $xVSS $ya $yb }
}
obra::rect metal4 [expr {$xVSS-0.5}] 0 [expr {$xVSS+0.5}] $y_top
portpin VSS metal4 [expr {$xVSS-0.5}] [expr {$y_top-0.5}] [expr {$xVSS+0.5}] $y_top

# ---- VDD: rails -> metal2 strap on the right
set vddrails {}
for {set r 1} {$r < $N} {incr r 2} { lappend vddrails [pinat bitcell VDD 0 [expr {$y_arr + $r*$Hb}] 1] }
lappend vddrails [pinat precharge VDD 0 $y_pc] [pinat wdrv VDD 0 $y_wd] [pinat latchsa VDD 0 $y_ls]
lappend vddrails [pinat nsrsa VDD 0 $y_nse] [pinat nsrsa VDD $P $y_nso 1]
foreach p $vddrails {
    ext $p $XR [expr {$xVDD+0.5}]
    set lv [string index [lindex $p 0] end]
    if {$lv == 1} { obra::via 1 $xVDD [ymid $p] {0.30 0.30} {0.30 0.30} }
    if {$lv == 3} { via2x2 2 $xVDD [ymid $p] }
}
obra::rect metal2 [expr {$xVDD-0.5}] 0 [expr {$xVDD+0.5}] $y_top
portpin VDD metal2 [expr {$xVDD-0.5}] [expr {$y_top-0.5}] [expr {$xVDD+0.5}] $y_top

# abutment box: from the left pins (XL) to the right strap; save as obra::finish does
property FIXED_BBOX "$XL 0 $XRE $y_top"
set dir [file join $obra::root build array16]
file mkdir $dir
select clear
set here [pwd]; cd $dir; save array16; gds write array16.gds; cd $here
puts "obra: wrote $dir/array16.mag and array16.gds ([expr {$XRE-$XL}] x $y_top um)"
quit -noprompt
