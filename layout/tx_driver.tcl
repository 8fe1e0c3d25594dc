# tx_driver, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tx_driver.tcl
# run from the project root; writes build/layout/tx_driver.gds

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

# contacts, centred; a via area wider than one cut gets an array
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

# a MOS from the generator, centred at x y; returns its stripes, gate pads, ring sides and outline
proc mos {name gen x y args} {
    set cell [generate $gen {*}$args]
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
    set s [shapes $cell]
    set all {}
    dict for {layer rects} $s { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
    lassign [bounds $all] bx1 by1 bx2 by2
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
    return [dict create stripes [lsort -integer -index 0 $stripes] \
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

# a stripe joins a metal3 track over the device
proc stripe_to {dev index y} {
    set xc [lindex [dict get $dev stripes] $index 0]
    via2 $xc $y 28 28
}

# horizontal tracks, centred on y
proc track {layer y w x1 x2} {
    set h [expr {$w / 2}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# vertical trunks in metal4, with stacked vias where they meet tracks
proc trunk {x w y1 y2} {
    set h [expr {$w / 2}]
    rect m4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc drop3 {x y {n 1}} {
    # metal4 to a metal3 track, n cuts across
    set w [expr {32 + ($n - 1) * 40}]
    via3 $x $y $w 32
}
proc drop2 {x y {n 1}} {
    # metal4 to a metal2 track
    set w [expr {32 + ($n - 1) * 40}]
    via2 $x $y $w 28
    via3 $x $y $w 32
    rect m3 [expr {$x - $w - 18}] [expr {$y - 50}] [expr {$x + $w + 18}] [expr {$y + 50}]
}

# a gate pad reaches a metal2 track at y above it
proc pad_up {pad y} {
    lassign $pad xc yc wpad
    set h [expr {max(23, $wpad / 2 + 6)}]
    rect m1 [expr {$xc - 26}] [expr {$yc - 23}] [expr {$xc + 26}] [expr {$y + 32}]
    rect m1 [expr {$xc - $h}] [expr {$yc - 23}] [expr {$xc + $h}] [expr {$yc + 23}]
    via1 $xc $y
}

set port_order {dp dn pe_p pe_n pe_pb pe_nb s0 s1 s2 i0 i1 vbn vcmfb outp outn vctr vdd vss}
proc label_port {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# unit order of a tail array: interdigitated, mirrored about the centre, odd units in the middle
proc unit_order {groups} {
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

# a tail array: one generator device whose fingers pair up on a shared drain stripe, with a
# dummy finger tied off to the source at each end; pairs: list of {gate gate drain}
proc tail_array {name gen wf l x y source pairs} {
    set nf [expr {2 * [llength $pairs] + 2}]
    set dev [mos $name $gen $x $y w $wf l $l nf $nf guard 1 botc 0 viagl 100 viagr 100]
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

# joins every stripe of a net to its metal3 track, and the ring sides too when the net is the body
proc tracks_over {dev levels {width 100} {body ""}} {
    lassign [dict get $dev box] bx1 by1 bx2 by2
    dict for {net y} $levels {
        track m3 $y $width $bx1 $bx2
        set k 0
        # a tail stripe carries 100 uA at most, so its own metal1 is enough; metal2 only at the
        # crossing keeps the drain-to-source coupling of the array down
        foreach n [dict get $dev nets] {
            if {$n eq $net} {
                set xc [lindex [dict get $dev stripes] $k 0]
                via1 $xc $y
                via2 $xc $y
            }
            incr k
        }
        if {$net eq $body} {
            foreach r [dict get $dev ring] {
                lassign $r a b c d
                set xc [expr {($a + $c) / 2}]
                if {$y > $b + 40 && $y < $d - 40} {
                    rect m1 [expr {$xc - 26}] [expr {$y - 40}] [expr {$xc + 26}] [expr {$y + 40}]
                    via1 $xc $y
                    via2 $xc $y
                }
            }
        }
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
            # dummy: pad to the neighbouring end stripe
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

# a small or bridge device: every S/D stripe strapped in metal2, top and bottom gate pads each
# joined by a metal1 bar; returns the bar centres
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
        lappend bars [list [expr {($x1 + $x2) / 2}] $y]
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

# well taps for the small code devices, which carry no ring of their own
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    rect $cont [expr {$x1 + 25}] [expr {$y - 17}] [expr {$x2 - 25}] [expr {$y + 17}]
    rect li [expr {$x1 + 9}] [expr {$y - 17}] [expr {$x2 - 9}] [expr {$y + 17}]
    rect mcon [expr {$x1 + 25}] [expr {$y - 17}] [expr {$x2 - 25}] [expr {$y + 17}]
    rect m1 [expr {$x1 + 15}] [expr {$y - 30}] [expr {$x2 - 15}] [expr {$y + 30}]
}

# a stripe strap carried down (or up) out of a small device to a metal3 track
proc stripe_down {dev index y} {
    lassign [lindex [dict get $dev stripes] $index] xc y1 y2
    if {$y < $y1} {
        rect m2 [expr {$xc - 26}] [expr {$y - 37}] [expr {$xc + 26}] $y2
    } else {
        rect m2 [expr {$xc - 26}] $y1 [expr {$xc + 26}] [expr {$y + 37}]
    }
    via2 $xc $y
}

# joins every track of a net to a metal4 trunk at x
proc tie {x w tracks {cuts 1}} {
    set ys {}
    foreach t $tracks {
        lassign $t layer y
        if {$layer eq "m3"} { drop3 $x $y $cuts } elseif {$layer eq "m2"} { drop2 $x $y $cuts }
        lappend ys $y
    }
    trunk $x $w [expr {[tcl::mathfunc::min {*}$ys] - 60}] [expr {[tcl::mathfunc::max {*}$ys] + 60}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect m5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# a row of MIM units centred on y; top plates to a metal5 bar above, bottom plates to a metal3 bar below
proc cap_row {name size xs y} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set s [shapes $cell]
    lassign [bounds [dict get $s metal3]] px1 py1 px2 py2
    lassign [bounds [dict get $s mimcapcontact]] tx1 ty1 tx2 ty2
    set k 0
    set tops {}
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
    return [dict create top [expr {$y + $py2 + 400}] bottom [expr {$y + $py1 - 150}] x1 $x1 x2 $x2 \
        height [expr {$py2 - $py1 + 900}]]
}

# ---------------------------------------------------------------- floorplan
# rows from the top: code slices (left), PE top tails, main top tails, PMOS bridges,
# termination, NMOS bridges, main bottom tails, PE bottom tails, MIM capacitors.
# The output side is mirrored about x = 0 (outp left, outn right); code, bias and supply
# trunks run in metal4 down the left, the supplies on both sides.
#
# currents at ss (1.71 V, 105 C): main tail up to 5.8 mA at swing 7, PE tails up to 6 mA at
# pe_i 3 during pulses, so a side carries 11.8 mA at most. The kit rates metal3/4 at 6.8 mA/um
# and metal1/2 at 2.8 mA/um (average, 90 C); halved for 105 C, the 3 um tail and output straps
# hold 10 mA of average current, and each side conducts half the time.

set wide [i 3.0]
set xvdd [list [i -92] [i 92]]
set xvss [list [i -96] [i 96]]
set xvcmfb [i -88]
set xvbn [i -86]
set xedge [i 100]
# bit columns: s2 s1 s0 i1 i0 from the left, 8 um apart
set bits {s2 s1 s0 i1 i0}
set gtop {s0 gtm0 s1 gtm1 s2 gtm2 i0 gtp0 i1 gtp1}
set gbot {s0 gbm0 s1 gbm1 s2 gbm2 i0 gbp0 i1 gbp1}
proc column {k} { return [i [expr {-80 + 8 * $k}]] }

set supply_tracks [dict create vdd {} vss {}]
proc supply {net layer y} { global supply_tracks; dict lappend supply_tracks $net [list $layer $y] }
set net_tracks [dict create]
proc on_net {net layer y} { global net_tracks; dict lappend net_tracks $net [list $layer $y] }

# ---- termination: two 50 ohm legs by the model's total, bottom heads level at the centre tap
set ybase [i -10.0]
set restop $ybase
foreach {name xum net length} {xtermp -11.5 outp 20.7 xtermn 11.5 outn 20.7} {
    set x [i $xum]
    set res [generate sky130_fd_pr__res_generic_po w 20 l $length guard 0]
    lassign [bounds [dict get [shapes $res] metal1]] rx1 ry1 rx2 ry2
    set y [expr {$ybase - $ry1}]
    box values $x $y $x $y
    getcell $res child 0 0
    identify $name
    select clear
    # heads to metal3: the upper one to the output, the lower one to the centre tap
    set yh [expr {$y + $ry2 - 205}]
    via1 $x $yh [i 1.8] 50
    via2 $x $yh [i 1.8] 50
    via1 $x [expr {$ybase + 205}] [i 1.8] 50
    via2 $x [expr {$ybase + 205}] [i 1.8] 50
    on_net $net m3 $yh
    set restop [expr {max($restop, $y + $ry2)}]
}
set ry1 $ybase
set yctr [expr {$ybase + 205}]
track m3 $yctr [i 1.2] [i -11.5] [i 11.5]
on_net vctr m3 $yctr

# ---- PMOS bridges
set y3 [expr {$restop + [i 10.5]}]
set pbridge {
    xswp  sky130_fd_pr__pfet_01v8 60 6 8   tm   d
    xpep  sky130_fd_pr__pfet_01v8 15 2 17  tpe  pe
    xpep0 sky130_fd_pr__pfet_01v8 15 2 23  tpe0 pe
    xpep1 sky130_fd_pr__pfet_01v8 30 4 30  tpe1 pe
}
set nbridge {
    xswn  sky130_fd_pr__nfet_01v8 24 4 8   bm   d
    xpen  sky130_fd_pr__nfet_01v8 4  1 17  bpe  pe
    xpen0 sky130_fd_pr__nfet_01v8 4  1 23  bpe0 pe
    xpen1 sky130_fd_pr__nfet_01v8 8  2 30  bpe1 pe
}
# gate nets by side: outp side takes dn and the pulses that lift outp, and mirrored
set gate_left  {xswp dn xpep pe_pb xswn dn xpen pe_n}
set gate_right {xswp dp xpep pe_nb xswn dp xpen pe_p}

proc bridge_row {devices y kind} {
    global gate_left gate_right
    set rows {}
    foreach {stem gen w nf xum source role} $devices {
        foreach side {-1 1} {
            set out [expr {$side < 0 ? "outp" : "outn"}]
            set suffix [expr {$side < 0 ? "p" : "n"}]
            set name "[regsub {[0-9]$} $stem {}]$suffix[regsub {^[a-z]+} $stem {}]"
            set x [expr {$side * [i $xum]}]
            set wf [expr {double($w) / $nf}]
            set dev [mos $name $gen $x $y w $wf l 0.15 nf $nf guard 1 viagl 100 viagr 100]
            strap_stripes $dev
            set gates [expr {$side < 0 ? $gate_left : $gate_right}]
            set key [regsub {[0-9]$} $stem ""]
            dict set dev gate [dict get $gates $key]
            dict set dev source $source
            dict set dev out $out
            dict set dev x $x
            dict set dev role $role
            lappend rows $dev
        }
    }
    return $rows
}

proc bridge_tracks {rows y dout dsrc dvss width} {
    foreach dev $rows {
        lassign [dict get $dev box] bx1 by1 bx2 by2
        set nets {}
        foreach s [dict get $dev stripes] { lappend nets {} }
        # the drain stripes are the odd ones: S D S D ... with the source outermost
        set k 0
        foreach s [dict get $dev stripes] {
            set net [expr {$k % 2 ? [dict get $dev out] : [dict get $dev source]}]
            if {$net eq [dict get $dev out]} { stripe_to $dev $k [expr {$y + $dout}] } else { stripe_to $dev $k [expr {$y + $dsrc}] }
            incr k
        }
        track m3 [expr {$y + $dsrc}] $width $bx1 $bx2
        if {$dvss ne ""} { track m3 [expr {$y + $dvss}] [i 0.6] $bx1 $bx2 }
        set body [expr {$dvss eq "" ? $dsrc : $dvss}]
        foreach r [dict get $dev ring] {
            lassign $r a b c d
            set xc [expr {($a + $c) / 2}]
            set yb [expr {$y + $body}]
            if {$yb > $b + 40 && $yb < $d - 40} {
                rect m1 [expr {$xc - 26}] [expr {$yb - 40}] [expr {$xc + 26}] [expr {$yb + 40}]
                via1 $xc $yb
                via2 $xc $yb
            }
        }
    }
}

proc bridge_gates {rows above below} {
    # returns the gate track spans by net
    set spans [dict create]
    foreach dev $rows {
        lassign [gate_bars $dev] top bottom
        set net [dict get $dev gate]
        set level [expr {[dict get $dev role] eq "d" ? 0 : 1}]
        if {[llength $top]} { bar_to $top [lindex $above $level] }
        if {[llength $bottom]} { bar_to $bottom [lindex $below $level] }
        lassign [dict get $dev box] bx1 by1 bx2 by2
        dict lappend spans $net $bx1 $bx2
    }
    return $spans
}

proc extreme {rows} {
    set lo 1e9; set hi -1e9
    foreach dev $rows {
        lassign [dict get $dev box] bx1 by1 bx2 by2
        set lo [expr {min($lo, $by1)}]; set hi [expr {max($hi, $by2)}]
    }
    return [list $lo $hi]
}

# span of a net's tracks, left and right of the centre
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

proc bridge_wiring {rows y dout dsrc dvss} {
    global xedge
    lassign [extreme $rows] lo hi
    set above [list [expr {$hi + [i 1.0]}] [expr {$hi + [i 2.0]}]]
    set below [list [expr {$lo - [i 1.0]}] [expr {$lo - [i 2.0]}]]
    bridge_tracks $rows $y $dout $dsrc $dvss [i 0.8]
    bridge_gates $rows $above $below
    # outputs and gates by side
    foreach {out sign} {outp -1 outn 1} {
        lassign [side_span $rows $out] x1 x2
        track m3 [expr {$y + $dout}] [i 0.8] $x1 $x2
    }
    set result [dict create above $above below $below]
    foreach dev $rows {
        set net [dict get $dev gate]
        set level [expr {[dict get $dev role] eq "d" ? 0 : 1}]
        dict set result level $net $level
    }
    dict for {net level} [dict get $result level] {
        lassign [side_span $rows $net] x1 x2
        set left [expr {$x1 < 0}]
        # the switch gates meet their trunk at 4 um from the centre
        if {$level == 0} {
            if {$left} { set x2 [expr {max($x2, [i -3.5])}] } else { set x1 [expr {min($x1, [i 3.5])}] }
        }
        foreach ty [list [lindex $above $level] [lindex $below $level]] { track m2 $ty [i 0.4] $x1 $x2 }
    }
    return $result
}

set prow [bridge_row $pbridge $y3 p]
set pw [bridge_wiring $prow $y3 [i 2.0] [i -2.0] ""]
set y5 [expr {$ry1 - [i 10.5]}]
set nrow [bridge_row $nbridge $y5 n]
set nw [bridge_wiring $nrow $y5 [i 1.2] 0 [i -1.5]]
track m3 [expr {$y5 - [i 1.5]}] [i 0.6] [lindex $xvss 0] [lindex $xvss 1]
supply vss m3 [expr {$y5 - [i 1.5]}]
foreach {net sign} {outp -1 outn 1} {
    on_net $net m3 [expr {$y3 + [i 2.0]}]
    on_net $net m3 [expr {$y5 + [i 1.2]}]
}

# ---- tail arrays
proc units_of {groups map} {
    set units {}
    foreach k [unit_order $groups] { lappend units [dict get $map $k] }
    return $units
}
set lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8

# main top: 23 units on vcmfb and the swing slices of 5, 10 and 20, all into tm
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
set main_top [main_pairs {vcmfb gtm0 gtm1 gtm2} tm]
set pe_top [pe_pairs {vcmfb gtp0 gtp1} {tpe tpe0 tpe1} vdd]
set main_bot [main_pairs {vbn gbm0 gbm1 gbm2} bm]
set pe_bot [pe_pairs {vbn gbp0 gbp1} {bpe bpe0 bpe1} vss]

# an array with its S/D tracks over the fingers (offsets in um) and its gate tracks above, 1 um apart
proc place_array {name gen wf l y source pairs sd width gatenets} {
    set dev [tail_array $name $gen $wf $l 0 $y $source $pairs]
    set levels [dict create]
    foreach {net offset} $sd { dict set levels $net [expr {$y + [i $offset]}] }
    tracks_over $dev $levels $width $source
    set top [lindex [dict get $dev box] 3]
    set gates [dict create]
    set k 1
    foreach net $gatenets { dict set gates $net [expr {$top + [i $k]}]; incr k }
    gates_up $dev $gates
    return [list $dev $levels $gates]
}

lassign [dict get $pw above] a0 a1
lassign [place_array xtopm $lvt 25 0.5 [expr {$a1 + [i 16.5]}] vdd $main_top \
    {vdd 6.0 tm -6.0} [i 2.0] {vcmfb gtm0 gtm1 gtm2}] r2 r2s r2g
lassign [place_array xtopp $lvt 25 0.5 [expr {[lindex [dict get $r2 box] 3] + [i 19.5]}] vdd $pe_top \
    {vdd 9.0 tpe 3.0 tpe0 -3.0 tpe1 -9.0} [i 3.0] {vcmfb gtp0 gtp1 vdd}] r1 r1s r1g
lassign [dict get $nw below] c0 c1
lassign [place_array xbotm $nmos 10 1 [expr {$c1 - [i 11.5]}] vss $main_bot \
    {vss 2.5 bm -2.5} [i 2.0] {vbn gbm0 gbm1 gbm2}] r6 r6s r6g
lassign [place_array xbotp $nmos 10 1 [expr {[lindex [dict get $r6 box] 1] - [i 10.5]}] vss $pe_bot \
    {vss 3.75 bpe 1.25 bpe0 -1.25 bpe1 -3.75} [i 1.5] {vbn gbp0 gbp1 vss}] r7 r7s r7g
set b7y1 [lindex [dict get $r7 box] 1]

# array tracks run out to the trunks at the left, the supplies to both sides
foreach {levels layer box} [list $r2s m3 [dict get $r2 box] $r2g m2 [dict get $r2 box] \
        $r1s m3 [dict get $r1 box] $r1g m2 [dict get $r1 box] \
        $r6s m3 [dict get $r6 box] $r6g m2 [dict get $r6 box] \
        $r7s m3 [dict get $r7 box] $r7g m2 [dict get $r7 box]] {
    lassign $box bx1 by1 bx2 by2
    dict for {net y} $levels {
        if {$net eq "vdd" || $net eq "vss"} {
            # the supplies carry the tail currents out to the trunks at full strap width
            set width [expr {$layer eq "m3" ? [i 2.5] : [i 0.6]}]
            set xs [expr {$net eq "vdd" ? $xvdd : $xvss}]
            track $layer $y $width [expr {[lindex $xs 0] - [i 1.5]}] [expr {[lindex $xs 1] + [i 1.5]}]
            supply $net $layer $y
        } elseif {$net in {tm bm tpe bpe}} {
            on_net $net $layer $y
        } else {
            # out to the trunks at the left, and past the outermost PE bridge at the right
            track $layer $y [expr {$layer eq "m3" ? [i 0.6] : [i 0.3]}] [expr {$xvcmfb - [i 1.5]}] $bx1
            if {$layer eq "m3"} { track m3 $y [i 1.5] $bx2 [expr {max($bx2, [i 31.0])}] }
            on_net $net $layer $y
        }
    }
}

# ---- code slices, top left: PMOS row, NMOS row, and the park switches of the PE slices
set pmos sky130_fd_pr__pfet_01v8
set y10 [expr {[tcl::mathfunc::max {*}[dict values $r1g]] + [i 7.0]}]
set y9 [expr {$y10 + [i 8.5]}]
set y8 [expr {$y9 + [i 8.0]}]
set xcode1 [expr {[column 0] - [i 4.0]}]
set xcode2 [expr {[column 4] + [i 4.0]}]

proc small {name gen w x y} {
    set dev [mos $name $gen $x $y w $w l 0.15 nf 1 guard 0 botc 0]
    strap_stripes $dev
    return $dev
}

# per bit: devices as {name gen w offset stripe0 stripe1 gate}
set prow_code {
    invp  pfet 1    -2.4 bb  vdd   b
    offp  pfet 1     0   vdd gt    b
    seltp pfet 1     2.4 gt  vcmfb bb
}
set nrow_code {
    invn  nfet 0.65 -3   bb  vss   b
    offn  nfet 1    -1   vss gb    bb
    selb  nfet 1     1   gb  vbn   b
    seltn nfet 1     3   gt  vcmfb b
}
set park_code {
    parkt nfet 1    -1.2 tpe vctr  bb
    parkb nfet 1     1.2 bpe vctr  bb
}
set code_levels [dict create \
    p [dict create b 1.3 bb 2.1 bb: -1.4 gt: -2.2 vdd: -3.0 vcmfb: -3.8] \
    n [dict create b 1.3 bb 2.1 bb: -1.4 gb: -2.2 gt: -3.0 vss: -3.8 vbn: -4.6 vcmfb: -5.4] \
    k [dict create bb 1.3 tpe: -1.4 bpe: -2.2 vctr: -3.0]]

proc code_row {kind devices yrow bitlist} {
    global code_levels gtop gbot pmos nmos
    set levels [dict get $code_levels $kind]
    set k 0
    foreach bit {i0 i1 s0 s1 s2} {
        set c [column $k]
        incr k
        if {[lsearch $bitlist $bit] < 0} continue
        foreach {stem type w off s0 s1 gate} $devices {
            set gen [expr {$type eq "pfet" ? $pmos : $nmos}]
            if {$stem in {parkt parkb}} {
                set name "x${stem}[string index $bit 1]"
            } else {
                set name "x${stem}_$bit"
            }
            set dev [small $name $gen $w [expr {$c + [i $off]}] $yrow]
            foreach index {0 1} net [list $s0 $s1] {
                stripe_down $dev $index [expr {$yrow + [i [dict get $levels $net:]]}]
            }
            pad_up [lindex [dict get $dev pads] 0] [expr {$yrow + [i [dict get $levels $gate]]}]
        }
        # local tracks of the bit
        dict for {key level} $levels {
            set net [string trimright $key :]
            if {$net in {vdd vss vcmfb vbn vctr}} continue
            set layer [expr {[string index $key end] eq ":" ? "m3" : "m2"}]
            track $layer [expr {$yrow + [i $level]}] [expr {$layer eq "m3" ? [i 0.4] : [i 0.3]}] \
                [expr {$c - [i 3.6]}] [expr {$c + [i 3.6]}]
        }
    }
    # shared tracks
    global xvdd xvss xvcmfb xcode1 xcode2
    dict for {key level} $levels {
        set net [string trimright $key :]
        set y [expr {$yrow + [i $level]}]
        switch $net {
            vdd - vss {
                set x0 [expr {$net eq "vdd" ? [lindex $xvdd 0] : [lindex $xvss 0]}]
                track m3 $y [i 0.4] [expr {$x0 - [i 1.5]}] $xcode2
                supply $net m3 $y
            }
            vcmfb - vbn { track m3 $y [i 0.4] [expr {$xvcmfb - [i 1.5]}] $xcode2 }
            vctr { track m3 $y [i 0.4] [expr {[column 0] - [i 3.6]}] [i 1.0] ; on_net vctr m3 $y }
        }
    }
}

code_row p $prow_code $y8 {i0 i1 s0 s1 s2}
code_row n $nrow_code $y9 {i0 i1 s0 s1 s2}
code_row k $park_code $y10 {i0 i1}

# wells and taps of the code rows
rect nwell $xcode1 [expr {$y8 - [i 2.2]}] $xcode2 [expr {$y8 + [i 1.0]}]
tap_strip n [expr {$xcode1 + [i 0.4]}] [expr {$xcode2 - [i 0.4]}] [expr {$y8 - [i 1.6]}]
tap_strip p [expr {$xcode1 + [i 0.4]}] [expr {$xcode2 - [i 0.4]}] [expr {$y9 - [i 1.6]}]
tap_strip p [expr {$xcode1 + [i 0.4]}] [expr {[column 1] + [i 3.0]}] [expr {$y10 - [i 1.6]}]
foreach {net y x} [list vdd [expr {$y8 - [i 1.6]}] [lindex $xvdd 0] vss [expr {$y9 - [i 1.6]}] [lindex $xvss 0] \
        vss [expr {$y10 - [i 1.6]}] [lindex $xvss 0]] {
    rect m1 $x [expr {$y - [i 0.15]}] [expr {$xcode1 + [i 1.0]}] [expr {$y + [i 0.15]}]
    via1 $x $y
    via2 $x $y
    supply $net m3 $y
}

# per bit trunks: input, complement, top gate, bottom gate, and for the PE bits the park tails
set k 0
foreach bit {i0 i1 s0 s1 s2} {
    set c [column $k]
    incr k
    set gt [dict get $gtop $bit]
    set gb [dict get $gbot $bit]
    set xb [expr {$c - [i 3.0]}]
    set ytop [expr {$y8 + [i 6.0]}]
    tie $xb [i 0.6] [list [list m2 [expr {$y8 + [i 1.3]}]] [list m2 [expr {$y9 + [i 1.3]}]] [list m4 $ytop]]
    label_port $bit m4 [expr {$xb - [i 0.3]}] [expr {$ytop - [i 1.0]}] [expr {$xb + [i 0.3]}] $ytop
    set bb [list [list m2 [expr {$y8 + [i 2.1]}]] [list m3 [expr {$y8 - [i 1.4]}]] \
        [list m2 [expr {$y9 + [i 2.1]}]] [list m3 [expr {$y9 - [i 1.4]}]]]
    if {[string index $bit 0] eq "i"} { lappend bb [list m2 [expr {$y10 + [i 1.3]}]] }
    tie [expr {$c - [i 1.8]}] [i 0.6] $bb
    set gtlevel [dict get [expr {[string index $bit 0] eq "i" ? $r1g : $r2g}] $gt]
    tie [expr {$c - [i 0.6]}] [i 0.6] [list [list m3 [expr {$y8 - [i 2.2]}]] [list m3 [expr {$y9 - [i 3.0]}]] [list m2 $gtlevel]]
    set gblevel [dict get [expr {[string index $bit 0] eq "i" ? $r7g : $r6g}] $gb]
    dict set gb_trunk $gb [expr {$c + [i 0.6]}]
    tie [expr {$c + [i 0.6]}] [i 0.6] [list [list m3 [expr {$y9 - [i 2.2]}]] [list m2 $gblevel]]
    if {[string index $bit 0] eq "i"} {
        set n [string index $bit 1]
        set tpe_net [expr {$n eq "0" ? "tpe0" : "tpe1"}]
        set bpe_net [expr {$n eq "0" ? "bpe0" : "bpe1"}]
        tie [expr {$c + [i 1.8]}] [i 0.6] [list [list m3 [expr {$y10 - [i 1.4]}]] [list m3 [dict get $r1s $tpe_net]]]
        tie [expr {$c + [i 3.0]}] [i 0.6] [list [list m3 [expr {$y10 - [i 2.2]}]] [list m3 [dict get $r7s $bpe_net]]]
    }
}

# ---- output, tail and gate trunks of the core, mirrored
foreach {net x} [list outp [i -11.5] outn [i 11.5]] {
    tie $x $wide [dict get $net_tracks $net] 3
    # port: metal3 out to the block edge at the termination's middle
    set edge [expr {$x < 0 ? -$xedge : $xedge}]
    track m3 0 $wide $edge $x
    drop3 $x 0 3
    label_port $net m3 [expr {min($edge, $edge - [i 1.0] * ($x < 0 ? -1 : 1))}] [i -1.5] \
        [expr {max($edge, $edge - [i 1.0] * ($x < 0 ? -1 : 1))}] [i 1.5]
}

proc device_named {rows name} {
    foreach dev $rows { if {[dict get $dev name] eq $name} { return $dev } }
    error "no device $name"
}

foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    # main tails: tm from the top array to the PMOS bridge sources, bm likewise below
    tie [expr {$side * [i 8]}] [i 2.0] [list [list m3 [dict get $r2s tm]] [list m3 [expr {$y3 - [i 2.0]}]]] 3
    tie [expr {$side * [i 8]}] [i 2.0] [list [list m3 [dict get $r6s bm]] [list m3 $y5]] 3
    # PE tails
    foreach {t b xum} {tpe bpe 17 tpe0 bpe0 23 tpe1 bpe1 30} {
        tie [expr {$side * [i $xum]}] [i 1.2] [list [list m3 [dict get $r1s $t]] [list m3 [expr {$y3 - [i 2.0]}]]] 2
        tie [expr {$side * [i $xum]}] [i 1.2] [list [list m3 [dict get $r7s $b]] [list m3 $y5]] 2
    }
    # switch gates
    set d [expr {$side < 0 ? "dn" : "dp"}]
    set pp [expr {$side < 0 ? "pe_pb" : "pe_nb"}]
    set pn [expr {$side < 0 ? "pe_n" : "pe_p"}]
    lassign [dict get $pw above] pa0 pa1
    lassign [dict get $pw below] pb0 pb1
    lassign [dict get $nw above] na0 na1
    lassign [dict get $nw below] nb0 nb1
    tie [expr {$side * [i 4]}] [i 0.8] [list [list m2 $pa0] [list m2 $pb0] [list m2 $na0] [list m2 $nb0]]
    tie [expr {$side * [i 20]}] [i 0.8] [list [list m2 $pa1] [list m2 $pb1]]
    tie [expr {$side * [i 20]}] [i 0.8] [list [list m2 $na1] [list m2 $nb1]]
    # the switch gates are pinned on their trunks, where the pre-driver and pulse generator
    # land from above, so the block adds no wire of its own to those fast nets
    foreach {net x y1 y2} [list $d 4 $nb0 $pa0 $pp 20 $pb1 $pa1 $pn 20 $nb1 $na1] {
        set xc [expr {$side * [i $x]}]
        set ym [expr {($y1 + $y2) / 2}]
        label_port $net m4 [expr {$xc - [i 0.4]}] [expr {$ym - [i 0.4]}] [expr {$xc + [i 0.4]}] [expr {$ym + [i 0.4]}]
    }
}

# ---- capacitors below the bottom tails: centre tap, then the bottom slice gates and vcmfb
set ycap [expr {$b7y1 - [i 4.0]}]
set capx [list [i -50.5] [i -17.5] [i 17.5] [i 50.5]]
set caprows {}
foreach {name size top} {xcmcap_a 29 vctr xcmcap_b 29 vctr xcmcap_c 29 vctr xdecbp1 30 gbp1 xdectop 20 vcmfb xdecbp0 20 gbp0} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [bounds [dict get [shapes $cell] metal3]] px1 py1 px2 py2
    set yc [expr {$ycap - $py2 - [i 1.5]}]
    set xs [expr {$size == 30 ? [list [i -51] [i -17] [i 17] [i 51]] : $capx}]
    set row [cap_row $name $size $xs $yc]
    dict set row net $top
    lappend caprows $row
    set ycap [expr {$yc + $py1 - [i 1.5]}]
}
set ybottom [expr {$ycap - [i 2.0]}]

foreach row $caprows {
    set net [dict get $row net]
    set bottom [expr {$net eq "vcmfb" ? "vdd" : "vss"}]
    set xs [expr {$bottom eq "vdd" ? $xvdd : $xvss}]
    track m3 [dict get $row bottom] [i 0.6] [expr {[lindex $xs 0] - [i 1.5]}] [expr {[lindex $xs 1] + [i 1.5]}]
    supply $bottom m3 [dict get $row bottom]
    set ytop [dict get $row top]
    switch $net {
        vctr { via4 0 $ytop ; on_net vctr m4 $ytop }
        vcmfb {
            rect m5 $xvcmfb [expr {$ytop - [i 0.8]}] [dict get $row x1] [expr {$ytop + [i 0.8]}]
            via4 $xvcmfb $ytop
            on_net vcmfb m4 $ytop
        }
        default {
            set x [dict get $gb_trunk $net]
            rect m5 $x [expr {$ytop - [i 0.8]}] [dict get $row x1] [expr {$ytop + [i 0.8]}]
            via4 $x $ytop
            trunk $x [i 0.6] $ytop [dict get $r7g $net]
        }
    }
}

# ---- centre tap, bias and supplies
set ytop [expr {$y8 + [i 6.0]}]
tie 0 [i 2.0] [concat [dict get $net_tracks vctr] [list [list m4 $ytop]]] 2
label_port vctr m4 [i -1.0] [expr {$ytop - [i 2.0]}] [i 1.0] $ytop
set vcmfb_tracks [list [list m3 [expr {$y8 - [i 3.8]}]] [list m3 [expr {$y9 - [i 5.4]}]] \
    [list m2 [dict get $r1g vcmfb]] [list m2 [dict get $r2g vcmfb]] [list m4 $ytop]]
if {[dict exists $net_tracks vcmfb]} { lappend vcmfb_tracks {*}[dict get $net_tracks vcmfb] }
tie $xvcmfb [i 0.8] $vcmfb_tracks
label_port vcmfb m4 [expr {$xvcmfb - [i 0.4]}] [expr {$ytop - [i 2.0]}] [expr {$xvcmfb + [i 0.4]}] $ytop
tie $xvbn [i 0.8] [list [list m3 [expr {$y9 - [i 4.6]}]] [list m2 [dict get $r6g vbn]] [list m2 [dict get $r7g vbn]] [list m4 $ytop]]
label_port vbn m4 [expr {$xvbn - [i 0.4]}] [expr {$ytop - [i 2.0]}] [expr {$xvbn + [i 0.4]}] $ytop

foreach net {vdd vss} {
    set xs [expr {$net eq "vdd" ? $xvdd : $xvss}]
    foreach x $xs {
        set tracks [dict get $supply_tracks $net]
        if {$x > 0} {
            # the right trunks reach only the tracks that cross the whole block
            set keep {}
            foreach t $tracks { if {[lindex $t 1] < $y8 - [i 10.0]} { lappend keep $t } }
            set tracks $keep
        }
        tie $x $wide [concat $tracks [list [list m4 $ytop]]] 3
        label_port $net m4 [expr {$x - [i 1.5]}] [expr {$ytop - [i 2.0]}] [expr {$x + [i 1.5]}] $ytop
    }
}

# ---- write out
select top cell
property FIXED_BBOX [list -$xedge $ybottom $xedge $ytop]
save tx_driver
gds write $out/tx_driver.gds
puts "tx_driver: [expr {2.0 * $xedge / 200.0}] x [expr {($ytop - $ybottom) / 200.0}] um"
quit -noprompt
