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
