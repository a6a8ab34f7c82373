# kg_ring drawn flat from the sizes in cells/kg_ring.py, run from the project root by make ring-layout

drc off
load kg_ring -force
select top cell
erase *

set late {}

proc at {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# contacts go in after every layer they join, so that painting a wire never replaces one
proc cut {layer x1 y1 x2 y2} {
    lappend ::late [list $layer $x1 $y1 $x2 $y2]
}

proc mcon {x y} {
    cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via {x y {width 0.26}} {
    set half [expr {max($width, 0.26) / 2.0}]
    cut via [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc track {layer x1 x2 y {height 0.26}} {
    set half [expr {$height / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc column {layer x y1 y2 {width 0.26}} {
    set half [expr {max($width, 0.26) / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# diffusion kinds: diffusion, contact, gate type painted over poly
set kinds {
    n {ndiff ndc {}}
    p {pdiff pdc {}}
    nv {mvndiff mvndc nnfet}
    pl {pdiff pdc pfetlvt}
}

proc length {fingers l} {
    return [expr {$fingers * $l + ($fingers + 1) * 0.29}]
}

# fingers on one diffusion from x0, bottom y0; region k is wired to the track at y levels(nets(k));
# the poly bar from b1 to b2 on the other side joins the gates and carries a contact strip
proc strip {kind x0 y0 w l nets levels b1 b2} {
    lassign [dict get $::kinds $kind] diffusion contact gate
    set fingers [expr {[llength $nets] - 1}]
    set pitch [expr {$l + 0.29}]
    set x1 [expr {$x0 + [length $fingers $l]}]
    set y1 [expr {$y0 + $w}]
    rect $diffusion $x0 $y0 $x1 $y1
    set up [expr {$b1 > $y0}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$x0 + 0.29 + $k * $pitch}]
        if {$up} {
            rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] $b2
        } else {
            rect poly $gx $b1 [expr {$gx + $l}] [expr {$y1 + 0.13}]
        }
        if {$gate ne ""} {
            rect $gate $gx $y0 [expr {$gx + $l}] $y1
        }
    }
    set bx0 [expr {$x0 + 0.19}]
    set bx1 [expr {$x1 - 0.19}]
    rect poly $bx0 $b1 $bx1 $b2
    rect li [expr {$bx0 - 0.03}] [expr {$b1 + 0.08}] [expr {$bx1 + 0.03}] [expr {$b2 - 0.08}]
    cut pc [expr {$bx0 + 0.05}] [expr {$b1 + 0.08}] [expr {$bx1 - 0.05}] [expr {$b2 - 0.08}]
    set centres {}
    set k 0
    foreach net $nets {
        set xc [expr {$x0 + 0.145 + $k * $pitch}]
        lappend centres $xc
        set c0 [expr {$y0 + 0.06}]
        set c1 [expr {$y1 - 0.06}]
        set lo [expr {$c0 - 0.08}]
        set hi [expr {$c1 + 0.08}]
        if {[dict exists $levels $net]} {
            set y [dict get $levels $net]
            set lo [expr {min($lo, $y - 0.085)}]
            set hi [expr {max($hi, $y + 0.085)}]
            mcon $xc $y
        }
        rect li [expr {$xc - 0.085}] $lo [expr {$xc + 0.085}] $hi
        cut $contact [expr {$xc - 0.085}] $c0 [expr {$xc + 0.085}] $c1
        incr k
    }
    return [list $x1 $centres]
}

# the gate strip of a bar carries mcon where a track lies over it
proc bar_mcon {x0 x1 y} {
    cut mcon [expr {$x0 + 0.24}] [expr {$y - 0.085}] [expr {$x1 - 0.24}] [expr {$y + 0.085}]
}

# alternating regions, first is the first net
proc alternate {first second count} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# sizes from cells/kg_ring.py: slice, fingers, main and auxiliary pmos and main nmos, auxiliary nmos, pass nmos
# (per finger, um); the unit slice of weight 3.5 has three fingers
set slices {
    u 3 0.98 0.585 0.64 0.8
    0 1 0.84 0.5 0.55 0.4
    1 2 0.84 0.5 0.55 0.5
    2 4 0.84 0.5 0.55 0.8
    3 8 0.84 0.5 0.55 1.2
}
set main_l 0.16
set pass_l 0.5
set pass_p_l 0.15
set pass_p_w 0.42
set stages 7
set row_pitch 8.0

# levels in a row, from its bottom
set level [dict create vss 0.205 vn 0.605 na 1.005 np 1.405 ndiff 1.55 \
    padn 2.895 g2 3.435 g1 3.975 padp 4.515 pdiff 4.88 pp 6.09 pa 6.49 vp 6.89 vdd 7.335]
proc lv {name} {
    return [dict get $::level $name]
}
proc bar {name} {
    set y [lv $name]
    return [list [expr {$y - 0.165}] [expr {$y + 0.165}]]
}

# left side: supply rails, node bus, enable lines, then the hold-low switches
set x_vss 0.7
set x_vdd 2.0
set rail_w 1.0
for {set node 0} {$node < $stages} {incr node} {
    dict set x_bus $node [expr {2.9 + 0.6 * $node}]
}
set x_enbd 7.1
set x_enb 7.7
set x_hold 8.2
set x_first 9.6

# the row of one stage: node p(i) is driven, p(i-1) gates the main nmos, p(i-3) the rest
proc ring_row {stage yr} {
    global slices main_l pass_l pass_p_l pass_p_w columns x_hold x_first row_end
    set Y [dict create]
    foreach name [dict keys $::level] {
        dict set Y $name [expr {$yr + [lv $name]}]
    }
    set n_levels [dict create p [dict get $Y np] a [dict get $Y na] vn [dict get $Y vn] vss [dict get $Y vss]]
    set p_levels [dict create p [dict get $Y pp] a [dict get $Y pa] vp [dict get $Y vp]]
    lassign [bar padn] pn0 pn1
    lassign [bar g2] g20 g21
    lassign [bar g1] g10 g11
    lassign [bar padp] pp0 pp1
    foreach name {pn0 pn1 g20 g21 g10 g11 pp0 pp1} {
        set $name [expr {[set $name] + $yr}]
    }
    set nd [dict get $Y ndiff]
    set pd [dict get $Y pdiff]

    # hold-low switch
    lassign [strip n $x_hold $nd 0.42 0.15 {p vss} $n_levels $pn0 $pn1] x1
    track m1 [expr {$::x_enbd - 0.2}] $x1 [dict get $Y padn]
    bar_mcon $x_hold $x1 [dict get $Y padn]

    set x $x_first
    foreach {name fingers wide wa wq rail} $slices {
        # pmos: main then auxiliary fingers on one diffusion, sources shared
        if {$fingers % 2} {
            set nets [concat [alternate p vp $fingers] [alternate vp a [expr {$fingers + 1}]]]
        } else {
            set nets [concat [alternate vp p $fingers] [alternate vp a [expr {$fingers + 1}]]]
        }
        lassign [strip p $x $pd $wide $main_l $nets $p_levels $g10 $g11] xa centres
        bar_mcon $x $xa [dict get $Y g1]
        set p_vp {}
        set p_a {}
        foreach net $nets xc $centres {
            if {$net eq "vp"} {lappend p_vp $xc}
            if {$net eq "a"} {lappend p_a $xc}
        }
        set xq [expr {$xa + 0.3}]
        lassign [strip p $xq $pd $pass_p_w $pass_p_l {a p} $p_levels $pp0 $pp1] xp centres
        lappend p_a [lindex $centres 0]
        bar_mcon $xq $xp [dict get $Y padp]
        set p_end $xp

        # nmos: main, auxiliary, then the native pass device in its own oxide
        lassign [strip n $x $nd $wide $main_l [alternate vn p [expr {$fingers + 1}]] $n_levels $g20 $g21] xm centres
        bar_mcon $x $xm [dict get $Y g2]
        set n_vn {}
        set n_a {}
        foreach net [alternate vn p [expr {$fingers + 1}]] xc $centres {
            if {$net eq "vn"} {lappend n_vn $xc}
        }
        set xaux [expr {$xm + 0.3}]
        set nets [alternate vn a [expr {$fingers + 1}]]
        lassign [strip n $xaux $nd $wa $main_l $nets $n_levels $g10 $g11] xn centres
        bar_mcon $xaux $xn [dict get $Y g1]
        # one poly bar under the p(i-3) track for both the pmos and the auxiliary nmos
        rect poly [expr {$x + 0.19}] $g10 [expr {max($xa, $xn) - 0.19}] $g11
        rect li [expr {$x + 0.16}] [expr {$g10 + 0.08}] [expr {max($xa, $xn) - 0.16}] [expr {$g11 - 0.08}]
        foreach net $nets xc $centres {
            if {$net eq "vn"} {lappend n_vn $xc}
            if {$net eq "a"} {lappend n_a $xc}
        }
        set xnv [expr {$xn + 0.6}]
        set nets [alternate a p [expr {$fingers + 1}]]
        lassign [strip nv $xnv $nd $wq $pass_l $nets $n_levels $pn0 $pn1] xe centres
        foreach net $nets xc $centres {
            if {$net eq "a"} {lappend n_a $xc}
        }
        set n_end $xe
        bar_mcon $xnv $xe [dict get $Y padn]

        # vertical lines of the slice: rails, auxiliary link, pass gate lines
        set x_vn [expr {$x + 0.1 + $rail / 2.0}]
        set x_vp [expr {$x_vn + $rail + 0.3}]
        set x_a [expr {$x_vp + $rail / 2.0 + 0.45}]
        set x_gp [expr {$x_a + 0.6}]
        set x_gn [expr {$x_gp + 0.6}]
        dict set columns $name [list $x_vn $x_vp $x_a $x_gp $x_gn $rail $x]

        set edge [expr {max($rail / 2.0, 0.13) + 0.1}]
        segment [concat $p_vp [list [expr {$x_vp - $edge}] [expr {$x_vp + $edge}]]] [dict get $Y vp]
        via $x_vp [dict get $Y vp] $rail
        segment [concat $n_vn [list [expr {$x_vn - $edge}] [expr {$x_vn + $edge}]]] [dict get $Y vn]
        via $x_vn [dict get $Y vn] $rail
        segment [concat $p_a [list [expr {$x_a - 0.23}] [expr {$x_a + 0.23}]]] [dict get $Y pa]
        segment [concat $n_a [list [expr {$x_a - 0.23}] [expr {$x_a + 0.23}]]] [dict get $Y na]
        via $x_a [dict get $Y pa]
        via $x_a [dict get $Y na]
        column m2 $x_a [expr {[dict get $Y na] - 0.215}] [expr {[dict get $Y pa] + 0.215}]
        segment [list $xq $xp [expr {$x_gp - 0.23}] [expr {$x_gp + 0.23}]] [dict get $Y padp]
        via $x_gp [dict get $Y padp]
        segment [list $xnv $xe [expr {$x_gn - 0.23}] [expr {$x_gn + 0.23}]] [dict get $Y padn]
        via $x_gn [dict get $Y padn]

        set x [expr {max($p_end, $n_end, $x_gn + 0.3) + 0.6}]
    }
    set row_end [expr {$x - 0.3}]

    # full-width tracks of the row
    foreach name {np pp g1 g2} {
        track m1 $x_hold $row_end [dict get $Y $name]
    }
    track m1 0 $row_end [dict get $Y vss]
    track m1 0 $row_end [dict get $Y vdd]

    # taps: substrate along the bottom, n-well along the top
    tap psd psc 0.2 $row_end $yr
    rect nwell 0 [expr {$yr + 4.2}] [expr {$row_end + 0.2}] [expr {$yr + 7.72}]
    tap nsd nsc 0.2 $row_end [expr {$yr + 7.13}]
    via $::x_vss [dict get $Y vss] $::rail_w
    via $::x_vdd [dict get $Y vdd] $::rail_w
}

# a tap strip from x0 to x1 with its bottom at y, tied to the m1 track over it
proc tap {diffusion contact x0 x1 y} {
    rect $diffusion $x0 $y $x1 [expr {$y + 0.41}]
    rect li [expr {$x0 + 0.04}] [expr {$y + 0.12}] [expr {$x1 - 0.04}] [expr {$y + 0.29}]
    cut $contact [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    cut mcon [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
}

# an m1 piece at height y over the x extent of a list of points (ends of 0.15 past the outer points)
proc segment {points y} {
    set lo [expr {[tcl::mathfunc::min {*}$points] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$points] + 0.15}]
    track m1 $lo $hi $y
}

# ring rows
set columns [dict create]
for {set stage 0} {$stage < $stages} {incr stage} {
    set yr [expr {$stage * $row_pitch}]
    ring_row $stage $yr
    # node taps: p(i) from the drains, p(i-1) and p(i-3) to the gates
    set taps [list np $stage pp $stage g2 [expr {($stage + 6) % 7}] g1 [expr {($stage + 4) % 7}]]
    foreach {name node} $taps {
        set xb [dict get $x_bus $node]
        track m1 [expr {$xb - 0.2}] $x_hold [expr {$yr + [lv $name]}]
        via $xb [expr {$yr + [lv $name]}]
    }
    set x_gate [expr {$stage == 0 ? $x_enbd : $x_enb}]
    via $x_gate [expr {$yr + [lv padn]}]
}
set top [expr {$stages * $row_pitch - 0.28}]

# vertical lines over the rows
foreach {node xb} $x_bus {
    column m2 $xb 0 $top 0.3
}

# slice switches under the rows: pmos to vdd above, nmos to vss below; per finger um, fingers
set switches {u 4.665 2.335 6 0 4.0 2.0 2 1 4.0 2.0 4 2 4.0 2.0 8 3 4.0 2.0 16}
set sw [dict create vdd -0.665 vp -1.065 ptop -1.2 pgate -6.23 ngate -6.77 ntop -7.14 vn -9.61 vss -10.215]
proc sw {name} {
    return [dict get $::sw $name]
}

# one half of a slice switch: fingers between the rail and the drain line, gate bar carried to x_gate
proc switch_half {kind rail drain top gate width fingers c x_drain x_gate edge rail_width} {
    set nets [alternate $rail $drain [expr {$fingers + 1}]]
    set y0 [expr {[sw $top] - $width}]
    lassign [strip $kind $c $y0 $width 0.15 $nets [dict create $rail [sw $rail] $drain [sw $drain]] \
        [expr {[sw $gate] - 0.165}] [expr {[sw $gate] + 0.165}]] x1 centres
    bar_mcon $c $x1 [sw $gate]
    set drains {}
    foreach net $nets xc $centres {
        if {$net eq $drain} {lappend drains $xc}
    }
    segment [concat $drains [list [expr {$x_drain - $edge}] [expr {$x_drain + $edge}]]] [sw $drain]
    via $x_drain [sw $drain] $rail_width
    segment [list $c $x1 [expr {$x_gate - 0.23}] [expr {$x_gate + 0.23}]] [sw $gate]
    via $x_gate [sw $gate]
}

tap nsd nsc 0.2 $row_end -0.87
rect nwell 0 -6.1 [expr {$row_end + 0.2}] -0.28
tap psd psc 0.2 $row_end -10.42
track m1 0 $row_end [sw vdd]
track m1 0 $row_end [sw vss]
via $x_vdd [sw vdd] $rail_w
via $x_vss [sw vss] $rail_w
foreach {name wp wn fingers} $switches {
    lassign [dict get $columns $name] x_vn x_vp x_a x_gp x_gn rail c
    set edge [expr {max($rail / 2.0, 0.13) + 0.1}]
    switch_half p vdd vp ptop pgate $wp $fingers $c $x_vp $x_a $edge $rail
    switch_half n vss vn ntop ngate $wn $fingers $c $x_vn $x_vp $edge $rail

    column m2 $x_vp [expr {[sw vp] - 0.3}] [expr {$top - 0.2}] $rail
    column m2 $x_vn [expr {[sw vn] - 0.3}] [expr {$top - 0.2}] $rail
}

# band logic and enable chain in one row under a channel of met3 jogs
# levels from the row's bottom: source and drain tracks under the nmos and over the pmos, gate tracks between
set lg [dict create vss 0.205 n.vcp 0.605 n.gp 1.005 n.vcn 1.405 n.gn 1.805 n.swn 2.205 n.nd 2.605 n.swp 3.005 \
    ndiff 3.15 ng.band 6.875 ng.en 7.415 ng.swp 7.955 ng.swn 8.495 pg.swn 9.035 pg.swp 9.575 pg.en 10.115 \
    pg.band 10.655 pdiff 11.02 p.swp 17.88 p.swn 18.28 p.gn 18.68 p.vcn 19.08 p.gp 19.48 p.vcp 19.88 vdd 20.3]
set logic_height 20.7

# strips: width, source and drain roles, gate role; the enable block takes swp for enb, swn for ensw, gn for enbd
set blocks [list enable [list \
        p {3.36 {swp vdd} en 3.36 {swn vdd} swp 0.84 {gn vdd} swn} \
        n {1.68 {swp vss} en 1.68 {swn vss} swp 0.42 {gn vss} swn} \
        links {swp swn gn en}]]
for {set bit 0} {$bit < 4} {incr bit} {
    set wide [expr {2 + 2 * $bit}]
    lappend blocks $bit [list \
        p [list 2 {swp vdd} band 2 {vdd swp} en [expr {0.84 * $wide}] {swn vdd} swp 4 {gn vcn} swp 2 {gp vcp} swp 0.84 {gp vdd} swn] \
        n [list 2 {swp nd} band 2 {nd vss} en [expr {0.42 * $wide}] {swn vss} swp 2 {gn vcn} swn 0.42 {gn vss} swp 1 {gp vcp} swn] \
        links {swp swn gn gp band}]
}

# the pmos that puts vcn on a bit's gn line is pfet_01v8_lvt at its minimum length (gate_p in cells/kg_ring.py),
# every other logic strip is a standard device of 0.15 um
set gate_p_l 0.35
proc shape {side nets} {
    if {$side eq "p" && $nets eq {gn vcn}} {
        return [list pl $::gate_p_l]
    }
    return [list $side 0.15]
}

# nets through the channel: (name, points from above, roles of the logic links from below)
lassign [dict get $columns u] x_vn x_vp x_a x_gp x_gn
set x_vcn $x_gn
set x_vcp $x_gp
set jogs [list enb [list $x_enb $x_a] {enable swp} ensw [list $x_vp] {enable swn} enbd [list $x_enbd] {enable gn}]
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [dict get $columns $bit] x_vn x_vp x_a x_gp x_gn
    lappend jogs swp$bit [list $x_a] [list $bit swp] swn$bit [list $x_vp] [list $bit swn] \
        gn$bit [list $x_gn] [list $bit gn] gp$bit [list $x_gp] [list $bit gp]
}

# block places: links keep clear of the control lines that pass down through the row
set x $x_first
set link_x [dict create]
foreach {name block} $blocks {
    while {1} {
        set clear 1
        set k 0
        foreach role [dict get $block links] {
            set xl [expr {$x + 0.3 + 0.5 * $k}]
            foreach other [list $x_vcn $x_vcp] {
                if {abs($xl - $other) < 0.5} {set clear 0}
            }
            incr k
        }
        if {$clear} break
        set x [expr {$x + 0.1}]
    }
    dict set block start $x
    set k 0
    foreach role [dict get $block links] {
        dict set link_x "$name $role" [expr {$x + 0.3 + 0.5 * $k}]
        incr k
    }
    set width [expr {0.5 * $k + 0.2}]
    foreach side {p n} {
        set span -0.3
        foreach {w nets gate} [dict get $block $side] {
            set span [expr {$span + [length 1 [lindex [shape $side $nets] 1]] + 0.3}]
        }
        set width [expr {max($width, $span)}]
    }
    dict set block end [expr {$x + $width}]
    dict set placed $name $block
    set x [expr {$x + $width + 0.6}]
}
if {$x > $row_end + 0.3} {
    error "the logic row is wider than the rows"
}

# channel tracks, ordered so that a line from above never meets one from below at the same x
set order {}
foreach {name above below} $jogs {
    lappend order $name
}
proc clash {jogs order} {
    foreach {a above_a below_a} $jogs {
        foreach {b above_b below_b} $jogs {
            if {$a eq $b} continue
            set xb [dict get $::link_x $below_b]
            foreach xa $above_a {
                if {abs($xa - $xb) < 0.5 && [lsearch $order $b] < [lsearch $order $a]} {
                    return [list $a $b]
                }
            }
        }
    }
    return {}
}
for {set pass 0} {$pass < 200} {incr pass} {
    set pair [clash $jogs $order]
    if {$pair eq ""} break
    lassign $pair a b
    set order [lsearch -all -inline -not -exact $order $b]
    set order [linsert $order [expr {[lsearch $order $a] + 1}] $b]
}
if {[clash $jogs $order] ne ""} {
    error "channel order unresolved: [clash $jogs $order]"
}
set channel_top -11.0
set k 0
foreach name $order {
    dict set track_y $name [expr {$channel_top - 0.8 * $k}]
    incr k
}
set channel_bottom [expr {$channel_top - 0.8 * ($k - 1) - 0.4}]
set yl [expr {$channel_bottom - 0.3 - $logic_height}]
proc lg {name} {
    return [expr {$::yl + [dict get $::lg $name]}]
}

foreach {name above below} $jogs {
    set y [dict get $track_y $name]
    set xb [dict get $link_x $below]
    set xs [concat $above [list $xb]]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
    foreach xa $above {
        via2 $xa $y
    }
    via2 $xb $y
    dict set link_top $below [expr {$y + 0.25}]
    dict set jog_y $name $y
}

# lines from the switches and the rows down to the channel
set y [dict get $jog_y enb]
column m2 $x_enb [expr {$y - 0.25}] [expr {($stages - 1) * $row_pitch + [lv padn] + 0.3}] 0.3
set y [dict get $jog_y enbd]
column m2 $x_enbd [expr {$y - 0.25}] [expr {[lv padn] + 0.3}] 0.3
lassign [dict get $columns u] x_vn x_vp x_a
column m2 $x_a [expr {[dict get $jog_y enb] - 0.25}] [expr {[sw pgate] + 0.3}] 0.3
column m2 $x_vp [expr {[dict get $jog_y ensw] - 0.25}] [expr {[sw ngate] + 0.3}] 0.3
column m2 $x_vcn [expr {[lg n.vcn] - 0.3}] [expr {$top - 0.2}] 0.3
column m2 $x_vcp [expr {[lg n.vcp] - 0.3}] [expr {$top - 0.2}] 0.3
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [dict get $columns $bit] x_vn x_vp x_a x_gp x_gn
    column m2 $x_a [expr {[dict get $jog_y swp$bit] - 0.25}] [expr {[sw pgate] + 0.3}] 0.3
    column m2 $x_vp [expr {[dict get $jog_y swn$bit] - 0.25}] [expr {[sw ngate] + 0.3}] 0.3
    column m2 $x_gp [expr {[dict get $jog_y gp$bit] - 0.25}] [expr {$top - 0.2}] 0.3
    column m2 $x_gn [expr {[dict get $jog_y gn$bit] - 0.25}] [expr {$top - 0.2}] 0.3
}

# the logic row
set y_bottom [expr {$yl - 1.2}]
tap psd psc 0.2 $row_end $yl
tap nsd nsc 0.2 $row_end [expr {$yl + 20.095}]
rect nwell 0 [lg ng.swn] [expr {$row_end + 0.2}] [expr {$yl + $logic_height}]
track m1 0 $row_end [lg vss]
track m1 0 $row_end [lg vdd]
via $x_vdd [lg vdd] $rail_w
via $x_vss [lg vss] $rail_w
foreach name {n.vcn n.vcp p.vcn p.vcp ng.en pg.en} {
    track m1 $x_hold $row_end [lg $name]
}
via $x_vcn [lg n.vcn]
via $x_vcn [lg p.vcn]
via $x_vcp [lg n.vcp]
via $x_vcp [lg p.vcp]
set n_levels [dict create vss [lg vss]]
set p_levels [dict create vdd [lg vdd]]
foreach role {vcp gp vcn gn swn nd swp} {
    dict set n_levels $role [lg n.$role]
}
foreach role {swp swn gn vcn gp vcp} {
    dict set p_levels $role [lg p.$role]
}
foreach {name block} $placed {
    set x0 [dict get $block start]
    set x1 [dict get $block end]
    set used {}
    foreach {w nets gate} [concat [dict get $block p] [dict get $block n]] {
        lappend used {*}$nets $gate
    }
    foreach name_level {n.gp n.gn n.swn n.nd n.swp ng.band ng.swp ng.swn pg.swn pg.swp pg.band p.swp p.swn p.gn p.gp} {
        if {[lindex [split $name_level .] 1] in $used} {
            track m1 [expr {$x0 - 0.05}] [expr {$x1 + 0.05}] [lg $name_level]
        }
    }
    foreach side {p n} {
        set x $x0
        foreach {w nets gate} [dict get $block $side] {
            set w [expr {round($w * 200) / 200.0}]
            if {$side eq "p"} {
                set y0 [lg pdiff]
                set levels $p_levels
                set y [lg pg.$gate]
            } else {
                set y0 [lg ndiff]
                set levels $n_levels
                set y [lg ng.$gate]
            }
            lassign [shape $side $nets] kind l
            lassign [strip $kind $x $y0 $w $l $nets $levels [expr {$y - 0.165}] [expr {$y + 0.165}]] x1
            bar_mcon $x $x1 $y
            set x [expr {$x1 + 0.3}]
        }
    }

    # each role's tracks joined by a line, the outputs carried on to the channel
    foreach role [dict get $block links] {
        set xl [dict get $link_x "$name $role"]
        set ys {}
        foreach name_level [dict keys $lg] {
            if {[string match "*.$role" $name_level]} {
                lappend ys [lg $name_level]
                via $xl [lg $name_level]
            }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        if {[dict exists $link_top "$name $role"]} {
            set y1 [dict get $link_top "$name $role"]
        }
        if {$role in {band en}} {
            set y0 $y_bottom
        }
        column m2 $xl $y0 $y1 0.3
    }
}
column m2 $x_vss $y_bottom $top $rail_w
column m2 $x_vdd $y_bottom $top $rail_w

# substrate guard ring around the block, tied to the vss line at the bottom
proc guard {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect m1 $x0 $y0 $x1 $y1
    cut psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    cut mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}
set gx0 -1.41
set gx1 [expr {$row_end + 1.61}]
set gy0 [expr {$y_bottom - 1.41}]
set gy1 [expr {$top + 1.41}]
guard $gx0 $gy0 $gx1 [expr {$gy0 + 0.41}]
guard $gx0 [expr {$gy1 - 0.41}] $gx1 $gy1
guard $gx0 $gy0 [expr {$gx0 + 0.41}] $gy1
guard [expr {$gx1 - 0.41}] $gy0 $gx1 $gy1
column m2 $x_vss $gy0 $y_bottom $rail_w
via $x_vss [expr {$gy0 + 0.205}] $rail_w

# contacts
foreach item $late {
    rect {*}$item
}

# ports
set port 0
proc pin {name layer x y} {
    incr ::port
    box values [at [expr {$x - 0.1}]] [at [expr {$y - 0.1}]] [at [expr {$x + 0.1}]] [at [expr {$y + 0.1}]]
    label $name c $layer
    port make $::port
}
pin vdd m2 $x_vdd [expr {$y_bottom + 0.3}]
pin vss m2 $x_vss [expr {$y_bottom + 0.3}]
pin vcn m2 $x_vcn [expr {$top - 0.5}]
pin vcp m2 $x_vcp [expr {$top - 0.5}]
pin en m2 [dict get $link_x "enable en"] [expr {$y_bottom + 0.3}]
for {set bit 0} {$bit < 4} {incr bit} {
    pin band$bit m2 [dict get $link_x "$bit band"] [expr {$y_bottom + 0.3}]
}
foreach {node xb} $x_bus {
    pin p$node m2 $xb [expr {$top - 0.5}]
}

select top cell
cd layout
save kg_ring
cd ..
file mkdir build/layout
gds write build/layout/kg_ring.gds
quit -noprompt
