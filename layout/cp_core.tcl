# ------------------------------------------------------------------
# cp_core.tcl  --  Magic layout of the charge-pump core
# ------------------------------------------------------------------
drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file mkdir build/layout
cd build/layout

# Start from nothing, because load would read the last drawing back in
foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }
load cp_core -silent

# ------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }
proc um {value} { return [format "%.3fum" [grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.19
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc mcon {x y} {
    square metal1 $x $y 0.16
    square mcon $x $y 0.085
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
set track_pitch 0.8
set slot_pitch  4.0
set trunk_pitch 1.0

# Supplies, ports and bias nets run on metal3 trunks at the left edge
set trunk_nets {
    VDD VSS ICP EN ENB
    VBP VBPC VBN VBNC P_REF_MID P_COPY_MID N_REF_MID SOURCE_MID SINK_MID
}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {1.0 + $index * $trunk_pitch}]
    incr index
}
set center_x [expr {$index * $trunk_pitch + 32.0}]

# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------
# One generated cell for each size, placed by its origin.
proc device_cell {kind w l nf} {
    global device_cells
    set key "$kind/$w/$l/$nf"
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch w $w l $l nf $nf \
            guard 0 topc 1 botc 0 full_metal 1
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $device_cells($key)
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
# A row entry is {name kind w l nf x stripe_nets gate_net}. Stripes are
# listed left to right, sources and drains alternating.
# PMOS rows keep their gates above and their channel below. NMOS rows
# are drawn flipped, so the sink half mirrors the source half.
proc row_nets {devices} {
    set gate_nets {}
    set stripe_nets {}
    foreach dev $devices {
        lassign $dev name kind w l nf x stripes gate
        if {$gate ne "" && [lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
        foreach net $stripes {
            if {[lsearch $stripe_nets $net] < 0} { lappend stripe_nets $net }
        }
    }
    return [list $gate_nets $stripe_nets]
}

proc extend_track {net y x} {
    global tracks
    if {![info exists tracks($net,$y)]} {
        set tracks($net,$y) [list $x $x]
    } else {
        lassign $tracks($net,$y) x1 x2
        set tracks($net,$y) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

# Draw one MOS row. base is the diffusion edge that faces the channel.
proc mos_row {devices base polarity tap_net} {
    global track_pitch
    set up [expr {$polarity eq "p"}]
    set sign [expr {$up ? 1.0 : -1.0}]
    lassign [row_nets $devices] gate_nets stripe_nets

    # Source and drain tracks, the tap's first
    set ordered [list $tap_net]
    foreach net $stripe_nets { if {$net ne $tap_net} { lappend ordered $net } }
    set channel_y {}
    set y [expr {$base - $sign * 1.0}]
    foreach net $ordered {
        dict set channel_y $net $y
        set y [expr {$y - $sign * $track_pitch}]
    }
    set far_channel [expr {$y + $sign * $track_pitch}]

    set gate_top $base
    set x_min 1e9
    set x_max -1e9
    foreach dev $devices {
        lassign $dev name kind w l nf x stripes gate
        set pitch [expr {$l + 0.29}]
        set inset [expr {[string match p* $kind] ? 0.18 : 0.155}]
        set gate_gap [expr {[string match p* $kind] ? 0.025 : 0.005}]
        set origin_y [expr {$base + $sign * ($w / 2.0 + $inset)}]
        set def [device_cell $kind $w $l $nf]
        box 0 0 0 0
        getcell $def [expr {$up ? "0" : "v"}] child 0 0 parent [um $x] [um $origin_y]
        identify $name
        select clear

        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set x_min [expr {min($x_min, $x - $half)}]
        set x_max [expr {max($x_max, $x + $half)}]

        # Sources and drains down to their tracks
        set k 0
        foreach net $stripes {
            set stripe_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set track_y [dict get $channel_y $net]
            rect metal1 [expr {$stripe_x - 0.115}] [expr {$base + $sign * 0.05}] \
                [expr {$stripe_x + 0.115}] [expr {$track_y - $sign * 0.16}]
            via1 $stripe_x $track_y
            extend_track $net $track_y $stripe_x
            incr k
        }

        # Gate fingers joined, then one riser
        set strap_low [expr {$origin_y + $sign * ($w / 2.0 + $gate_gap)}]
        set strap_high [expr {$strap_low + $sign * 0.23}]
        set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$first - 0.115}] $strap_low [expr {$last + 0.115}] $strap_high
        dict set gate_riser $name [list $x $strap_high $gate]
        if {$sign * ($strap_high - $gate_top) > 0} { set gate_top $strap_high }
    }

    # Gate tracks above the tallest gate
    set y [expr {$gate_top + $sign * 0.8}]
    foreach net $gate_nets {
        dict set gate_y $net $y
        set y [expr {$y + $sign * $track_pitch}]
    }
    set far_gate [expr {$y - $sign * $track_pitch}]
    dict for {name riser} $gate_riser {
        lassign $riser x strap net
        set track_y [dict get $gate_y $net]
        rect metal1 [expr {$x - 0.115}] $strap [expr {$x + 0.115}] [expr {$track_y + $sign * 0.16}]
        via1 $x $track_y
        extend_track $net $track_y $x
    }

    # Well tap under the first track
    set tap_y [dict get $channel_y $tap_net]
    set tap_x1 [expr {$x_min - 1.8}]
    set tap_x2 [expr {$x_max + 0.6}]
    if {$up} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff $tap_x1 [expr {$tap_y - 0.25}] $tap_x2 [expr {$tap_y + 0.25}]
    rect $contact [expr {$tap_x1 + 0.12}] [expr {$tap_y - 0.085}] \
        [expr {$tap_x2 - 0.12}] [expr {$tap_y + 0.085}]
    rect locali [expr {$tap_x1 + 0.04}] [expr {$tap_y - 0.17}] \
        [expr {$tap_x2 - 0.04}] [expr {$tap_y + 0.17}]
    mcon [expr {$tap_x1 + 0.35}] $tap_y
    via1 [expr {$tap_x1 + 0.35}] $tap_y
    extend_track $tap_net $tap_y [expr {$tap_x1 + 0.35}]

    if {$up} {
        global nwell_band
        lappend nwell_band [list [expr {$tap_x1 - 0.4}] [expr {$tap_y - 0.6}] \
            [expr {$tap_x2 + 0.4}] [expr {$gate_top + 0.3}]]
    }
}

# Height of a row above and below its base, channels included
proc row_extent {devices polarity} {
    global track_pitch
    lassign [row_nets $devices] gate_nets stripe_nets
    set tall 0
    foreach dev $devices {
        lassign $dev name kind w l nf
        set inset [expr {$polarity eq "p" ? 0.205 : 0.16}]
        set tall [expr {max($tall, $w + $inset + 0.23)}]
    }
    set gate_side [expr {$tall + 0.8 + ([llength $gate_nets] - 1) * $track_pitch + 0.4}]
    set stripe_count [llength $stripe_nets]
    set channel_side [expr {1.0 + $stripe_count * $track_pitch + 0.4}]
    return [list $gate_side $channel_side]
}

# ------------------------------------------------------------------
# Metal2 tracks and metal3 trunks
# ------------------------------------------------------------------
proc draw_tracks {} {
    global tracks trunk_x trunk_span
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        lassign $tracks($key) x1 x2
        if {[info exists trunk_x($net)]} {
            set x1 [expr {min($x1, $trunk_x($net))}]
            set x2 [expr {max($x2, $trunk_x($net))}]
            via2 $trunk_x($net) $y
            if {![info exists trunk_span($net)]} {
                set trunk_span($net) [list $y $y]
            } else {
                lassign $trunk_span($net) y1 y2
                set trunk_span($net) [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
            }
        }
        rect metal2 [expr {$x1 - 0.19}] [expr {$y - 0.15}] [expr {$x2 + 0.19}] [expr {$y + 0.15}]
    }
}

proc draw_trunks {ports} {
    global trunk_x trunk_span
    foreach net [array names trunk_span] {
        lassign $trunk_span($net) y1 y2
        set x $trunk_x($net)
        if {[lsearch $ports $net] >= 0} { set y2 [expr {$y2 + 2.0}] }
        rect metal3 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
        if {[lsearch $ports $net] >= 0} {
            box [um [expr {$x - 0.25}]] [um [expr {$y2 - 0.75}]] [um [expr {$x + 0.25}]] [um [expr {$y2 + 0.25}]]
            label $net c metal3
            port make
        }
    }
}

# ------------------------------------------------------------------
# Resistors and kit cells
# ------------------------------------------------------------------
# Poly resistors lie on their side, ends tied down to the channel.
proc resistor {name w l x y nets first_track} {
    global device_cells track_pitch
    set key "res/$w/$l"
    if {![info exists device_cells($key)]} {
        # The kit generates res_high_po at fixed widths only, so the 1.41 um
        # generator draws the schematic's width with its minimum lowered.
        # Magic extracts the result as the generic res_high_po.
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 scratch w $w l $l wmin 0.35 guard 0
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    box 0 0 0 0
    getcell $device_cells($key) 90 child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set reach [expr {($l - 0.16) / 2.0 + 1.08}]
    set k 0
    foreach net $nets end [list [expr {$x - $reach}] [expr {$x + $reach}]] {
        set track_y [expr {$y - 1.4 - ($first_track + $k) * $track_pitch}]
        rect metal1 [expr {$end - 0.2}] [expr {$y - 0.3}] [expr {$end + 0.2}] [expr {$track_y - 0.16}]
        via1 $end $track_y
        extend_track $net $track_y $end
        incr k
    }
}

# Kit cells in a row. Pins are {x y net ?jog?} in the cell's own frame and
# rise on metal3 stubs to the row's channel, after a metal2 jog if given.
proc cell_row {cells x y flip} {
    global track_pitch trunk_x
    set sign [expr {$flip ? 1.0 : -1.0}]
    set orient [expr {$flip ? "v" : "0"}]
    set nets {}
    foreach cell $cells {
        lassign $cell name pins
        foreach pin $pins {
            set net [lindex $pin 2]
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    set index 0
    foreach net $nets {
        set channel($net) [expr {$y + $sign * (1.0 + $index * $track_pitch)}]
        incr index
    }
    set x_start $x
    foreach cell $cells {
        lassign $cell name pins master width
        box 0 0 0 0
        getcell $master $orient child 0 0 parent [um $x] [um $y]
        identify $name
        select clear
        foreach pin $pins {
            lassign $pin pin_x pin_y net jog
            set px [expr {$x + $pin_x}]
            set py [expr {$y - $sign * $pin_y}]
            mcon $px $py
            via1 $px $py
            if {$jog ne ""} {
                rect metal2 $px [expr {$py - 0.15}] [expr {$px + $jog}] [expr {$py + 0.15}]
                set px [expr {$px + $jog}]
            }
            via2 $px $py
            rect metal3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $channel($net)
            via2 $px $channel($net)
            extend_track $net $channel($net) $px
        }
        set x [expr {$x + $width}]
    }

    # Rails run out to the supply trunks
    set ground_y $y
    set power_y [expr {$y - $sign * 2.72}]
    foreach {net rail_y} [list VSS $ground_y VDD $power_y] {
        rect metal1 [expr {$trunk_x($net) - 0.3}] [expr {$rail_y - 0.24}] $x_start [expr {$rail_y + 0.24}]
        via1 $trunk_x($net) $rail_y
        extend_track $net $rail_y $trunk_x($net)
    }
}

# ------------------------------------------------------------------
# Placement, top to bottom
# ------------------------------------------------------------------
set c $center_x

# Switching nets stay beside the steering pairs. The up side on the left
# and the down side on the right are point images of each other, so the
# PFD inputs reach their drivers over equal lengths.
foreach {net offset} {
    VCTRL -3.5 UP_GATE -6.5 UPB_GATE -7.5 UPB -12.0 UP -13.0
    VDUMMY 3.5 DNB_GATE 6.5 DN_GATE 7.5 DN 12.0 DNB 13.0
    SOURCE_OUT 4.5 SINK_OUT 5.5
} {
    set trunk_x($net) [expr {$c + $offset}]
}

proc slot {c index count} {
    global slot_pitch
    return [expr {$c + ($index - ($count - 1) / 2.0) * $slot_pitch}]
}

set tap_cell    {sky130_fd_sc_hd__tapvpwrvgnd_1 0.46}
set invert_cell {sky130_fd_sc_hd__inv_1 1.38}
proc kit {name pins master} { return [list $name $pins {*}$master] }

# Source array: reference and copy halves share the centroid of the units
set source_row {}
set pattern {
    MEDGEP1 dummy MSP1 unit MSP2 unit MSP3 unit MRP_A ref MCP_A copy MSP4 unit
    MCP_B copyb MRP_B refb MSP5 unit MSP6 unit MSP7 unit MEDGEP2 dummy
}
set index 0
foreach {name role} $pattern {
    set x [slot $c $index 13]
    switch $role {
        dummy { lappend source_row [list $name pfet_01v8 12 1 2 $x {VDD VDD VDD} VDD] }
        unit  { lappend source_row [list $name pfet_01v8 12 1 2 $x {VDD SOURCE_MID VDD} VBP] }
        ref   { lappend source_row [list $name pfet_01v8 12 1 1 $x {VDD P_REF_MID} VBP] }
        refb  { lappend source_row [list $name pfet_01v8 12 1 1 $x {P_REF_MID VDD} VBP] }
        copy  { lappend source_row [list $name pfet_01v8 12 1 1 $x {VDD P_COPY_MID} VBP] }
        copyb { lappend source_row [list $name pfet_01v8 12 1 1 $x {P_COPY_MID VDD} VBP] }
    }
    incr index
}

# The sink reference stays one whole unit, because halves of it would fall
# in another model bin and skew the mirror. With eight units no exact
# centroid exists, so it takes the slot nearest the middle.
set sink_row {}
set pattern {
    MEDGEN1 dummy MKN1 unit MKN2 unit MKN3 unit MKN4 unit MRN ref
    MKN5 unit MKN6 unit MKN7 unit MEDGEN2 dummy
}
set index 0
foreach {name role} $pattern {
    set x [slot $c $index 10]
    switch $role {
        dummy { lappend sink_row [list $name nfet_01v8 10 2 1 $x {VSS VSS} VSS] }
        unit  { lappend sink_row [list $name nfet_01v8 10 2 1 $x {VSS SINK_MID} VBN] }
        ref   { lappend sink_row [list $name nfet_01v8 10 2 1 $x {VSS N_REF_MID} VBN] }
    }
    incr index
}

# Cascodes in line with their mirrors, power-down clamps to the right
set middle {SOURCE_MID SOURCE_OUT SOURCE_MID SOURCE_OUT SOURCE_MID SOURCE_OUT SOURCE_MID SOURCE_OUT}
set source_cascode [list \
    [list MRPC pfet_01v8_lvt 20 0.5 1 [expr {$c - 6.0}] {P_REF_MID VBPC} VBPC] \
    [list MSPC pfet_01v8_lvt 20 0.5 7 $c $middle VBPC] \
    [list MCPC pfet_01v8_lvt 20 0.5 1 [expr {$c + 6.0}] {VBNC P_COPY_MID} VBPC]]
set index 0
foreach {name net} {MHI1 VBP MHI2 VBPC MHI3 SOURCE_MID} {
    lappend source_cascode [list $name pfet_01v8 0.5 0.15 1 [expr {$c + 10.0 + $index * 1.6}] [list VDD $net] EN]
    incr index
}

set middle {SINK_MID SINK_OUT SINK_MID SINK_OUT SINK_MID SINK_OUT SINK_MID SINK_OUT}
set sink_cascode [list \
    [list MRNC nfet_01v8 10 0.5 1 [expr {$c - 6.0}] {N_REF_MID VBN} VBNC] \
    [list MKNC nfet_01v8 10 0.5 7 $c $middle VBNC]]
set index 0
foreach {name net} {MLO1 VBN MLO2 VBNC MLO3 SINK_MID MLO4 P_COPY_MID} {
    lappend sink_cascode [list $name nfet_01v8 0.5 0.15 1 [expr {$c + 10.0 + $index * 1.6}] [list VSS $net] ENB]
    incr index
}
lappend sink_cascode [list MSR nfet_01v8 2 0.15 1 [expr {$c + 10.0 + $index * 1.6}] {ICP VBP} EN]

# Steering pairs interdigitated A B B A. Each switch gate has its own
# inverter, drawn in line across the two halves next to the pair.
set source_steer [list \
    [list MPSF  pfet_01v8 3   0.15 1 [expr {$c - 10.5}] {VDD UPB_GATE} UP] \
    [list MPSD  pfet_01v8 3   0.15 1 [expr {$c - 9.0}]  {VDD UP_GATE} UPB] \
    [list MSU_A pfet_01v8 8   0.15 1 [expr {$c - 2.25}] {VCTRL SOURCE_OUT} UPB_GATE] \
    [list MSD_A pfet_01v8 8   0.15 1 [expr {$c - 0.75}] {SOURCE_OUT VDUMMY} UP_GATE] \
    [list MSD_B pfet_01v8 8   0.15 1 [expr {$c + 0.75}] {VDUMMY SOURCE_OUT} UP_GATE] \
    [list MSU_B pfet_01v8 8   0.15 1 [expr {$c + 2.25}] {SOURCE_OUT VCTRL} UPB_GATE] \
    [list MPKD  pfet_01v8 6   0.15 1 [expr {$c + 9.0}]  {DNB_GATE VDD} DN] \
    [list MPKF  pfet_01v8 6   0.15 1 [expr {$c + 10.5}] {DN_GATE VDD} DNB] \
    [list MHI4  pfet_01v8 0.5 0.15 1 [expr {$c + 15.0}] {VDD SOURCE_OUT} EN] \
    [list MHI5  pfet_01v8 0.5 0.15 1 [expr {$c + 16.6}] {VDD SINK_OUT} EN]]
set sink_steer [list \
    [list MNSF  nfet_01v8 3   0.15 1 [expr {$c - 10.5}] {VSS UPB_GATE} UP] \
    [list MNSD  nfet_01v8 3   0.15 1 [expr {$c - 9.0}]  {VSS UP_GATE} UPB] \
    [list MKU_A nfet_01v8 8   0.15 1 [expr {$c - 2.25}] {VCTRL SINK_OUT} DN_GATE] \
    [list MKD_A nfet_01v8 8   0.15 1 [expr {$c - 0.75}] {SINK_OUT VDUMMY} DNB_GATE] \
    [list MKD_B nfet_01v8 8   0.15 1 [expr {$c + 0.75}] {VDUMMY SINK_OUT} DNB_GATE] \
    [list MKU_B nfet_01v8 8   0.15 1 [expr {$c + 2.25}] {SINK_OUT VCTRL} DN_GATE] \
    [list MNKD  nfet_01v8 0.8 0.15 1 [expr {$c + 9.0}]  {DNB_GATE VSS} DN] \
    [list MNKF  nfet_01v8 0.8 0.15 1 [expr {$c + 10.5}] {DN_GATE VSS} DNB]]

# Enable inverter, the one kit cell of the core
set enable_inverter [list \
    [kit tap_1 {} $tap_cell] \
    [kit x1 {{0.41 1.195 EN} {0.935 1.185 ENB 0.9}} $invert_cell] \
    [kit tap_2 {} $tap_cell]]

# Rows from the source array down to the sink array
set cursor 0.0
foreach {devices polarity tap} [list \
    $source_row     p VDD \
    $source_cascode p VDD \
    $source_steer   p VDD \
    $sink_steer     n VSS \
    $sink_cascode   n VSS \
    $sink_row       n VSS] {
    lassign [row_extent $devices $polarity] gate_side channel_side
    if {$polarity eq "p"} {
        set base [expr {$cursor - $gate_side}]
        mos_row $devices $base p $tap
        set cursor [expr {$base - $channel_side - 0.6}]
    } else {
        set base [expr {$cursor - $channel_side}]
        mos_row $devices $base n $tap
        set cursor [expr {$base - $gate_side - 0.6}]
    }
}

# Bias resistors below the sink, clear of every well
set y [expr {$cursor - 1.5}]
resistor RP 1 32.7  [expr {$c - 19.0}] $y {VBPC VBP} 0
resistor RN 1 35.78 [expr {$c + 21.0}] $y {VBNC VBN} 2
set y [expr {$y - 1.4 - 4 * $track_pitch - 1.0 - 2.72}]
cell_row $enable_inverter [expr {$c - 1.0}] $y 0

# ------------------------------------------------------------------
# Wells, wiring and ports
# ------------------------------------------------------------------
set x1 1e9
set y1 1e9
set x2 -1e9
set y2 -1e9
foreach band $nwell_band {
    lassign $band bx1 by1 bx2 by2
    set x1 [expr {min($x1, $bx1)}]
    set y1 [expr {min($y1, $by1)}]
    set x2 [expr {max($x2, $bx2)}]
    set y2 [expr {max($y2, $by2)}]
}
rect nwell $x1 $y1 $x2 $y2

draw_tracks
draw_trunks {UP UPB DN DNB VCTRL VDUMMY EN ICP VDD VSS}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
# Write this core's cells only, because writeall would also rewrite the
# kit's standard cells in place.
select top cell
set own_cells [list cp_core]
foreach key [array names device_cells] { lappend own_cells $device_cells($key) }
writeall force {*}$own_cells
gds write cp_core.gds
quit -noprompt
