# ext_lib.tcl -- reading Magic extractions (.ext); sourced by flow/gradient.tcl and flow/items.tcl.
source [file join [file dirname [info script]] common.tcl]

# The cap_cmim units of a Magic extraction (.ext): a list of {group xc yc} (centre in microns), the
# group by the terminal nets of the NSR-SA's MiM array: C1 = A/BL, CK = A/D, C2 = X/B, a unit with both
# plates on one net a dummy ("dummy"); any other pair is named PLUS/MINUS.
proc obra::mim_units {ext} {
    if {![file readable $ext]} { obra::die "no extraction $ext (make lvs)" }
    set h [open $ext]; set scale 0; set units {}
    while {[gets $h line] >= 0} {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> s]} { set scale [expr {$s/100.0}] }
        if {![regexp {^device csubckt cap_cmim (\S+) (\S+) \S+ \S+ w=(\d+) l=(\d+) \S+ "([^"]+)" \S+ \S+ "([^"]+)"} $line -> x y w l p m]} continue
        set key "$p/$m"
        set grp [expr {[dict exists {A/BL C1 A/D CK X/B C2} $key] ? [dict get {A/BL C1 A/D CK X/B C2} $key] : ($p eq $m ? "dummy" : $key)}]
        lappend units [list $grp [expr {$x + $w/2.0}] [expr {$y + $l/2.0}]]
    }
    close $h
    if {$scale == 0} { obra::die "$ext: no scale line" }
    lmap u $units { lassign $u g x y; list $g [expr {$x*$scale}] [expr {$y*$scale}] }
}
# The centroid {x y} of the points PTS ({x y} each, at least one).
proc obra::centroid {pts} {
    set sx 0; set sy 0
    foreach p $pts { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    list [expr {$sx/[llength $pts]}] [expr {$sy/[llength $pts]}]
}
