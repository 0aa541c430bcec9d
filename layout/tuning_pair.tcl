set build [pwd]
file mkdir $build
cd $build
file delete -force tuning_pair.mag tuning_pair.gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# every shape of one side is drawn again mirrored about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc mirror {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# metal layers on one box, with via arrays inset for their end caps
proc stack {draw from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        $draw metal$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        $draw via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Metal5 up to TopMetal2, which Magic calls metal6 and metal7
proc top_stack {draw x1 y1 x2 y2} {
    foreach layer {metal5 metal6 metal7 via6} {
        $draw $layer $x1 $y1 $x2 $y2
    }
    $draw via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
}

proc place {cell name x y {orientation 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
    identify $name
}

proc label_net {name layer box} {
    box values {*}[lmap value $box {string cat $value um}]
    label $name c $layer
}

proc label_port {name layer box} {
    label_net $name $layer $box
    port make
}

proc draw {} {
    # devices
    gds readonly true
    gds read [file normalize npn13G2_nx10.gds]
    set npn npn13G2_nx10
    set cap_base [magic::gencell_makecell sg13g2::cap_cmim w 6.32 l 6.32]
    set cap_bias [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
    set rb [magic::gencell_makecell sg13g2::rppd w 4 l 1.27 bar 0 guard 0 vias 0]
    set rbias [magic::gencell_makecell sg13g2::rsil w 4 l 28.6 bar 0 guard 0]

    # Magic writes rppd without EXTBlock, which the kit's LVS deck needs to find any poly resistor, so it is added as a mask hint over the pSD outline.
    load $rb
    property MASKHINTS_EXTBLOCK -2.18 -1.245 2.18 1.245

    cellname create tuning_pair
    load tuning_pair

    # placement
    # npn13G2 is symmetric about its own x = 8.325, so two copies in the same orientation mirror each other
    set centre 12.675
    set plate_y -1.4
    set rb_y -6.2
    set rbias_y [expr {$rb_y - 4.4}]
    set cbias_y [expr {$rb_y - 14.5}]
    place $npn xq3 [expr {-$centre - 8.325}] 0
    place $npn xq4 [expr {$centre - 8.325}] 0
    place $cap_base xcx3 -$centre $plate_y
    place $cap_base xcx4 $centre $plate_y
    place $rb xrb3 -$centre $rb_y
    place $rb xrb4 $centre $rb_y
    place $rbias xrbias 0 $rbias_y 90
    place $cap_bias xcbias 0 $cbias_y

    # collectors to vdd
    rect metal1 -21.925 1.02 21.925 4.4
    stack rect 1 3 -21.925 2.6 21.925 4.4

    # emitters up to the capacitor bottom plates
    # the tap sits at the middle of each emitter, which halves the current along the kit's Metal2 emitter strip
    stack pair 2 5 [expr {-$centre - 1.8}] -0.7 [expr {-$centre + 1.8}] 0.7

    # emitter pins at the outer edges
    set s1 {-24.4 -2.0 -21.4 2.0}
    pair metal5 -21.5 -2.0 [expr {-$centre - 3.6}] 2.0
    top_stack pair {*}$s1

    # bases up to the capacitor top plates
    set base_x [expr {-$centre + 4.56}]
    pair metal1 [expr {$base_x - 0.5}] -2.2 [expr {$base_x + 0.5}] -1.02
    stack pair 1 5 [expr {$base_x - 0.5}] -2.2 [expr {$base_x + 0.5}] -1.2
    pair via5 [expr {$base_x - 0.31}] -2.01 [expr {$base_x + 0.31}] -1.39
    set base3 [list [expr {-$centre + 2.475}] -2.52 [expr {$base_x + 0.82}] -0.88]
    pair metal6 {*}$base3

    # bases down to the base resistors
    pair metal1 [expr {-$centre - 0.25}] [expr {$rb_y + 0.85}] [expr {-$centre + 0.25}] -1.02

    # base inductor pins at the outer edges
    set bl1 [list -24.4 [expr {$rb_y - 2.0}] -21.4 [expr {$rb_y + 0.2}]]
    pair metal1 -21.5 [expr {$rb_y - 1.05}] [expr {-$centre - 1.5}] [expr {$rb_y - 0.7}]
    stack pair 1 5 {*}$bl1
    top_stack pair {*}$bl1

    # vdd down the centre line to the bias resistor
    # the rsil body runs under the bottom plate of the bias capacitor, with its heads just outside it
    rect metal2 -0.5 [expr {$rb_y - 2.1}] 0.5 2.6
    rect metal2 -14.7 [expr {$rb_y - 2.1}] 0.5 [expr {$rb_y - 1.6}]
    rect metal2 -14.7 [expr {$rb_y - 2.7}] -14.3 [expr {$rb_y - 1.6}]

    # bias resistor to the top plate of the bias capacitor
    set pbias [list 12.2 [expr {$rbias_y - 0.82}] 15.675 [expr {$rbias_y + 0.82}]]
    stack rect 2 5 14.355 [expr {$rbias_y - 0.5}] 15.355 [expr {$rbias_y + 0.5}]
    rect via5 14.545 [expr {$rbias_y - 0.31}] 15.165 [expr {$rbias_y + 0.31}]
    rect metal6 {*}$pbias

    # substrate tap under the bias capacitor
    set vss [list -5.0 [expr {$cbias_y - 12.7}] 5.0 [expr {$cbias_y - 11.7}]]
    rect psubdiff {*}$vss
    rect psubdiffcont -4.8 [expr {$cbias_y - 12.5}] 4.8 [expr {$cbias_y - 11.9}]
    stack rect 1 5 {*}$vss

    # labels
    label_port vdd metal3 {-1.0 2.8 1.0 4.2}
    label_port s1 metal7 $s1
    label_port s2 metal7 [mirror $s1]
    label_port bl1 metal7 $bl1
    label_port bl2 metal7 [mirror $bl1]
    label_port pbias metal6 $pbias
    label_port vss metal5 $vss
    label_net base3 metal6 $base3
    label_net base4 metal6 [mirror $base3]

    select top cell
    writeall force tuning_pair $npn $cap_base $cap_bias $rb $rbias
    gds write tuning_pair.gds
}

if {[catch draw problem]} {
    puts stderr "tuning_pair.tcl: $problem"
    exit 1
}
quit -noprompt
