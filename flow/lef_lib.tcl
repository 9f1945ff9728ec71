# lef_lib.tcl -- reading an abstract view (LEF); sourced by flow/layout.tcl, flow/lef_check.tcl, flow/boundary_check.tcl
# and flow/items.tcl.
source [file join [file dirname [info script]] common.tcl]

# The LEF text T (one MACRO) as a dict:
#   macros  the names of its MACRO lines
#   box     the SIZE box {x1 y1 x2 y2} in the pin coordinates (ORIGIN shifts the geometry, so the box
#           starts at -ORIGIN), {} without a SIZE line
#   pins    name -> {direction use rects}, rects a list of {layer x1 y1 x2 y2}; read line by line
#           (a PIN block ends at END <name>)
proc obra::lef_read {t} {
    set macros [lmap {- m} [regexp -all -inline -line {^\s*MACRO\s+(\S+)} $t] {set m}]
    set box {}
    if {[regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $t -> w h]} {
        set ox 0; set oy 0
        regexp -line {^\s*ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $t -> ox oy
        set box [list [expr {0.0 - $ox}] [expr {0.0 - $oy}] [expr {$w - $ox}] [expr {$h - $oy}]]
    }
    set pins [dict create]
    set pin ""; set layer ""
    foreach line [split $t \n] {
        if {$pin eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} { set d ""; set u ""; set rects {}; set layer "" }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $pin} {
            dict set pins $pin [list $d $u $rects]; set pin ""; continue
        }
        regexp {^\s*DIRECTION\s+(\S+)\s*;} $line -> d
        regexp {^\s*USE\s+(\S+)\s*;} $line -> u
        regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer
        if {[regexp {^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    dict create macros $macros box $box pins $pins
}
