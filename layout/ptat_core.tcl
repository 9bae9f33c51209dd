# ----------------------------------------------------------------------------
# ptat_core.tcl : Magic layout of the converter core
# ----------------------------------------------------------------------------

# Run in batch from build/layout, which receives the .mag files and the GDS.
# Every coordinate is in um. Metal 1 belongs to the devices, metal 2 runs
# vertically and metal 3 carries the horizontal buses in the channels.

drc off
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
               [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc name {layer x y text} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# One generated device, drawn once into its own cell. The generator centres
# the cell outline, so a device with a gate contact on one side only has its
# channel off the origin; that offset is kept and undone when it is placed.
proc unit {cell kind params} {
    global centre
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params {guard 0}]
    box values -200um -200um 200um 200um
    select area nfet,pfet
    lassign [select bbox] x1 y1 x2 y2
    set centre($cell) [expr {$y1 eq "" ? 0.0 : [magic::i2u [expr {($y1 + $y2) / 2}]]}]
    select clear
    save $cell
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------

unit pair_unit      sky130_fd_pr__nfet_01v8 {w 16   l 8}
unit ncascode       sky130_fd_pr__nfet_01v8 {w 64   l 4}
unit nsense_unit    sky130_fd_pr__nfet_01v8 {w 1    l 16  botc 0}
unit nbias_unit     sky130_fd_pr__nfet_01v8 {w 0.42 l 18  botc 0}
unit nstart_unit    sky130_fd_pr__nfet_01v8 {w 0.42 l 2   botc 0}
unit nlogic_unit    sky130_fd_pr__nfet_01v8 {w 0.42 l 1   botc 0}
unit ninverter_unit sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 botc 0}
unit mirror_unit    sky130_fd_pr__pfet_01v8 {w 4    l 16  topc 0}
unit pcascode       sky130_fd_pr__pfet_01v8 {w 8    l 0.25}
unit pbias_unit     sky130_fd_pr__pfet_01v8 {w 2    l 16  topc 0}
unit psense_diode   sky130_fd_pr__pfet_01v8 {w 2    l 8   topc 0}
unit psense_copy    sky130_fd_pr__pfet_01v8 {w 3    l 8   topc 0}
unit pdiode_unit    sky130_fd_pr__pfet_01v8 {w 0.42 l 20  topc 0}
unit pload_unit     sky130_fd_pr__pfet_01v8 {w 1    l 4   topc 0}
unit plogic_unit    sky130_fd_pr__pfet_01v8 {w 0.42 l 1   botc 0}
unit pinverter_unit sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 botc 0}
unit pswitch_unit   sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 botc 0}
unit r0_array       sky130_fd_pr__res_high_po_0p35 {w 0.35 l 210 nx 12}

# channel length, width, gate contact offset and gate contact side (1 top,
# -1 bottom, 0 both) of the upright MOS units
array set size {
    pair_unit      {8.0  16.0 0.275  0}
    nsense_unit    {16.0 1.0  0.275  1}
    nbias_unit     {18.0 0.42 0.275  1}
    nstart_unit    {2.0  0.42 0.275  1}
    nlogic_unit    {1.0  0.42 0.275  1}
    ninverter_unit {0.5  0.42 0.275  1}
    mirror_unit    {16.0 4.0  0.32  -1}
    pbias_unit     {16.0 2.0  0.32  -1}
    psense_diode   {8.0  2.0  0.32  -1}
    psense_copy    {8.0  3.0  0.32  -1}
    pdiode_unit    {20.0 0.42 0.32  -1}
    pload_unit     {4.0  1.0  0.32  -1}
    plogic_unit    {1.0  0.42 0.32   1}
    pinverter_unit {0.5  0.42 0.32   1}
    pswitch_unit   {0.15 0.42 0.32   1}
}

load ptat_core

proc place {instance cell x y {orient ""}} {
    global device centre
    set origin [expr {$y - $centre($cell)}]
    box values ${x}um ${origin}um ${x}um ${origin}um
    getcell $cell {*}$orient child 0 0
    identify $instance
    set device($instance) [list $cell $x $y]
}

# Terminal of an upright device, on the side that faces the bus at y_bus.
# Drains sit in the left column, sources in the right one. A gate contacted
# on one side only is reached there, and its drop then crosses the device.
proc pin {instance terminal y_bus} {
    global device size
    lassign $device($instance) cell x y
    lassign $size($cell) length width offset side
    set up [expr {$y_bus > $y ? 1 : -1}]
    switch $terminal {
        d { return [list [expr {$x - $length / 2 - 0.145}] [expr {$y + $up * max(0, $width / 2 - 0.3)}]] }
        s { return [list [expr {$x + $length / 2 + 0.145}] [expr {$y + $up * max(0, $width / 2 - 0.3)}]] }
        g { return [list $x [expr {$y + ($side == 0 ? $up : $side) * ($width / 2 + $offset)}]] }
    }
}

# Metal 1 from a gate contact to the drain (left) or source (right) column,
# running on over the via place of that column
proc tie {instance side bar} {
    global device size
    lassign $device($instance) cell x y
    lassign $size($cell) length width offset
    set sign [expr {$side eq "left" ? -1 : 1}]
    set up   [expr {$bar eq "top" ? 1 : -1}]
    rect m1 [expr {$x + $sign * ($length / 2 + 0.26)}] [expr {$y + $up * ($width / 2 + $offset + 0.115)}] \
            [expr {$x + $sign * ($length / 2 - 0.10)}] [expr {$y + $up * (max(0, $width / 2 - 0.3) - 0.13)}]
}

# Metal 1 between the facing columns of two neighbours in a row
proc bridge {left right} {
    global device size
    lassign $device($left) cell x1 y
    lassign $size($cell) length1 width
    lassign $device($right) cell x2
    lassign $size($cell) length2
    rect m1 [expr {$x1 + $length1 / 2 + 0.03}] [expr {$y - $width / 2}] \
            [expr {$x2 - $length2 / 2 - 0.03}] [expr {$y + $width / 2}]
}

# Metal 1 from a column to the well ring edge at y_edge
proc rail {instance terminal y_edge} {
    lassign [pin $instance $terminal $y_edge] x y
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_edge
}

# ----------------------------------------------------------------------------
# Buses and drops
# ----------------------------------------------------------------------------

# Channels from the bottom: C4 under the pair row, C3 over it and on across
# the nfet cascodes, C2 between the wells, C1 under the mirror row.
array set track {
    C4,VR0     7.0
    C4,VSS     8.2
    C3,VG      28.0
    C3,DA      29.0
    C3,DB      30.0
    C3,BP_MID  31.0
    C3,VPM     32.0
    C3,ARM     33.0
    C3,VCN     34.0
    C3,VPC     35.0
    C3,SB      36.0
    C3,LOW     37.0
    C3,EN      38.0
    C3,ENB     39.0
    C3,OFF     40.0
    C3,ARMB    41.0
    C2,ICHG    45.0
    C2,VBP     46.0
    C1,OUT_MID 50.5
    C1,PB      51.5
    C1,PA      52.5
    C1,VPM     53.5
    C1,VCN     54.5
    C1,VPC     55.5
}

# via 2 onto a bus, kept for the bus extent
proc land {bus x} {
    global track taps
    via 2 $x $track($bus)
    lappend taps($bus) $x
}

# Metal 1 at (x, y) down or up to a bus. Drops are 0.2 um wide, so that a
# drop from a column of an L = 0.5 um device clears the gate via beside it.
proc drop {bus x y} {
    global track
    via 1 $x $y
    vwire m2 $x $y $track($bus) 0.2
    land $bus $x
}

proc connect {bus instance terminal} {
    global track
    drop $bus {*}[pin $instance $terminal $track($bus)]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set y_r0     0.0
set y_pair   18.0
set y_ncasc  38.0
set y_pcasc  49.0
set y_mirror 59.0
set x_r0     115.0

# cascode columns, p over n: M7 over M3, M8 over M4, M17 over M22
set column_a 45.0
set column_b 113.0
set column_c 181.0

# substrate ring around R0, the pair and the nfets, n-well ring around the pfets
set ring_p {1.0 -7.0 229.0 43.0}
set ring_n {1.0 46.0 229.5 63.0}

# ----------------------------------------------------------------------------
# R0 and the pair row
# ----------------------------------------------------------------------------

# Ten segments in series with a dummy at each end, all from one array so
# that every segment sees the same neighbours.
place R0 r0_array $x_r0 $y_r0 90

# The 2:1 pair is common-centroid (M1A M2 M1B) with a dummy at each end.
place DP1  pair_unit 12.0 $y_pair
place M1A  pair_unit 21.0 $y_pair
place M2   pair_unit 30.0 $y_pair
place M1B  pair_unit 39.0 $y_pair
place DP2  pair_unit 48.0 $y_pair
place M21  pair_unit 57.0 $y_pair

# sense copies of M2 and M1, side by side
place M28  nsense_unit 70.0 $y_pair
place M29  nsense_unit 87.0 $y_pair

# OFF sink, VCN diode string, VPC sink, injector and start-up logic in one line
place M45  nbias_unit     105.0  $y_pair
place M10  nbias_unit     124.5  $y_pair
place M10B nbias_unit     144.0  $y_pair
place M11  nbias_unit     163.5  $y_pair
place M13  nbias_unit     183.0  $y_pair
place M12  nbias_unit     202.5  $y_pair
place M24  nstart_unit    214.0  $y_pair
place M35  nlogic_unit    216.5  $y_pair
place M36  nlogic_unit    218.5  $y_pair
place M40  nlogic_unit    220.5  $y_pair
place M38  ninverter_unit 222.25 $y_pair
place M43  nlogic_unit    224.25 $y_pair
place M47  nlogic_unit    226.25 $y_pair

place M3   ncascode $column_a $y_ncasc 90
place M4   ncascode $column_b $y_ncasc 90
place M22  ncascode $column_c $y_ncasc 90

# ----------------------------------------------------------------------------
# Pfet rows
# ----------------------------------------------------------------------------

# Core and output mirror units interdigitated, symmetric about the row centre
place DM1  mirror_unit 14.0  $y_mirror
place M5A  mirror_unit 31.0  $y_mirror
place M6A  mirror_unit 48.0  $y_mirror
place M16A mirror_unit 65.0  $y_mirror
place M16B mirror_unit 82.0  $y_mirror
place M6B  mirror_unit 99.0  $y_mirror
place M5B  mirror_unit 116.0 $y_mirror
place DM2  mirror_unit 133.0 $y_mirror

place M9   pbias_unit   150.5 $y_mirror
place M30  psense_diode 163.5 $y_mirror
place M31  psense_copy  172.5 $y_mirror
place M15  pdiode_unit  187.5 $y_mirror
place M14  pdiode_unit  209.0 $y_mirror
place M23  pload_unit   222.5 $y_mirror

place M7   pcascode $column_a $y_pcasc 270
place M8   pcascode $column_b $y_pcasc 270
place M17  pcascode $column_c $y_pcasc 270

# NOR pull-ups, EN inverter and the EN pfets
place M37  pinverter_unit 193.0   $y_pcasc
place M33  plogic_unit    194.75  $y_pcasc
place M34  plogic_unit    196.75  $y_pcasc
place M39  plogic_unit    199.5   $y_pcasc
place M41  plogic_unit    201.5   $y_pcasc
place M32  pinverter_unit 203.5   $y_pcasc
place M44  pswitch_unit   204.825 $y_pcasc
place M42  plogic_unit    207.0   $y_pcasc
place M46  plogic_unit    209.0   $y_pcasc

# ----------------------------------------------------------------------------
# Guard rings and rails
# ----------------------------------------------------------------------------

proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$b == $d} {
            box values [expr {$a + 0.3}]um [expr {$b - 0.085}]um [expr {$c - 0.3}]um [expr {$d + 0.085}]um
        } else {
            box values [expr {$a - 0.085}]um [expr {$b + 0.3}]um [expr {$c + 0.085}]um [expr {$d - 0.3}]um
        }
        sky130::mcon_draw
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

lassign $ring_p x1 y1 x2 y2
box values ${x1}um ${y1}um ${x2}um ${y2}um
sky130::subconn_guard_draw
ring_metal $x1 $y1 $x2 $y2

# Tap rows under and over the pair row keep every nfet within 15 um of a
# substrate tap (LU.2).
foreach y {6.0 27.3} {
    box values [expr {$x1 + 0.6}]um [expr {$y - 0.085}]um [expr {$x2 - 0.6}]um [expr {$y + 0.085}]um
    sky130::subconn_draw
    box values [expr {$x1 + 0.6}]um [expr {$y - 0.085}]um [expr {$x2 - 0.6}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1  $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

lassign $ring_n x1 y1 x2 y2
box values ${x1}um ${y1}um ${x2}um ${y2}um
sky130::nwell_draw
ring_metal $x1 $y1 $x2 $y2

# ----------------------------------------------------------------------------
# R0 wiring
# ----------------------------------------------------------------------------

proc segment_y {k} { global y_r0; expr {$y_r0 + 4.565 - 0.83 * $k} }
set pad_left  [expr {$x_r0 - 106.0}]
set pad_right [expr {$x_r0 + 106.0}]

proc pad_join {x k} {
    rect m1 [expr {$x - 1.05}] [expr {[segment_y [expr {$k + 1}]] - 0.125}] \
            [expr {$x + 1.05}] [expr {[segment_y $k] + 0.125}]
}

# Segment k is R(k), and the string runs from VR0 on segment 1 to VSS on
# segment 10.
foreach k {1 3 5 7 9}  { pad_join $pad_right $k }
foreach k {2 4 6 8 10} { pad_join $pad_left $k }

# dummies 0 and 11 and the VSS end of R10 go to the ring
foreach {x k} [list $pad_left 0 $pad_right 0 $pad_left 11 $pad_right 11] {
    set edge [expr {$x < $x_r0 ? [lindex $ring_p 0] : [lindex $ring_p 2]}]
    rect m1 $edge [expr {[segment_y $k] - 0.125}] $x [expr {[segment_y $k] + 0.125}]
}

drop C4,VR0 $pad_left [segment_y 1]

# ----------------------------------------------------------------------------
# Pair row wiring
# ----------------------------------------------------------------------------

foreach dummy {DP1 DP2} {
    tie $dummy left bottom
    tie $dummy right bottom
    connect C4,VSS $dummy s
}

foreach instance {M1A M2 M1B M21 M28 M29} {
    connect C3,VG $instance g
}

# pair drains
connect C3,DA M2  d
connect C3,DB M1A d
connect C3,DB M1B d

# pair sources
connect C4,VSS M2  s
connect C4,VR0 M1A s
connect C4,VR0 M1B s

connect C3,BP_MID M21 d
connect C4,VSS    M21 s

# sense pair
connect C3,LOW M28 d
connect C4,VSS M28 s
connect C3,SB  M29 d
connect C4,VR0 M29 s

# OFF sink
connect C3,OFF M45 d
connect C3,VCN M45 g
connect C4,VSS M45 s

# VCN string M10, M10B, M11 and VPC sink M13, M12 share their end columns
tie M10 left top
bridge M10  M10B
bridge M10B M11
bridge M11  M13
bridge M13  M12
foreach instance {M10 M10B M11 M13 M12} {
    connect C3,VCN $instance g
}
connect C4,VSS M11 s
connect C3,VPC M12 s

# injector
connect C3,VPM M24 d
connect C3,ARM M24 g
connect C4,VSS M24 s

# NOR pull-downs, sources shared
bridge M35 M36
connect C3,ARM M35 d
connect C3,ARMB M35 g
connect C4,VSS M35 s
connect C3,ENB M36 g
connect C3,ARM M36 s

# pair hold and EN inverter
connect C3,VG  M40 d
connect C3,ENB M40 g
connect C4,VSS M40 s
connect C3,ENB M38 d
connect C3,EN  M38 g
connect C4,VSS M38 s

bridge M43 M47
connect C3,ARMB M43 d
connect C3,LOW  M43 g
connect C4,VSS  M43 s
connect C3,OFF  M47 g
connect C3,ARMB M47 s

# ----------------------------------------------------------------------------
# Nfet cascodes
# ----------------------------------------------------------------------------

# drains on top, sources below, gate contacts at the column ends
set n_drain  [expr {$y_ncasc + 2.145}]
set n_source [expr {$y_ncasc - 2.145}]
foreach {left right} [list $column_a $column_b $column_b $column_c] {
    rect m1 [expr {$left + 32.16}] [expr {$y_ncasc - 0.3}] [expr {$right - 32.16}] [expr {$y_ncasc + 0.3}]
}

drop C3,DA     43.0  $n_source
drop C3,DB     90.0  $n_source
drop C3,BP_MID 190.0 $n_source
drop C2,VBP    185.0 $n_drain

# ----------------------------------------------------------------------------
# Pfet cascodes
# ----------------------------------------------------------------------------

# Sources on top, drains below. Each gate is taken from both ends, since a
# bare gate contact of this short device is below the metal 1 area rule.
set p_drain  [expr {$y_pcasc - 0.27}]
set p_source [expr {$y_pcasc + 0.27}]
foreach column [list $column_a $column_b $column_c] {
    drop C1,VPC [expr {$column - 4.32}] $y_pcasc
    drop C1,VPC [expr {$column + 4.32}] $y_pcasc
}

drop C1,PA      42.0  $p_source
drop C1,PB      115.0 $p_source
drop C1,OUT_MID 179.0 $p_source
drop C3,VG      46.0  $p_drain
drop C2,ICHG    183.0 $p_drain

# ----------------------------------------------------------------------------
# Mirror row wiring
# ----------------------------------------------------------------------------

foreach dummy {DM1 DM2} {
    tie $dummy left bottom
    tie $dummy right bottom
}
foreach instance {DM1 M5A M6A M16A M16B M6B M5B DM2 M9 M30 M31 M14 M23} {
    rail $instance s [lindex $ring_n 3]
}

foreach instance {M5A M6A M16A M16B M6B M5B M9} {
    connect C1,VPM $instance g
}
connect C1,PA      M5A  d
connect C1,PA      M5B  d
connect C1,PB      M6A  d
connect C1,PB      M6B  d
connect C1,OUT_MID M16A d
connect C1,OUT_MID M16B d

connect C1,VCN M9 d

# sense mirror
tie M30 left bottom
connect C3,SB  M30 d
connect C3,SB  M31 g
connect C3,LOW M31 d

tie M15 left bottom
bridge M15 M14
connect C1,VPC M15 d
connect C1,VPC M14 g

tie M23 left bottom
connect C2,VBP M23 d

# ----------------------------------------------------------------------------
# Start-up and enable pfets
# ----------------------------------------------------------------------------

# M33 and M34 in series, M37 and M39 take VDD from the ring below
bridge M37 M33
bridge M33 M34
bridge M39 M41
rail M37 s [lindex $ring_n 1]
rail M39 s [lindex $ring_n 1]

connect C3,ENB M37 d
connect C3,EN  M37 g
connect C3,ENB M33 g
connect C3,ARMB M34 g
connect C3,ARM M34 s
connect C3,VPM M39 d
connect C3,EN  M39 g
connect C3,EN  M41 g
connect C2,VBP M41 s

# LOW and OFF set with EN low, then the NOR of OFF and LOW
bridge M32 M44
bridge M42 M46
rail M32 s [lindex $ring_n 1]
rail M42 d [lindex $ring_n 1]

connect C3,LOW  M32 d
connect C3,EN   M32 g
connect C3,EN   M44 g
connect C3,OFF  M42 g
connect C3,LOW  M46 g
connect C3,ARMB M46 s

# The OFF column of M44 lies too close to its gate contact for a drop, so
# metal 1 takes it aside first.
lassign [pin M44 s $track(C3,OFF)] x y
rect m1 $x [expr {$y - 0.115}] [expr {$x + 0.6}] [expr {$y + 0.115}]
drop C3,OFF [expr {$x + 0.6}] $y

# ----------------------------------------------------------------------------
# Risers between channels
# ----------------------------------------------------------------------------

# VG: M7 drain on to M3 drain
via 1 46.0 $n_drain

# VPM: mirror gates, M8 and M4 drains, M24, M39
vwire m2 110.5 $track(C3,VPM) $track(C1,VPM)
via 1 110.5 $p_drain
via 1 110.5 $n_drain
land C1,VPM 110.5
land C3,VPM 110.5

# VCN: M9 drain, nfet cascode gates, nfet bias gates
vwire m2 80.2 $track(C3,VCN) $track(C1,VCN)
via 1 80.2 $y_ncasc
land C1,VCN 80.2
land C3,VCN 80.2

# VPC: M15, pfet cascode gates, M12
vwire m2 147.0 $track(C3,VPC) $track(C1,VPC)
land C1,VPC 147.0
land C3,VPC 147.0

# VSS bus ends on the substrate ring
foreach x [list [lindex $ring_p 0] [lindex $ring_p 2]] {
    via 1 $x $track(C4,VSS)
    land C4,VSS $x
}

# ----------------------------------------------------------------------------
# Buses and labels
# ----------------------------------------------------------------------------

# label places on metal 3 also stretch their bus
array set place_of {
    C2,ICHG 190.0  C2,VBP 195.0  C4,VR0 20.0   C1,VPM     60.0   C3,ARM    205.0
    C3,VG   50.0   C3,DA  35.0   C3,DB  60.0   C1,PA      70.0   C1,PB     70.0
    C3,VCN  110.0  C3,VPC 155.0  C1,VCN 120.0  C1,OUT_MID 120.0  C3,BP_MID 120.0
    C3,SB   100.0  C3,LOW 150.0  C3,EN  210.0  C3,ENB     205.0  C3,OFF    150.0
    C3,ARMB 212.0
}
foreach bus [array names place_of] {
    lappend taps($bus) $place_of($bus)
}

foreach bus [array names taps] {
    set xs [lsort -real $taps($bus)]
    hwire m3 $track($bus) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

foreach bus [array names place_of] {
    name m3 $place_of($bus) $track($bus) [lindex [split $bus ,] 1]
}
name m1 39.145 62.0 VDD
name m1 4.0 [segment_y 0] VSS

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save ptat_core
gds write ptat_core.gds
quit -noprompt
