# plot.tcl -- small PNG plots drawn by ImageMagick from Tcl (no plotting library needed).
#   obra::plot_xy OUT TITLE XLABEL YLABEL {{xs ys colour} ...}
#   obra::plot_hist OUT TITLE XLABEL values nbins
source [file join [file dirname [info script]] common.tcl]

proc obra::magick {} {
    foreach m {magick convert} { if {[auto_execok $m] ne ""} { return $m } }
    obra::die "ImageMagick (magick or convert) is not on PATH; plots need it"
}

proc obra::_frame {W H x0 x1 y0 y1 title xl yl} {
    set mvg "viewbox 0 0 $W $H\nfill white\nrectangle 0,0 $W,$H\n"
    append mvg "stroke black\nfill none\nstroke-width 1\nrectangle 70,40 [expr {$W-20}],[expr {$H-50}]\n"
    append mvg "fill black\nstroke none\nfont 'DejaVu-Sans'\nfont-size 14\ntext 70,25 '$title'\n"
    append mvg "font-size 12\ntext [expr {$W/2-40}],[expr {$H-12}] '$xl'\ntext 5,[expr {$H/2}] '$yl'\n"
    foreach {v x} [list $x0 70 $x1 [expr {$W-60}]] { append mvg "text $x,[expr {$H-32}] '[format %.4g $v]'\n" }
    foreach {v y} [list $y0 [expr {$H-52}] $y1 52] { append mvg "text 8,$y '[format %.4g $v]'\n" }
    return $mvg
}

proc obra::plot_xy {out title xl yl series} {
    set W 640; set H 480
    set xs {}; set ys {}
    foreach s $series { lappend xs {*}[lindex $s 0]; lappend ys {*}[lindex $s 1] }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {$x1 == $x0} { set x1 [expr {$x0+1}] }; if {$y1 == $y0} { set y1 [expr {$y0+1}] }
    set mvg [obra::_frame $W $H $x0 $x1 $y0 $y1 $title $xl $yl]
    foreach s $series {
        lassign $s sx sy col
        set pts {}
        foreach x $sx y $sy {
            lappend pts [format "%.1f,%.1f" [expr {70+double($x-$x0)/($x1-$x0)*($W-90)}] [expr {($H-50)-double($y-$y0)/($y1-$y0)*($H-90)}]]
        }
        append mvg "stroke $col\nstroke-width 2\nfill none\npolyline [join $pts { }]\n"
    }
    obra::_draw $out $mvg
}

proc obra::plot_hist {out title xl values nbins} {
    set W 640; set H 400
    set x0 [tcl::mathfunc::min {*}$values]; set x1 [tcl::mathfunc::max {*}$values]
    if {$x1 == $x0} { set x1 [expr {$x0+1}] }
    set bins [lrepeat $nbins 0]
    foreach v $values {
        set k [expr {min($nbins-1, int(double($v-$x0)/($x1-$x0)*$nbins))}]
        lset bins $k [expr {[lindex $bins $k]+1}]
    }
    set top [tcl::mathfunc::max {*}$bins]
    set mvg [obra::_frame $W $H $x0 $x1 0 $top $title $xl count]
    append mvg "fill steelblue\nstroke black\n"
    set bw [expr {($W-90.0)/$nbins}]
    for {set k 0} {$k < $nbins} {incr k} {
        set xa [expr {70+$k*$bw}]; set h [expr {[lindex $bins $k]*($H-90.0)/$top}]
        append mvg [format "rectangle %.1f,%.1f %.1f,%d\n" $xa [expr {($H-50)-$h}] [expr {$xa+$bw}] [expr {$H-50}]]
    }
    obra::_draw $out $mvg
}

proc obra::_draw {out mvg} {
    file mkdir [file dirname $out]
    set f [open $out.mvg w]; puts $f $mvg; close $f
    exec [obra::magick] -size 640x480 mvg:$out.mvg $out
    file delete $out.mvg
}
