# notmet_lib.tcl -- reads the list of what is not yet met (spec/notmet.tcl); sourced by spec/check.tcl,
# flow/notmet.tcl and tests/run.tcl (kept out of common.tcl, which every bench result names as an input).
source [file join [file dirname [info script]] common.tcl]

# The list of figures not yet met (spec/notmet.tcl): its two entry forms, read and checked for their
# fields; returns {rows ROWS items ITEMS}, ROWS "ROW CORNER STAGE" -> body, ITEMS ID -> body.
#   notmet ROW CORNER STAGE {measured X limit L reason TEXT issue TITLE}   a spec row failing (pre|post|v2: the
#       version-2 amplifier's schematic among the extracted cells, build/results_v2)
#   item ID {what TEXT best TEXT reason TEXT issue TITLE check COMMAND}    a cell, feature or planted
#       fault of the brief or of an open issue not built yet; COMMAND (a Tcl list run from the project
#       root) prints the figure today and exits 1 while the item is unbuilt or unmet, 0 once it is met
# A malformed entry stops with one line (exit 2).
namespace eval obra::nm { variable rows {}; variable items {} }
proc obra::nm::notmet {id corner stage body} {
    variable rows
    obra::corner $corner
    if {$stage ni {pre post v2}} { obra::die "not-met list: $id $corner: stage '$stage' is not pre, post or v2" }
    if {[catch {dict size $body}]} { obra::die "not-met list: $id $corner $stage: body is not a key/value list" }
    foreach k {measured reason issue} {
        if {![dict exists $body $k] || [string trim [dict get $body $k]] eq ""} { obra::die "not-met list: $id $corner $stage: field '$k' missing" }
    }
    if {[dict exists $rows "$id $corner $stage"]} { obra::die "not-met list: $id $corner $stage listed twice" }
    dict set rows "$id $corner $stage" $body
}
proc obra::nm::item {id body} {
    variable items
    if {![regexp {^[a-z][a-z0-9_]*$} $id]} { obra::die "not-met list: item '$id': an id is lower case, digits and _" }
    if {[catch {dict size $body}]} { obra::die "not-met list: item $id: body is not a key/value list" }
    foreach k {what best reason issue check} {
        if {![dict exists $body $k] || [string trim [dict get $body $k]] eq ""} { obra::die "not-met list: item $id: field '$k' missing" }
    }
    foreach k [dict keys $body] { if {$k ni {what best reason issue check}} { obra::die "not-met list: item $id: unknown field '$k'" } }
    if {[catch {llength [dict get $body check]}]} { obra::die "not-met list: item $id: check is not a command list" }
    if {[dict exists $items $id]} { obra::die "not-met list: item $id listed twice" }
    dict set items $id $body
}
proc obra::read_notmet {file} {
    if {![file readable $file]} { obra::die "not-met list $file not found" }
    set obra::nm::rows {}; set obra::nm::items {}
    if {[catch {namespace eval ::obra::nm [list source $file]} err]} { obra::die "not-met list $file: [lindex [split $err \n] 0]" }
    list rows $obra::nm::rows items $obra::nm::items
}
# 1 when ID is an item of the project's list spec/notmet.tcl (a check that fails on exactly what the item
# says is a listed miss: make test, flow/layout_report.tcl), else 0
proc obra::notmet_item_listed {id} {
    dict exists [dict get [obra::read_notmet [file join $obra::root spec notmet.tcl]] items] $id
}
