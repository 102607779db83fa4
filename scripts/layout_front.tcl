# ==========================================================================
# layout_front.tcl : drawn front end crux_front in Magic
# ==========================================================================

set out [lindex $argv end]
file mkdir $out
cellname create crux_front
load crux_front

# --------------------------------------------------------------------------
# Drawing helpers (um)
# --------------------------------------------------------------------------

proc um {v} {
    return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    erase $layer
}

# one via between metal n and n+1 (0 is li), centred on x y
proc via {n x y} {
    set size [lindex {0.17 0.26 0.28 0.32 1.18} $n]
    set half [expr {$size / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    switch $n {
        0 { sky130::mcon_draw }
        1 { sky130::via1_draw }
        2 { sky130::via2_draw }
        3 { sky130::via3_draw }
        4 { sky130::via4_draw }
    }
}

proc stack {x y from to} {
    set metals {li m1 m2 m3 m4 m5}
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from && $n < 4} {
            rect [lindex $metals $n] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# port label, numbered in the order of the schematic's subcircuit line
set port_order {INP INN h1 h2 hr hrb fp fn vgp vgn s dp dn VSS}

proc tag {name layer x y} {
    global port_order
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

set devices {}

# device cell from the kit generator, instances placed by their origin
proc device {kind args} {
    global devices
    box 0 0 0 0
    set inst generated_[llength $devices]
    magic::gencell sky130::sky130_fd_pr__$kind $inst {*}$args
    set name [instance list celldef $inst]
    select cell $inst
    delete
    lappend devices $name
    return $name
}

proc place {name x y {orient 0}} {
    area $x $y $x $y
    getcell $name $orient child 0 0
}

# --------------------------------------------------------------------------
# Device cells
# --------------------------------------------------------------------------

set hv_switch  [device nfet_g5v0d10v5 w 10 l 0.5 nf 1 guard 1 topc 1 botc 0]
set hv_reset   [device nfet_g5v0d10v5 w 6 l 0.5 nf 1 guard 1 topc 1 botc 0]
set hv_latch   [device nfet_g5v0d10v5 w 0.42 l 0.5 nf 1 guard 1 topc 1 botc 0]
set pair_unit  [device pfet_01v8 w 10 l 0.5 nf 1 guard 0 topc 1 botc 0]
set mim_unit   [device cap_mim_m3_1 w 10 l 10]
set couple_cap [device cap_mim_m3_1 w 8.5 l 8.5]
load crux_front

# terminal offsets of the generated devices from their origin
set sd_x     0.395
set gate_top {switch 5.235 reset 3.235 latch 0.445 pair 5.255}
set diff_y   {switch {-5.155 4.845} reset {-3.155 2.845} latch {-0.365 0.055} pair {-5.18 4.82}}

# ==========================================================================
# Input chopper
# ==========================================================================

# Channel tracks on metal3, one per net, west to east. Every HV gate track
# lies beside its own clock or a gate of the same phase, and the groups are
# 3 um apart. A static or opposite-phase neighbour along the 155 um run
# loads a floating gate about as much as its switch does.
set track_groups {{gn2 gp2 h2 h1 gp1 gn1} {gr hr hrb grb} {INP INN cn cp}}
set track_x0    33.0
set track_lo    17.5
set track_hi    173.0
set x $track_x0
foreach group $track_groups {
    foreach net $group {
        set tx($net) $x
        rect m3 [expr {$x - 0.2}] $track_lo [expr {$x + 0.2}] $track_hi
        set x [expr {$x + 1.0}]
    }
    set x [expr {$x + 2.0}]
}

# metal2 run from x y east to the track of net
proc to_track {net x y} {
    global tx
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] $tx($net) [expr {$y + 0.15}]
    via 2 $tx($net) $y
}

# --------------------------------------------------------------------------
# HV devices: terminal stubs to the channel
# --------------------------------------------------------------------------

# li strap from the source to the device's own tap ring (body = source)
proc body_strap {x y} {
    rect li [expr {$x - 1.15}] [expr {$y - 0.085}] [expr {$x - 0.31}] [expr {$y + 0.085}]
}

# stub on metal1 from y0 to y1 at x, via1 at y1, then east on metal2
proc stub {net x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
    via 1 $x $y1
    to_track $net $x $y1
}

proc hv_device {cell kind x y gate drain source sy dy gy} {
    global gate_top diff_y sd_x
    place $cell $x $y
    set dy0 [lindex [dict get $diff_y $kind] 0]
    set dy1 [lindex [dict get $diff_y $kind] 1]
    set mid [expr {$y + ($dy0 + $dy1) / 2.0}]
    body_strap $x $mid
    stub $source [expr {$x - $sd_x}] $mid $sy
    stub $drain  [expr {$x + $sd_x}] $mid $dy
    stub $gate   $x [expr {$y + [dict get $gate_top $kind] - 0.1}] $gy
}

# isolated p-well over DNW with its n-well ring tied to the local input
proc hv_well {net x1 y1 x2 y2 ym} {
    area $x1 $y1 $x2 $y2
    sky130::mvdeep_nwell_draw
    via 0 [expr {$x2 + 0.03}] $ym
    via 1 [expr {$x2 + 0.03}] $ym
    to_track $net [expr {$x2 + 0.03}] $ym
}

# INN well: switches and reset switches above, latches below
hv_well INN 4.0 108.0 26.0 138.0 119.5
hv_device $hv_switch switch  9.0 126.0 gn1 cn INN 121.6 122.8 133.0
hv_device $hv_switch switch 13.0 126.0 gn2 cp INN 124.0 125.2 133.6
hv_device $hv_reset  reset  17.0 126.0 gr  cp INN 126.4 123.4 134.2
hv_device $hv_reset  reset  21.0 126.0 gr  cn INN 127.0 124.6 134.8
hv_device $hv_latch  latch   9.0 115.0 gn2 gn1 INN 112.0 112.6 116.6
hv_device $hv_latch  latch  13.0 115.0 gn1 gn2 INN 110.8 111.4 117.2
hv_device $hv_latch  latch  17.0 115.0 grb gr  INN 109.6 110.2 117.8
hv_device $hv_latch  latch  21.0 115.0 gr  grb INN 108.4 109.0 118.4

# INP well
hv_well INP 4.0 145.0 18.0 171.0 154.0
hv_device $hv_switch switch  9.0 161.0 gp1 cp INP 157.0 158.2 168.0
hv_device $hv_switch switch 13.0 161.0 gp2 cn INP 159.4 160.6 168.6
hv_device $hv_latch  latch   9.0 151.0 gp2 gp1 INP 148.0 148.6 152.6
hv_device $hv_latch  latch  13.0 151.0 gp1 gp2 INP 146.8 147.4 153.2

# --------------------------------------------------------------------------
# Gate coupling capacitors, two columns of six
# --------------------------------------------------------------------------

# Gate on the top plate, clock on the m3 bottom plate, so the bottom plate's
# substrate capacitance loads the clock driver and not the floating gate.
# Both leave below the plate and run east on metal2 in the row gap.
set couple {{h1 gp1} {h2 gp2} {h1 gn1} {h2 gn2} {hr gr} {hrb grb}}
for {set row 0} {$row < 6} {incr row} {
    set y [expr {26.0 + 14.5 * $row}]
    lassign [lindex $couple $row] clock gate
    foreach x {8.0 22.0} {
        place $couple_cap $x $y
        set gate_x  [expr {$x - 1.5}]
        set gate_y  [expr {$y - 6.2}]
        set clock_x [expr {$x + 2.5}]
        set clock_y [expr {$y - 7.4}]

        rect m4 [expr {$gate_x - 0.7}] $gate_y [expr {$gate_x + 0.7}] [expr {$y - 3.0}]
        stack $gate_x $gate_y 2 4
        to_track $gate $gate_x $gate_y

        rect m3 [expr {$clock_x - 0.3}] $clock_y [expr {$clock_x + 0.3}] [expr {$y - 3.5}]
        via 2 $clock_x $clock_y
        to_track $clock $clock_x $clock_y
    }
}

# ==========================================================================
# Capacitor bridge
# ==========================================================================

set col_x0   64.0
set row_y0   40.0
set pitch_x  14.0
set pitch_y  14.5
set trunk_cn 54.7
set trunk_cp 56.3

# unit map, rows 1..6 and columns 1..7; the rest is the dummy ring
set unit_map {
    {P N P N P N P}
    {N P N P N P N}
    {P N P F N P N}
    {N P N G P N P}
    {P N P N P N P}
    {N P N P N P N}
}

proc unit_kind {row col} {
    global unit_map
    if {$row < 1 || $row > 6 || $col < 1 || $col > 7} {
        return D
    }
    return [lindex $unit_map [expr {$row - 1}] [expr {$col - 1}]]
}

# plate-side lines in each row gap: cp under the row above, cn over the row below
set x_end [expr {$col_x0 + 8 * $pitch_x + 5.93}]
for {set gap 0} {$gap < 7} {incr gap} {
    set y [expr {$row_y0 + $gap * $pitch_y}]
    rect m3 [expr {$trunk_cp - 0.3}] [expr {$y + 6.4}] $x_end [expr {$y + 7.0}]
    rect m3 [expr {$trunk_cn - 0.3}] [expr {$y + 7.5}] $x_end [expr {$y + 8.1}]
    via 2 $trunk_cp [expr {$y + 6.7}]
    via 2 $trunk_cn [expr {$y + 7.8}]
}
rect m2 [expr {$trunk_cp - 0.3}] 36.2 [expr {$trunk_cp + 0.3}] [expr {$row_y0 + 6 * $pitch_y + 7.0}]
rect m2 [expr {$trunk_cn - 0.3}] 37.7 [expr {$trunk_cn + 0.3}] [expr {$row_y0 + 6 * $pitch_y + 8.1}]

# chopper outputs to the trunks; cn crosses the cp track on metal4
rect m3 $tx(cp) 36.2 [expr {$trunk_cp + 0.3}] 36.8
via 2 $trunk_cp 36.5
stack $tx(cn) 38.0 3 4
rect m4 $tx(cn) 37.7 $trunk_cn 38.3
stack $trunk_cn 38.0 2 4

# top plates are taken up to metal5 in the row gap, clear of the plate's own via3 array
proc top_plate {x y} {
    rect m4 [expr {$x - 0.7}] [expr {$y + 4.805}] [expr {$x + 0.7}] [expr {$y + 6.9}]
    via 4 $x [expr {$y + 6.2}]
}

# units
for {set row 0} {$row < 8} {incr row} {
    for {set col 0} {$col < 9} {incr col} {
        set x [expr {$col_x0 + $col * $pitch_x}]
        set y [expr {$row_y0 + $row * $pitch_y}]
        place $mim_unit $x $y
        switch [unit_kind $row $col] {
            P {
                rect m3 [expr {$x - 1.0}] [expr {$y + 5.0}] [expr {$x + 1.0}] [expr {$y + 7.0}]
                top_plate [expr {$x - 3.0}] $y
            }
            N {
                rect m3 [expr {$x - 1.0}] [expr {$y - 7.0}] [expr {$x + 1.0}] [expr {$y - 5.0}]
                top_plate [expr {$x + 1.0}] $y
            }
            F {
                via 2 [expr {$x + 5.1}] [expr {$y - 4.5}]
                rect m2 [expr {$x + 4.9}] [expr {$y - 4.8}] [expr {$x + 6.8}] [expr {$y - 4.2}]
                top_plate [expr {$x - 3.0}] $y
            }
            G {
                via 2 [expr {$x + 5.1}] [expr {$y - 4.5}]
                rect m2 [expr {$x - 6.8}] [expr {$y - 4.8}] [expr {$x + 5.3}] [expr {$y - 4.2}]
                top_plate [expr {$x + 1.0}] $y
            }
            D {
                # dummy: top plate bridged to the bottom-plate strip, both on VSS
                rect m4 [expr {$x + 4.075}] [expr {$y - 2.0}] [expr {$x + 5.43}] [expr {$y + 2.0}]
                rect m4 [expr {$x + 5.91}] [expr {$y - 1.0}] [expr {$x + 7.5}] [expr {$y + 1.0}]
                via 4 [expr {$x + 6.9}] $y
            }
        }
    }
}

# Cfb bottom plates leave in the column gaps either side of the centre column
set centre_x [expr {$col_x0 + 4 * $pitch_x}]
set fp_x [expr {$centre_x + 6.5}]
set fn_x [expr {$centre_x - 6.5}]
set fp_top [expr {$row_y0 + 3 * $pitch_y - 4.2}]
set fn_top [expr {$row_y0 + 4 * $pitch_y - 4.2}]
rect m2 [expr {$fp_x - 0.3}] 20.0 [expr {$fp_x + 0.3}] $fp_top
rect m2 [expr {$fn_x - 0.3}] 20.0 [expr {$fn_x + 0.3}] $fn_top

# --------------------------------------------------------------------------
# Virtual grounds on metal5 with VSS lines between the columns
# --------------------------------------------------------------------------

set strap_vgp {30.6 31.8}
set strap_vgn {27.0 28.2}
set guards    {{32.4 33.6} {28.8 30.0} {25.2 26.4}}
set vss_bottom 11.0
set vss_top    [expr {$row_y0 + 7 * $pitch_y + 8.0}]

for {set col 1} {$col < 8} {incr col} {
    set x [expr {$col_x0 + $col * $pitch_x}]
    rect m5 [expr {$x - 3.8}] 30.2 [expr {$x - 2.2}] [expr {$row_y0 + 6 * $pitch_y + 7.2}]
    rect m5 [expr {$x + 0.2}] 26.6 [expr {$x + 1.8}] [expr {$row_y0 + 6 * $pitch_y + 7.2}]
    via 4 [expr {$x - 3.0}] 31.2
    via 4 [expr {$x + 1.0}] 27.6
}
for {set col 0} {$col < 9} {incr col} {
    set x [expr {$col_x0 + $col * $pitch_x}]
    rect m5 [expr {$x + 4.0}] $vss_bottom [expr {$x + 8.6}] $vss_top
}
set x [expr {$col_x0 - 5.93}]
rect m5 [expr {$x - 0.5}] $vss_bottom [expr {$x + 2.0}] $vss_top
rect m5 [expr {$x - 0.5}] [expr {$vss_top - 3.0}] [expr {$col_x0 + 8 * $pitch_x + 8.6}] $vss_top

# straps below the array, each between VSS guards
set strap_x1 [expr {$col_x0 + $pitch_x - 6.0}]
set strap_x2 [expr {$col_x0 + 7 * $pitch_x + 4.0}]
rect m4 [expr {$strap_x1 - 2.0}] 30.6 [expr {$strap_x2 - 2.0}] 31.8
rect m4 [expr {$strap_x1 + 2.0}] 27.0 [expr {$strap_x2 + 2.0}] 28.2
set guard_x1 [expr {$strap_x1 + 0.5}]
set guard_x2 [expr {$strap_x2 + 0.6}]
foreach guard $guards {
    rect m4 $guard_x1 [lindex $guard 0] $guard_x2 [lindex $guard 1]
}
for {set col 0} {$col < 9} {incr col} {
    set x [expr {$col_x0 + $col * $pitch_x + 6.3}]
    if {$x < $guard_x1 + 1.0 || $x > $guard_x2 - 1.0} {
        continue
    }
    foreach guard $guards {
        set y [expr {([lindex $guard 0] + [lindex $guard 1]) / 2.0}]
        via 4 $x $y
        via 3 [expr {$x + 1.0}] $y
    }
}
rect m3 [expr {$strap_x1 - 3.0}] 24.0 [expr {$strap_x2 + 5.0}] 33.5

# ==========================================================================
# Input pair, ABBA with two dummies at each end
# ==========================================================================

set pair_y     8.0
set pair_pitch 1.6
set pair_count 52
set pair_x0    [expr {$centre_x - ($pair_count - 1) * $pair_pitch / 2.0}]
set pair_x1    [expr {$pair_x0 + ($pair_count - 1) * $pair_pitch}]
set bus_s      [expr {$pair_y + 2.5}]
set bus_dp     [expr {$pair_y - 1.5}]
set bus_dn     [expr {$pair_y - 3.5}]
set bus_vgp    [expr {$pair_y + 7.0}]
set bus_vgn    [expr {$pair_y + 8.6}]

rect nwell [expr {$pair_x0 - 3.2}] [expr {$pair_y - 7.0}] [expr {$pair_x1 + 3.2}] [expr {$pair_y + 5.8}]
foreach y [list $bus_s $bus_dp $bus_dn] {
    rect m2 [expr {$pair_x0 - 2.2}] [expr {$y - 0.25}] [expr {$pair_x1 + 2.2}] [expr {$y + 0.25}]
}
foreach y [list $bus_vgp $bus_vgn] {
    rect m2 [expr {$pair_x0 - 0.6}] [expr {$y - 0.2}] [expr {$pair_x1 + 0.6}] [expr {$y + 0.2}]
}

# n-well taps at both ends, on s
foreach x [list [expr {$pair_x0 - 2.0}] [expr {$pair_x1 + 2.0}]] {
    rect nsd [expr {$x - 0.3}] [expr {$pair_y - 4.5}] [expr {$x + 0.3}] [expr {$pair_y + 4.5}]
    rect nsc [expr {$x - 0.085}] [expr {$pair_y - 4.2}] [expr {$x + 0.085}] [expr {$pair_y + 4.2}]
    rect li [expr {$x - 0.085}] [expr {$pair_y - 4.3}] [expr {$x + 0.085}] [expr {$pair_y + 4.3}]
    via 0 $x $bus_s
    via 1 $x $bus_s
}

area [expr {$pair_x0 - 2.3}] [expr {$pair_y - 6.6}] [expr {$pair_x1 + 2.3}] [expr {$pair_y - 6.0}]
paint nsd
rect nsc [expr {$pair_x0 - 1.5}] [expr {$pair_y - 6.385}] [expr {$pair_x1 + 1.5}] [expr {$pair_y - 6.215}]
rect li [expr {$pair_x0 - 2.085}] [expr {$pair_y - 6.385}] [expr {$pair_x1 + 2.085}] [expr {$pair_y - 6.215}]
foreach x [list [expr {$pair_x0 - 2.0}] [expr {$pair_x1 + 2.0}]] {
    rect nsd [expr {$x - 0.3}] [expr {$pair_y - 6.6}] [expr {$x + 0.3}] [expr {$pair_y - 4.0}]
    rect li [expr {$x - 0.085}] [expr {$pair_y - 6.385}] [expr {$x + 0.085}] [expr {$pair_y - 4.0}]
}

set pattern {A B B A}
for {set i 0} {$i < $pair_count} {incr i} {
    set x [expr {$pair_x0 + $i * $pair_pitch}]
    place $pair_unit $x $pair_y
    set xs [expr {$x - $sd_x}]
    set xd [expr {$x + $sd_x}]
    via 1 $xs $bus_s
    if {$i < 2 || $i >= $pair_count - 2} {
        via 1 $xd $bus_s
        rect m1 [expr {$xs - 0.115}] [expr {$pair_y + 4.7}] [expr {$xs + 0.115}] [expr {$pair_y + 5.255}]
        rect m1 [expr {$xs - 0.115}] [expr {$pair_y + 5.025}] [expr {$x + 0.23}] [expr {$pair_y + 5.255}]
        continue
    }
    set side [lindex $pattern [expr {($i - 2) % 4}]]
    if {$side eq "A"} {
        via 1 $xd $bus_dp
        set bus $bus_vgp
    } else {
        via 1 $xd $bus_dn
        set bus $bus_vgn
    }
    rect m1 [expr {$x - 0.16}] [expr {$pair_y + 5.1}] [expr {$x + 0.16}] $bus
    via 1 $x $bus
}

# VSS guards on metal2 around the gate buses, metal3 cover above
set guard_y [list [expr {$pair_y + 5.9}] [expr {$pair_y + 7.8}] [expr {$pair_y + 9.6}]]
foreach y $guard_y {
    rect m2 [expr {$pair_x0 - 0.6}] [expr {$y - 0.2}] [expr {$pair_x1 + 0.6}] [expr {$y + 0.2}]
}
rect m3 [expr {$pair_x0 - 1.0}] [expr {$pair_y + 5.5}] [expr {$pair_x1 + 1.0}] [expr {$pair_y + 10.0}]
for {set col 0} {$col < 9} {incr col} {
    set x [expr {$col_x0 + $col * $pitch_x + 6.3}]
    if {$x > $pair_x0 && $x < $pair_x1} {
        stack $x [expr {$pair_y + 7.8}] 3 5
        foreach y $guard_y {
            via 2 [expr {$x + 0.8}] $y
        }
    }
}

# gate buses up to the straps at their far ends, outside the guards
set vgp_x [expr {$strap_x1 - 1.4}]
set vgn_x [expr {$strap_x2 + 1.4}]
rect m4 [expr {$vgp_x - 0.3}] $bus_vgp [expr {$vgp_x + 0.3}] 31.8
rect m4 [expr {$vgn_x - 0.3}] $bus_vgn [expr {$vgn_x + 0.3}] 28.2
rect m2 [expr {$pair_x0 - 0.6}] [expr {$bus_vgp - 0.2}] $vgp_x [expr {$bus_vgp + 0.2}]
rect m2 $pair_x1 [expr {$bus_vgn - 0.2}] $vgn_x [expr {$bus_vgn + 0.2}]
hole m3 [expr {$vgp_x - 0.8}] [expr {$bus_vgp - 0.8}] [expr {$vgp_x + 0.8}] [expr {$bus_vgp + 0.8}]
hole m3 [expr {$vgn_x - 0.8}] [expr {$bus_vgn - 0.8}] [expr {$vgn_x + 0.8}] [expr {$bus_vgn + 0.8}]
stack $vgp_x $bus_vgp 2 4
stack $vgn_x $bus_vgn 2 4

# substrate taps on VSS beside the pair
foreach x [list [expr {$pair_x0 - 4.5}] [expr {$pair_x1 + 4.5}]] {
    area [expr {$x - 0.3}] [expr {$pair_y - 4.0}] [expr {$x + 0.3}] [expr {$pair_y + 4.0}]
    sky130::subconn_draw
    via 0 $x [expr {$pair_y + 7.8}]
    rect li [expr {$x - 0.085}] [expr {$pair_y + 3.5}] [expr {$x + 0.085}] [expr {$pair_y + 7.8}]
    stack $x [expr {$pair_y + 7.8}] 1 3
    rect m3 [expr {min($x, $pair_x0) - 0.3}] [expr {$pair_y + 7.5}] [expr {max($x, $pair_x1) + 0.3}] [expr {$pair_y + 8.1}]
}

# ==========================================================================
# Ports
# ==========================================================================

foreach net {h1 h2 hr hrb INP INN} {
    tag $net metal3 $tx($net) [expr {$track_hi - 0.3}]
}
tag s  metal2 [expr {$pair_x1 + 2.0}] $bus_s
tag dp metal2 [expr {$pair_x1 + 2.0}] $bus_dp
tag dn metal2 [expr {$pair_x1 + 2.0}] $bus_dn
tag fp metal2 $fp_x 20.3
tag fn metal2 $fn_x 20.3
tag vgp metal4 $vgp_x 20.0
tag vgn metal4 $vgn_x 20.0
tag VSS metal5 [expr {$col_x0 - 5.0}] [expr {$vss_top - 1.5}]

# ==========================================================================
# Save
# ==========================================================================

select top cell
cd $out
foreach name $devices {
    load $name
    save $name.mag
}
load crux_front
save crux_front.mag
quit -noprompt
