# ddcc_in layout from the kit's generators; run by `make layout`, writes ddcc_in.gds in the working folder

# sizes (W is the total width, split into nf fingers; nf must be even)
set unit_w 20
set unit_l 2
set unit_nf 4
set cascode_w 300
set cascode_l 0.7
set cascode_nf 20
set res_l 30

# pitches and clearances
set track 1.1
set well_gap 1.4
set channel_gap 1.0
set ring_gap 1.5
set nring_gap 3.0
set nring_well_w 1.0
set res_count 14

# each quad: its side of the array (-1 below), then its columns left to right as name, input,
# output and well
set quads {
    A -1 {{P1a Y1 Q1 W2} {P2a Y2 Q2 W1} {F1 Y1 N1 W1} {F2 Y2 N2 W2} {P2b Y2 Q2 W1} {P1b Y1 Q1 W2}}
    B  1 {{P3a Y3 Q3 WX} {Pxa X QX W3} {F3 Y3 N3 W3} {Fx X NX WX} {Pxb X QX W3} {P3b Y3 Q3 WX}}
}
# resistor array between the quads, common-centroid, with the shifter node that feeds each
set res_order {P1a P2a P3a Pxa F1 F3 Fx F2 Pxb P3b P2b P1b}
array set res_feed {P1a S2 P1b S2 P2a S1 P2b S1 F1 S1 F2 S2
                    P3a SX P3b SX Pxa S3 Pxb S3 F3 S3 Fx SX}
set bus {A {Q1 Q2 N1 N2 Y1 Y2 W1 W2 VSS} B {Q3 QX N3 NX Y3 X W3 WX VSS}}
set shifter_bus {A {S3 SX} B {S1 S2}}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {kind x y {size 0.5}} {
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${kind}_draw
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# Place a generated cell with its centre at x y and return its half width and height.
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bb [box values]
    set cx [magic::i2u [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]]
    set cy [magic::i2u [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]]
    move e [expr {$x - $cx}]um
    move n [expr {$y - $cy}]um
    select clear
    list [magic::i2u [expr {([lindex $bb 2] - [lindex $bb 0]) / 2}]] \
         [magic::i2u [expr {([lindex $bb 3] - [lindex $bb 1]) / 2}]]
}

# Draw one pfet and its local metal: gate bars over the poly contacts at both ends (a lone
# contact pad is under the met1 minimum area) and source and drain straps in met2. Its n-tap
# ring is li, with met1 on the side named by tie (1 top, -1 bottom, 0 none).
# Returns the y of the gate bar on gate_side, of the source strap and of the drain strap.
# The offsets are the kit generator's: fingers at a pitch of l + 0.29, gate contacts 0.32
# beyond the end of a finger, and the well 1.095 beyond the end of a finger and 0.835 beyond
# the outer source, with the ring's centre line 0.265 inside the well.
proc pfet {name x y w l nf gate_side source_side dummy tie} {
    set ring_metal [dict get {-1 {viagb 100} 0 {} 1 {viagt 100}} $tie]
    place sky130_fd_pr__pfet_01v8_lvt $name $x $y \
        w [expr {double($w) / $nf}] l $l nf $nf guard 1 {*}$ring_metal
    set pitch [expr {$l + 0.29}]
    set edge [expr {$nf / 2.0 * $pitch}]
    set finger_w [expr {double($w) / $nf}]
    if {$finger_w < 1.8} {
        error "ddcc_in: $name fingers of $finger_w um leave no room for two straps"
    }
    set gate_y [expr {$y + $gate_side * ($finger_w / 2 + 0.32)}]
    set source_y [expr {$y + $source_side * ($finger_w / 2 - 0.5)}]
    set drain_y [expr {$y - $source_side * ($finger_w / 2 - 0.5)}]
    foreach side {-1 1} {
        hwire m1 [expr {$y + $side * ($finger_w / 2 + 0.32)}] [expr {$x - $edge + 0.165}] [expr {$x + $edge - 0.165}] 0.23
    }
    foreach strap_y [list $source_y $drain_y] parity {0 1} {
        hwire m2 $strap_y [expr {$x - $edge - 0.2}] [expr {$x + $edge + 0.2}] 0.4
        for {set finger 0} {$finger <= $nf} {incr finger} {
            if {$dummy || $finger % 2 == $parity} {
                via via1 [expr {$x - $edge + $finger * $pitch}] $strap_y 0.26
            }
        }
    }
    list $gate_y $source_y $drain_y
}

cellname create ddcc_in
load ddcc_in

# resistor array, its ring tied to the end dummies (the generator spaces units by 0.48)
set res_pitch [expr {1.41 + 0.48}]
set res_half [place sky130_fd_pr__res_high_po_1p41 R 0 0 l $res_l nx $res_count viagl 100 viagr 100]
set res_ring_x [expr {[lindex $res_half 0] - 0.125}]
set head_y [expr {$res_l / 2.0 + 1.0}]
foreach side {-1 1} {
    foreach end {-1 1} {
        set dummy_x [expr {$side * ($res_count - 1) / 2.0 * $res_pitch}]
        rect m1 $dummy_x [expr {$end * $head_y - 0.4}] [expr {$side * ($res_ring_x - 0.2)}] [expr {$end * $head_y + 0.4}]
    }
}

# vertical plan, from the array outwards
set unit_half_h [expr {$unit_w / double($unit_nf) / 2 + 1.095}]
set cascode_half_h [expr {$cascode_w / double($cascode_nf) / 2 + 1.095}]
set column_w [expr {2 * max($unit_nf / 2.0 * ($unit_l + 0.29), $cascode_nf / 2.0 * ($cascode_l + 0.29)) + 1.67}]
set pitch [expr {$column_w + $well_gap}]

# the gate and drain risers sit this far either side of a column's centre, over both gate bars
set offset [expr {min(1.5, min($unit_nf / 2.0 * ($unit_l + 0.29), $cascode_nf / 2.0 * ($cascode_l + 0.29)) - 0.4)}]
if {$offset < 0.5 || $unit_nf % 2 || $cascode_nf % 2} {
    error "ddcc_in: a device is too narrow for its risers, or has an odd finger count"
}
set inner [expr {[lindex $res_half 1] + $channel_gap + 0.25}]
set unit_y [expr {$inner + 7 * $track + 0.25 + $channel_gap + $unit_half_h}]
set cascode_y [expr {$unit_y + $unit_half_h + $cascode_half_h}]
set bus_y [expr {$cascode_y + $cascode_half_h + $channel_gap + 0.25}]
set ring_y [expr {$bus_y + ([llength [dict get $bus A]] - 1) * $track + 0.25 + $ring_gap + 0.5}]
set ring_x [expr {4 * $pitch + $ring_gap}]

foreach {quad sign columns} $quads {
    set bus_nets [dict get $bus $quad]
    set columns [list [list DL$quad VSS VSS VSS] {*}$columns [list DR$quad VSS VSS VSS]]

    # shifter buses next to the array, fed by the other quad's resistors
    foreach net [dict get $shifter_bus $quad] k {0 1} {
        set y [expr {$sign * ($inner + $k * $track)}]
        hwire m2 $y [expr {-$res_count / 2.0 * $res_pitch}] [expr {$res_count / 2.0 * $res_pitch}]
        port_label $net m2 [expr {-$res_count / 2.0 * $res_pitch + 0.3}] $y
    }

    # buses on the outside
    foreach net $bus_nets {
        set y [expr {$sign * ($bus_y + [lsearch $bus_nets $net] * $track)}]
        set reach [expr {$net eq "VSS" ? $ring_x : $ring_x - 1.0}]
        hwire m2 $y -$reach $reach
        if {$net eq "VSS"} {
            foreach side {-1 1} { via via1 [expr {$side * $ring_x}] $y }
        } else {
            port_label $net m2 [expr {-$reach + 0.3}] $y
        }
    }

    set e_track 2
    foreach column $columns {
        lassign $column name input output well
        set dummy [string equal $input VSS]
        set x [expr {([lsearch $columns $column] - 3.5) * $pitch}]
        set x_gate [expr {$x - $offset}]
        set x_out [expr {$x + $offset}]

        # pair or follower unit, its gate-tied cascode outside it
        lassign [pfet X$name $x [expr {$sign * $unit_y}] $unit_w $unit_l $unit_nf $sign [expr {-$sign}] $dummy 0] \
            unit_gate unit_source unit_drain
        lassign [pfet XC$name $x [expr {$sign * $cascode_y}] $cascode_w $cascode_l $cascode_nf [expr {-$sign}] [expr {-$sign}] $dummy $sign] \
            cascode_gate cascode_source cascode_drain
        vwire m1 $x_gate $unit_gate $cascode_gate 0.3

        # The two wells abut into one, and both rings go to its bus. Well paint of our own over
        # the pair trips Magic's hierarchical well spacing check, so none is added.
        set unit_ring [expr {$sign * ($unit_y + $unit_half_h - 0.265)}]
        set cascode_ring [expr {$sign * ($cascode_y - $cascode_half_h + 0.265)}]
        set outer_ring [expr {$sign * ($cascode_y + $cascode_half_h - 0.265)}]
        set well_y [expr {$sign * ($bus_y + [lsearch $bus_nets $well] * $track)}]
        vwire li $x $unit_ring $cascode_ring 0.3
        vwire m1 $x $outer_ring $well_y 0.3
        via via1 $x $well_y

        # drain to cascode source, cascode drain to its bus
        set out_y [expr {$sign * ($bus_y + [lsearch $bus_nets $output] * $track)}]
        vwire m3 $x_out $unit_drain $cascode_source
        vwire m3 $x_out $cascode_drain $out_y
        foreach y [list $unit_drain $cascode_source $cascode_drain $out_y] { via via2 $x_out $y }

        if {$dummy} {
            via via1 $x_gate $cascode_gate 0.26
            vwire m2 $x_gate $cascode_gate $cascode_source 0.4
            continue
        }

        # gates to the input bus
        set in_y [expr {$sign * ($bus_y + [lsearch $bus_nets $input] * $track)}]
        via via1 $x_gate $cascode_gate 0.26
        via via2 $x_gate $cascode_gate
        vwire m3 $x_gate $cascode_gate $in_y
        via via2 $x_gate $in_y

        # source to the top of its degeneration resistor, on its own track
        set slot [expr {[lsearch $res_order $name] + 1}]
        set res_x [expr {($slot - ($res_count - 1) / 2.0) * $res_pitch}]
        set y [expr {$sign * ($inner + $e_track * $track)}]
        incr e_track
        vwire m3 $x_out $unit_source $y
        via via2 $x_out $unit_source
        via via2 $x_out $y
        hwire m2 $y $x_out $res_x
        vwire m1 $res_x [expr {$sign * $head_y}] $y
        via via1 $res_x $y

        # far end of the resistor to its shifter bus on the other side
        set feed $res_feed($name)
        set other [expr {-$sign}]
        set k [lsearch [dict get $shifter_bus [expr {$quad eq "A" ? "B" : "A"}]] $feed]
        set y [expr {$other * ($inner + $k * $track)}]
        vwire m1 $res_x [expr {$other * $head_y}] $y
        via via1 $res_x $y
    }
}

# p+ ring on VSS around everything, tied to the resistor ring at mid height
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100 viagr 100}]

# The ring procedure also paints the substrate and a boundary for a cell of its own; drop both.
box values -${ring_x}um -${ring_y}um ${ring_x}um ${ring_y}um
erase pwell
property FIXED_BBOX {}
foreach side {-1 1} {
    hwire m1 0 [expr {$side * ($res_ring_x - 0.2)}] [expr {$side * $ring_x}] 0.8
}
port_label VSS m1 -$ring_x 0

# n+ tap ring on VDD outside the p+ ring, in an n-well strip of its own, with met1 all round.
# The ring collects the carriers a lifted well injects into the substrate when a follower's source
# junction opens during a supply ramp. Its well is painted after the generator, whose substrate
# fill would otherwise cover it.
set nring_x [expr {$ring_x + $nring_gap}]
set nring_y [expr {$ring_y + $nring_gap}]
box values 0 0 0 0
sky130::guard_ring [expr {2 * $nring_x}] [expr {2 * $nring_y}] [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type psub viagl 100 viagr 100 viagt 96 viagb 96}]
box values -${nring_x}um -${nring_y}um ${nring_x}um ${nring_y}um
erase pwell
property FIXED_BBOX {}
set half [expr {$nring_well_w / 2.0}]
foreach side {-1 1} {
    rect nwell [expr {$side * $nring_x - $half}] [expr {-$nring_y - $half}] [expr {$side * $nring_x + $half}] [expr {$nring_y + $half}]
    rect nwell [expr {-$nring_x - $half}] [expr {$side * $nring_y - $half}] [expr {$nring_x + $half}] [expr {$side * $nring_y + $half}]
    vwire m1 [expr {$side * $nring_x}] [expr {-$nring_y - 0.25}] [expr {$nring_y + 0.25}]
    hwire m1 [expr {$side * $nring_y}] [expr {-$nring_x - 0.25}] [expr {$nring_x + 0.25}]
}
port_label VDD m1 -$nring_x 0

select top cell
puts "ddcc_in: [lmap v [box values] {magic::i2u $v}]"
drc check
drc catchup
puts "ddcc_in: magic drc [drc list count total]"
gds write ddcc_in
quit -noprompt
