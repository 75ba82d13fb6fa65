# ============================================================================
# plotting.tcl  helpers shared by the datasheet plot scripts
# ============================================================================

# Each script defines its own fail before sourcing this file.

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The one bound of a row in a limits file
proc row_limit {path row bound} {
    set found {}
    foreach block [split [string map {"\[\[spec\]\]" \x01} [slurp $path]] \x01] {
        if {[regexp -line "^name = \"$row\"\$" $block] &&
            [regexp -line "^$bound = (\[0-9.eE+-\]+)\$" $block -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} { fail "no single $bound of row $row in $path" }
    return [lindex $found 0]
}

# The commit a plot is made on, and the day. The plots are left out of the
# changes, as the run rewrites them.
proc run_name {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit] ||
        [catch {exec git -C $root status --porcelain --untracked-files=no -- . :!doc/plots} changes]} {
        fail "cannot name the commit of this run"
    }
    set changed [expr {$changes eq {} ? {} : { with local changes}}]
    return "commit $commit$changed, [clock format [clock seconds] -format {%d %B %Y} -gmt 1]"
}
