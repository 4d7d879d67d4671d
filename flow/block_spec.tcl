# flow/block_spec.tcl -- a block's constraint spec (LAMX_BLOCK_SPEC of its config.mk: flow/blocks/<block>/constraints.md)
# as the flow applies it: flow/block.sdc reads its "key" table, flow/platform/corners_sta.tcl its "corner" table.
# The spec's machine rows are markdown table rows; a table is named by its header's first cell.  The reader that
# compares what the flow applied with the spec is signoff/block_sta.py (its own parser: no code shared with this).
namespace eval lamx::spec {}

# lamx::spec::path: the block's spec, LAMX_BLOCK_SPEC of its config.mk; an error naming the variable when it is unset
# or names no file
proc lamx::spec::path {} {
  if {![info exists ::env(LAMX_BLOCK_SPEC)] || ![file isfile $::env(LAMX_BLOCK_SPEC)]} {
    error "lamx: the block's config.mk gives no spec file (LAMX_BLOCK_SPEC = '[expr {[info exists ::env(LAMX_BLOCK_SPEC)] ? $::env(LAMX_BLOCK_SPEC) : {}}]')"
  }
  return $::env(LAMX_BLOCK_SPEC)
}

# lamx::spec::table FILE FIRST: the rows of the table whose header's first cell is FIRST, each a dict keyed by the
# header's cells (the |---| line skipped); error when there is no such table
proc lamx::spec::table {file first} {
  set fh [open $file]; set lines [split [read $fh] \n]; close $fh
  set hdr {}; set rows {}; set found 0
  foreach l $lines {
    set l [string trim $l]
    if {![string match {|*|} $l]} { set hdr {}; continue }
    set cells [lmap c [split [string range $l 1 end-1] |] {string trim $c}]
    if {$hdr eq ""} { set hdr $cells; continue }
    if {[lindex $hdr 0] ne $first || [regexp {^-+$} [lindex $cells 0]]} continue
    set found 1
    set r {}; foreach h $hdr c $cells { dict set r $h $c }
    lappend rows $r
  }
  if {!$found} { error "spec $file: no table headed '$first'" }
  return $rows
}

# lamx::spec::values FILE UNITS: the table headed "key" as a dict key -> value.  UNITS {key unit ...} names every
# key the caller needs and the unit it reads the value in; a key missing, unknown, given twice or in another unit
# is an error
proc lamx::spec::values {file units} {
  set v {}
  foreach r [table $file key] {
    set k [dict get $r key]
    if {![dict exists $units $k]} { error "spec $file: unknown key '$k' (known: [dict keys $units])" }
    if {[dict get $r unit] ne [dict get $units $k]} {
      error "spec $file: $k in '[dict get $r unit]', the flow reads it in '[dict get $units $k]'" }
    if {[dict exists $v $k]} { error "spec $file: $k given twice" }
    dict set v $k [dict get $r value]
  }
  foreach k [dict keys $units] { if {![dict exists $v $k]} { error "spec $file: no row for $k" } }
  return $v
}

# lamx::spec::corner_rc FILE CORNERS: dict corner -> the OpenRCX rule set name (min, nom, max) the table headed
# "corner" pairs with it, for each of CORNERS (the flow's); a corner without a row, or given twice, is an error
proc lamx::spec::corner_rc {file corners} {
  set rc {}
  foreach r [table $file corner] {
    set c [dict get $r corner]
    if {[dict exists $rc $c]} { error "spec $file: corner $c given twice" }
    dict set rc $c [dict get $r rc]
  }
  foreach c $corners {
    if {![dict exists $rc $c]} { error "spec $file: no row for corner $c (the flow's corners: $corners)" }
  }
  return [dict filter $rc key {*}$corners]
}
