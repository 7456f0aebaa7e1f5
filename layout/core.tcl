# SIZES
# Widths and lengths in um. fingers is per device, so the finger width is w/fingers.
set size {
    pair     {w 4.6   l 13.1 fingers 1}
    ncas     {w 8     l 1    fingers 1}
    ncas_low {w 10    l 1    fingers 1}
    mirror   {w 112   l 4.5  fingers 8}
    pcas     {w 40    l 1    fingers 4}
    pcas_ref {w 5.5   l 2    fingers 1}
    pseudo   {w 0.42  l 4    fingers 1}
    nbias    {w 0.42  l 0.15 fingers 1}
    pbias    {w 0.42  l 0.35 fingers 1}
    nout     {w 2     l 0.15 fingers 1}
    pout     {w 4     l 0.35 fingers 1}
    nrst     {w 4     l 0.15 fingers 1}
    prst     {w 8     l 0.35 fingers 1}
}
set cc_pair 30.6   ;# one side, split in two equal units
set cc_sink 21.6
set cout    23.06  ;# eight units

# Subcells are saved into cells/ and read back, the top cell goes next to them.
file mkdir build/layout/cells
cd build/layout/cells
set kit sky130::sky130_fd_pr__
namespace path {::tcl::mathop ::tcl::mathfunc}

# DRAWING PRIMITIVES
# Every via is centred on the 5 nm grid before its edges are taken. Rounding each edge of an off-grid
# via on its own can leave it 5 nm short of the size that gets a cut, with no DRC error.
proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m1 [- $x 0.13] [- $y 0.19] [+ $x 0.13] [+ $y 0.19]
    rect m2 [- $x 0.13] [- $y 0.19] [+ $x 0.13] [+ $y 0.19]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [- $x 0.14] [- $y 0.2] [+ $x 0.14] [+ $y 0.2]
    rect m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}

# m4 down to m2, the via2 offset by 0.6 um towards dir
proc via_stack {x y dir} {
    set x [grid $x]
    set y [grid $y]
    set y2 [+ $y [* 0.6 $dir]]
    rect m4 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
    rect m3 [- $x 0.25] [- [min $y $y2] 0.25] [+ $x 0.25] [+ [max $y $y2] 0.25]
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    via2 $x $y2
    return $y2
}

# GENERATED CELLS
# Each device is drawn by the kit's generator into its own cell, which is saved and read back to find
# the contacts that it drew, because the generator returns no geometry.
proc shapes {cell} {
    set layers {}
    set layer ""
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [* $x0 0.005] [* $y0 0.005] [* $x1 0.005] [* $y1 0.005]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+)} $line -> x0 y0]} {
            dict set layers fixed [list [* $x0 0.005] [* $y0 0.005]]
        }
    }
    close $handle
    return $layers
}

proc generate {cell device parameters} {
    global kit
    cellname create $cell
    load $cell
    ${kit}${device}_draw [dict merge [${kit}${device}_defaults] $parameters]
    save $cell
    set layers [shapes $cell]
    set bounds {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $layers {
        if {$layer in {checkpaint fixed}} continue
        foreach r $list {set bounds [union $bounds $r]}
    }
    dict set layers bounds $bounds
    return $layers
}

proc place {cell layers x y} {
    load core
    lassign [dict get $layers fixed] fx fy
    box values [grid [+ $x $fx]]um [grid [+ $y $fy]]um [grid [+ $x $fx]]um [grid [+ $y $fy]]um
    getcell $cell
}

proc union {a b} {
    list [min [lindex $a 0] [lindex $b 0]] [min [lindex $a 1] [lindex $b 1]] \
         [max [lindex $a 2] [lindex $b 2]] [max [lindex $a 3] [lindex $b 3]]
}

proc overlaps {a b} {
    expr {[lindex $a 0] < [lindex $b 2] && [lindex $b 0] < [lindex $a 2] &&
          [lindex $a 1] < [lindex $b 3] && [lindex $b 1] < [lindex $a 3]}
}

# TERMINALS
# A terminal is a via at (x, y) whose m2 stub runs to the net's track in a channel.
set terminals {}
proc terminal {x y net channel {via via1}} {
    global terminals
    lappend terminals [list [grid $x] [grid $y] $net $channel $via]
}

# MOS ROWS
# Each entry is {cell device kind strips gates}: one net per source or drain strip from the left,
# and one net per gate finger, or a single net for all fingers, which an m1 bar then joins. Source
# and drain stubs run towards strip_dir (-1 down, 1 up), gate stubs towards gate_dir.
proc mos_row {name y devices strip_dir gate_dir {abut 0}} {
    global size x_start guarded
    set x $x_start
    set top $y
    set ring_top $y
    foreach entry $devices {
        lassign $entry cell device kind strips gates
        set w [dict get $size $kind w]
        set l [dict get $size $kind l]
        set fingers [dict get $size $kind fingers]
        set nf [- [llength $strips] 1]
        set layers [generate $cell $device [list w [/ $w $fingers] l $l nf $nf topc [expr {$gate_dir > 0}] botc [expr {$gate_dir < 0}]]]
        if {[dict exists $layers nsubdiffcont]} {
            set tie vdd
            set ring [dict get $layers nsubdiffcont]
        } else {
            set tie vss
            set ring [dict get $layers psubdiffcont]
        }
        set ring_box {1e9 1e9 -1e9 -1e9}
        foreach r $ring {set ring_box [union $ring_box $r]}
        lassign $ring_box rx0 ry0 rx1 ry1
        lassign [dict get $layers bounds] bx0 by0 bx1 by1
        if {$abut} {
            # rings share their sides: left ring centre on x, bottom ring centre on y
            set ox [grid [- $x $rx0 0.085]]
            set oy [grid [- $y $ry0 0.085]]
        } else {
            set ox [grid [- $x $bx0]]
            set oy [grid [- $y $by0]]
        }
        place $cell $layers $ox $oy
        set top [max $top [+ $oy $by1]]
        set ring_top [max $ring_top [+ $oy $ry1 -0.085]]

        set contacts {}
        set gatecontacts {}
        foreach r [dict get $layers viali] {
            set poly 0
            foreach p [dict get $layers polycont] {if {[overlaps $r $p]} {set poly 1}}
            if {$poly} {lappend gatecontacts $r} else {lappend contacts $r}
        }
        set contacts [lsort -real -index 0 $contacts]
        set gatecontacts [lsort -real -index 0 $gatecontacts]

        # sources and drains, via at the strip end
        # A strip beside a gate net of the pair or the sink leaves in m1 under the ring and drops 1 um
        # further out. Its stub would otherwise run 0.18 um from the gate's stub, and a few fF from
        # a node that follows vint onto those gates is enough to change the step by several percent.
        set side -1
        foreach r $contacts net $strips {
            lassign $r x0 y0 x1 y1
            set cx [+ $ox [/ [+ $x0 $x1] 2.0]]
            if {$strip_dir > 0} {set cy [+ $oy $y1 -0.13]} else {set cy [+ $oy $y0 0.13]}
            via1 $cx $cy
            if {[llength $strips] == 2 && $net ni $guarded && [llength [lsearch -all -inline $strips $net]] == 1
                && [lsearch -all -inline -regexp $strips "^([join $guarded |])$"] ne ""} {
                if {$strip_dir > 0} {set jy [+ $oy $ry1 0.6]} else {set jy [+ $oy $ry0 -0.6]}
                set jx [+ $cx $side]
                rect m1 [- $cx 0.115] [min $cy $jy] [+ $cx 0.115] [max $cy $jy]
                rect m1 [min $cx $jx] [- $jy 0.115] [max $cx $jx] [+ $jy 0.115]
                via1 $jx $jy
                set cx $jx
                set cy $jy
            }
            terminal $cx $cy $net $name$strip_dir
            set side 1
        }

        # gates, via pushed off the contact away from the strips
        if {[llength $gates] == 1 && [llength $gatecontacts] > 1} {
            lassign [lindex $gatecontacts 0] x0 y0
            lassign [lindex $gatecontacts end] - - x1 y1
            rect m1 [+ $ox $x0 -0.06] [+ $oy $y0 -0.03] [+ $ox $x1 0.06] [+ $oy $y1 0.03]
            set gatecontacts [lrange $gatecontacts 0 0]
        }
        foreach r $gatecontacts net $gates {
            lassign $r x0 y0 x1 y1
            set cx [+ $ox [/ [+ $x0 $x1] 2.0]]
            set cy [+ $oy [/ [+ $y0 $y1] 2.0] [* 0.075 $gate_dir]]
            via1 $cx $cy
            terminal $cx $cy $net $name$gate_dir
        }

        # guard ring tie, on the left side
        lassign [lindex [lsort -real -index 0 $ring] 0] x0 y0 x1 y1
        set cx [+ $ox [/ [+ $x0 $x1] 2.0]]
        set cy [+ $oy [/ [+ $y0 $y1] 2.0]]
        via1 $cx $cy
        rect mcon [- $cx 0.085] [- $cy 0.085] [+ $cx 0.085] [+ $cy 0.085]
        terminal $cx $cy $tie $name$strip_dir

        if {$abut} {
            set x [+ $ox $rx1 -0.085]
        } else {
            set x [+ $x [- $bx1 $bx0] 1.5]
        }
    }
    return [list $top $ring_top]
}

# MIM UNITS
# Returns the unit's capm box after placing it with the capm centred on (cx, cy).
proc mim {cell side cx cy} {
    global generated
    if {![info exists generated($cell)]} {
        set generated($cell) [generate $cell cap_mim_m3_1 [list w $side l $side]]
    }
    set layers $generated($cell)
    set capm {1e9 1e9 -1e9 -1e9}
    foreach r [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]] {set capm [union $capm $r]}
    lassign $capm x0 y0 x1 y1
    set ox [grid [- $cx [/ [+ $x0 $x1] 2.0]]]
    set oy [grid [- $cy [/ [+ $y0 $y1] 2.0]]]
    place $cell $layers $ox $oy
    load core
    return [list [+ $ox $x0] [+ $oy $y0] [+ $ox $x1] [+ $oy $y1]]
}

# Coupling unit with its top plate led out towards dir by an m4 tab and its bottom plate by a via2 on
# the east extension of the m3 plate. The stack is kept 1.34 um clear of the capm (capm.11).
proc cc_unit {cell side cx cy top bottom channel dir} {
    lassign [mim $cell $side $cx $cy] x0 y0 x1 y1
    if {$dir < 0} {set edge $y0} else {set edge $y1}
    set ys [+ $edge [* 1.8 $dir]]
    rect m4 [- $cx 0.5] [min $cy $ys] [+ $cx 0.5] [max $cy $ys]
    set y2 [via_stack $cx $ys $dir]
    terminal $cx $y2 $top $channel via2
    set xb [+ $x1 0.54]
    set yb [- $edge [* 0.5 $dir]]
    via2 $xb $yb
    terminal $xb $yb $bottom $channel via2
}

# BUILD
cellname create core
load core
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set plvt pfet_01v8_lvt

# Squarer pair, diode replica and sink pair in two rows, dummies at both ends, every device in its
# own ring. Each pair is point-symmetric about the middle of the array. The devices keep the
# schematic's single finger, because a split finger falls into another model bin.
set array_low [list \
    [list dummy_ll $nfet pair {vss vss} vss] \
    [list pair_p $nfet pair {dp vss} gp] \
    [list sink_1 $nfet pair {ds vss} gs1] \
    [list replica_1 $nfet pair {ibp_rep vss} ibp_rep] \
    [list dummy_lr $nfet pair {vss vss} vss]]
set array_high [list \
    [list dummy_hl $nfet pair {vss vss} vss] \
    [list replica_2 $nfet pair {ibp_rep vss} ibp_rep] \
    [list sink_2 $nfet pair {ds vss} gs2] \
    [list pair_n $nfet pair {dp vss} gn] \
    [list dummy_hr $nfet pair {vss vss} vss]]

# The devices on the gates come first in each row, nearest the spines, to keep the gate wiring short.
set nmos [list \
    [list init_gp $nfet nbias {ibp_rep gp} init_bias] \
    [list init_gn $nfet nbias {ibp_rep gn} init_bias] \
    [list init_gs1 $nfet nbias {ibp_rep gs1} init_bias] \
    [list init_gs2 $nfet nbias {ibp_rep gs2} init_bias] \
    [list mid_gp $nfet nbias {ibp_rep gp_pr} init_bias] \
    [list mid_gn $nfet nbias {ibp_rep gn_pr} init_bias] \
    [list null_gs1 $nfet nbias {isink gs1} null_sink] \
    [list null_gs2 $nfet nbias {isink gs2} null_sink] \
    [list ncas_sqr $nfet ncas {x dp} ibp_ncas] \
    [list ncas_rep $nfet ncas {isink ds} ibp_ncas] \
    [list ncas_ref $nfet ncas {ibp_ncas ncas_low} ibp_ncas] \
    [list ncas_low $nlvt ncas_low {ncas_low vss} ncas_low] \
    [list intg_sqr $nfet nout {iout vint} intg] \
    [list dump_sqr $nfet nout {iout vdump} dump] \
    [list null_sqr $nfet nout {iout isink} null_sink] \
    [list intg_rep $nfet nout {isink vint} intg] \
    [list dump_rep $nfet nout {isink vdump} dump] \
    [list reset_n $nfet nrst {vint vcm_rst} rst_int]]

set pmos [list \
    [list pseudo_gp $plvt pseudo {gp_pr gp} gp_pr] \
    [list pseudo_gpb $plvt pseudo {gp_pr ibp_rep} gp_pr] \
    [list pseudo_gn $plvt pseudo {gn_pr gn} gn_pr] \
    [list pseudo_gnb $plvt pseudo {gn_pr ibp_rep} gn_pr] \
    [list init_gp_p $plvt pbias {ibp_rep gp} init_bias_b] \
    [list init_gn_p $plvt pbias {ibp_rep gn} init_bias_b] \
    [list init_gs1_p $plvt pbias {ibp_rep gs1} init_bias_b] \
    [list init_gs2_p $plvt pbias {ibp_rep gs2} init_bias_b] \
    [list mid_gp_p $plvt pbias {ibp_rep gp_pr} init_bias_b] \
    [list mid_gn_p $plvt pbias {ibp_rep gn_pr} init_bias_b] \
    [list null_gs1_p $plvt pbias {isink gs1} null_sink_b] \
    [list null_gs2_p $plvt pbias {isink gs2} null_sink_b] \
    [list mirror $plvt mirror {vdd a1 vdd a2 vdd a2 vdd a1 vdd a1 vdd a2 vdd a2 vdd a1 vdd} x] \
    [list pcas_x $plvt pcas {a1 x a1 x a1} ibn_pcas] \
    [list pcas_out $plvt pcas {a2 iout a2 iout a2} ibn_pcas] \
    [list pcas_ref $plvt pcas_ref {ibn_pcas vdd} ibn_pcas] \
    [list intg_sqr_p $plvt pout {iout vint} intg_b] \
    [list dump_sqr_p $plvt pout {iout vdump} dump_b] \
    [list null_sqr_p $plvt pout {iout isink} null_sink_b] \
    [list intg_rep_p $plvt pout {isink vint} intg_b] \
    [list dump_rep_p $plvt pout {isink vdump} dump_b] \
    [list reset_p $plvt prst {vint vcm_rst} rst_int_b]]

# Coupling array: {top bottom} per unit, lower row then upper row. The pair's capacitors are two
# units each, and every gate's units share the centroid of the array.
set cc_low  {{gp vpos} {gs1 vpos} {gs2 vpos} {gn vneg}}
set cc_high {{gn vneg} {gs2 vneg} {gs1 vneg} {gp vpos}}

set ports {vdd vss vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b
           rst_int rst_int_b vcm_rst vdump ibp_rep ibp_ncas ibn_pcas vint}

# CHANNEL NETS
# Known before placement so that each channel can be sized.
proc row_nets {devices} {
    set strip_nets {}
    set gate_nets {}
    foreach entry $devices {
        lassign $entry cell device kind strips gates
        lappend strip_nets {*}$strips [expr {[string match pfet* $device] ? "vdd" : "vss"}]
        lappend gate_nets {*}$gates
    }
    return [list [lsort -unique $strip_nets] [lsort -unique $gate_nets]]
}
set channel_nets(low-1)  [lsort -unique [concat {*}[row_nets $array_low]]]
set channel_nets(high1)  [lsort -unique [concat {*}[row_nets $array_high]]]
lassign [row_nets $nmos] channel_nets(nmos-1) channel_nets(nmos1)
lassign [row_nets $pmos] channel_nets(pmos-1) channel_nets(pmos1)
set channel_nets(cc_low-1) [lsort -unique [concat {*}$cc_low]]
set channel_nets(cc_high1) [lsort -unique [concat {*}$cc_high]]
set channel_nets(cout-1) {vint vss}

# SPINES AND TRACKS
# The gates of the pair and of the sink only hold charge, and a neighbour that moves during the window
# shifts them. Their spines and tracks therefore have vss or their own input on either side, one free
# pitch away to keep kc up. The pseudo-resistors' midpoints are guarded too, because a control edge
# coupled onto one drives the pseudo-resistor out of its high-resistance region and recharges the gate.
set guarded {gp_pr gn_pr gp gs1 gs2 gn}

# vcm_rst must sit at the same level at both reset releases, and isink steps when the dump path closes
# before the first one. Each vcm_rst track therefore runs between two vss tracks on the far side of
# its channel from the row, where no other net's stub crosses it.
set shielded {vcm_rst}

set nets $ports
foreach name [array names channel_nets] {lappend nets {*}$channel_nets($name)}
set others [lsearch -all -inline -not -regexp [lsort -unique $nets] {^(gp_pr|gn_pr|gp|gs1|gs2|gn|vpos|vneg|vss)$}]
set pitch 0.7
set k 0
foreach net [concat $others {vss gp_pr vss gn_pr vss gp vpos gs1 vss gs2 vneg gn vss}] {
    if {$net in $guarded} {incr k}
    lappend spine($net) [+ 0.5 [* $pitch $k]]
    incr k [expr {$net in $guarded ? 2 : 1}]
}
set x_start [+ [* $k $pitch] 3]

proc channel {name y} {
    global channel_nets tracks pitch guarded shielded
    set nets $channel_nets($name)
    set block {}
    foreach net {gp_pr gn_pr gp vpos gs1 gs2 vneg gn} {
        if {$net ni $nets} continue
        if {$net in $guarded && [lindex $block end] in $guarded} {lappend block vss}
        lappend block $net
    }
    if {$block ne ""} {
        set block [concat vss $block vss]
    } elseif {"vss" in $nets} {
        set block vss
    }
    set order {}
    foreach net [lsearch -all -inline -not -regexp $nets {^(gp_pr|gn_pr|gp|gs1|gs2|gn|vpos|vneg|vss)$}] {
        if {$net in $shielded} {set order [concat vss $net vss $order]} else {lappend order $net}
    }
    set k 0
    foreach net [concat $order $block] {
        if {$net in $guarded} {incr k}
        lappend tracks($name) [list $net [+ $y 1.0 [* $pitch $k]]]
        incr k [expr {$net in $guarded ? 2 : 1}]
    }
    return [+ $y 1.0 [* $pitch [max 0 [- $k 1]]] 1.2]
}

proc track_y {name net} {
    global tracks
    foreach entry $tracks($name) {
        if {[lindex $entry 0] eq $net} {return [lindex $entry 1]}
    }
}

# FLOORPLAN
# Bottom to top: the matched nfet array, the other nfets, the pfets, the coupling array and Cout,
# each row with its own channel on either side. Spines on the west join the channels.
set y [channel low-1 0]
set ring_top [lindex [mos_row low [+ $y 0.5] $array_low -1 -1 1] 1]
set y [channel high1 [+ [lindex [mos_row high $ring_top $array_high 1 1 1] 0] 0.5]]
set y [channel nmos-1 [+ $y 0.5]]
set y [channel nmos1 [+ [lindex [mos_row nmos $y $nmos -1 1] 0] 0.5]]
set y [channel pmos-1 [+ $y 0.5]]
set y [channel pmos1 [+ [lindex [mos_row pmos $y $pmos -1 1] 0] 0.5]]
set y [channel cc_low-1 [+ $y 0.5]]

# COUPLING ARRAY
set cc_unit [grid [sqrt [/ [* $cc_pair $cc_pair] 2]]]
set cc_side [max $cc_unit $cc_sink]
set low_y [+ $y 3.1 [/ $cc_side 2]]
set high_y [+ $low_y $cc_side 2.0]
foreach row {low high} units [list $cc_low $cc_high] cy [list $low_y $high_y] dir {-1 1} {
    set k 0
    foreach unit $units {
        lassign $unit top bottom
        set side [expr {$top in {gp gn} ? $cc_unit : $cc_sink}]
        set cell [expr {$top in {gp gn} ? "cc_pair" : "cc_sink"}]
        set cx [+ $x_start [/ $cc_side 2] [* $k [+ $cc_side 3.4]]]
        cc_unit $cell $side $cx $cy $top $bottom cc_$row$dir $dir
        incr k
    }
}
set y [channel cc_high1 [+ $high_y [/ $cc_side 2] 2.2]]
set y [channel cout-1 [+ $y 0.5]]

# OUTPUT CAPACITOR
# Eight units in the middle of a 6 x 4 grid, ringed by dummies. One m3 sheet is every bottom plate
# (vss), each dummy's top plate is strapped to its own bottom plate, and the active top plates meet
# on an m4 bus between the two middle rows.
set sheet_x0 [+ $x_start 3.0]
set sheet_y0 [+ $y 0.5]
set step_x [+ $cout 2.2]
set step_y [+ $cout 2.4]
set first_x [+ $sheet_x0 1.2 [/ $cout 2]]
set first_y [+ $sheet_y0 1.2 [/ $cout 2]]
set bus_y [+ $first_y [* 1.5 $step_y]]
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set cx [+ $first_x [* $col $step_x]]
        set cy [+ $first_y [* $row $step_y]]
        lassign [mim cout_unit $cout $cx $cy] x0 y0 x1 y1
        if {$row in {1 2} && $col in {1 2 3 4}} {
            rect m4 [- $cx 0.5] [min $cy $bus_y] [+ $cx 0.5] [max $cy $bus_y]
        } else {
            rect m4 [- $x1 1.0] [- $cy 0.5] [+ $x1 1.5] [+ $cy 0.5]
        }
    }
}
set sheet_x1 [+ $x1 1.66 1.0]
set sheet_y1 [+ $y1 1.2]
rect m3 $sheet_x0 $sheet_y0 $sheet_x1 $sheet_y1
via2 [+ $sheet_x0 0.6] [+ $sheet_y0 0.6]
terminal [+ $sheet_x0 0.6] [+ $sheet_y0 0.6] vss cout-1 via2
set exit_x [- $sheet_x0 2.5]
rect m4 [- $exit_x 0.25] [- $bus_y 0.5] [+ $first_x [* 4 $step_x] 0.5] [+ $bus_y 0.5]
terminal $exit_x [via_stack $exit_x $bus_y -1] vint cout-1 via2

# WIRING
# Stubs in m2 from each terminal to its net's m3 track, tracks west to the net's m2 spines. vss tracks
# run the channel's whole length as shields. Paint over a contact can replace it, so every via is
# drawn after the metal around it.
foreach t $terminals {
    lassign $t x - net name
    foreach key [list $name,$net $name] {
        if {![info exists reach($key)] || $reach($key) < $x} {set reach($key) $x}
    }
}
foreach name [array names tracks] {
    foreach entry $tracks($name) {
        lassign $entry net y
        if {$net eq "vss"} {set end $reach($name)} else {set end $reach($name,$net)}
        lappend track_list [list $net $y [min {*}$spine($net)] $end]
        lappend spine_y($net) $y
    }
}
foreach net {vpos vneg} {
    foreach guard $guarded {lappend spine_y($net) {*}$spine_y($guard)}
}
foreach net [array names spine_y] {
    set ys [lsort -real $spine_y($net)]
    foreach x $spine($net) {
        rect m2 [- $x 0.2] [- [lindex $ys 0] 0.2] [+ $x 0.2] [+ [lindex $ys end] 0.2]
    }
}
foreach entry $track_list {
    lassign $entry net y x0 x1
    rect m3 [- $x0 0.2] [- $y 0.2] [+ $x1 0.2] [+ $y 0.2]
    foreach x $spine($net) {
        if {$x <= $x1} {via2 $x $y}
    }
}
foreach t $terminals {
    lassign $t x y net name via
    set yt [track_y $name $net]
    rect m2 [- $x 0.13] [min $y $yt] [+ $x 0.13] [max $y $yt]
    $via $x $y
    via2 $x $yt
}

# PORTS
set index 1
foreach net $ports {
    set ys [lindex [lsort -real $spine_y($net)] 0]
    set xs [lindex $spine($net) 0]
    box values [grid [- $xs 0.2]]um [grid [- $ys 0.2]]um [grid [+ $xs 0.2]]um [grid [+ $ys 0.2]]um
    label $net c metal2
    port make $index
    incr index
}

cd ..
save core
gds write core.gds
quit -noprompt
