drc off
gds readonly true
gds read npn13G2_nx4.gds
# load would draw over an existing colpitts.mag, so it is deleted first
file delete -force colpitts.mag
load colpitts

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a shape on side 1 and its mirror image on side 2
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# gencell puts the bounding box corner at the box, so the instance is placed again by its origin
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    place $cell $name $x $y
}

# transistors
# The devices are turned by 180 degrees, so that the bases face the base pins at the top edge and
# the collectors face the output capacitor below. Both sides keep the same orientation.
set pitch 12.25
set inner [expr {-(1.1 + 6.125)}]
set outer [expr {$inner - $pitch}]
set gap [expr {($inner + $outer) / 2.0}]
set edge [expr {$outer - 6.125}]

foreach {name centre} [list xq1a $inner xq1b $outer xq2a [expr {-$inner}] xq2b [expr {-$outer}]] {
    place npn13G2_nx4 $name [expr {$centre + 2.775}] 0 180
}

foreach centre [list $inner $outer] {
    # base bar on metal1 and metal2, 0.9 um from the emitter plate
    both metal1 [expr {$centre - 3.75}] 1.02 [expr {$centre + 3.75}] 2.4
    both metal2 [expr {$centre - 3.75}] 1.7 [expr {$centre + 3.75}] 2.4
    both via1 [expr {$centre - 3.69}] 1.76 [expr {$centre + 3.69}] 2.34

    # collector bar up to topmetal2
    both metal1 [expr {$centre - 3.7}] -2.6 [expr {$centre + 3.7}] -1.02
    both metal2 [expr {$centre - 3.7}] -2.6 [expr {$centre + 3.7}] -1.9
    both via1 [expr {$centre - 3.64}] -2.54 [expr {$centre + 3.64}] -1.96
    foreach level {3 4 5} {
        both metal$level [expr {$centre - 2.0}] -2.6 [expr {$centre + 2.0}] -1.9
    }
    foreach via {via2 via3 via4} {
        both $via [expr {$centre - 1.94}] -2.54 [expr {$centre + 1.94}] -1.96
    }
    both via5 [expr {$centre - 1.68}] -2.6 [expr {$centre + 1.68}] -1.9
    both metal6 [expr {$centre - 2.0}] -3.8 [expr {$centre + 2.0}] -1.62
    both via6 [expr {$centre - 2.0}] -3.8 [expr {$centre + 2.0}] -1.62
}

# base node
# The base bars rise to topmetal1 only at their inner ends, under C1, which keeps the base node small.
foreach {x1 x2} [list [expr {$outer + 2.15}] [expr {$outer + 3.75}] [expr {$inner - 3.75}] [expr {$inner - 2.15}]] {
    foreach level {3 4 5} {
        both metal$level $x1 1.7 $x2 2.4
    }
    foreach via {via2 via3 via4} {
        both $via [expr {$x1 + 0.06}] 1.76 [expr {$x2 - 0.06}] 2.34
    }
    both via5 $x1 1.7 $x2 2.4
}
both metal6 [expr {$gap - 4.3}] 1.38 [expr {$gap + 4.3}] 3.02
both metal6 [expr {$gap - 2.25}] 3.02 [expr {$gap + 2.25}] 7.8
both metal6 [expr {$gap - 1.0}] 7.8 [expr {$gap + 1.0}] 8.4

# emitter node
# The emitter plates of a side are joined on metal2 and leave it in the gap between the devices,
# where no base or collector metal runs beside the stack.
both metal2 [expr {$outer - 3.7}] -0.77 [expr {$inner + 3.7}] 0.785
foreach level {3 4 5} {
    both metal$level [expr {$gap - 1.0}] -0.77 [expr {$gap + 1.0}] 0.785
}
foreach via {via2 via3 via4} {
    both $via [expr {$gap - 0.94}] -0.71 [expr {$gap + 0.94}] 0.725
}
both metal5 [expr {$gap - 1.0}] 0.785 [expr {$gap + 1.0}] 2.7
both metal5 [expr {$gap - 1.0}] -2.4 [expr {$gap + 1.0}] -0.77
both via5 [expr {$gap - 0.68}] -2.3 [expr {$gap + 0.68}] -0.92

# topmetal1 down to the C2 plate and out to the pin
both metal6 [expr {$gap - 1.0}] -6.1 [expr {$gap + 1.0}] -0.6
both metal6 -19.1 -16.1 -9.1 -6.1
both metal6 $edge -7.74 -19.1 -6.1

# capacitors
device sg13g2::cap_cmim xc1a $gap 5.55 w 4.5 l 4.5
device sg13g2::cap_cmim xc1b [expr {-$gap}] 5.55 w 4.5 l 4.5
device sg13g2::cap_cmim xc2a -14.1 -11.1 w 10 l 10
device sg13g2::cap_cmim xc2b 14.1 -11.1 w 10 l 10
device sg13g2::cap_cmim xcdc 0 -12.35 w 14.1 l 14.1

# collector node
rect metal7 [expr {$outer - 3.7}] -3.8 [expr {3.7 - $outer}] -1.62
rect metal7 -3.0 -7.5 3.0 -3.8
rect via6 -3.0 -7.5 3.0 -5.6

# resistors
device sg13g2::rsil xre1 -23.0 -10.9 w 4 l 11.4 bar 0 guard 0
device sg13g2::rsil xre2 23.0 -10.9 w 4 l 11.4 bar 0 guard 0
device sg13g2::rsil xrcm 0 0.72 w 1 l 14.3 bar 0 guard 0
both metal2 $edge -5.145 -21.07 -4.855
both metal2 -24.93 -20.5 -21.07 -16.655

# bias lead up the centre line, over the common-mode resistor
rect metal2 -0.43 -7.4 0.43 -6.485
rect via2 -0.3 -7.3 0.3 -6.8
rect metal3 -0.3 -7.35 0.3 8.4

# ground bus with the substrate tap
rect metal1 $edge -21.9 [expr {-$edge}] -20.5
rect metal2 $edge -21.9 [expr {-$edge}] -20.5
rect via1 [expr {$edge + 0.06}] -21.84 [expr {-$edge - 0.06}] -20.56
box [expr {$edge + 0.3}]um -21.6um [expr {-$edge - 0.3}]um -20.8um
sg13g2::subconn_draw
both metal5 -19.7 -20.5 -8.5 -16.7
foreach level {3 4 5} {
    both metal$level -19.7 -21.9 -8.5 -20.5
}
foreach via {via2 via3 via4} {
    both $via -19.64 -21.84 -8.56 -20.56
}

# ports
pin b1 metal6 [expr {$gap - 1.0}] 7.9 [expr {$gap + 1.0}] 8.4
pin b2 metal6 [expr {-$gap - 1.0}] 7.9 [expr {-$gap + 1.0}] 8.4
pin e1 metal6 $edge -7.74 [expr {$edge + 0.5}] -6.1
pin e2 metal6 [expr {-$edge - 0.5}] -7.74 [expr {-$edge}] -6.1
pin r1 metal2 $edge -5.145 [expr {$edge + 0.5}] -4.855
pin r2 metal2 [expr {-$edge - 0.5}] -5.145 [expr {-$edge}] -4.855
pin tap metal2 -0.43 7.925 0.43 8.215
pin vbias metal3 -0.3 7.9 0.3 8.4
pin coll metal7 -1.0 -3.8 1.0 -1.62
pin dcb metal5 -1.0 -20.0 1.0 -19.5
pin vss metal2 -1.0 -21.9 1.0 -20.5

select top cell
puts "colpitts: [box values]"
writeall force
gds write colpitts.gds
quit -noprompt
