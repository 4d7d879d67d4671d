# lamx_draw.tcl -- small Magic procs that assemble lamxlib cells. Units: microns unless stated.
# Needs template/lamx_template.tcl sourced first.  One proc, one job.
source [file join [file dirname [file normalize [info script]]] .. scripts registry.tcl]   ;# declared port order

namespace eval lamx {
    variable cell ""      ;# cell being drawn
    variable width 0      ;# its width, um
}

# lamx::setbox: set Magic's box to the rectangle x1 y1 x2 y2 (um)
proc lamx::setbox {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

# lamx::rect: paint layer over rectangle x1 y1 x2 y2 (um); corners in any order
proc lamx::rect {layer x1 y1 x2 y2} {
    lamx::setbox [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# lamx::cbox: paint layer as a w x h rectangle centred on x y (um)
proc lamx::cbox {layer x y w h} {
    lamx::rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# lamx::ongrid: x (um) rounded up to the layout grid
proc lamx::ongrid {x} { expr {ceil($x / $lamx::t::grid - 1e-9) * $lamx::t::grid} }

# lamx::lambda: microns to Magic lambda (0.01 um), as properties take them
proc lamx::lambda {um} { expr {int(round(100.0 * $um))} }

# lamx::cell_begin: open a fresh cell of nsites sites, fix its abutment box (FIXED_BBOX)
proc lamx::cell_begin {name nsites} {
    variable cell $name
    variable width [lamx::sites $nsites]
    variable insts {}
    variable cuts {}
    variable wc_fix {}
    load $name -silent
    select top cell
    erase *
    # FIXED_BBOX is given in lambda (0.01 um)
    property FIXED_BBOX 0 0 [lamx::lambda $lamx::width] [lamx::lambda $lamx::t::row_h]
}

# lamx::logic_frame: a cell of nsites sites with what every cell with wells has: nwell and bulk labels, the
# logic cells' implants (nsdm below impl_split, psdm above) and the rails
proc lamx::logic_frame {name nsites} {
    lamx::cell_begin $name $nsites
    lamx::wells 1
    lamx::implants 0
    lamx::rails
}

# lamx::rows: place the nfet row n and the pfet row p (lamx::dev lists) at the column x's xs and join the gates
# they share (lamx::strap_gates); returns {N P}, the placed rows (lamx::place_row)
proc lamx::rows {n p xs} {
    set N [lamx::place_row $n $xs]
    set P [lamx::place_row $p $xs]
    lamx::strap_gates $N $P
    list $N $P
}

# lamx::rails: met1 and li1 rails VGND (bottom) and VPWR (top), mcons one per site
proc lamx::rails {} {
    set w $lamx::width; set h $lamx::t::row_h
    set m [expr {$lamx::t::m1_rail_w/2.0}]
    set l [expr {$lamx::t::li_rail_w/2.0}]
    foreach y [list 0 $h] {
        lamx::rect metal1 0 [expr {$y-$m}] $w [expr {$y+$m}]
        lamx::rect locali 0 [expr {$y-$l}] $w [expr {$y+$l}]
        for {set k 0} {[lamx::col $k] < $w} {incr k} {
            lamx::cbox mcon [lamx::col $k] $y $lamx::t::ct $lamx::t::ct
        }
    }
    lamx::tag VGND metal1 [expr {$w - $lamx::t::rail_label_in}] 0 power
    lamx::tag VPWR metal1 [expr {$w - $lamx::t::rail_label_in}] $h power
}

# lamx::wells: nwell across the cell top (nwell_ext beyond the top and side edges); with bulk_labels, the pwell
# region and the bulk port labels VPB (nwell) / VNB (pwell), as every cell of the library has them
proc lamx::wells {{bulk_labels 1}} {
    set w $lamx::width; set h $lamx::t::row_h
    set e $lamx::t::nwell_ext
    lamx::rect nwell [expr {-$e}] $lamx::t::nwell_bot [expr {$w + $e}] [expr {$h + $e}]
    if {$bulk_labels} {
        lamx::rect pwell 0 [expr {-$lamx::t::nwell_ext}] $w [expr {$lamx::t::nwell_bot - $lamx::t::pwell_gap}]
        lamx::tag VPB nwell [expr {$w/2.0}] [expr {$h - $lamx::t::bulk_label_in}] bulk
        lamx::tag VNB pwell [expr {$w/2.0}] $lamx::t::bulk_label_in bulk
    }
}

# lamx::implants: full-width nsdm/psdm mask hints. Logic cells: nsdm below impl_split, psdm above.
# Tap cell (tap=1): psdm island round the ptap and nsdm island round the ntap, the rest as a logic cell.
# Implants stop impl_inset inside the top and bottom edges.
proc lamx::implants {{tap 0}} {
    set h $lamx::t::row_h; set i $lamx::t::impl_inset; set s $lamx::t::impl_split
    set n [list $i $s]
    set p [list $s [expr {$h - $i}]]
    if {$tap} {
        set e [expr {$lamx::t::tap_len/2.0 + $lamx::t::impl_encl}]
        set pt [expr {$lamx::t::tap_ptap_h + $e}]
        set nb [expr {$h - $lamx::t::tap_ntap_h - $e}]
        set n [list $pt $s $nb [expr {$h - $i}]]
        set p [list $i $pt $s $nb]
    }
    foreach {type spans} [list NSDM $n PSDM $p] {
        set v {}
        foreach {y1 y2} $spans { lappend v 0 [lamx::lambda $y1] [lamx::lambda $lamx::width] [lamx::lambda $y2] }
        property MASKHINTS_$type {*}$v
    }
}

# lamx::tag: put a label for net on layer at x y (um); kind = signal|power|bulk|internal
proc lamx::tag {net layer x y {kind signal} {dir input}} {
    lamx::setbox $x $y $x $y
    label $net c $layer
    if {$kind eq "internal"} return
    port make [lamx::port_index $net]
    switch $kind {
        power  { port use [expr {$net eq "VGND" ? "ground" : "power"}]; port class bidirectional }
        bulk   { port use [expr {$net eq "VNB" ? "ground" : "power"}]; port class bidirectional }
        default { port use signal; port class $dir }
    }
}

# lamx::port_index: the port index (1 = first) of net in the declared order of the cell being drawn
# (lamx::reg::ports: inputs sorted, VGND VNB VPB VPWR, outputs sorted), so the .mag, its LEF and a Magic
# extraction list the ports as the schematic does; a label that is no declared port is refused
proc lamx::port_index {net} {
    set i [lsearch -exact [lamx::reg::ports $lamx::cell] $net]
    if {$i < 0} { error "lamx::tag: $net is not a port of $lamx::cell (declared: [lamx::reg::ports $lamx::cell])" }
    return [incr i]
}

# lamx::fet: place one transistor with magic::gencell, gate centred at x, diffusion centred at y (um)
# type n|p, w width (um). Returns a dict: g (gate x), l r (contact x left/right), y0 y1 (diffusion), name.
proc lamx::fet {name type x y w} {
    if {$type eq "n"} {
        set dev sky130::sky130_fd_pr__nfet_01v8; set gt scnfet; set wmin $lamx::t::nw_min
    } else {
        set dev sky130::sky130_fd_pr__pfet_01v8; set gt scpfet; set wmin $lamx::t::pw_min
    }
    lamx::setbox 0 0 0 0
    magic::gencell $dev $name w $w l $lamx::t::l_gate nf 1 m 1 gate_type $gt wmin $wmin \
        guard 0 topc 0 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
    variable insts
    lappend insts $name
    select cell $name
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
    lamx::move_sel [expr {$x - $cx}] [expr {$y - $cy}]
    select clear
    set g $lamx::t::gate_to_sd
    return [dict create name $name g $x l [expr {$x-$g}] r [expr {$x+$g}] \
                y0 [expr {$y-$w/2.0}] y1 [expr {$y+$w/2.0}]]
}

# lamx::move_sel: move the selection by dx dy (um)
proc lamx::move_sel {dx dy} {
    if {$dx > 0} { move e [format %.3fum $dx] } elseif {$dx < 0} { move w [format %.3fum [expr {-$dx}]] }
    if {$dy > 0} { move n [format %.3fum $dy] } elseif {$dy < 0} { move s [format %.3fum [expr {-$dy}]] }
}

# lamx::mcon: an mcon at x y (um) with li1 and met1 pads around it
proc lamx::mcon {x y} {
    set c $lamx::t::ct
    lamx::cbox mcon $x $y $c $c
    lamx::cbox locali $x $y $c $c
    lamx::cbox metal1 $x $y [expr {$c + 2*$lamx::t::m1_mcon_side}] [expr {$c + 2*$lamx::t::m1_mcon_ext}]
}

# lamx::mcon_h: as lamx::mcon, met1 pad extended along x (for horizontal wires)
proc lamx::mcon_h {x y} {
    set c $lamx::t::ct
    lamx::cbox mcon $x $y $c $c
    lamx::cbox locali $x $y $c $c
    lamx::cbox metal1 $x $y [expr {$c + 2*$lamx::t::m1_mcon_ext}] [expr {$c + 2*$lamx::t::m1_mcon_side}]
}

# lamx::polycon: poly contact centred at x y (um); dir h = li1/poly pads long in x, v = long in y
proc lamx::polycon {x y {dir h}} {
    lamx::pc_check $x
    set c $lamx::t::ct
    set pe $lamx::t::pc_poly_ext; set ps $lamx::t::pc_poly_side; set le $lamx::t::pc_li_ext
    lamx::cbox pc $x $y $c $c
    if {$dir eq "h"} {
        lamx::cbox poly $x $y [expr {$c+2*$pe}] [expr {$c+2*$ps}]
        lamx::cbox locali $x $y [expr {$c+2*$le}] $c
    } else {
        lamx::cbox poly $x $y [expr {$c+2*$ps}] [expr {$c+2*$pe}]
        lamx::cbox locali $x $y $c [expr {$c+2*$le}]
    }
}

# lamx::li_v / li_h / m1_v / m1_h: wires of minimum width along a centre line (um)
proc lamx::li_v {x y1 y2} { set h [expr {$lamx::t::li_w/2.0}]; lamx::rect locali [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc lamx::li_h {y x1 x2} { set h [expr {$lamx::t::li_w/2.0}]; lamx::rect locali $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc lamx::m1_v {x y1 y2} { set h [expr {$lamx::t::m1_w/2.0}]; lamx::rect metal1 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc lamx::m1_h {y x1 x2} { set h [expr {$lamx::t::m1_w/2.0}]; lamx::rect metal1 $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
# lamx::poly_v: a gate-width poly strap along x from y1 to y2 (um), joins n and p gates
proc lamx::poly_v {x y1 y2} { set h [expr {$lamx::t::l_gate/2.0}]; lamx::rect poly [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }

# lamx::cell_end: flatten the generated devices into the cell (so areaid.standardc is made from the
# cell boundary), save the cell as .mag and write its GDS into dir
proc lamx::cell_end {dir} {
    variable insts; variable wc_fix
    foreach i $insts {
        select clear
        select cell $i
        flatten -doinplace
    }
    # width changes (lamx::place_row): the wider device's contact beyond the narrower one's back to diffusion
    foreach f $wc_fix {
        lassign $f t x y0 y1
        set c2 [expr {$lamx::t::ct / 2.0}]
        box values [format %.3fum [expr {$x - $c2}]] [format %.3fum $y0] [format %.3fum [expr {$x + $c2}]] [format %.3fum $y1]
        erase ${t}diffc
        paint ${t}diffusion
        paint locali   ;# the contact's li1 residue went with it
    }
    select top cell
    writeall force
    gds write $dir/$lamx::cell.gds
    lamx::write_cuts $dir
}

# lamx::cutmark: declare where the wire of internal node NODE can be cut (layer, rectangle x1 y1 x2 y2 in um):
# erasing LAYER there must split NODE in two (its damaged copy then fails LVS and simulation; signoff/damage.tcl
# `cut`, flow/damage_block.py).  Written to <dir>/<cell>.cuts by lamx::cell_end, one line per mark.
proc lamx::cutmark {node layer x1 y1 x2 y2} {
    variable cuts
    lappend cuts [list $node $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
}
# lamx::write_cuts: the cut marks of the cell being drawn into dir/<cell>.cuts (node layer x1 y1 x2 y2, um)
proc lamx::write_cuts {dir} {
    variable cuts
    set f [open $dir/$lamx::cell.cuts w]
    puts $f "# $lamx::cell: where each internal node's wire can be cut (node layer x1 y1 x2 y2, um; lamx::cutmark)"
    foreach c $cuts { puts $f $c }
    close $f
}

# lamx::tap: a substrate/well tap of diffusion type diff with contact type cont, centred at x y (um)
proc lamx::tap {diff cont x y} {
    set c $lamx::t::ct
    lamx::cbox $diff $x $y $lamx::t::tap_w $lamx::t::tap_len
    lamx::cbox $cont $x $y $c $c
    lamx::cbox locali $x $y $c [expr {$c + 2*$lamx::t::pc_li_ext}]
}

# lamx::pin_v: a li1 pin stripe on vertical track x covering horizontal tracks y1..y2 (track centres, um)
proc lamx::pin_v {net x y1 y2 dir} {
    set e [expr {$lamx::t::li_w/2.0}]
    lamx::rect locali [expr {$x-$e}] [expr {$y1-$e}] [expr {$x+$e}] [expr {$y2+$e}]
    lamx::tag $net locali $x $y1 signal $dir
}

# lamx::li_h_span: li1 block from x1 to x2 covering horizontal tracks y1..y2 (centres, um)
proc lamx::li_h_span {y1 y2 x1 x2} {
    set e [expr {$lamx::t::li_w/2.0}]
    lamx::rect locali [expr {min($x1,$x2)-$e}] [expr {$y1-$e}] [expr {max($x1,$x2)+$e}] [expr {$y2+$e}]
}

# lamx::via1: a met1-met2 via centred at x y (um); met1 pad long in x, met2 pad long in y
proc lamx::via1 {x y} {
    set v $lamx::t::via1; set e $lamx::t::via_ext
    lamx::cbox via1 $x $y $v $v
    lamx::cbox metal1 $x $y [expr {$v + 2*$e}] $v
    lamx::cbox metal2 $x $y $v [expr {$v + 2*$e}]
}
# lamx::m2_v: a met2 wire along x from y1 to y2 (um)
proc lamx::m2_v {x y1 y2} { set h [expr {$lamx::t::m2_w/2.0}]; lamx::rect metal2 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }


# ---- shared diffusion -------------------------------------------------------------------------------
# A row is a list of devices left to right, each made by lamx::dev, or "-" for a column where this row has
# no device. Rows share columns: the devices of column k of every row have their gate at one x (n row below,
# p row above). Row neighbours whose facing S/D nets are equal share one contact column (one diffusion).
# Every device stays a separate nf=1 magic::gencell device (lamx::fet).

# lamx::dev: one device of a row: name, type n|p, width w (um), gate net, left and right source/drain nets
proc lamx::dev {name type w gate left right} {
    dict create name $name type $type w $w gnet $gate lnet $left rnet $right
}

# lamx::pair_pitch: smallest gate pitch (um) of row neighbours a (left) and b (right): sh_pitch when they share
# a node and have one width, wc_pitch when the widths differ, brk_pitch when they share no node
proc lamx::pair_pitch {a b} {
    if {[dict get $a rnet] ne [dict get $b lnet]} { return $lamx::t::brk_pitch }
    if {abs([dict get $a w] - [dict get $b w]) < 1e-9} { return $lamx::t::sh_pitch }
    return $lamx::t::wc_pitch
}

# lamx::shares: 1 when row neighbours a (left) and b (right) share their facing node
proc lamx::shares {a b} { expr {[dict get $a rnet] eq [dict get $b lnet]} }

# lamx::plan_columns: gate x (um) of every column of rows (a list of rows). Options:
#   -x0 X          x of column 0 (default: its diffusion edge_diff + col_margin inside the cell edge, on the grid)
#   -min {K P ..}  column K at least P um right of column K-1 (room for a pad or a riser)
# Each column takes the smallest x that keeps every row's pitch to its previous device; a device after an
# empty slot of its row is a diffusion break. Returns the list of x.
proc lamx::plan_columns {rows args} {
    set x0 [lamx::ongrid [expr {$lamx::t::edge_diff + $lamx::t::dev_half + $lamx::t::col_margin}]]
    set o [dict merge [dict create -x0 $x0 -min {}] $args]
    set ncol [tcl::mathfunc::max {*}[lmap r $rows {llength $r}]]
    set xs {}
    set last [lrepeat [llength $rows] {}]   ;# per row: {column x device} of its last device
    for {set k 0} {$k < $ncol} {incr k} {
        set x [expr {$k == 0 ? [dict get $o -x0] : [lindex $xs end] + $lamx::t::sh_pitch}]
        if {$k > 0 && [dict exists [dict get $o -min] $k]} {
            set x [expr {max($x, [lindex $xs end] + [dict get [dict get $o -min] $k])}]
        }
        for {set i 0} {$i < [llength $rows]} {incr i} {
            set d [lindex $rows $i $k]
            if {$d in {- {}} || ![llength [lindex $last $i]]} continue
            lassign [lindex $last $i] pk px pd
            set p [expr {$pk == $k - 1 ? [lamx::pair_pitch $pd $d] : $lamx::t::brk_pitch}]
            set x [expr {max($x, $px + $p)}]
        }
        set x [lamx::ongrid $x]
        for {set i 0} {$i < [llength $rows]} {incr i} {
            set d [lindex $rows $i $k]
            if {$d ni {- {}}} { lset last $i [list $k $x $d] }
        }
        lappend xs $x
    }
    return $xs
}

# lamx::place_row: place the devices of row at the column x's xs with lamx::fet, n devices bottom-aligned at
# ndiff_bot, p devices top-aligned at pdiff_top. A shared node wider than the two devices reach (pitch above
# 2 dev_half) gets diffusion between them, over the width they share. Returns the row as a dict:
#   type  n|p
#   devs  {name device ...}: lamx::dev fields plus the fet's g (gate x), l r (contact x), y0 y1 (diffusion), col
#   nodes list of nodes left to right, each a dict: net; cs = {x y0 y1} li stub of each contact column on it
#         (um); x0 x1 its li x span; y0 y1 the li y span all its stubs cover; devs the devices on it
# Contacts of a shared node too far apart to touch are joined by li over the y span they share.
proc lamx::place_row {row xs} {
    set r [dict create type "" devs {} nodes {}]
    set nodes {}; set prev {}; set e $lamx::t::li_sd_ext; set h [expr {$lamx::t::li_w / 2.0}]
    foreach d $row x $xs k [lsearch -all $row *] {
        if {$d in {- {}}} { set prev {}; continue }
        set t [dict get $d type]; set w [dict get $d w]
        dict set r type $t
        set y [expr {$t eq "n" ? $lamx::t::ndiff_bot + $w/2.0 : $lamx::t::pdiff_top - $w/2.0}]
        set f [dict merge $d [lamx::fet [dict get $d name] $t $x $y $w] [dict create col $k]]
        dict set r devs [dict get $d name] $f
        set ls [list [dict get $f l] [expr {[dict get $f y0] - $e}] [expr {[dict get $f y1] + $e}]]
        set rs [list [dict get $f r] [expr {[dict get $f y0] - $e}] [expr {[dict get $f y1] + $e}]]
        if {[llength $prev] && [lamx::shares $prev $d] && [dict get $prev col] == $k - 1} {
            set a [expr {[dict get $prev g] + $lamx::t::dev_half}]; set b [expr {$x - $lamx::t::dev_half}]
            if {$b > $a} {
                lamx::rect [expr {$t eq "n" ? "ndiffusion" : "pdiffusion"}] $a [expr {max([dict get $prev y0], [dict get $f y0])}] \
                    $b [expr {min([dict get $prev y1], [dict get $f y1])}]
            }
            if {abs($w - [dict get $prev y1] + [dict get $prev y0]) > 1e-9} {
                # a width change (wc_pitch): the two contact columns are offset, and their merged contact is an L
                # for which Magic's GDS writer (squares-grid) places no licon -- the node would be open in the
                # GDS while the .mag extracts connected.  Keep the narrower device's contact height on both
                # columns: the wider one's contact beyond it is turned back into diffusion (lamx::cell_end).
                set ce $lamx::t::sd_ct_end
                if {$w > [dict get $prev y1] - [dict get $prev y0]} { set wide $f; set xw [dict get $f l]; set nar $prev } else { set wide $prev; set xw [dict get $prev r]; set nar $f }
                if {$t eq "n"} {
                    lappend ::lamx::wc_fix [list n $xw [expr {[dict get $nar y1] - $ce}] [expr {[dict get $wide y1] - $ce}]]
                } else {
                    lappend ::lamx::wc_fix [list p $xw [expr {[dict get $wide y0] + $ce}] [expr {[dict get $nar y0] + $ce}]]
                }
            }
            set n [lindex $nodes end]
            dict lappend n cs $ls; dict lappend n devs [dict get $d name]
            lset nodes end $n
        } else {
            lappend nodes [dict create net [dict get $d lnet] cs [list $ls] devs [list [dict get $d name]]]
        }
        lappend nodes [dict create net [dict get $d rnet] cs [list $rs] devs [list [dict get $d name]]]
        set prev $f
    }
    # spans, and li between contact columns that do not touch
    set out {}
    foreach n $nodes {
        set cx [lmap c [dict get $n cs] {lindex $c 0}]
        set y0 [tcl::mathfunc::max {*}[lmap c [dict get $n cs] {lindex $c 1}]]
        set y1 [tcl::mathfunc::min {*}[lmap c [dict get $n cs] {lindex $c 2}]]
        set x0 [expr {[tcl::mathfunc::min {*}$cx] - $h}]; set x1 [expr {[tcl::mathfunc::max {*}$cx] + $h}]
        if {$x1 - $x0 > 2 * $lamx::t::li_w} { lamx::rect locali $x0 $y0 $x1 $y1 }
        lappend out [dict merge $n [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1]]
    }
    dict set r nodes $out
    return $r
}

# lamx::dv: device name of row (its dict); lamx::gx: its gate x (um)
proc lamx::dv {row name} { dict get $row devs $name }
proc lamx::gx {row name} { dict get $row devs $name g }

# lamx::node: the node of row on net (the idx-th from the left when the net has several), a dict (lamx::place_row)
proc lamx::node {row net {idx 0}} {
    set ns {}
    foreach n [dict get $row nodes] { if {[dict get $n net] eq $net} { lappend ns $n } }
    if {$idx >= [llength $ns]} { error "node: no node $idx of net $net in the row" }
    return [lindex $ns $idx]
}
# lamx::nx: x (um) of a node's contact column nearest to x (default: the leftmost)
proc lamx::nx {node {x -1e9}} {
    set best {}
    foreach c [dict get $node cs] { if {$best eq "" || abs([lindex $c 0] - $x) < abs($best - $x)} { set best [lindex $c 0] } }
    return $best
}

# lamx::row_edge: the li edge (um) of row facing the other row: top of an n row's stubs, bottom of a p row's
# stubs, over the devices whose gate x lies in x1..x2 (default: the whole row)
proc lamx::row_edge {row {x1 -1e9} {x2 1e9}} {
    set e $lamx::t::li_sd_ext; set v {}
    dict for {name d} [dict get $row devs] {
        if {[dict get $d g] < $x1 - 1e-9 || [dict get $d g] > $x2 + 1e-9} continue
        lappend v [expr {[dict get $row type] eq "n" ? [dict get $d y1] + $e : [dict get $d y0] - $e}]
    }
    expr {[dict get $row type] eq "n" ? [tcl::mathfunc::max {*}$v] : [tcl::mathfunc::min {*}$v]}
}

# lamx::strap_gates: poly joining the n and p gate of every column where both rows have a device on the same gate net
proc lamx::strap_gates {nrow prow} {
    dict for {nn n} [dict get $nrow devs] {
        dict for {pn p} [dict get $prow devs] {
            if {[dict get $n col] == [dict get $p col] && [dict get $n gnet] eq [dict get $p gnet]} {
                lamx::poly_v [dict get $n g] [dict get $n y1] [dict get $p y0]
            }
        }
    }
}

# ---- gate contacts between the rows -----------------------------------------------------------------
# lamx::pad_half: half width (um) across a gate contact's poly pad (licon + poly enclosure)
# lamx::pc_left / pc_right: the x (um) of a poly contact nearest the cell's left / right edge: its poly pad
# edge_poly and its npc edge_npc inside the edge.  lamx::pc_check: refuse a poly contact at x closer than that.
proc lamx::pc_left {} {
    expr {max($lamx::t::edge_poly + [lamx::pad_half], $lamx::t::edge_npc + $lamx::t::npc_encl + $lamx::t::ct / 2.0)}
}
proc lamx::pc_right {} { expr {$lamx::width - [lamx::pc_left]} }
proc lamx::pc_check {x} {
    if {$x < [lamx::pc_left] - 1e-9 || $x > [lamx::pc_right] + 1e-9} {
        error "$lamx::cell: poly contact at x $x um: its npc or poly pad is closer to the cell edge than\
               edge_npc/edge_poly ([lamx::pc_left] .. [lamx::pc_right] um)"
    }
}
proc lamx::pad_half {} { expr {$lamx::t::ct / 2.0 + $lamx::t::pc_poly_side} }
# lamx::pad_halflen: half length (um) of a gate contact's poly pad along its long side
proc lamx::pad_halflen {} { expr {$lamx::t::ct / 2.0 + $lamx::t::pc_poly_ext} }
# lamx::jog_max: largest shift (um) of a pad on the gate line at x toward the gate line at xn (poly_space kept)
proc lamx::jog_max {x xn} {
    expr {abs($xn - $x) - $lamx::t::l_gate / 2.0 - $lamx::t::poly_space - [lamx::pad_half]}
}
# lamx::pad_y_low: lowest licon y (um) of a gate contact above an n row whose li stubs end at y_li: licon clear of
# the n diffusion (pc_ndiff), its li pad (v: long in y, h: long in x) li_space above the stubs
proc lamx::pad_y_low {y_li {li v}} {
    set c [expr {$lamx::t::ct / 2.0}]
    set a [expr {$y_li - $lamx::t::li_sd_ext + $lamx::t::pc_ndiff + $c}]
    set b [expr {$y_li + $lamx::t::li_space + $c + ($li eq "v" ? $lamx::t::pc_li_ext : 0)}]
    lamx::ongrid [expr {max($a, $b)}]
}
# lamx::pad_y_high: highest licon y (um) of a gate contact below a p row whose li stubs start at y_li: licon clear
# of the p diffusion (pc_pdiff), its li pad (v or h) li_space below the stubs
proc lamx::pad_y_high {y_li {li v}} {
    set c [expr {$lamx::t::ct / 2.0}]
    set a [expr {$y_li + $lamx::t::li_sd_ext - $lamx::t::pc_pdiff - $c}]
    set b [expr {$y_li - $lamx::t::li_space - $c - ($li eq "v" ? $lamx::t::pc_li_ext : 0)}]
    lamx::ongrid_dn [expr {min($a, $b)}]
}
# lamx::ongrid_dn: x (um) rounded down to the layout grid
proc lamx::ongrid_dn {x} { expr {floor($x / $lamx::t::grid + 1e-9) * $lamx::t::grid} }
# lamx::gate_pad: a gate contact for the gate line at x: licon at x+dx, y; poly pad long in y, joined to the line;
# li pad long in y (li v) or in x (li h). Returns a dict: x y (licon centre), li {x0 y0 x1 y1}, poly {x0 y0 x1 y1}
proc lamx::gate_pad {x y args} {
    set o [dict merge {-dx 0 -li v} $args]
    set cx [expr {$x + [dict get $o -dx]}]
    lamx::pc_check $cx
    set c $lamx::t::ct; set pw [lamx::pad_half]; set pl [lamx::pad_halflen]; set le $lamx::t::pc_li_ext
    lamx::rect poly [expr {$cx - $pw}] [expr {$y - $pl}] [expr {$cx + $pw}] [expr {$y + $pl}]
    set g [expr {$lamx::t::l_gate / 2.0}]
    lamx::rect poly [expr {min($x - $g, $cx)}] [expr {$y - $pl}] [expr {max($x + $g, $cx)}] [expr {$y + $pl}]
    lamx::cbox pc $cx $y $c $c
    if {[dict get $o -li] eq "v"} { set lw [expr {$c/2.0}]; set lh [expr {$c/2.0 + $le}] } \
    else { set lw [expr {$c/2.0 + $le}]; set lh [expr {$c/2.0}] }
    set li [list [expr {$cx - $lw}] [expr {$y - $lh}] [expr {$cx + $lw}] [expr {$y + $lh}]]
    lamx::rect locali {*}$li
    dict create x $cx y $y li $li poly [list [expr {$cx - $pw}] [expr {$y - $pl}] [expr {$cx + $pw}] [expr {$y + $pl}]]
}

# ---- met2 jumpers -----------------------------------------------------------------------------------
# lamx::jumper: a met2 line on x from y1 to y2 with a via1 (and its met1 pad) at each end (um)
proc lamx::jumper {x y1 y2} { lamx::via1 $x $y1; lamx::via1 $x $y2; lamx::m2_v $x $y1 $y2 }
# lamx::stack: li1 up to met2 at x y (um): an mcon there and a via1 via_mcon_off beside it toward dir (n s e w),
# joined by met1. Returns the via1 centre {x y}.
proc lamx::stack {x y dir} {
    set d $lamx::t::via_mcon_off
    lassign [dict get {n {0 1} s {0 -1} e {1 0} w {-1 0}} $dir] ux uy
    set vx [expr {$x + $ux*$d}]; set vy [expr {$y + $uy*$d}]
    lamx::mcon_h $x $y; lamx::via1 $vx $vy
    lamx::m1_path $x $y $vx $vy
    list $vx $vy
}
# lamx::edge_x: x (um) of the centre of a via1 pad (kind via) or a met1 line (kind m1) hugging the cell's left
# or right edge, half the met1/met2 spacing inside it
proc lamx::edge_x {side kind} {
    set h [expr {$kind eq "via" ? $lamx::t::via1 / 2.0 + $lamx::t::via_ext : $lamx::t::m1_w / 2.0}]
    set d [expr {$h + max($lamx::t::m1_space, $lamx::t::m2_space) / 2.0}]
    expr {$side eq "left" ? $d : $lamx::width - $d}
}

# lamx::path: a wire of width w on layer along the Manhattan points x1 y1 x2 y2 ... (um); every segment runs
# w/2 past its ends, so corners are square
proc lamx::path {layer w pts} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
        lassign [lrange $pts $i $i+3] x1 y1 x2 y2
        lamx::rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}
# lamx::m1_path: a minimum-width met1 wire along points x1 y1 x2 y2 ... (um)
proc lamx::m1_path {args} { lamx::path metal1 $lamx::t::m1_w $args }
# lamx::node_tag: label net on the li1 of a row node (lamx::place_row) at x y (um): the node's li1 is first painted
# into the cell itself (the same shape the generated devices carry), so that the label sits on the cell's own li1
proc lamx::node_tag {net node x y {kind signal} {dir input}} {
    lamx::rect locali [dict get $node x0] [dict get $node y0] [dict get $node x1] [dict get $node y1]
    lamx::tag $net locali $x $y $kind $dir
}

# ---- split gates and node jumpers (lamx__einv_1, lamx__mux2_1) -------------------------------------------
# lamx::node_x: x (um) of the middle of a row node's contact columns (lamx::place_row), for a wire to all of them
proc lamx::node_x {node} { expr {([dict get $node x0] + [dict get $node x1]) / 2.0} }
# lamx::node_jumper: join a node of the nfet row to a node of the pfet row at x by met2: an mcon with a via1
# stacked on it on each node's li at y1 and y2 (um), met2 between (views/lef_merge.tcl keeps stacked cuts in OBS)
proc lamx::node_jumper {x y1 y2} {
    foreach y [list $y1 $y2] { lamx::mcon_h $x $y; lamx::via1 $x $y }
    lamx::m2_v $x $y1 $y2
}
