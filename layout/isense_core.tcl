# isense_core layout

set out build/layout
file mkdir $out
puts "isense_core: drawing devices"
load isense_core -force

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc paintbox {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Assign channel tracks, bottom to top
# Nets of the lower row sit low and nets of the upper row high, so that the vertical stubs of the two rows rarely meet.
set tracks {VBAT GP SW VG N2 D VSS XF R0 VC0 NH VC IB PB VIN TC O0 O1 VE O2 O3 CMP VDD}
set pitch 0.8
set index 0
foreach net $tracks {
    set track($net) [expr {0.6 + $index * $pitch}]
    incr index
}
set channel_top [expr {0.6 + $index * $pitch}]
set stubs {}

# Make a device cell and read its guard ring
proc make {type params} {
    box 0 0 0 0
    set instance [magic::gencell_create $type sky130 $params]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    set ring [cellname list property $cell FIXED_BBOX]
    set ring_um {}
    foreach value $ring { lappend ring_um [expr {$value / 200.0}] }
    return [list $cell $ring_um]
}

# Place a cell with its origin at x, y
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    select clear
}

# Stack vias from metal1 to metal3
proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Run a metal3 stub from a metal2 point to the net's track
proc stub2 {net x y} {
    global track stubs
    via2 $x $y
    paintbox m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via2 $x $track($net)
    lappend stubs [list $net $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]
}

proc stub {net x y} {
    stack $x $y
    stub2 $net $x $y
}

# Wire a transistor row
# Strips and gates name the net of each source/drain strip and each finger, left to right.
# A supply strip is tied in local interconnect to the far side of the guard ring, and a
# finger on a supply is a dummy whose gate is tied to the near side.
proc transistor {device x y side strips gates {skip {}}} {
    lassign $device cell ring params
    set x [grid $x]
    set y [grid $y]
    place $cell $x $y
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set polycont [expr {[string match *pfet* $cell] ? 0.32 : 0.275}]
    set shift [expr {($polycont + 0.035) / 2.0}]
    set pitch [expr {$l + 0.29}]
    # Side up puts gate contacts and stubs below the device (upper row), side down above it.
    if {$side eq "up"} {
        set sign 1.0
    } else {
        set sign -1.0
    }
    set center [expr {$y + $sign * $shift}]
    set near_end [expr {$center - $sign * $w / 2.0}]
    set far_end [expr {$center + $sign * $w / 2.0}]
    set pad [expr {$near_end - $sign * $polycont}]
    set via [expr {$near_end + $sign * min(0.3, $w / 2.0)}]
    if {$side eq "up"} {
        set far_ring [expr {$y + [lindex $ring 3]}]
        set near_ring [expr {$y + [lindex $ring 1]}]
    } else {
        set far_ring [expr {$y + [lindex $ring 1]}]
        set near_ring [expr {$y + [lindex $ring 3]}]
    }
    set result [dict create pad $pad via $via center $center]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        dict set result strip$k $xs
        set net [lindex $strips $k]
        if {$net in {VDD VSS VBAT}} {
            paintbox li [expr {$xs - 0.085}] [expr {$far_end - $sign * 0.1}] [expr {$xs + 0.085}] [expr {$far_ring + $sign * 0.085}]
        } elseif {$net ne "" && $k ni $skip} {
            stub $net $xs $via
        }
    }
    set first -1
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        dict set result gate$k $xg
        set net [lindex $gates $k]
        if {$net in {VDD VSS VBAT}} {
            paintbox li [expr {$xg - 0.085}] $pad [expr {$xg + 0.085}] [expr {$near_ring - $sign * 0.085}]
            set first -1
            continue
        }
        if {$first >= 0 && [lindex $gates $first] eq $net} {
            paintbox m1 [dict get $result gate$first] [expr {$pad - 0.115}] $xg [expr {$pad + 0.115}]
        } else {
            set first $k
            if {$net ne "" && "g$k" ni $skip} {
                stub $net $xg $pad
            }
        }
    }
    return $result
}

# Generate a transistor cell and keep its parameters
proc gencell {type params} {
    set made [make sky130_fd_pr__$type $params]
    return [list [lindex $made 0] [lindex $made 1] $params]
}

# Generate the device cells
# Every finger of the PB mirror is 4 um wide, and its end fingers are dummies.
# The sense-FET keeps the 10 um finger of the power PMOS, between two dummy fingers.
set upper {botc 1 topc 0 viagt 100 guard 1}
set lower {botc 0 topc 1 viagb 100 guard 1}
set mirror [gencell pfet_01v8 [dict merge $upper {w 4 l 1 nf 50}]]
set pair [gencell pfet_01v8_lvt [dict merge $upper {w 4 l 2 nf 10}]]
set load [gencell nfet_01v8_lvt [dict merge $upper {w 2 l 2 nf 10}]]
set gain [gencell nfet_01v8_lvt [dict merge $upper {w 4 l 1 nf 1}]]
set bias [gencell nfet_01v8 [dict merge $upper {w 2 l 1 nf 6}]]
set follower [gencell nfet_01v8 [dict merge $upper {w 2 l 1 nf 2}]]
set sink [gencell nfet_01v8 [dict merge $upper {w 5 l 0.3 nf 2}]]
set inverter1p [gencell pfet_01v8 [dict merge $upper {w 1 l 0.15 nf 1}]]
set inverter2p [gencell pfet_01v8 [dict merge $upper {w 2 l 0.15 nf 1}]]
set inverter1n [gencell nfet_01v8 [dict merge $upper {w 0.5 l 0.15 nf 1}]]
set inverter2n [gencell nfet_01v8 [dict merge $upper {w 1 l 0.15 nf 1}]]
set sensefet [gencell pfet_g5v0d10v5 [dict merge $lower {w 10 l 0.5 nf 4}]]
set cascode [gencell pfet_g5v0d10v5 [dict merge $lower {w 8 l 4 nf 1}]]
set source [gencell nfet_g5v0d10v5 [dict merge $lower {w 2 l 8 nf 1}]]
set pass [gencell nfet_g5v0d10v5 [dict merge $lower {w 10 l 0.5 nf 4}]]
set rs [make sky130_fd_pr__res_high_po_1p41 {w 1.41 l 7.76 nx 2 viagb 100 guard 1}]
set rref [make sky130_fd_pr__res_high_po_0p35 {w 0.35 l 19.3 nx 1 viagb 100 guard 1}]
set cap [make sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}]
load isense_core

# Set each rail beyond the tallest device of its row
proc height {device} {
    set ring [lindex $device 1]
    return [expr {[lindex $ring 3] - [lindex $ring 1]}]
}
set tallest 0
foreach device [list $mirror $pair $load $gain $bias $follower $sink $inverter1p $inverter2p $inverter1n $inverter2n] {
    set tallest [expr {max($tallest, [height $device])}]
}
set upper_rail [expr {$channel_top + 2.0 + $tallest}]
set tallest 0
foreach device [list $sensefet $cascode $source $pass $rs $rref] {
    set tallest [expr {max($tallest, [height $device])}]
}
set lower_rail [expr {-2.0 - $tallest}]

# Walk along a row, abutting guard rings unless a gap is given
set cursor 0.0
proc next {device gap} {
    global cursor
    set ring [lindex $device 1]
    set x [expr {$cursor + $gap - [lindex $ring 0]}]
    set cursor [expr {$x + [lindex $ring 2]}]
    return $x
}
proc upper_y {device} {
    global upper_rail
    return [expr {$upper_rail - [lindex [lindex $device 1] 3]}]
}
proc lower_y {device} {
    global lower_rail
    return [expr {$lower_rail - [lindex [lindex $device 1] 1]}]
}

# Draw one inverter device with its input stub on metal1
proc inverter {device gap supply output input} {
    set x [next $device $gap]
    set drawn [transistor $device $x [upper_y $device] up [list $supply $output] [list $input] {g0}]
    set pad [dict get $drawn pad]
    paintbox m1 [expr {$x - 0.75}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    stub $input [expr {$x - 0.75}] $pad
}

puts "isense_core: upper row"
set row_start 2.0
set cursor $row_start

# Draw the PB mirror, XPH, XPR and XPF interleaved, then XPB, XPT and XC6
set x [next $mirror 0]
set strips {VDD VDD}
foreach net {NH NH VIN XF VIN XF XF VIN XF VIN PB PB TC TC TC TC TC TC TC TC O2 O2 O2 O2} {
    lappend strips $net VDD
}
lappend strips VDD
set gates [concat VDD [lrepeat 48 PB] VDD]
transistor $mirror $x [upper_y $mirror] up $strips $gates

# Draw comparator pair XC1 and XC2, common centroid between dummies
set x [next $pair 0]
transistor $pair $x [upper_y $pair] up {TC TC O0 TC O1 TC O1 TC O0 TC TC} {TC VE VE VC VC VC VC VE VE TC}

# Draw inverter PMOS XI1P and XI2P
inverter $inverter1p 2.0 VDD O3 O2
inverter $inverter2p 2.0 VDD CMP O3
set pmos_end $cursor

# Draw comparator load XC3 and XC4, common centroid between dummies
set nmos_start [expr {$cursor + 3.0}]
set cursor $nmos_start
set x [next $load 0]
transistor $load $x [upper_y $load] up {VSS VSS O0 VSS O1 VSS O1 VSS O0 VSS VSS} {VSS O0 O0 O0 O0 O0 O0 O0 O0 VSS}

# Draw gain stage XC5 and inverter NMOS XI1N and XI2N
set x [next $gain 1.0]
transistor $gain $x [upper_y $gain] up {O2 VSS} {O1}
inverter $inverter1n 1.5 VSS O3 O2
inverter $inverter2n 1.5 VSS CMP O3

# Draw reference mirror XNB and XNP between dummies
set x [next $bias 1.0]
transistor $bias $x [upper_y $bias] up {VSS VSS IB VSS PB VSS VSS} {VSS IB IB IB IB VSS}

# Draw VC0 follower XMR, XMF and sink XMS
set x [next $follower 1.0]
transistor $follower $x [upper_y $follower] up {R0 VIN R0} {VIN VIN}
set x [next $follower 1.0]
transistor $follower $x [upper_y $follower] up {VC0 XF VC0} {VIN VIN}
set x [next $sink 1.0]
set device [transistor $sink $x [upper_y $sink] up {VC0 VSS VC0} {XF XF} {0 2}]
set via [dict get $device via]
via1 [dict get $device strip0] $via
via1 [dict get $device strip2] $via
paintbox m2 [expr {[dict get $device strip0] - 0.13}] [expr {$via - 0.14}] [expr {[dict get $device strip2] + 0.13}] [expr {$via + 0.14}]
stub2 VC0 [dict get $device strip2] $via
set nmos_end $cursor

# Drop the upper rails to the channel
paintbox m1 [expr {$row_start - 1.5}] [expr {$upper_rail - 0.2}] $pmos_end [expr {$upper_rail + 0.2}]
stub VDD [expr {$row_start - 1.2}] $upper_rail
paintbox m1 [expr {$nmos_start - 1.5}] [expr {$upper_rail - 0.2}] $nmos_end [expr {$upper_rail + 0.2}]
stub VSS [expr {$nmos_start - 1.2}] $upper_rail

puts "isense_core: lower row"
set cursor $row_start

# Draw sense-FET XSEN
set x [next $sensefet 0]
set device [transistor $sensefet $x [lower_y $sensefet] down {VBAT VBAT D VBAT VBAT} {VBAT GP GP VBAT} {2}]
set via [dict get $device via]
via1 [dict get $device strip2] $via
paintbox m2 [expr {[dict get $device strip2] - 0.13}] [expr {$via - 0.14}] [expr {[dict get $device strip4] + 0.19}] [expr {$via + 0.14}]
stub2 D [dict get $device strip4] $via

# Draw common-gate pair XA1 and XA2, common centroid between dummy islands
# Every finger has an island of its own. Dummies inside an island would hang their gate
# capacitance on D and N2 and slow the sense loop, so the dummies are whole islands on VBAT.
set gap 3.0
foreach strips {{VBAT VBAT} {SW VG} {D N2} {N2 D} {VG SW} {VBAT VBAT}} {
    set x [next $cascode $gap]
    set gap 0
    transistor $cascode $x [lower_y $cascode] down $strips [expr {$strips eq {VBAT VBAT} ? "VBAT" : "VG"}]
}
set pmos_end $cursor

# Draw pass device XA3
set nmos_start [expr {$cursor + 3.0}]
set cursor $nmos_start
set x [next $pass 0]
set device [transistor $pass $x [lower_y $pass] down {VC D VC D VC} {N2 N2 N2 N2} {0 1 2 3 4}]
set near [dict get $device via]
set low [expr {$near - 0.6}]
foreach k {1 3} { via1 [dict get $device strip$k] $near }
foreach k {0 2 4} { via1 [dict get $device strip$k] $low }
paintbox m2 [expr {[dict get $device strip1] - 0.13}] [expr {$near - 0.14}] [expr {[dict get $device strip3] + 0.13}] [expr {$near + 0.14}]
paintbox m2 [expr {[dict get $device strip0] - 0.13}] [expr {$low - 0.14}] [expr {[dict get $device strip4] + 0.13}] [expr {$low + 0.14}]
stub2 D [dict get $device strip3] $near
stub2 VC [dict get $device strip4] $low

# Draw current sources XS2, XS1 and XNH
foreach drain {N2 VG NH} {
    set x [next $source 1.2]
    transistor $source $x [lower_y $source] down [list $drain VSS] {NH}
}

# Draw Rs and Rref, both upright
# Rs is two unit strips in parallel, VC at the channel end and VC0 at the far end.
# The end contacts of each strip sit 1.645 um inside its guard ring.
set x [next [list 0 [lindex $rs 1]] 4.0]
set x [grid $x]
set y [grid [expr {$lower_rail - [lindex [lindex $rs 1] 1]}]]
place [lindex $rs 0] $x $y
set top_pad [expr {$y + [lindex [lindex $rs 1] 3] - 1.645}]
set bottom_pad [expr {$y + [lindex [lindex $rs 1] 1] + 1.645}]
paintbox m1 [expr {$x - 0.945}] [expr {$top_pad - 0.3}] [expr {$x + 0.945}] [expr {$top_pad + 0.3}]
paintbox m1 [expr {$x - 0.945}] [expr {$bottom_pad - 0.3}] [expr {$x + 0.945}] [expr {$bottom_pad + 0.3}]
stub VC [expr {$x - 0.945}] $top_pad
stub VC0 [expr {$x + 0.945}] $bottom_pad
set ring [lindex $rref 1]
set x [next [list 0 $ring] 1.5]
set x [grid $x]
set y [grid [expr {$lower_rail - [lindex $ring 1]}]]
place [lindex $rref 0] $x $y
set top_pad [expr {$y + [lindex $ring 3] - 1.645}]
set bottom_pad [expr {$y + [lindex $ring 1] + 1.645}]
stub R0 $x $top_pad
paintbox m1 [expr {$x - 0.15}] $lower_rail [expr {$x + 0.15}] $bottom_pad
set nmos_end $cursor

# Draw follower capacitor XCM, top plate on metal4
set ring [lindex $cap 1]
set x [next [list 0 $ring] 2.0]
set x [grid $x]
set y [grid [expr {-4.5 - [lindex $ring 3]}]]
place [lindex $cap 0] $x $y
set plate_top [expr {$y + [lindex $ring 3]}]
# Keep the metal3 of the top plate 1.4 um clear of the bottom plate.
paintbox m4 [expr {$x - 1.5}] [expr {$y + 1.5}] [expr {$x - 0.5}] [expr {$plate_top + 2.0}]
box [um [expr {$x - 1.16}]] [um [expr {$plate_top + 1.5}]] [um [expr {$x - 0.84}]] [um [expr {$plate_top + 1.82}]]
sky130::via3_draw
paintbox m3 [expr {$x - 1.15}] [expr {$plate_top + 1.45}] [expr {$x - 0.85}] $track(XF)
via2 [expr {$x - 1.0}] $track(XF)
lappend stubs [list XF [expr {$x - 1.0}] [expr {$plate_top + 1.45}] $track(XF)]
paintbox m3 [expr {$x + 2.2}] [expr {$plate_top - 0.3}] [expr {$x + 2.5}] $track(VC0)
via2 [expr {$x + 2.35}] $track(VC0)
lappend stubs [list VC0 [expr {$x + 2.35}] $plate_top $track(VC0)]

# Drop the lower rails to the channel
paintbox m1 [expr {$row_start - 1.5}] [expr {$lower_rail - 0.2}] $pmos_end [expr {$lower_rail + 0.2}]
stub VBAT [expr {$row_start - 1.2}] $lower_rail
paintbox m1 [expr {$nmos_start - 1.5}] [expr {$lower_rail - 0.2}] $nmos_end [expr {$lower_rail + 0.2}]
stub VSS [expr {$nmos_start - 1.2}] $lower_rail

# Check that no two stubs meet
puts "isense_core: checking stubs"
set clashes 0
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] net1 x1 low1 high1
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.64 && $low1 < $high2 + 0.5 && $low2 < $high1 + 0.5} {
            puts "isense_core: stubs of $net1 and $net2 meet at x = $x1 and $x2"
            incr clashes
        }
    }
}

# Draw the tracks and label the ports
# Neighbouring stubs of one net are joined on metal3 at the track, which clears their spacing.
puts "isense_core: channel"
foreach net $tracks {
    set places {}
    foreach item $stubs {
        if {[lindex $item 0] eq $net} { lappend places [lindex $item 1] }
    }
    set places [lsort -real $places]
    for {set i 1} {$i < [llength $places]} {incr i} {
        set left [lindex $places [expr {$i - 1}]]
        set right [lindex $places $i]
        if {$right - $left < 1.0} {
            paintbox m3 $left [expr {$track($net) - 0.165}] $right [expr {$track($net) + 0.165}]
        }
    }
}
set ports {VBAT VDD VSS SW GP VE VC VC0 CMP IB}
foreach net $tracks {
    set low 1e9
    set high -1e9
    foreach item $stubs {
        if {[lindex $item 0] eq $net} {
            set low [expr {min($low, [lindex $item 1])}]
            set high [expr {max($high, [lindex $item 1])}]
        }
    }
    if {$net in $ports} {
        set low [expr {min($low, 0.0)}]
    }
    set half [expr {$net in {VDD VSS VBAT} ? 0.2 : 0.15}]
    paintbox m2 [expr {$low - 0.3}] [expr {$track($net) - $half}] [expr {$high + 0.3}] [expr {$track($net) + $half}]
    if {$net in $ports} {
        paintbox m2 [expr {$low - 0.3}] [expr {$track($net) - $half}] [expr {$low - 0.1}] [expr {$track($net) + $half}]
        label $net c metal2
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# Write the GDS unless stubs clash
if {$clashes > 0} {
    puts "isense_core: $clashes stub clashes, no GDS written"
    exit 1
}
puts "isense_core: writing $out/isense_core.gds"
select top cell
gds write $out/isense_core.gds
quit -noprompt
