# tx_driver, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tx_driver.tcl
# run from the project root; writes build/layout/tx_driver.gds and the current manifest tx_driver.vias

# floorplan around the block
#   north: the pre-driver and pulse generator over the switch gate pins (dn pe_pb pe_n left of the
#          centre, dp pe_nb pe_p right of it), the lane logic over the code and enable pins at the
#          left, and the supplies at the right
#   west:  tx_bias and tx_cmfb (vbn vcmfb vctr), and the outp pad
#   east:  the outn pad
# The switch rows sit right under the north edge, so the fast gate nets leave the block at once.

set root [pwd]
set out $root/build/layout
file delete -force $out/gen
file mkdir $out/gen
cd $out/gen
snap internal
load tx_driver -silent

# coordinates are internal units of 5 nm
proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# contacts, centred, with half sizes of the cut area; an area wider than one cut gets an array
proc via1 {x y {wx 26} {wy 26}} {
    rect m1 [expr {$x - $wx}] [expr {$y - $wy - 6}] [expr {$x + $wx}] [expr {$y + $wy + 6}]
    rect m2 [expr {$x - $wx - 6}] [expr {$y - $wy}] [expr {$x + $wx + 6}] [expr {$y + $wy}]
    rect via1 [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
}
proc via2 {x y {wx 28} {wy 28}} {
    rect m2 [expr {$x - $wx}] [expr {$y - $wy - 9}] [expr {$x + $wx}] [expr {$y + $wy + 9}]
    rect m3 [expr {$x - $wx - 7}] [expr {$y - $wy - 7}] [expr {$x + $wx + 7}] [expr {$y + $wy + 7}]
    rect via2 [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
}
proc via3 {x y {wx 32} {wy 32}} {
    rect m3 [expr {$x - $wx}] [expr {$y - $wy - 9}] [expr {$x + $wx}] [expr {$y + $wy + 9}]
    rect m4 [expr {$x - $wx - 7}] [expr {$y - $wy - 7}] [expr {$x + $wx + 7}] [expr {$y + $wy + 7}]
    rect via3 [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
}
proc via4 {x y} {
    rect m4 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect m5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# half size of a cut area that holds n cuts in a line (magic spreads the cuts over the area)
proc half {layer n} {
    switch $layer {
        via { return [expr {32 * $n - 6}] }
        via2 { return [expr {40 * $n - 8}] }
        via3 { return [expr {40 * $n - 4}] }
        via4 { return [expr {160 * $n - 40}] }
    }
}

# ---- current density
# average currents in mA at swing 7 and pe_i 3 at ss. Every tail is taken as continuous, each switch
# conducts its tail half the time, and a switch's current divides evenly over its drain stripes and
# over its source stripes.
set main_tail 5.8
set pe_tail [dict create tpe 1.5 tpe0 1.5 tpe1 3.0 bpe 1.5 bpe0 1.5 bpe1 3.0]
set duty 0.5
set main_units 58
set pe_total [expr {[dict get $pe_tail tpe] + [dict get $pe_tail tpe0] + [dict get $pe_tail tpe1]}]
# one pad side carries both its switches of each bridge in turn
set side_current [expr {2 * $duty * ($main_tail + $pe_total)}]
set row_current [expr {$duty * ($main_tail + $pe_total)}]

# ratings at 90 C in mA a cut and mA/um (metal5 from the kit's tech LEF), halved at 105 C.
# Arrays and straps are drawn for 70 % of the halved rating.
set rating [dict create mcon 0.36 via 0.29 via2 0.48 via3 0.48 via4 2.49 met1 2.8 met2 2.8 met3 6.8 met4 6.8 \
    met5 10.17]
set derating 0.5
set fill 0.7
proc allowed {layer} {
    global rating derating fill
    return [expr {[dict get $rating $layer] * $derating * $fill}]
}
proc cuts_for {layer current} { return [expr {max(1, int(ceil($current / [allowed $layer] - 1e-6)))}] }
# strap width for a current, internal units rounded up to 0.1 um
proc width_for {layer current} { return [expr {20 * int(ceil($current / [allowed $layer] * 10 - 1e-6))}] }

# manifest lines for scripts/via_current.py, in um
set manifest {}
proc note {kind name layer x1 y1 x2 y2 current} {
    global manifest
    lappend manifest [format "%s %s %s %.3f %.3f %.3f %.3f %.4f" $kind $name $layer \
        [expr {min($x1, $x2) / 200.0}] [expr {min($y1, $y2) / 200.0}] \
        [expr {max($x1, $x2) / 200.0}] [expr {max($y1, $y2) / 200.0}] $current]
}
proc strap {name layer x1 y1 x2 y2 current} {
    rect [dict get {met2 m2 met3 m3 met4 m4 met5 m5} $layer] $x1 $y1 $x2 $y2
    note strap $name $layer $x1 $y1 $x2 $y2 $current
}

# generated cells are saved once so that their contacts can be read back
proc shapes {cell} {
    set result [dict create]
    set layer ""
    set f [open $cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend result $layer [list $a $b $c $d]
        }
    }
    close $f
    return $result
}

proc generate {gen args} {
    set cell [magic::gencell_makecell sky130::$gen {*}$args]
    if {![file exists $cell.mag]} {
        load $cell
        save
        load tx_driver
    }
    return $cell
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc outline {cell} {
    set all {}
    dict for {layer rects} [shapes $cell] { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
    return [bounds $all]
}

# a MOS from the generator, centred at x y; returns its stripes, gate pads, ring sides and outline
proc mos {name gen x y args} {
    set cell [generate $gen {*}$args]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
    set s [shapes $cell]
    lassign [outline $cell] bx1 by1 bx2 by2
    set contacts [dict get $s viali]
    set edge 0
    foreach r $contacts {
        lassign $r a b c d
        set edge [expr {max($edge, abs(($a + $c) / 2))}]
    }
    set stripes {}; set pads {}; set ring {}
    foreach r $contacts {
        lassign $r a b c d
        set xc [expr {($a + $c) / 2}]
        if {abs($xc) == $edge && [dict get [concat {guard 0} $args] guard]} {
            lappend ring [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        } elseif {$d - $b > 2 * ($c - $a)} {
            lappend stripes [list [expr {$x + $xc}] [expr {$y + $b}] [expr {$y + $d}]]
        } else {
            lappend pads [list [expr {$x + $xc}] [expr {$y + ($b + $d) / 2}] [expr {$c - $a}]]
        }
    }
    return [dict create name $name stripes [lsort -integer -index 0 $stripes] \
        pads [lsort -integer -index 0 $pads] ring $ring \
        box [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]]]
}

# straps: every S/D stripe gets metal2 along its length, tied down by a row of via1 cuts
proc strap_stripes {dev} {
    foreach s [dict get $dev stripes] {
        lassign $s xc y1 y2
        rect m2 [expr {$xc - 26}] [expr {$y1 - 3}] [expr {$xc + 26}] [expr {$y2 + 3}]
        rect m1 [expr {$xc - 26}] [expr {$y1 - 6}] [expr {$xc + 26}] [expr {$y2 + 6}]
        rect via1 [expr {$xc - 26}] [expr {$y1 + 3}] [expr {$xc + 26}] [expr {$y2 - 3}]
    }
}

# horizontal tracks centred on y, vertical trunks centred on x
proc track {layer y w x1 x2} {
    set h [expr {$w / 2}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc trunk {x w y1 y2} {
    set h [expr {$w / 2}]
    rect m4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# metal4 down to a metal3 track, or through metal3 to a metal2 track, with cols x rows cuts
proc drop3 {x y {cols 1} {rows 1}} {
    via3 $x $y [half via3 $cols] [half via3 $rows]
}
proc drop2 {x y {cols 1} {rows 1}} {
    set wx [half via3 $cols]; set wy [half via3 $rows]
    via2 $x $y [half via2 $cols] [half via2 $rows]
    via3 $x $y $wx $wy
    rect m3 [expr {$x - $wx - 18}] [expr {$y - $wy - 18}] [expr {$x + $wx + 18}] [expr {$y + $wy + 18}]
}

# a trunk drop sized for its current: as many rows as the track holds, then columns
proc drop_for {name x y current track trunkw} {
    set need [cuts_for via3 $current]
    set rows [expr {max(1, min($need, ($track - 10) / 80))}]
    set cols [expr {int(ceil(double($need) / $rows))}]
    if {80 * $cols + 6 > $trunkw} { error "$name: $need via3 cuts do not fit a trunk of $trunkw" }
    drop3 $x $y $cols $rows
    set hx [half via3 $cols]; set hy [half via3 $rows]
    note cut $name via3 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] $current
}

# joins every track of a net to a metal4 trunk at x, running on to the given ends
proc tie {x w tracks args} {
    set lo 1e9; set hi -1e9
    foreach t $tracks {
        lassign $t layer y
        if {$layer eq "m3"} { drop3 $x $y } elseif {$layer eq "m2"} { drop2 $x $y }
        set lo [expr {min($lo, $y - 60)}]; set hi [expr {max($hi, $y + 60)}]
    }
    foreach y $args { set lo [expr {min($lo, $y)}]; set hi [expr {max($hi, $y)}] }
    trunk $x $w [expr {int($lo)}] [expr {int($hi)}]
}

# a gate pad reaches a metal2 track at y above it
proc pad_up {pad y} {
    lassign $pad xc yc wpad
    set h [expr {max(23, $wpad / 2 + 6)}]
    rect m1 [expr {$xc - 26}] [expr {$yc - 23}] [expr {$xc + 26}] [expr {$y + 32}]
    rect m1 [expr {$xc - $h}] [expr {$yc - 23}] [expr {$xc + $h}] [expr {$yc + 23}]
    via1 $xc $y
}

# top and bottom gate pads of a device each joined by a metal1 bar; returns the bar centres
proc gate_bars {dev} {
    set top {}; set bottom {}
    set yc [expr {([lindex [dict get $dev stripes] 0 1] + [lindex [dict get $dev stripes] 0 2]) / 2}]
    foreach p [dict get $dev pads] {
        if {[lindex $p 1] > $yc} { lappend top $p } else { lappend bottom $p }
    }
    set bars {}
    foreach side [list $top $bottom] {
        if {![llength $side]} { lappend bars {}; continue }
        set x1 [lindex $side 0 0]; set x2 [lindex $side end 0]
        set y [lindex $side 0 1]
        set h [expr {max(23, [lindex $side 0 2] / 2 + 6)}]
        rect m1 [expr {$x1 - $h}] [expr {$y - 23}] [expr {$x2 + $h}] [expr {$y + 23}]
        lappend bars [list [expr {($x1 + $x2) / 2}] $y $x1 $x2]
    }
    return $bars
}

proc bar_to {bar y} {
    lassign $bar x yb
    if {$y > $yb} {
        rect m1 [expr {$x - 26}] [expr {$yb - 23}] [expr {$x + 26}] [expr {$y + 32}]
    } else {
        rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$yb + 23}]
    }
    via1 $x $y
}

# well taps for devices that carry no ring of their own
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    rect $cont [expr {$x1 + 25}] [expr {$y - 17}] [expr {$x2 - 25}] [expr {$y + 17}]
    rect li [expr {$x1 + 9}] [expr {$y - 17}] [expr {$x2 - 9}] [expr {$y + 17}]
    rect mcon [expr {$x1 + 25}] [expr {$y - 17}] [expr {$x2 - 25}] [expr {$y + 17}]
    rect m1 [expr {$x1 + 15}] [expr {$y - 30}] [expr {$x2 - 15}] [expr {$y + 30}]
}

proc tap_column {kind x y1 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    set lo [expr {min($y1, $y2)}]; set hi [expr {max($y1, $y2)}]
    # the column runs into the tap strip at its end, where only the strip carries contacts
    rect $diff [expr {$x - 41}] $lo [expr {$x + 41}] $hi
    rect $cont [expr {$x - 17}] [expr {$lo + 120}] [expr {$x + 17}] [expr {$hi - 120}]
    rect li [expr {$x - 17}] $lo [expr {$x + 17}] $hi
    rect mcon [expr {$x - 17}] [expr {$lo + 120}] [expr {$x + 17}] [expr {$hi - 120}]
    rect m1 [expr {$x - 30}] $lo [expr {$x + 30}] $hi
}

# supply tracks to be tied to the supply trunks at the end
set supply_tracks [dict create vdd {} vss {}]
proc supply {net layer y {current 0}} {
    global supply_tracks
    dict lappend supply_tracks $net [list $layer $y $current]
}

set port_order {dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 en vbn vcmfb outp outn vctr vdd vss}
proc label_port {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

set lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8

# ---------------------------------------------------------------- switch rows
# PMOS bridges on top, NMOS bridges under them, mirrored about x = 0 (outp left, outn right).
# Each device's stripes reach two metal3 bands over it through a via2 column on every stripe, the
# drains above a split level and the sources below it. The split is set per row for the best
# worst-case current per cut. The NMOS bridges carry no ring, so their stripe straps may run 0.8 um
# past the diffusion to hold more cuts, and a tap strip under the row ties the substrate.

set pbridge {
    xswp  sky130_fd_pr__pfet_01v8 75 6 7     tm   d
    xpep  sky130_fd_pr__pfet_01v8 15 2 14    tpe  pe
    xpep0 sky130_fd_pr__pfet_01v8 15 2 19.5  tpe0 pe
    xpep1 sky130_fd_pr__pfet_01v8 30 4 26    tpe1 pe
}
set nbridge {
    xswn  sky130_fd_pr__nfet_01v8 24 4 11    bm   d
    xpen  sky130_fd_pr__nfet_01v8 4  1 16.75 bpe  pe
    xpen0 sky130_fd_pr__nfet_01v8 4  1 22.75 bpe0 pe
    xpen1 sky130_fd_pr__nfet_01v8 8  2 29.5  bpe1 pe
}
set gate_left  {xswp dn xpep pe_pb xswn dn xpen pe_n}
set gate_right {xswp dp xpep pe_nb xswn dp xpen pe_p}

# trunk x by net on the left, mirrored on the right
# the tail trunks run side by side for 60 um and more, so they are kept narrow and 1.4 um apart
set tail_x [dict create tm 7 bm 11 tpe 14 tpe0 19.5 tpe1 26 bpe 16.75 bpe0 22.75 bpe1 29.5]
set gate_x [dict create d 2.5 pe_top 16.75 pe_bottom 21.1]
set xout [i 34.5]
set main_trunk [i 1.3]
set pe_trunk [i 0.9]
set out_trunk [width_for met4 $side_current]
set gate_trunk [i 0.4]

proc bridge_row {devices y ext} {
    global gate_left gate_right main_tail pe_tail duty
    set rows {}
    foreach {stem gen w nf xum source role} $devices {
        foreach side {-1 1} {
            set out [expr {$side < 0 ? "outp" : "outn"}]
            set suffix [expr {$side < 0 ? "p" : "n"}]
            set name "[regsub {[0-9]$} $stem {}]$suffix[regsub {^[a-z]+} $stem {}]"
            set x [expr {$side * [i $xum]}]
            set wf [expr {double($w) / $nf}]
            if {[string match *pfet* $gen]} {
                set dev [mos $name $gen $x $y w $wf l 0.15 nf $nf guard 1 viagl 100 viagr 100]
            } else {
                set dev [mos $name $gen $x $y w $wf l 0.15 nf $nf guard 0]
            }
            strap_stripes $dev
            set key [regsub {[0-9]$} $stem ""]
            dict set dev gate [dict get [expr {$side < 0 ? $gate_left : $gate_right}] $key]
            dict set dev source $source
            dict set dev out $out
            dict set dev x $x
            dict set dev side $side
            dict set dev role $role
            dict set dev ext $ext
            dict set dev current [expr {$duty * ($role eq "d" ? $main_tail : [dict get $pe_tail $source])}]
            lappend rows $dev
        }
    }
    return $rows
}

# cuts that fit a band of a given height, and the band height of n cuts
proc band_fit {height} { return [expr {($height + 2) / 80}] }
proc band_height {n} { return [expr {80 * $n - 2}] }

# trunk width of a device's source, and the source band height its drop needs
proc trunk_width {dev} {
    global main_trunk pe_trunk
    if {[dict get $dev role] eq "d" || [dict get $dev current] > 1.0} { return $main_trunk }
    return $pe_trunk
}
proc drop_band {dev} {
    set w [trunk_width $dev]
    set cols [expr {($w - 6) / 80}]
    set rows [expr {int(ceil(double([cuts_for via3 [dict get $dev current]]) / $cols))}]
    return [expr {80 * $rows + 10}]
}

# the split level of a row and each device's cut counts
proc plan_bands {rows yc strip} {
    global rating derating
    set best [expr {$yc + 10000000}]; set bestratio 1e9; set bestplan {}
    for {set yb [expr {$yc - [i 3.0]}]} {$yb <= $yc + [i 3.0]} {incr yb 10} {
        set worst 0; set plan {}
        foreach dev $rows {
            set n [llength [dict get $dev stripes]]
            set nd [expr {$n / 2}]; set ns [expr {$n - $nd}]
            set id [expr {[dict get $dev current] / $nd}]
            set is [expr {[dict get $dev current] / $ns}]
            lassign [dict get $dev stripes] first
            set top [expr {[lindex $first 2] + [dict get $dev ext]}]
            set bot [expr {[lindex $first 1] - [dict get $dev ext]}]
            set dfit [band_fit [expr {$top - $yb}]]
            set sroom [expr {$yb - 78 - $bot}]
            set sfit [band_fit $sroom]
            if {$yb + $strip > $top || $sroom < [drop_band $dev] || $dfit < 1 || $sfit < 1} { set worst 1e9; break }
            set cd [expr {min($dfit, [cuts_for via2 $id])}]
            set cs [expr {min($sfit, [cuts_for via2 $is])}]
            set worst [expr {max($worst, $id / $cd, $is / $cs)}]
            lappend plan [list $cd $cs $id $is]
        }
        if {$worst < $bestratio - 1e-9 || ($worst < $bestratio + 1e-9 && abs($yb - $yc) < abs($best - $yc))} {
            set bestratio $worst; set best $yb; set bestplan $plan
        }
    }
    if {$bestratio > [dict get $rating via2] * $derating} {
        error "switch row at $yc: no band split holds its stripe currents"
    }
    return [list $best $bestplan]
}

# ties each side of a device's guard ring to the metal3 track at y
proc ring_to {dev y} {
    foreach r [dict get $dev ring] {
        lassign $r a b c d
        set xc [expr {($a + $c) / 2}]
        rect m1 [expr {$xc - 26}] [expr {$y - 40}] [expr {$xc + 26}] [expr {$y + 40}]
        via1 $xc $y
        via2 $xc $y
    }
}

# draws the bands and the stripe arrays of a row; returns the source band of each device
proc bridge_bands {rows yb plan strip} {
    set sources [dict create]
    foreach dev $rows p $plan {
        lassign $p cd cs id is
        lassign [dict get $dev box] bx1 by1 bx2 by2
        set name [dict get $dev name]
        set dhigh [expr {max([band_height $cd], $strip)}]
        set stop [expr {$yb - 78}]
        set sbot [expr {$stop - max([band_height $cs], [drop_band $dev])}]
        rect m3 $bx1 $yb $bx2 [expr {$yb + $dhigh}]
        set half_trunk [expr {[trunk_width $dev] / 2 + 20}]
        set sx1 [expr {min($bx1, [dict get $dev x] - $half_trunk)}]
        set sx2 [expr {max($bx2, [dict get $dev x] + $half_trunk)}]
        rect m3 $sx1 $sbot $sx2 $stop
        set k 0; set kd 0; set ks 0
        foreach s [dict get $dev stripes] {
            lassign $s xc y1 y2
            if {$k % 2} {
                set n $cd; set current $id; set yv [expr {$yb + 7 + [half via2 $cd]}]
                set tag d[incr kd]
            } else {
                set n $cs; set current $is; set yv [expr {$stop - 7 - [half via2 $cs]}]
                set tag s[incr ks]
            }
            set wy [half via2 $n]
            via2 $xc $yv 28 $wy
            note cut ${name}_$tag mcon [expr {$xc - 17}] $y1 [expr {$xc + 17}] $y2 $current
            note cut ${name}_$tag via [expr {$xc - 26}] [expr {$y1 + 3}] [expr {$xc + 26}] [expr {$y2 - 3}] $current
            note cut ${name}_$tag via2 [expr {$xc - 28}] [expr {$yv - $wy}] [expr {$xc + 28}] [expr {$yv + $wy}] $current
            incr k
        }
        note strap ${name}_source met3 $sx1 $sbot $sx2 $stop [dict get $dev current]
        # a PMOS ring is its body, on the source
        ring_to $dev [expr {($sbot + $stop) / 2}]
        dict set sources $name [list $sbot $stop]
    }
    return $sources
}

proc extreme {rows} {
    set lo 1e9; set hi -1e9
    foreach dev $rows {
        lassign [dict get $dev box] bx1 by1 bx2 by2
        set lo [expr {min($lo, $by1)}]; set hi [expr {max($hi, $by2)}]
    }
    return [list $lo $hi]
}

# span of the devices of a net on one side
proc side_span {rows net} {
    set x1 1e9; set x2 -1e9
    foreach dev $rows {
        if {[dict get $dev out] eq $net || [dict get $dev gate] eq $net} {
            lassign [dict get $dev box] bx1 by1 bx2 by2
            set x1 [expr {min($x1, $bx1)}]; set x2 [expr {max($x2, $bx2)}]
        }
    }
    return [list $x1 $x2]
}

# gate tracks 1 and 2 um above and below the row, the main switch's nearer; returns their levels
proc bridge_gates {rows} {
    global gate_x
    lassign [extreme $rows] lo hi
    set above [list [expr {$hi + [i 1.0]}] [expr {$hi + [i 2.0]}]]
    set below [list [expr {$lo - [i 1.0]}] [expr {$lo - [i 2.0]}]]
    set levels [dict create]
    foreach dev $rows {
        set level [expr {[dict get $dev role] eq "d" ? 0 : 1}]
        lassign [gate_bars $dev] top bottom
        if {[llength $top]} { bar_to $top [lindex $above $level] }
        if {[llength $bottom]} { bar_to $bottom [lindex $below $level] }
        dict set levels [dict get $dev gate] $level
    }
    dict for {net level} $levels {
        lassign [side_span $rows $net] x1 x2
        if {$level == 0} {
            # out to the gate trunk near the centre
            if {$x1 < 0} { set x2 [expr {-[i [dict get $gate_x d]] + [i 0.3]}] } else { set x1 [expr {[i [dict get $gate_x d]] - [i 0.3]}] }
        }
        foreach ty [list [lindex $above $level] [lindex $below $level]] { track m2 $ty [i 0.4] $x1 $x2 }
    }
    return [dict create above $above below $below level $levels]
}

set yp 0
set prow [bridge_row $pbridge $yp 0]
set strip [width_for met3 $row_current]
lassign [plan_bands $prow $yp $strip] ybp pplan
set psources [bridge_bands $prow $ybp $pplan $strip]
set pgates [bridge_gates $prow]
lassign [extreme $prow] plo phi

# the NMOS row hangs under the PMOS gate tracks
set nbox [outline [generate sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 4 guard 0]]
set yn [expr {[lindex [dict get $pgates below] 1] - [i 3.0] - [lindex $nbox 3]}]
set nrow [bridge_row $nbridge $yn [i 0.8]]
lassign [plan_bands $nrow $yn $strip] ybn nplan
set nsources [bridge_bands $nrow $ybn $nplan $strip]
set ngates [bridge_gates $nrow]

# drain strips out to the output trunks
foreach {rows yb tag} [list $prow $ybp p $nrow $ybn n] {
    foreach {net sign} {outp -1 outn 1} {
        lassign [side_span $rows $net] x1 x2
        set xo [expr {$sign * ($xout + $out_trunk / 2)}]
        strap ${net}_${tag}drain met3 [expr {$sign < 0 ? $xo : $x1}] $yb [expr {$sign < 0 ? $x2 : $xo}] \
            [expr {$yb + $strip}] $row_current
    }
}

# substrate taps under the NMOS row
set ytap [expr {[lindex [dict get $ngates below] 1] - [i 1.0]}]
tap_strip p [i -30.0] [i 30.0] $ytap
foreach x [list [i -29.0] [i 29.0]] { via1 $x $ytap; via2 $x $ytap }
set vss_tap_track [list $ytap [i 0.6] [i -29.5]]

# ---------------------------------------------------------------- lane logic
# two rows of four groups west of the switch rows; each group is a PMOS row over an NMOS row, and
# each of its nets that leaves the group or joins gates to drains runs on a metal4 trunk of its own
# devices as {stem kind w gate net0 net1}, nets by role

set code_p {
    nandp_b pfet 1    X  b vdd
    nandq_b pfet 1    en b vdd
    invp_b  pfet 1    b  e vdd
    offp_g  pfet 1    e  t vdd
    seltp_g plvt sel  b  t vcmfb
}
set code_n {
    nandn_b nfet 1    X  b x
    nandm_b nfet 1    en x vss
    invn_b  nfet 0.65 b  e vss
    offn_g  nfet 1    b  g vss
    selb_g  nfet 1    e  g vbn
    seltn_g nlvt sel  e  t vcmfb
}
set park_n {
    parkt nfet 1 b tp vctr
    parkb nfet 1 b bp vctr
}
set source_p {
    offp_g  pfet 1   en  t vdd
    seltp_g plvt sel enb t vcmfb
}
set source_n {
    seltn_g nlvt sel en  t vcmfb
    selb_g  nfet 8   en  g vbn
    offn_g  nfet 1   enb g vss
}
set enable_p {
    invp_en pfet 1 en enb vdd
}
set enable_n {
    invn_en nfet 0.65 en  enb vss
    parkt   nfet 1    enb tp  vctr
    parkb   nfet 1    enb bp  vctr
    parkc   nfet 1    enb vctr vss
}

# roles that are one net over a whole row
set globals {en enb vdd vss vcmfb vbn vctr}

proc code_group {bit grp sel row pos} {
    global code_p code_n park_n
    set roles [dict create X $bit b ${bit}b e ${bit}e x ${bit}x t g$grp g gb[string range $grp 1 end]]
    set n $code_n
    set trunks {X north b local e local t south g south}
    if {[string index $bit 0] eq "i"} {
        set k [string index $bit 1]
        dict set roles tp tpe$k
        dict set roles bp bpe$k
        append n " " [string map [list parkt parkt$k parkb parkb$k] $park_n]
        lappend trunks tp south bp south
    }
    return [dict create bit $bit grp $grp sel $sel row $row pos $pos roles $roles p $code_p n $n trunks $trunks]
}
proc source_group {grp sel row pos} {
    global source_p source_n
    set roles [dict create t g$grp g gb[string range $grp 1 end]]
    return [dict create bit "" grp $grp sel $sel row $row pos $pos roles $roles p $source_p n $source_n \
        trunks {t south g south}]
}
proc enable_group {row pos} {
    global enable_p enable_n
    return [dict create bit en grp en sel 1 row $row pos $pos roles [dict create tp tpe bp bpe] \
        p $enable_p n $enable_n trunks {enb both tp south bp south}]
}

# the 16 um top selects share the lower row
set groups [list \
    [code_group s0 tm0 4 0 3] [code_group s1 tm1 8 0 2] [code_group i0 tp0 8 0 1] [source_group tp 8 0 0] \
    [code_group s2 tm2 16 1 3] [code_group i1 tp1 16 1 2] [source_group tm 16 1 1] [enable_group 1 0]]

set pos_width [i 13.0]
set xlogic [expr {-$xout - $out_trunk / 2 - [i 1.5]}]
proc pos_x0 {pos} { global xlogic pos_width; return [expr {$xlogic - ($pos + 1) * $pos_width}] }
set xwest_logic [pos_x0 3]

# west trunks: enable and bias over the logic, the cap plates and centre tap below it, then the supplies
set xen [expr {$xwest_logic - [i 1.2]}]
set xvcmfb [expr {$xwest_logic - [i 2.4]}]
set xvbn [expr {$xwest_logic - [i 3.6]}]
# the cap trunks end on via4 pads 1.6 um wide, so they sit 2 um apart
set cap_x [dict create gbp1 [expr {$xwest_logic - [i 5.4]}] gbp0 [expr {$xwest_logic - [i 7.4]}] \
    gbm [expr {$xwest_logic - [i 9.4]}] gbp [expr {$xwest_logic - [i 11.4]}]]
set xvctr [expr {$xwest_logic - [i 13.4]}]
set supply_w [width_for met4 $side_current]
set xvdd_w [expr {$xvctr - [i 1.2] - $supply_w / 2}]
set xvss_w [expr {$xvdd_w - $supply_w - [i 0.6]}]
set xwest [expr {$xvss_w - $supply_w / 2 - [i 0.4]}]
set xvdd_e [expr {[i 44.0] + $supply_w / 2}]
set xvss_e [expr {$xvdd_e + $supply_w + [i 0.6]}]
set xeast [expr {$xvss_e + $supply_w / 2 + [i 0.4]}]
set supply_x [dict create vdd [list $xvdd_w $xvdd_e] vss [list $xvss_w $xvss_e]]

# generator and length of a logic device kind; the top selects are low-threshold
set kinds [dict create pfet [list $pmos 0.15] nfet [list $nmos 0.15] \
    plvt [list sky130_fd_pr__pfet_01v8_lvt 0.35] nlvt [list sky130_fd_pr__nfet_01v8_lvt 0.35]]

# a small device with its top at y
proc small_top {name kind w x ytop} {
    global kinds
    lassign [dict get $kinds $kind] gen l
    set cell [generate $gen w $w l $l nf 1 guard 0 botc 0]
    lassign [outline $cell] bx1 by1 bx2 by2
    set dev [mos $name $gen $x [expr {$ytop - $by2}] w $w l $l nf 1 guard 0 botc 0]
    strap_stripes $dev
    return $dev
}

# a stripe strap carried down to a metal3 track
proc stripe_down {dev index y} {
    lassign [lindex [dict get $dev stripes] $index] xc y1 y2
    rect m2 [expr {$xc - 26}] [expr {$y - 37}] [expr {$xc + 26}] $y2
    via2 $xc $y
}

proc device_name {group stem} {
    set bit [dict get $group bit]
    set grp [dict get $group grp]
    if {[string match *_b $stem]} { return "x[string range $stem 0 end-2]_$bit" }
    if {[string match *_g $stem]} { return "x[string range $stem 0 end-2]_$grp" }
    return "x$stem"
}
proc role_net {group role} {
    global globals
    if {$role in $globals} { return $role }
    return [dict get [dict get $group roles] $role]
}

set gate_order {X en enb b e}
set pdrain_order {b e t enb vdd vcmfb}
set ndrain_order {b x e g t tp bp enb vss vbn vcmfb vctr}
proc used {group kind column} {
    set result {}
    foreach {stem type w gate s0 s1} [dict get $group $kind] {
        if {$column eq "gate"} { lappend result $gate } else { lappend result $s0 $s1 }
    }
    return $result
}
proc levels_of {order roles} {
    set result {}
    foreach r $order { if {$r in $roles} { lappend result $r } }
    return $result
}
proc device_height {kind w} {
    global kinds
    lassign [dict get $kinds $kind] gen l
    lassign [outline [generate $gen w $w l $l nf 1 guard 0 botc 0]] bx1 by1 bx2 by2
    return [expr {$by2 - $by1}]
}

# a logic row from its top down: n tap, PMOS gate tracks, PMOS, PMOS drain tracks, NMOS gate tracks,
# NMOS, NMOS drain tracks, p tap; returns the levels and the row bottom
proc logic_row {row ytop} {
    global groups gate_order pdrain_order ndrain_order globals
    set members {}
    foreach g $groups { if {[dict get $g row] == $row} { lappend members $g } }
    set roles [dict create pg {} ps {} ng {} ns {}]
    set ph 0; set nh 0
    foreach g $members {
        dict lappend roles pg {*}[used $g p gate]
        dict lappend roles ps {*}[used $g p sd]
        dict lappend roles ng {*}[used $g n gate]
        dict lappend roles ns {*}[used $g n sd]
        foreach kind {p n} {
            foreach {stem type w gate s0 s1} [dict get $g $kind] {
                if {$w eq "sel"} { set w [dict get $g sel] }
                set h [device_height $type $w]
                if {$kind eq "p"} { set ph [expr {max($ph, $h)}] } else { set nh [expr {max($nh, $h)}] }
            }
        }
    }
    set pitch [i 0.8]
    set levels [dict create]
    set ntap [expr {$ytop - [i 0.5]}]
    set y [expr {$ytop - [i 1.5]}]
    foreach r [levels_of $gate_order [dict get $roles pg]] { dict set levels pg $r $y; incr y -$pitch }
    set ptop [expr {$y + $pitch - [i 0.7]}]
    set y [expr {$ptop - $ph - [i 0.8]}]
    foreach r [levels_of $pdrain_order [dict get $roles ps]] { dict set levels ps $r $y; incr y -$pitch }
    set y [expr {$y + $pitch - [i 1.2]}]
    foreach r [levels_of $gate_order [dict get $roles ng]] { dict set levels ng $r $y; incr y -$pitch }
    set ntop [expr {$y + $pitch - [i 0.7]}]
    set y [expr {$ntop - $nh - [i 0.8]}]
    foreach r [levels_of $ndrain_order [dict get $roles ns]] { dict set levels ns $r $y; incr y -$pitch }
    set ptap [expr {$y + $pitch - [i 1.0]}]
    return [dict create members $members levels $levels ntap $ntap ptap $ptap ptop $ptop ntop $ntop \
        pbottom [expr {$ptop - $ph}] bottom [expr {$ptap - [i 0.6]}] top $ytop]
}

# draws a row's devices and tracks; returns each group's tracks by net
proc draw_row {rowplan} {
    global pos_width globals xlogic xen xvcmfb xvbn xvctr supply_x
    set levels [dict get $rowplan levels]
    set nets [dict create]
    foreach g [dict get $rowplan members] {
        set x0 [pos_x0 [dict get $g pos]]
        foreach kind {p n} {
            set ytop [dict get $rowplan [expr {$kind eq "p" ? "ptop" : "ntop"}]]
            set gl [dict get $levels ${kind}g]
            set sl [dict get $levels ${kind}s]
            set k 0
            foreach {stem type w gate s0 s1} [dict get $g $kind] {
                if {$w eq "sel"} { set w [dict get $g sel] }
                set x [expr {$x0 + [i 1.5] + $k * [i 1.5]}]
                set dev [small_top [device_name $g $stem] $type $w $x $ytop]
                stripe_down $dev 0 [dict get $sl $s0]
                stripe_down $dev 1 [dict get $sl $s1]
                pad_up [lindex [dict get $dev pads] 0] [dict get $gl $gate]
                incr k
            }
            # the group's own tracks across its position
            foreach {levelset layer width} [list $gl m2 [i 0.3] $sl m3 [i 0.4]] {
                dict for {role y} $levelset {
                    if {$role in $globals} continue
                    if {$role ni [used $g $kind [expr {$layer eq "m2" ? "gate" : "sd"}]]} continue
                    track $layer $y $width [expr {$x0 + [i 0.2]}] [expr {$x0 + $pos_width - [i 0.2]}]
                    dict lappend nets [list [dict get $g grp] [role_net $g $role]] [list $layer $y]
                }
            }
        }
    }
    # row-wide tracks, out to their west trunks
    set west [dict create en $xen vcmfb $xvcmfb vbn $xvbn vctr $xvctr \
        vdd [lindex [dict get $supply_x vdd] 0] vss [lindex [dict get $supply_x vss] 0]]
    foreach {set layer width} {pg m2 60 ps m3 80 ng m2 60 ns m3 80} {
        dict for {role y} [dict get $levels $set] {
            if {$role ni $globals} continue
            set x1 [expr {$role eq "enb" ? [pos_x0 3] : [dict get $west $role] - [i 0.5]}]
            track $layer $y $width $x1 [expr {$xlogic - [i 0.2]}]
            dict lappend nets [list row $role] [list $layer $y]
            if {$role in {vdd vss}} { supply $role $layer $y }
        }
    }
    # taps: n tap in the PMOS well, p tap under the NMOS row, each out to its west supply trunk, and
    # a tap column at the west side of every group, because the selects are up to 16 um tall
    foreach g [dict get $rowplan members] {
        set xc [expr {[pos_x0 [dict get $g pos]] + [i 0.45]}]
        tap_column n $xc [dict get $rowplan ntap] [expr {[dict get $rowplan pbottom] + [i 0.4]}]
        tap_column p $xc [expr {[dict get $rowplan ntop] - [i 0.4]}] [dict get $rowplan ptap]
    }
    set xw [pos_x0 3]
    set yt [dict get $rowplan ntap]
    rect nwell [expr {$xw - [i 0.2]}] [expr {$yt + [i 0.6]}] [expr {$xlogic + [i 0.2]}] [expr {[dict get $rowplan pbottom] - [i 0.3]}]
    tap_strip n [expr {$xw + [i 0.2]}] $xlogic $yt
    tap_strip p [expr {$xw + [i 0.2]}] $xlogic [dict get $rowplan ptap]
    foreach {net y} [list vdd $yt vss [dict get $rowplan ptap]] {
        set xs [lindex [dict get $supply_x $net] 0]
        rect m1 $xs [expr {$y - [i 0.15]}] [expr {$xw + [i 1.0]}] [expr {$y + [i 0.15]}]
        via1 $xs $y
        via2 $xs $y
        supply $net m3 $y
    }
    return $nets
}

# slots of the trunks: every trunk that runs through a position has a slot of its own there
proc assign_slots {plans} {
    global groups pos_width
    set spans {}
    foreach g $groups {
        set plan [lindex $plans [dict get $g row]]
        foreach {role dir} [dict get $g trunks] {
            set net [role_net $g $role]
            set lo [dict get $plan bottom]; set hi [dict get $plan top]
            if {$dir eq "north"} { set hi 1e9 } elseif {$dir eq "south"} { set lo -1e9 }
            if {$dir eq "both"} { set lo [dict get [lindex $plans end] bottom]; set hi [dict get [lindex $plans 0] top] }
            lappend spans [list [dict get $g pos] $net $lo $hi [dict get $g grp]]
        }
    }
    set slots [dict create]
    set taken [dict create]
    foreach s [lsort -real -decreasing -index 3 $spans] {
        lassign $s pos net lo hi grp
        for {set k 0} {1} {incr k} {
            set free 1
            if {[dict exists $taken $pos,$k]} {
                foreach t [dict get $taken $pos,$k] {
                    lassign $t tlo thi
                    if {$lo < $thi + [i 1.0] && $tlo < $hi + [i 1.0]} { set free 0 }
                }
            }
            if {$free} break
        }
        if {$k > ($pos_width - [i 1.0]) / [i 1.2]} { error "position $pos: no slot for $net" }
        dict lappend taken $pos,$k [list $lo $hi]
        dict set slots $net [expr {[pos_x0 $pos] + $pos_width - [i 0.7] - $k * [i 1.2]}]
    }
    return $slots
}

set yrow0 [expr {$phi + [i 2.6] - [i 0.2]}]
set plan0 [logic_row 0 $yrow0]

# ---------------------------------------------------------------- termination
# two 50 ohm legs by the model's total; the upper heads meet the output straps, which run out to the
# pads, and the lower heads meet the centre tap
set wstrap [width_for met3 $side_current]
set ystrap [expr {min($ytap - [i 1.2], [dict get $plan0 bottom] - [i 0.5]) - $wstrap / 2}]
set heads {}
foreach {name xum net length} {xtermp -11.5 outp 20.7 xtermn 11.5 outn 20.7} {
    set x [i $xum]
    set res [generate sky130_fd_pr__res_generic_po w 20 l $length guard 0]
    lassign [bounds [dict get [shapes $res] metal1]] rx1 ry1 rx2 ry2
    set y [expr {$ystrap + 205 - $ry2}]
    box values $x $y $x $y
    getcell $res child 0 0
    identify $name
    select clear
    # each head reaches metal3 over the resistor's whole width, for the leg current
    set ylow [expr {$y + $ry1 + 205}]
    foreach yh [list $ystrap $ylow] {
        via1 $x $yh [half via 60] [half via 3]
        via2 $x $yh [half via2 48] [half via2 2]
    }
    track m3 $ylow [i 2.5] $x 0
    drop3 0 $ylow 4 4
    lappend heads $ylow
}
set yctr [tcl::mathfunc::min {*}$heads]

# the output straps start over the upper heads
set xhead [i 1.5]

set yrow1 [expr {$ystrap - $wstrap / 2 - [i 0.6]}]
set plan1 [logic_row 1 $yrow1]
set slots [assign_slots [list $plan0 $plan1]]
set row0_nets [draw_row $plan0]
set row1_nets [draw_row $plan1]
set logic_bottom [dict get $plan1 bottom]

# ---------------------------------------------------------------- tail arrays
proc unit_order {groups} {
    # interdigitated, mirrored about the centre, odd units in the middle
    set half {}
    set total 0
    foreach {key count} $groups { incr total [expr {$count / 2}] }
    set placed [dict create]
    foreach {key count} $groups { dict set placed $key 0 }
    for {set p 0} {$p < $total} {incr p} {
        set best ""; set need -1e9
        foreach {key count} $groups {
            set n [expr {double($count / 2) * ($p + 1) / $total - [dict get $placed $key]}]
            if {$n > $need + 1e-9} { set need $n; set best $key }
        }
        lappend half $best
        dict incr placed $best
    }
    set middle {}
    foreach {key count} $groups { if {$count % 2} { lappend middle $key } }
    return [concat $half $middle [lreverse $half]]
}
proc units_of {groups map} {
    set units {}
    foreach k [unit_order $groups] { lappend units [dict get $map $k] }
    return $units
}

# one finger a unit; the main arrays pair any two units on tm or bm, the PE arrays pair units of
# one slice and give each 15-unit slice one pair with an inner dummy
proc main_pairs {gates drain} {
    set units [units_of {a 23 b 5 c 10 d 20} [dict create a [lindex $gates 0] b [lindex $gates 1] \
        c [lindex $gates 2] d [lindex $gates 3]]]
    set pairs {}
    foreach {u v} $units { lappend pairs [list $u $v $drain] }
    return $pairs
}
proc pe_pairs {gates drains rail} {
    lassign $gates g g0 g1
    lassign $drains d d0 d1
    return [units_of {a 7 b 7 c 15 A 1 B 1} [dict create a [list $g $g $d] b [list $g0 $g0 $d0] \
        c [list $g1 $g1 $d1] A [list $g $rail $d] B [list $g0 $rail $d0]]]
}

# a tail array: one generator device whose fingers pair up on a shared drain stripe, with a
# dummy finger tied off to the source at each end; pairs: list of {gate gate drain}
proc tail_array {name gen wf l x y source pairs cover} {
    set nf [expr {2 * [llength $pairs] + 2}]
    set dev [mos $name $gen $x $y w $wf l $l nf $nf guard 1 botc 0 viagl 100 viagr 100 viadrn $cover]
    set nets [list $source]
    set gates [list $source]
    foreach p $pairs {
        lassign $p gate1 gate2 drain
        lappend nets $source $drain
        lappend gates $gate1 $gate2
    }
    lappend nets $source $source
    lappend gates $source
    dict set dev nets $nets
    dict set dev gates $gates
    return $dev
}

# joins every stripe of a net to its metal3 track, and the ring sides too when the net is the body;
# a stripe carries two units, so its crossing takes a via1 and a via2 column sized for that
proc tracks_over {dev levels unit body} {
    lassign [dict get $dev box] bx1 by1 bx2 by2
    set current [expr {2 * $unit}]
    set n1 [cuts_for via $current]
    set n2 [cuts_for via2 $current]
    dict for {net spec} $levels {
        lassign $spec y width
        track m3 $y $width $bx1 $bx2
        set k 0
        foreach n [dict get $dev nets] {
            if {$n eq $net} {
                set xc [lindex [dict get $dev stripes] $k 0]
                set h1 [half via $n1]; set h2 [half via2 $n2]
                via1 $xc $y 26 $h1
                via2 $xc $y 28 $h2
                set name [dict get $dev name]_$net$k
                note cut $name via [expr {$xc - 26}] [expr {$y - $h1}] [expr {$xc + 26}] [expr {$y + $h1}] $current
                note cut $name via2 [expr {$xc - 28}] [expr {$y - $h2}] [expr {$xc + 28}] [expr {$y + $h2}] $current
            }
            incr k
        }
        if {$net eq $body} { ring_to $dev $y }
    }
}

# gate pads of an array up to metal2 tracks above it; the dummies tie to their own outer stripe
proc gates_up {dev levels} {
    lassign [dict get $dev box] bx1 by1 bx2 by2
    set pads [dict get $dev pads]
    set stripes [dict get $dev stripes]
    set gates [dict get $dev gates]
    dict for {net y} $levels { track m2 $y 60 $bx1 $bx2 }
    set last [expr {[llength $pads] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set pad [lindex $pads $k]
        set net [lindex $gates $k]
        if {$k == 0 || $k == $last} {
            lassign $pad xc yc wpad
            set sx [lindex $stripes [expr {$k == 0 ? 0 : [llength $stripes] - 1}] 0]
            set top [lindex $stripes 0 2]
            rect m1 [expr {min($xc, $sx) - 26}] [expr {$yc - 23}] [expr {max($xc, $sx) + 26}] [expr {$yc + 23}]
            rect m1 [expr {$sx - 26}] $top [expr {$sx + 26}] [expr {$yc + 23}]
        } else {
            pad_up $pad [dict get $levels $net]
        }
    }
}

# an array under y, its gate tracks 1 um apart above it and its S/D tracks over the fingers
# (offset and width in um); returns the device, track levels and gate levels
proc place_array {name gen wf l ytop source pairs sd gatenets unit {cover 100}} {
    set cell [generate $gen w $wf l $l nf [expr {2 * [llength $pairs] + 2}] guard 1 botc 0 viagl 100 viagr 100 \
        viadrn $cover]
    lassign [outline $cell] bx1 by1 bx2 by2
    set y [expr {$ytop - [llength $gatenets] * [i 1.0] - [i 0.6] - $by2}]
    set dev [tail_array $name $gen $wf $l 0 $y $source $pairs $cover]
    set levels [dict create]
    foreach {net offset width} $sd { dict set levels $net [list [expr {$y + [i $offset]}] [i $width]] }
    tracks_over $dev $levels $unit $source
    set top [lindex [dict get $dev box] 3]
    set gates [dict create]
    set k [llength $gatenets]
    foreach net $gatenets { dict set gates $net [expr {$top + [i 0.4] + ($k - 1) * [i 1.0]}]; incr k -1 }
    gates_up $dev $gates
    return [list $dev $levels $gates]
}

set unit [expr {$main_tail / $main_units}]
set main_top [main_pairs {gtm gtm0 gtm1 gtm2} tm]
set pe_top [pe_pairs {gtp gtp0 gtp1} {tpe tpe0 tpe1} vdd]
set main_bot [main_pairs {gbm gbm0 gbm1 gbm2} bm]
set pe_bot [pe_pairs {gbp gbp0 gbp1} {bpe bpe0 bpe1} vss]

set w_main [expr {[width_for met3 $main_tail] / 200.0}]
set w_pe [expr {max(1.3, [width_for met3 [dict get $pe_tail tpe1]] / 200.0)}]
set w_top [expr {[width_for met3 $pe_total] / 200.0}]
# the main arrays' drain stripes carry metal1 over their middle 60 % only, to cut the drain-to-source
# metal1 beside them on tm and bm; the li ends drop under 2 mV at 100 uA a unit
set drain_cover 60
set ya [expr {min($logic_bottom, $yctr - [i 1.2])}]
lassign [place_array xtopm $lvt 25 0.5 $ya vdd $main_top \
    [list vdd 6.0 $w_main tm -4.0 $w_main] {gtm gtm0 gtm1 gtm2} $unit $drain_cover] atm atms atmg
lassign [place_array xtopp $lvt 25 0.5 [expr {[lindex [dict get $atm box] 1] - [i 0.6]}] vdd $pe_top \
    [list vdd 8.0 $w_top tpe 4.0 $w_pe tpe0 1.0 $w_pe tpe1 -2.0 $w_pe] {gtp gtp0 gtp1 vdd} $unit] atp atps atpg
lassign [place_array xbotm $nmos 10 1 [expr {[lindex [dict get $atp box] 1] - [i 0.6]}] vss $main_bot \
    [list vss 2.6 $w_main bm -1.6 $w_main] {gbm gbm0 gbm1 gbm2} $unit $drain_cover] abm abms abmg
lassign [place_array xbotp $nmos 10 1 [expr {[lindex [dict get $abm box] 1] - [i 0.6]}] vss $pe_bot \
    [list vss 3.3 $w_top bpe 0.85 $w_pe bpe0 -1.45 $w_pe bpe1 -3.75 $w_pe] {gbp gbp0 gbp1 vss} $unit] abp abps abpg
set arrays_bottom [lindex [dict get $abp box] 1]

# array tracks: the supplies out to both pairs of supply trunks, the PE tails out to the park
# trunks, the gates out to the logic trunks and, for the decoupled gates, on to the cap trunks
set array_tracks [dict create]
foreach {dev levels gates array} [list $atm $atms $atmg xtopm $atp $atps $atpg xtopp $abm $abms $abmg xbotm $abp $abps $abpg xbotp] {
    lassign [dict get $dev box] bx1 by1 bx2 by2
    dict for {net spec} $levels {
        lassign $spec y width
        if {$net in {vdd vss}} {
            set current [expr {$array in {xtopm xbotm} ? $main_tail : $pe_total}]
            set xs [dict get $supply_x $net]
            strap ${array}_$net met3 [expr {[lindex $xs 0] - $supply_w / 2}] [expr {$y - $width / 2}] \
                [expr {[lindex $xs 1] + $supply_w / 2}] [expr {$y + $width / 2}] $current
            supply $net m3 $y $current
            dict lappend array_tracks $net [list $y $width $current $array]
        } else {
            set current [expr {$net in {tm bm} ? $main_tail : [dict get $pe_tail $net]}]
            note strap ${array}_$net met3 $bx1 [expr {$y - $width / 2}] $bx2 [expr {$y + $width / 2}] $current
            if {$net ni {tm bm}} {
                track m3 $y $width [expr {[dict get $slots $net] - [i 1.0]}] $bx1
            }
            dict set array_tracks $net [list $y $width $current $array]
        }
    }
    dict for {net y} $gates {
        if {$net in {vdd vss}} {
            track m2 $y 60 [expr {[lindex [dict get $supply_x $net] 0] - [i 0.5]}] $bx1
            supply $net m2 $y
            continue
        }
        set x1 [expr {[dict get $slots $net] - [i 0.5]}]
        if {[dict exists $cap_x $net]} { set x1 [expr {[dict get $cap_x $net] - [i 0.5]}] }
        track m2 $y 60 $x1 $bx1
        dict set array_tracks $net [list $y 60 0 $array]
    }
}

# ---------------------------------------------------------------- core trunks
foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    # tails, from each bridge source band down to its array track
    foreach {rows sources} [list $prow $psources $nrow $nsources] {
        foreach dev $rows {
            if {[dict get $dev side] != $side} continue
            set net [dict get $dev source]
            set x [expr {$side * [i [dict get $tail_x $net]]}]
            set w [trunk_width $dev]
            lassign [dict get $sources [dict get $dev name]] sb st
            lassign [dict get $array_tracks $net] ya wa
            set current [dict get $dev current]
            drop_for [dict get $dev name]_band $x [expr {($sb + $st) / 2}] $current [expr {$st - $sb}] $w
            drop_for [dict get $dev name]_track $x $ya $current $wa $w
            strap [dict get $dev name]_trunk met4 [expr {$x - $w / 2}] [expr {$ya - $wa / 2}] [expr {$x + $w / 2}] $st $current
        }
    }
    # outputs: drain strips and the output strap on one trunk
    set net [expr {$side < 0 ? "outp" : "outn"}]
    set x [expr {$side * $xout}]
    set ytop [expr {$ybp + $strip}]
    drop_for ${net}_pdrain $x [expr {$ybp + $strip / 2}] $row_current $strip $out_trunk
    drop_for ${net}_ndrain $x [expr {$ybn + $strip / 2}] $row_current $strip $out_trunk
    drop_for ${net}_strap $x $ystrap $side_current $wstrap $out_trunk
    # the strap to the pad leaves the trunk on metal5, over the logic and supply trunks
    set need [cuts_for via4 $side_current]
    set cols [expr {($out_trunk + 40 - 42) / 320}]
    set rows [expr {int(ceil(double($need) / $cols))}]
    set hx [half via4 $cols]; set hy [half via4 $rows]
    rect via4 [expr {$x - $hx}] [expr {$ystrap - $hy}] [expr {$x + $hx}] [expr {$ystrap + $hy}]
    rect m5 [expr {$x - $hx - 42}] [expr {$ystrap - $hy - 42}] [expr {$x + $hx + 42}] [expr {$ystrap + $hy + 42}]
    note cut ${net}_pad via4 [expr {$x - $hx}] [expr {$ystrap - $hy}] [expr {$x + $hx}] [expr {$ystrap + $hy}] $side_current
    set ylow [expr {min($ystrap - $wstrap / 2, $ystrap - $hy - 42)}]
    strap ${net}_trunk met4 [expr {$x - $out_trunk / 2}] $ylow [expr {$x + $out_trunk / 2}] $ytop $side_current
    dict set pad_x $net [expr {$x - $side * ($hx + 42)}]
}

# switch gates: metal4 trunks from the gate tracks straight up to the north edge
set ynorth [expr {$yrow0 + [i 0.2]}]
set gate_pins {}
foreach side {-1 1} {
    set d [expr {$side < 0 ? "dn" : "dp"}]
    set pp [expr {$side < 0 ? "pe_pb" : "pe_nb"}]
    set pn [expr {$side < 0 ? "pe_n" : "pe_p"}]
    lassign [dict get $pgates above] pa0 pa1
    lassign [dict get $pgates below] pb0 pb1
    lassign [dict get $ngates above] na0 na1
    lassign [dict get $ngates below] nb0 nb1
    foreach {net key tracks} [list $d d [list $pa0 $pb0 $na0 $nb0] $pp pe_top [list $pa1 $pb1] $pn pe_bottom [list $na1 $nb1]] {
        set x [expr {$side * [i [dict get $gate_x $key]]}]
        set ts {}
        foreach y $tracks { lappend ts [list m2 $y] }
        tie $x $gate_trunk $ts $ynorth
        lappend gate_pins $net $x
    }
}

# centre tap: the termination's lower heads down to the first MIM row

# ---------------------------------------------------------------- MIM rows and centre-tap MOS
# a row of MIM units centred on y; top plates to a metal5 bar above, bottom plates to a metal3 bar below
proc cap_row {name size xs y} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set s [shapes $cell]
    lassign [bounds [dict get $s metal3]] px1 py1 px2 py2
    lassign [bounds [dict get $s mimcapcontact]] tx1 ty1 tx2 ty2
    set k 0
    foreach x $xs {
        box values $x $y $x $y
        getcell $cell child 0 0
        identify ${name}_$k
        select clear
        incr k
        # the top plate takes a metal4 stub up to its via4
        set sx [expr {$x + ($tx1 + $tx2) / 2}]
        rect m4 [expr {$sx - 52}] [expr {$y + $ty2 - 20}] [expr {$sx + 52}] [expr {$y + $py2 + 400}]
        via4 $sx [expr {$y + $py2 + 400}]
        rect m3 [expr {$x + $px1}] [expr {$y + $py1 - 300}] [expr {$x + $px2}] [expr {$y + $py1}]
    }
    set x1 [expr {[lindex $xs 0] + $px1}]
    set x2 [expr {[lindex $xs end] + $px2}]
    rect m5 [expr {$x1}] [expr {$y + $py2 + 240}] [expr {$x2}] [expr {$y + $py2 + 560}]
    return [dict create top [expr {$y + $py2 + 400}] bottom [expr {$y + $py1 - 150}] x1 $x1 x2 $x2]
}

# the rows start east of the west trunks; MIM is metal3 to metal4, so the centre-tap MOS and its
# metal1 and metal2 wiring lie under them
set xcap0 [expr {[dict get $cap_x gbp1] + [i 1.3]}]
set ycap [expr {$arrays_bottom - [i 2.0]}]
set caprows {}
foreach {name size net} {xcmcap_a 29 vctr xcmcap_b 29 vctr xcmcap_c 29 vctr xdecbp1 30 gbp1 xdecbm 30 gbm \
        xdecbp0 20 gbp0 xdecbp 20 gbp} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [bounds [dict get [shapes $cell] metal3]] px1 py1 px2 py2
    set yc [expr {$ycap - $py2 - [i 1.5]}]
    set pitch [expr {$px2 - $px1 + [i 2.1]}]
    set xs {}
    for {set k 0} {$k < 4} {incr k} { lappend xs [expr {$xcap0 - $px1 + $k * $pitch}] }
    set row [cap_row $name $size $xs $yc]
    dict set row net $net
    lappend caprows $row
    set ycap [expr {$yc + $py1 - [i 1.5]}]
}
set mim_top [dict get [lindex $caprows 0] top]
set mim_x1 [dict get [lindex $caprows 0] x1]
set mim_x2 [dict get [lindex $caprows 3] x2]

foreach row $caprows {
    set net [dict get $row net]
    set yb [dict get $row bottom]
    track m3 $yb [i 1.0] [expr {[lindex [dict get $supply_x vss] 0] - $supply_w / 2}] \
        [expr {[lindex [dict get $supply_x vss] 1] + $supply_w / 2}]
    supply vss m3 $yb
    set ytop [dict get $row top]
    set x [expr {$net eq "vctr" ? $xvctr : [dict get $cap_x $net]}]
    rect m5 [expr {$x - [i 0.8]}] [expr {$ytop - [i 0.8]}] [dict get $row x1] [expr {$ytop + [i 0.8]}]
    via4 $x $ytop
    dict lappend cap_ends $net $ytop
}
# the termination's centre tap reaches the first row's bar
via4 0 $mim_top
trunk 0 [i 2.0] [expr {$mim_top - [i 0.8]}] [expr {[tcl::mathfunc::max {*}$heads] + [i 0.6]}]

# centre-tap MOS: rows of eight fingers, gates to a metal1 spine on the west, S/D and rings on
# metal2 tracks out to the east vss trunk
set mos_rows 12
set mos_cell [generate $nmos w 10 l 10 nf 8 guard 1 viagl 100 viagr 100]
lassign [outline $mos_cell] mx1 my1 mx2 my2
set xmos [expr {$mim_x1 - $mx1 + [i 2.0]}]
set xspine [expr {$xmos + $mx1 - [i 1.0]}]
set ymos [expr {$mim_top - [i 2.0] - $my2}]
set spine_low $ymos
for {set row 0} {$row < $mos_rows} {incr row} {
    set dev [mos xcmmos_$row $nmos $xmos $ymos w 10 l 10 nf 8 guard 1 viagl 100 viagr 100]
    foreach bar [gate_bars $dev] {
        lassign $bar xb yb bx1 bx2
        via1 $bx1 $yb
        rect m2 $xspine [expr {$yb - 26}] $bx1 [expr {$yb + 26}]
        via1 $xspine $yb
        set spine_low [expr {min($spine_low, $yb)}]
    }
    set xe [expr {[lindex [dict get $supply_x vss] 1]}]
    rect m2 [lindex [dict get $dev stripes] 0 0] [expr {$ymos - 30}] $xe [expr {$ymos + 30}]
    foreach s [dict get $dev stripes] { via1 [lindex $s 0] $ymos 26 [half via 2] }
    foreach r [dict get $dev ring] {
        lassign $r a b c d
        via1 [expr {($a + $c) / 2}] $ymos 26 [half via 2]
    }
    drop2 $xe $ymos
    set mos_bottom [expr {$ymos + $my1}]
    set ymos [expr {$ymos - ($my2 - $my1) - [i 0.6]}]
}
if {$mos_bottom < [dict get [lindex $caprows end] bottom]} { error "centre-tap MOS runs out under the MIM rows" }
set yspine_top [expr {$mim_top + [i 1.0]}]
rect m1 [expr {$xspine - 30}] [expr {$spine_low - 30}] [expr {$xspine + 30}] $yspine_top
via1 $xspine $yspine_top
rect m2 $xvctr [expr {$yspine_top - 30}] $xspine [expr {$yspine_top + 30}]
drop2 $xvctr $yspine_top
set ybottom [expr {min([dict get [lindex $caprows end] bottom] - [i 1.5], $mos_bottom - [i 0.5])}]

# ---------------------------------------------------------------- logic trunks
set bit_pins {}
foreach g $groups {
    set plan [lindex [list $plan0 $plan1] [dict get $g row]]
    set nets [lindex [list $row0_nets $row1_nets] [dict get $g row]]
    foreach {role dir} [dict get $g trunks] {
        set net [role_net $g $role]
        set x [dict get $slots $net]
        set tracks {}
        foreach key [list [list [dict get $g grp] $net] [list row $net]] {
            if {[dict exists $nets $key]} { lappend tracks {*}[dict get $nets $key] }
        }
        if {$dir eq "both"} {
            set other [lindex [list $row1_nets $row0_nets] [dict get $g row]]
            if {[dict exists $other [list row $net]]} { lappend tracks {*}[dict get $other [list row $net]] }
        }
        set ends {}
        if {$dir eq "north"} { lappend ends $ynorth; lappend bit_pins $net $x }
        if {$dir eq "south"} {
            lassign [dict get $array_tracks $net] ya
            lappend tracks [list [expr {$net in {tpe tpe0 tpe1 bpe bpe0 bpe1} ? "m3" : "m2"}] $ya]
        }
        tie $x [i 0.6] $tracks {*}$ends
    }
}

# enable and bias trunks over the logic rows
foreach {net x} [list en $xen vcmfb $xvcmfb vbn $xvbn] {
    set tracks {}
    foreach nets [list $row0_nets $row1_nets] {
        if {[dict exists $nets [list row $net]]} { lappend tracks {*}[dict get $nets [list row $net]] }
    }
    set ends [expr {$net eq "en" ? $ynorth : $logic_bottom - [i 3.0]}]
    tie $x [i 0.6] $tracks $ends
}

# decoupled bottom gates: from the array gate track down to the MIM row bar
foreach net {gbp1 gbp0 gbm gbp} {
    set x [dict get $cap_x $net]
    lassign [dict get $array_tracks $net] ya
    drop2 $x $ya
    trunk $x [i 0.6] [lindex [dict get $cap_ends $net] 0] [expr {$ya + [i 0.3]}]
}

# centre tap on the west: park sources, the MIM rows, the MOS spine and the pin
set vctr_tracks {}
foreach nets [list $row0_nets $row1_nets] {
    if {[dict exists $nets [list row vctr]]} { lappend vctr_tracks {*}[dict get $nets [list row vctr]] }
}
tie $xvctr [i 1.2] $vctr_tracks {*}[dict get $cap_ends vctr] $yspine_top

# ---------------------------------------------------------------- supplies and pins
# each supply trunk holds the whole of its arrays' current; the array tracks take sized drops
foreach net {vdd vss} {
    foreach x [dict get $supply_x $net] tag {w e} {
        set ys [list $ynorth]
        foreach t [dict get $supply_tracks $net] {
            lassign $t layer y current
            if {$tag eq "e" && $current == 0 && $y > $arrays_bottom} continue
            lappend ys $y
            if {$current > 0} {
                foreach a [dict get $array_tracks $net] {
                    lassign $a ya wa ca array
                    if {$ya == $y} { drop_for ${array}_${net}_$tag $x $y $current $wa $supply_w }
                }
            } elseif {$layer eq "m2"} {
                drop2 $x $y
            } else {
                drop3 $x $y 3 1
            }
        }
        if {$tag eq "e" && $net eq "vss"} {
            lassign $vss_tap_track yt wt xt
            track m3 $yt $wt $xt [expr {$x + $supply_w / 2}]
            drop3 $x $yt 3 1
        }
        set ylow [tcl::mathfunc::min {*}$ys]
        set arrays_low [expr {$net eq "vdd" ? [lindex [dict get $array_tracks vdd] end 0] : [lindex [dict get $array_tracks vss] end 0]}]
        trunk $x $supply_w [expr {$ylow - [i 0.6]}] $ynorth
        note strap ${net}_trunk_$tag met4 [expr {$x - $supply_w / 2}] $arrays_low [expr {$x + $supply_w / 2}] $ynorth \
            [expr {$main_tail + $pe_total}]
    }
}

set ytop $ynorth
foreach {net x} [concat $gate_pins $bit_pins [list en $xen]] {
    label_port $net m4 [expr {$x - [i 0.2]}] [expr {$ytop - [i 0.8]}] [expr {$x + [i 0.2]}] $ytop
}
foreach net {vdd vss} {
    set x [lindex [dict get $supply_x $net] 1]
    label_port $net m4 [expr {$x - $supply_w / 2}] [expr {$ytop - [i 1.0]}] [expr {$x + $supply_w / 2}] $ytop
}

# output straps: metal3 from the termination head to the trunk, metal5 on to the pad
set wpad [width_for met5 $side_current]
foreach {net sign} {outp -1 outn 1} {
    set edge [expr {$sign < 0 ? $xwest : $xeast}]
    set x1 [expr {$sign * $xhead}]
    set xt [expr {$sign * ($xout + $out_trunk / 2)}]
    strap ${net}_head met3 $xt [expr {$ystrap - $wstrap / 2}] $x1 [expr {$ystrap + $wstrap / 2}] $side_current
    strap ${net}_strap met5 $edge [expr {$ystrap - $wpad / 2}] [dict get $pad_x $net] [expr {$ystrap + $wpad / 2}] $side_current
    set xl [expr {$sign < 0 ? $edge : $edge - [i 1.0]}]
    label_port $net m5 $xl [expr {$ystrap - $wpad / 2}] [expr {$xl + [i 1.0]}] [expr {$ystrap + $wpad / 2}]
}

# bias and centre-tap pins on the west edge, between the logic and the arrays
set ypin [expr {$logic_bottom - [i 1.0]}]
foreach {net x} [list vcmfb $xvcmfb vbn $xvbn vctr $xvctr] {
    track m3 $ypin [i 0.6] $xwest [expr {$x + [i 0.5]}]
    drop3 $x $ypin
    label_port $net m3 $xwest [expr {$ypin - [i 0.3]}] [expr {$xwest + [i 1.0]}] [expr {$ypin + [i 0.3]}]
    set ypin [expr {$ypin - [i 1.0]}]
}

# ---------------------------------------------------------------- write out
select top cell
property FIXED_BBOX [list $xwest $ybottom $xeast $ytop]
save tx_driver
gds write $out/tx_driver.gds
set f [open $out/tx_driver.vias w]
puts $f [join $manifest \n]
close $f
puts "tx_driver: [expr {($xeast - $xwest) / 200.0}] x [expr {($ytop - $ybottom) / 200.0}] um"
quit -noprompt
