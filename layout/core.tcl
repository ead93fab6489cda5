# Draw the core from the kit's device generators and write build/core.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
set gdsfile $root/build/core.gds

# GEOMETRY
set device_gap 0.6      ;# between device boxes inside one guard ring
set resistor_gap 0.3     ;# resistor implants overlap, so EXTBlock has no gaps
set group_gap 4.0       ;# between the guard rings of two groups
set ring_margin(psub) 0.9
set ring_margin(hvpsub) 1.1
set ring_margin(nwell) 0.9
set ring_margin(hvnwell) 1.1
set ring_margin(rpsub) 1.0
set ring_margin(rnwell) 1.0
set ring_margin(mim) 0.0
set track_pitch 0.6     ;# Metal3 tracks, 0.2 wide
set track_space 0.4
set channel_edge 0.6
set trunk_pitch 0.5     ;# Metal4 trunk positions, 0.2 wide
set trunk_space 2.0     ;# least distance between two trunks that overlap
set quiet_space 5.0
# Bias and high-impedance nets get empty tracks beside them and trunks well
# apart: with tracks packed, 18 fF from the shaper onto r.vbp and 5 fF from
# CLKB onto PBIAS threw the V-to-I loop into a limit cycle at the ring's rate.
set quiet_nets {
    PBIAS IRING VCT VREF v.NBIAS v.RS v.START v.SENSE v.DELAY v.PBI v.TAIL
    v.OTAD v.OTAO v.VR v.VDIV v.FD r.vbp r.pcopy s.TAIL s.DA s.OUT s.STOP s.HA s.HB
}
# RS must follow VDDA through the 16 Mohm XRREF, so its trunk runs down the
# west edge, beside XMP2, XMSB and the first XRREF piece.
set west_trunks {v.RS}
# The comparator's high-impedance nets slew on nA, so their trunks are placed
# ahead of the rest, at the middle of their pins.
set first_trunks {s.OUT s.STOP}
set ring_nodes {r.n1 r.n2 r.n3 r.n4 r.n5 r.s1 r.s2}
set slow_nets {
    r.n1 r.n2 r.n3 r.n4 r.n5 PBIAS BIASOK v.NBIAS v.RS v.START v.SENSE v.DELAY
    v.STARTB v.DELAYB s.OUT s.STOP
}

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {level x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    kitvia $level
}

# The kit's via procedures read the box in internal units.
proc kitvia {level} {
    units internal
    sg13g2::via${level}_draw
    units microns
}

# One generated cell for each type and size, with its box and pin offsets.
proc cellof {type params} {
    set key "$type $params"
    if {[info exists ::cellcache($key)]} {
        return $::cellcache($key)
    }
    set full [dict merge [sg13g2::${type}_defaults] $params]
    catch {set full [sg13g2::${type}_check $full]}
    set name [magic::gencell_makecell sg13g2::$type {*}$full]
    load $name
    select top cell
    set ::cellbox($name) [box values]
    switch -glob $type {
        sg13_* {set labels {D S G}}
        rhigh - rppd {set labels {R1 R2}}
        cap_* {set labels {}}
    }
    foreach label $labels {
        findlabel $label
        set ::cellpin($name,$label) [lrange [box values] 0 1]
    }
    set ::cellcache($key) $name
    return $name
}

# FLOORPLAN DATA
# Rows run from the top down. A row holds groups, each in its own guard
# ring, and a group holds devices from left to right.
set rowcount 0
set groupcount 0
set devcount 0

proc row {} {
    incr ::rowcount
    set ::rowgroups($::rowcount) {}
}

# A flipped group has its gate contacts on top, so gates strap up and
# sources and drains down.
proc group {kind supply {flip 0}} {
    incr ::groupcount
    lappend ::rowgroups($::rowcount) $::groupcount
    set ::groupkind($::groupcount) $kind
    set ::groupsupply($::groupcount) $supply
    set ::groupflip($::groupcount) $flip
    set ::groupdevs($::groupcount) {}
}

proc device {type params nets} {
    incr ::devcount
    lappend ::groupdevs($::groupcount) $::devcount
    set ::devtype($::devcount) $type
    set ::devparams($::devcount) $params
    set ::devnets($::devcount) $nets
}

array set fet_type {
    lvn sg13_lv_nmos lvp sg13_lv_pmos hvn sg13_hv_nmos hvp sg13_hv_pmos
}

# Transistor with its nets as drain, gate and source.
proc fet {kind w l nets} {
    lassign $nets drain gate source
    set flip $::groupflip($::groupcount)
    device $::fet_type($kind) [list w $w l $l nf 1 guard 0 topc $flip botc [expr {!$flip}] \
        viasrc 0 viadrn 0 viagate 0] \
        [list D $drain G $gate S $source]
}

# Dummy shorted to the ring's supply.
proc dummy {kind w l} {
    set supply $::groupsupply($::groupcount)
    fet $kind $w $l [list $supply $supply $supply]
}

# Common-centroid array of unit devices: pattern letters index the nets.
proc array_of {kind w l pattern netsets} {
    dummy $kind $w $l
    foreach letter [split $pattern ""] {
        fet $kind $w $l [dict get $netsets $letter]
    }
    dummy $kind $w $l
}

proc resistor {l top bottom {type rhigh}} {
    device $type [list w 0.5 l $l guard 0 bar 0] [list R1 $top R2 $bottom]
}

# Series chain of straight pieces, alternating the end that joins the next.
proc chain_piece {index count l from to prefix {type rhigh}} {
    set lower [expr {$index == 0 ? $from : "$prefix.$index"}]
    set upper [expr {$index == $count - 1 ? $to : "$prefix.[expr {$index + 1}]"}]
    if {$index % 2 == 0} {
        resistor $l $lower $upper $type
    } else {
        resistor $l $upper $lower $type
    }
}

proc mim {w l top} {
    device cap_cmim [list w $w l $l] [list T $top B VSS]
}

# CORE HEADER
set hdr_wn 0.6
set hdr_wp 1.2
set hdr_wnand 0.6
set hdr_l 0.45

# V-TO-I CONVERTER
set vtoi_mirror_w 2.0          ;# XMMD and XMMO as two units each
set vtoi_mirror_l 8.0
set vtoi_pair_w 1.0            ;# XMIA and XMIB as two units each
set vtoi_pair_l 4.0
set vtoi_load_w 0.3            ;# XMLA and XMLB as two units each, over two rows
set vtoi_load_l 28.0
set vtoi_tail_count 10
set vtoi_bias_units 1          ;# XMBN and XMBP units
set vtoi_cpbi 4.5
set vtoi_ref_pieces 80         ;# XRREF, 20 segments of 270 um
set vtoi_ref_length 5400.0
set vtoi_div_pieces 10         ;# each of XRD1 to XRD5, 5 segments of 123 um
set vtoi_div_length 615.0
set vtoi_set_type rppd
set vtoi_set_pieces 25         ;# XRSET, 16 segments of 100 um
set vtoi_set_length 1600.0
set vtoi_cst 2.0

# STOP COMPARATOR
set stop_pair_w 1.0            ;# XMA and XMB as two units each
set stop_pair_l 4.0
set stop_load_w 0.25           ;# XMLA and XMLB as two units each, over two rows
set stop_load_l 16.0
set stop_tail_count 3
set stop_pullup_count 2          ;# XMCP and XMCP2

# RING
set ring_copy_w 2.0            ;# hv starving copies, XNS0 as two units
set ring_copy_l 2.0
set ring_pull_w 5.0
set ring_pull_l 1.0
set ring_cap_w 4.0
set ring_cap_l 3.5
set ring_shaper_x 42.0
set ring_first 7.0
set ring_pitch 7.0             ;# stage columns
set ring_switch_w 2.0         ;# XPkW, XNkW and XN1R

# ROWS
# Reference and start-up: the VDDA PMOS strap their gates up, so that their
# drains meet the NMOS drains of the next row in the channel between the two
# rows. Each start-up node's devices sit one above the other.
row
group hvnwell VDDA 1
fet hvp 0.3 4.0 {v.NBIAS v.START VDDA}

group nwell VDDA 1
fet lvp 0.3 1.0 {v.STARTB v.START VDDA}
fet lvp 1.0 1.0 {v.START PBIAS VDDA}
fet lvp 1.5 1.0 {v.SENSE PBIAS v.RS}
fet lvp 4.0 1.0 {v.NBIAS PBIAS v.RS}
fet lvp 0.5 1.0 {PBIAS PBIAS VDDA}
fet lvp 0.5 1.0 {v.DELAY PBIAS VDDA}
fet lvp 0.5 1.0 {v.DELAY PBIAS VDDA}
fet lvp 0.3 1.0 {v.DELAYB v.DELAY VDDA}
fet lvp 0.6 1.0 {BIASOK v.DELAYB VDDA}

for {set unit 0} {$unit < $stop_tail_count} {incr unit} {
    fet lvp 0.5 1.0 {s.TAIL PBIAS VDDA}
}
fet lvp 0.5 2.2 {s.HA PBIAS VDDA}
fet lvp 0.5 2.2 {s.HB PBIAS VDDA}
fet lvp 0.3 0.5 {s.DA s.GO s.HA}
fet lvp 0.3 0.5 {s.OUT s.GOB s.HB}
for {set unit 0} {$unit < $stop_pullup_count} {incr unit} {
    fet lvp 0.5 1.0 {s.STOP PBIAS VDDA}
}
array_of lvp $stop_pair_w $stop_pair_l ABBA {
    A {s.DA VCT s.TAIL} B {s.OUT VREF s.TAIL}
}
fet lvp 0.3 10.0 {s.KICK VSS VDDA}

group hvnwell VDD 1
fet hvp $hdr_wp $hdr_l {ENB EN VDD}
fet hvp $hdr_wp $hdr_l {ENI ENB VDD}
fet hvp $hdr_wnand $hdr_l {HALT ENI VDD}
fet hvp $hdr_wnand $hdr_l {HALT RUN VDD}

# Start-up NMOS and MIMs, BIASOK chain, comparator logic and header NMOS
row
group hvpsub VSS 1
fet hvn 0.3 0.5 {v.STARTB v.START VSS}

group mim VSS
mim $vtoi_cst $vtoi_cst v.START
mim 2.6 2.6 PBIAS

group psub VSS
fet lvn 0.5 4.0 {v.START v.SENSE VSS}
fet lvn 0.5 4.0 {v.SENSE v.SENSE VSS}

group hvpsub VSS
fet hvn 0.3 0.5 {v.DELAY v.STARTB VSS}
fet hvn 1.0 1.0 {VSS v.DELAY VSS}
fet hvn 0.3 0.5 {v.DELAYB v.DELAY VSS}

group psub VSS
fet lvn 0.3 0.13 {BIASOK v.DELAYB VSS}

group hvnwell VDDA
fet hvp 0.3 0.5 {s.RUNB BIASOK VDDA}
fet hvp 0.3 0.5 {s.RUNB s.GO VDDA}
fet hvp 1.0 0.5 {RUN s.RUNB VDDA}
fet hvp 0.3 0.5 {s.GOB s.GO VDDA}
fet hvp 0.3 0.5 {s.GO s.STOP VDDA}
fet hvp 0.3 0.5 {s.STOP BIASOK VDDA}
fet hvp 0.3 0.5 {s.DA s.KICK VDDA}

# XMCN sits between the two devices of the inverter it drives, under XMB and
# above XMLB, so that STOP and OUT stay short. In row 3 it gave them 10 and
# 15 fF of wiring, and RUN fell 4 to 6 us late at tt.
group psub VSS 1
fet lvn 0.3 4.0 {s.STOP s.OUT s.SINK}
fet lvn 0.5 0.13 {s.SINK BIASOK VSS}

group hvpsub VSS
fet hvn 0.3 0.5 {s.GO s.STOP VSS}
fet hvn 0.3 0.5 {s.GOB s.GO VSS}
fet hvn 0.6 0.5 {s.NAND BIASOK VSS}
fet hvn 0.6 0.5 {s.RUNB s.GO s.NAND}
fet hvn 0.5 0.5 {RUN s.RUNB VSS}
fet hvn $hdr_wn $hdr_l {ENB EN VSS}
fet hvn $hdr_wn $hdr_l {ENI ENB VSS}
fet hvn $hdr_wnand $hdr_l {HALT ENI hdr.TMID}
fet hvn $hdr_wnand $hdr_l {hdr.TMID RUN VSS}

group mim VSS
mim 3.7 3.7 s.KICK

# Reference mirror below the reference PMOS; comparator loads
row
group psub VSS
device align {x 16.0} {}
fet lvn 0.5 8.0 {v.NBIAS v.NBIAS VSS}
fet lvn 0.5 8.0 {PBIAS v.NBIAS VSS}
for {set unit 0} {$unit < $vtoi_bias_units} {incr unit} {
    fet lvn 0.5 8.0 {v.PBI v.NBIAS VSS}
}

group psub VSS
array_of lvn $stop_load_w $stop_load_l ABBA {
    A {s.DA s.DA VSS} B {s.OUT s.DA VSS}
}

# rhigh and rppd: the reference resistor over its VDDA well, the divider and RSET
row
group rnwell VDDA
set piece [expr {$vtoi_ref_length / $vtoi_ref_pieces}]
for {set index 0} {$index < $vtoi_ref_pieces} {incr index} {
    chain_piece $index $vtoi_ref_pieces $piece v.RS VDDA v.rref
}
group rpsub VSS
set piece [expr {$vtoi_div_length / $vtoi_div_pieces}]
set taps {VCT v.D1 v.D2 v.D3 v.VDIV v.FOOT}
for {set index 0} {$index < $vtoi_div_pieces} {incr index} {
    for {set segment 0} {$segment < 5} {incr segment} {
        chain_piece $index $vtoi_div_pieces $piece [lindex $taps $segment] \
            [lindex $taps [expr {$segment + 1}]] v.rd$segment
    }
}
group rpsub VSS
set piece [expr {$vtoi_set_length / $vtoi_set_pieces}]
for {set index 0} {$index < $vtoi_set_pieces} {incr index} {
    chain_piece $index $vtoi_set_pieces $piece v.VR VSS v.rset $vtoi_set_type
}

# LV PMOS on VDDI: OTA and IRING mirror
row
group mim VSS
mim $vtoi_cpbi $vtoi_cpbi v.PBI
group nwell VDDI
for {set unit 0} {$unit < $vtoi_bias_units} {incr unit} {
    fet lvp 0.5 1.0 {v.PBI v.PBI VDDI}
}
for {set unit 0} {$unit < $vtoi_tail_count} {incr unit} {
    fet lvp 0.5 1.0 {v.TAIL v.PBI VDDI}
}
array_of lvp $vtoi_pair_w $vtoi_pair_l ABBA {
    A {v.OTAD v.VDIV v.TAIL} B {v.OTAO v.VR v.TAIL}
}
array_of lvp $vtoi_mirror_w $vtoi_mirror_l ABBA {
    A {v.FD v.FD VDDI} B {IRING v.FD VDDI}
}

# RING STAGES
# Each stage takes one column through the PMOS, NMOS, MIM and starving copy
# rows, so that its node's wires stay short. The stages are folded (3 4 2 5 1),
# so that no node crosses more than two columns, and the shaper sits at the
# right beside stage 1, two columns from stage 5. The PMOS gates strap up, so
# that the drains of a stage meet between the rows; offsets put both switches
# and the MIM of a stage on one vertical line. The PMOS switch has its source
# and drain swapped, so that its node pin faces away from the pull-up.
proc column {stage offset} {
    set slot [lsearch {3 4 2 5 1} $stage]
    set x [expr {$stage eq "shaper" ? $::ring_shaper_x : $::ring_first + $slot * $::ring_pitch}]
    device align [list x [expr {$x + $offset}]] {}
}

row
group nwell VDDI 1
fet lvp 2.0 1.0 {r.vbp r.vbp VDDI}
fet lvp 0.3 0.13 {r.runb RUN VDDI}
foreach stage {3 4 2 5 1} previous {2 3 1 4 5} {
    column $stage 0
    fet lvp $ring_pull_w $ring_pull_l [list r.p$stage r.vbp VDDI]
    fet lvp $ring_switch_w 0.13 [list r.p$stage r.n$previous r.n$stage]
    if {$stage % 2 == 1} {
        fet lvp 0.3 0.13 [list r.n$stage RUN VDDI]
    }
}
column shaper 0
fet lvp 0.3 0.13 {r.s1 r.n5 r.ps}
fet lvp $ring_pull_w 1.0 {r.ps r.vbp VDDI}
fet lvp $ring_pull_w 1.0 {r.ps r.vbp VDDI}
fet lvp 0.3 0.5 {r.s2 r.s1 VDDI}
fet lvp 1.0 0.13 {CLKI r.s2 VDDI}
group nwell VDDA 1
fet lvp 1.0 0.13 {CLKB CLKI VDDA}
fet lvp 2.0 0.13 {CLK CLKB VDDA}

row
group psub VSS 1
fet lvn 1.0 0.13 {r.vbp RUN r.pcopy}
fet lvn 0.15 0.13 {r.runb RUN VSS}
column 3 3.72
fet lvn $ring_switch_w 0.13 {r.n3 r.n2 r.q3}
column 4 3.72
fet lvn $ring_switch_w 0.13 {r.n4 r.n3 r.q4}
fet lvn 0.15 0.13 {r.n4 r.runb VSS}
column 2 3.72
fet lvn $ring_switch_w 0.13 {r.n2 r.n1 r.q2}
fet lvn 0.15 0.13 {r.n2 r.runb VSS}
column 5 3.72
fet lvn $ring_switch_w 0.13 {r.n5 r.n4 r.q5}
column 1 3.72
fet lvn $ring_switch_w 0.13 {r.n1 r.n5 r.m1}
fet lvn $ring_switch_w 0.13 {r.m1 RUN r.q1}
column shaper 0
fet lvn 0.15 0.13 {r.s1 r.n5 r.qs}
fet lvn 0.15 0.13 {r.s1 r.runb VSS}
fet lvn 0.15 0.5 {r.s2 r.s1 VSS}
fet lvn 0.5 0.13 {CLKI r.s2 VSS}
group psub VSS
fet lvn 0.5 0.13 {CLKB CLKI VSS}
fet lvn 1.0 0.13 {CLK CLKB VSS}
fet lvn 0.3 0.13 {CLKI HALT VSS}
fet lvn 0.3 0.13 {CLK HALT VSS}

row
group mim VSS
foreach stage {3 4 2 5 1} {
    column $stage 1.27
    mim $ring_cap_w $ring_cap_l r.n$stage
}

# Starving copies at half the column pitch, each stage's copy under its own
# column, with the diode and the PMOS bias copy beside the centre.
row
group hvpsub VSS
set copy_nets {
    1 {r.q1 IRING VSS} 2 {r.q2 IRING VSS} 3 {r.q3 IRING VSS}
    4 {r.q4 IRING VSS} 5 {r.q5 IRING VSS} Q {r.qs IRING VSS}
    D {IRING IRING VSS} C {r.pcopy IRING VSS}
    - {VSS VSS VSS}
}
foreach unit [split -3-4D2C5-1QQ- ""] index {-1 0 1 2 3 4 5 6 7 8 9 10 11} {
    device align [list x [expr {$ring_first + 3.2 - 0.6 + $index * $ring_pitch / 2.0}]] {}
    fet hvn $ring_copy_w $ring_copy_l [dict get $copy_nets $unit]
}
group hvpsub VSS
fet hvn 1.0 0.45 {v.FOOT VDDI VSS}
group psub VSS
fet lvn 2.0 2.0 {v.FD v.OTAO v.VR}

# OTA loads, common centroid over two rows
row
group psub VSS
array_of lvn $vtoi_load_w $vtoi_load_l AB {
    A {v.OTAD v.OTAD VSS} B {v.OTAO v.OTAD VSS}
}
row
group psub VSS
array_of lvn $vtoi_load_w $vtoi_load_l BA {
    A {v.OTAD v.OTAD VSS} B {v.OTAO v.OTAD VSS}
}

# GENERATE CELLS
foreach dev [lsort -integer [array names devtype]] {
    if {$devtype($dev) ne "align"} {
        set devcell($dev) [cellof $devtype($dev) $devparams($dev)]
    }
}

# Device box with the MIM tabs and via stacks added.
proc devbox {dev} {
    lassign $::cellbox($::devcell($dev)) x1 y1 x2 y2
    if {$::devtype($dev) eq "cap_cmim"} {
        set y1 [expr {$y1 - 2.2}]
        set y2 [expr {$y2 + 2.8}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# PLACE
# Pass over the rows to find x positions and row heights, then place from
# the top down.
foreach rowindex [lsort -integer [array names rowgroups]] {
    set x 0.0
    set height 0.0
    foreach g $rowgroups($rowindex) {
        set kind $groupkind($g)
        set margin $ring_margin($kind)
        set gap [expr {[string match r* $kind] ? $resistor_gap : $device_gap}]
        if {$kind eq "mim"} {set gap 1.0}
        set x [expr {$x + $margin}]
        set groupx1($g) $x
        set tallest 0.0
        foreach dev $groupdevs($g) {
            # An align entry moves the next device to a fixed x in the row.
            if {$devtype($dev) eq "align"} {
                set x [expr {max($x, [dict get $devparams($dev) x])}]
                continue
            }
            lassign [devbox $dev] bx1 by1 bx2 by2
            set devx($dev) [expr {$x - $bx1}]
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
            set tallest [expr {max($tallest, $by2 - $by1)}]
        }
        set x [expr {$x - $gap}]
        set groupx2($g) $x
        set grouph($g) $tallest
        set x [expr {$x + $margin + $group_gap}]
        set height [expr {max($height, $tallest + 2 * $margin)}]
    }
    set rowheight($rowindex) [expr {$height + 1.0}]
    set rowwidth($rowindex) $x
    puts "row $rowindex: [format %.1f $x] um wide, [format %.1f $height] um high"
}

# Pins: each one is strapped up (D, S, R1, T, ring) or down (G, R2, B)
# on Metal2 to its net's Metal3 track in the channel on that side.
proc addpin {rowindex side net x y} {
    lappend ::pins($rowindex,$side) [list $net $x $y]
}

cellname create core
load core
box values 0 0 0 0

# Channel contents must be known before the rows are placed, so the pins are
# collected with the rows at y = 0 and moved down afterwards.
foreach rowindex [lsort -integer [array names rowgroups]] {
    set pins($rowindex,up) {}
    set pins($rowindex,down) {}
    foreach g $rowgroups($rowindex) {
        foreach dev $groupdevs($g) {
            if {$devtype($dev) eq "align"} {continue}
            set cell $devcell($dev)
            lassign [devbox $dev] bx1 by1 bx2 by2
            set devy($dev) [expr {-($by1 + $by2) / 2.0}]
            set nets $devnets($dev)
            if {$devtype($dev) eq "cap_cmim"} {
                lassign $cellbox($cell) cx1 cy1 cx2 cy2
                # A stage node's trunk lands on its MIM's via stack directly.
                set top [dict get $nets T]
                if {$top in $ring_nodes} {
                    set mimtap($top) $devx($dev)
                } else {
                    addpin $rowindex up $top $devx($dev) [expr {$devy($dev) + $cy2 + 1.8}]
                }
                addpin $rowindex down [dict get $nets B] $devx($dev) [expr {$devy($dev) + $cy1 - 1.3}]
                continue
            }
            foreach label [dict keys $nets] {
                lassign $cellpin($cell,$label) px py
                set side [expr {($label in {D S R1}) != $groupflip($g) ? "up" : "down"}]
                set px [expr {$devx($dev) + $px}]
                set py [expr {$devy($dev) + $py}]
                # Transistor pins leave the device on a Metal1 stub, so that no
                # via lands beside a narrow contact.
                if {[string match sg13_* $devtype($dev)]} {
                    set end [expr {$devy($dev) + ($side eq "up" ? $by2 + 0.35 : $by1 - 0.35)}]
                    lappend stubs($rowindex) [list $px $py $end]
                    set py $end
                }
                addpin $rowindex $side [dict get $nets $label] $px $py
            }
        }
        if {$groupkind($g) ne "mim"} {
            set margin $ring_margin($groupkind($g))
            set ringx1($g) [expr {$groupx1($g) - $margin}]
            # The ring joins its supply on the side of the sources.
            set ringedge($g) [expr {($groupflip($g) ? -1 : 1) * ($grouph($g) / 2.0 + $margin)}]
            addpin $rowindex [expr {$groupflip($g) ? "down" : "up"}] $groupsupply($g) $ringx1($g) $ringedge($g)
        }
    }
}

# Tracks: within a channel, nets whose spans do not overlap share a slot.
# Nets reaching more than one channel join on a Metal4 trunk.
set channels {}
foreach rowindex [lsort -integer [array names rowgroups]] {
    lappend channels [list $rowindex up] [list $rowindex down]
}
foreach channel $channels {
    lassign $channel rowindex side
    foreach pin $pins($rowindex,$side) {
        set net [lindex $pin 0]
        if {![info exists netchannels($net)] || [lsearch $netchannels($net) $channel] < 0} {
            lappend netchannels($net) $channel
        }
    }
}
# Each trunk is placed near the mean x of its pins, at the first free
# position, so that no two trunks run side by side for long.
set channelindex 0
foreach channel $channels {
    set channelorder($channel) $channelindex
    incr channelindex
}
set blocks {}
foreach rowindex [lsort -integer [array names rowgroups]] {
    foreach g $rowgroups($rowindex) {
        if {$groupkind($g) ne "mim"} {continue}
        foreach dev $groupdevs($g) {
            if {$devtype($dev) eq "align"} {continue}
            set order $channelorder([list $rowindex up])
            lappend blocks [list $devx($dev) $order [expr {$order + 1}] $trunk_space]
        }
    }
}
set trunknets {}
set westnets {}
set spanlist {}
foreach net [array names netchannels] {
    if {[llength $netchannels($net)] < 2} {
        continue
    }
    set orders [lmap channel $netchannels($net) {set channelorder($channel)}]
    set first [tcl::mathfunc::min {*}$orders]
    set last [tcl::mathfunc::max {*}$orders]
    lappend spanlist [list $net $first $last [expr {$last - $first}]]
}
# The ring's stage nodes are placed first, so that they get the positions next
# to their own pins, then the comparator's.
set ordered [lsort -integer -decreasing -index 3 [lsort -index 0 $spanlist]]
set ordered [concat \
    [lmap span $ordered {expr {[lindex $span 0] in $ring_nodes ? $span : [continue]}}] \
    [lmap span $ordered {expr {[lindex $span 0] in $first_trunks ? $span : [continue]}}] \
    [lmap span $ordered {expr {[lindex $span 0] in [concat $ring_nodes $first_trunks] ? [continue] : $span}}]]
foreach span $ordered {
    lassign $span net first last
    lappend trunknets $net
    if {$net in $west_trunks} {
        set trunkx($net) [expr {-1.5 - [llength $westnets] * $trunk_pitch}]
        lappend westnets $net
        continue
    }
    set xs {}
    foreach channel $netchannels($net) {
        lassign $channel rowindex side
        foreach pin $pins($rowindex,$side) {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
        }
    }
    set centre [expr {round([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0}]
    # A stage node's trunk drops from its own drains to its MIM; only the
    # gate tracks reach over to the next stage.
    if {$net in $ring_nodes} {
        set centre [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]
    }
    if {[info exists mimtap($net)]} {
        set centre $mimtap($net)
    }
    for {set step 0} {1} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
        if {$x < 0.5} {continue}
        set free 1
        set space [expr {$net in $quiet_nets ? $quiet_space : $trunk_space}]
        foreach block $blocks {
            lassign $block bx bfirst blast bspace
            if {abs($x - $bx) < max($space, $bspace) && $first <= $blast && $last >= $bfirst} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend blocks [list $x $first $last $space]
            set trunkx($net) $x
            if {[info exists mimtap($net)] && $x != $mimtap($net)} {
                error "trunk of $net misses its MIM"
            }
            break
        }
    }
}

foreach channel $channels {
    lassign $channel rowindex side
    set spans {}
    foreach net [lsort -unique [lmap pin $pins($rowindex,$side) {lindex $pin 0}]] {
        set xs [lmap pin $pins($rowindex,$side) {
            expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}
        }]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {[info exists trunkx($net)]} {
            set x1 [expr {min($x1, $trunkx($net) - 0.145)}]
            set x2 [expr {max($x2, $trunkx($net) + 0.145)}]
        }
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        lappend spans [list $net $x1 $x2]
    }
    # Slow nets take the slots nearest the row first, so that their straps
    # stay short, and they and the quiet nets keep the slots on either side
    # of their tracks free of other tracks. Each slot lists its tracks and
    # the spans kept free beside them.
    set slotspans {}
    set ordered [concat \
        [lsort -real -index 1 [lmap span $spans {expr {[lindex $span 0] in $slow_nets ? $span : [continue]}}]] \
        [lsort -real -index 1 [lmap span $spans {expr {[lindex $span 0] in $slow_nets ? [continue] : $span}}]]]
    foreach span $ordered {
        lassign $span net x1 x2
        set reach [expr {$net in $quiet_nets || $net in $slow_nets ? 1 : 0}]
        for {set slot 0} {1} {incr slot} {
            set free 1
            for {set near [expr {$slot - $reach}]} {$near <= $slot + $reach} {incr near} {
                if {$near < 0 || $near >= [llength $slotspans]} {continue}
                foreach used [lindex $slotspans $near] {
                    lassign $used u1 u2 kept
                    if {$near != $slot && $kept} {continue}
                    if {$u1 < $x2 + $track_space && $x1 < $u2 + $track_space} {
                        set free 0
                    }
                }
            }
            if {$free} {break}
        }
        for {set near [expr {$slot - $reach}]} {$near <= $slot + $reach} {incr near} {
            if {$near < 0} {continue}
            while {[llength $slotspans] <= $near} {lappend slotspans {}}
            lset slotspans $near [concat [lindex $slotspans $near] [list [list $x1 $x2 [expr {$near != $slot}]]]]
        }
        set trackslot($rowindex,$side,$net) $slot
        set trackspan($rowindex,$side,$net) [list $x1 $x2]
    }
    set slots($rowindex,$side) [llength $slotspans]
}

# Rows from the top down: upper channel, devices, lower channel.
set y 0.0
foreach rowindex [lsort -integer [array names rowgroups]] {
    set upper [expr {2 * $channel_edge + $slots($rowindex,up) * $track_pitch}]
    set lower [expr {2 * $channel_edge + $slots($rowindex,down) * $track_pitch}]
    set channeltop($rowindex,up) [expr {$y - $channel_edge}]
    set rowcentre($rowindex) [expr {$y - $upper - $rowheight($rowindex) / 2.0}]
    set channeltop($rowindex,down) [expr {$y - $upper - $rowheight($rowindex) - $channel_edge}]
    set y [expr {$y - $upper - $rowheight($rowindex) - $lower}]
}
set bottom $y

# Slots count from the row outwards on both sides.
proc tracky {rowindex side net} {
    set slot $::trackslot($rowindex,$side,$net)
    if {$side eq "up"} {
        set slot [expr {$::slots($rowindex,up) - 1 - $slot}]
    }
    return [expr {$::channeltop($rowindex,$side) - 0.1 - $slot * $::track_pitch}]
}

# DEVICES
foreach rowindex [lsort -integer [array names rowgroups]] {
    set yc $rowcentre($rowindex)
    foreach g $rowgroups($rowindex) {
        foreach dev $groupdevs($g) {
            if {$devtype($dev) eq "align"} {continue}
            set cell $devcell($dev)
            set x $devx($dev)
            set y [expr {$yc + $devy($dev)}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [snap $x] [snap $y]
            if {$devtype($dev) eq "cap_cmim"} {
                lassign $cellbox($cell) cx1 cy1 cx2 cy2
                # Top plate up to TopMetal1, then down a via stack to Metal2.
                set ty [expr {$y + $cy2 + 1.8}]
                if {[dict get $devnets($dev) T] in $ring_nodes} {
                    lappend trunkys([dict get $devnets($dev) T]) $ty
                }
                rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$ty + 0.7}]
                box values [snap [expr {$x - 0.31}]] [snap [expr {$ty - 0.31}]] \
                    [snap [expr {$x + 0.31}]] [snap [expr {$ty + 0.31}]]
                kitvia 5
                via 4 $x $ty
                rect m4 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
                via 3 $x $ty
                rect m3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
                via 2 $x $ty
                rect m2 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
                # Bottom plate out on a Metal5 tab.
                set by [expr {$y + $cy1 - 1.3}]
                rect m5 [expr {$x - 0.4}] [expr {$by - 0.4}] [expr {$x + 0.4}] [expr {$y + $cy1 + 0.5}]
                via 4 $x $by
                rect m4 [expr {$x - 0.25}] [expr {$by - 0.25}] [expr {$x + 0.25}] [expr {$by + 0.25}]
                via 3 $x $by
                rect m3 [expr {$x - 0.25}] [expr {$by - 0.25}] [expr {$x + 0.25}] [expr {$by + 0.25}]
                via 2 $x $by
                rect m2 [expr {$x - 0.25}] [expr {$by - 0.25}] [expr {$x + 0.25}] [expr {$by + 0.25}]
            }
        }
        # Guard ring, drawn on the contact centre lines.
        set kind $groupkind($g)
        if {$kind eq "mim"} {continue}
        set margin $ring_margin($kind)
        set half [expr {$grouph($g) / 2.0 + $margin}]
        box values [snap $ringx1($g)] [snap [expr {$yc - $half}]] \
            [snap [expr {$groupx2($g) + $margin}]] [snap [expr {$yc + $half}]]
        switch $kind {
            psub - rpsub {sg13g2::subconn_guard_draw}
            hvpsub {sg13g2::hvsubconn_guard_draw}
            nwell - rnwell {sg13g2::nwell_draw}
            hvnwell {sg13g2::hvnwell_draw}
        }
        set edge [expr {$yc + $ringedge($g)}]
        box values [snap [expr {$ringx1($g) - 0.15}]] [snap [expr {$edge - 0.15}]] \
            [snap [expr {$ringx1($g) + 0.15}]] [snap [expr {$edge + 0.15}]]
        paint m1
        via 1 $ringx1($g) $edge
    }
}

# STUBS, STRAPS AND TRACKS
foreach rowindex [array names stubs] {
    set yc $rowcentre($rowindex)
    foreach stub $stubs($rowindex) {
        lassign $stub px py end
        rect m1 [expr {$px - 0.08}] [expr {$yc + min($py, $end)}] \
            [expr {$px + 0.08}] [expr {$yc + max($py, $end)}]
        via 1 $px [expr {$yc + $end}]
    }
}
foreach channel $channels {
    lassign $channel rowindex side
    set yc $rowcentre($rowindex)
    foreach pin $pins($rowindex,$side) {
        lassign $pin net px py
        set py [expr {$py + $yc}]
        set ty [tracky $rowindex $side $net]
        rect m2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.1}] \
            [expr {$px + 0.1}] [expr {max($py, $ty) + 0.1}]
        via 2 $px $ty
    }
    foreach key [array names trackslot $rowindex,$side,*] {
        set net [lindex [split $key ,] 2]
        set ty [tracky $rowindex $side $net]
        lassign $trackspan($key) x1 x2
        rect m3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        if {[info exists trunkx($net)]} {
            via 3 $trunkx($net) $ty
            lappend trunkys($net) $ty
        }
    }
}

# WIRE LENGTHS
# Tracks and trunks of the slow nets, for the log.
foreach net $slow_nets {
    set length 0.0
    foreach key [array names trackspan *,$net] {
        lassign $trackspan($key) x1 x2
        set length [expr {$length + $x2 - $x1}]
    }
    if {[info exists trunkys($net)]} {
        set length [expr {$length + [tcl::mathfunc::max {*}$trunkys($net)] - [tcl::mathfunc::min {*}$trunkys($net)]}]
    }
    puts "wire $net [format %.1f $length] um"
}

# TRUNKS AND PORT LABELS
foreach net $trunknets {
    set y1 [tcl::mathfunc::min {*}$trunkys($net)]
    set y2 [tcl::mathfunc::max {*}$trunkys($net)]
    rect m4 [expr {$trunkx($net) - 0.1}] [expr {$y1 - 0.145}] \
        [expr {$trunkx($net) + 0.1}] [expr {$y2 + 0.145}]
}
foreach port {VCT VREF EN CLK CLKI RUN HALT ENI ENB VDDA VDDI VDD VSS} {
    if {[info exists trunkx($port)]} {
        set x [snap $trunkx($port)]
        set y [snap [tcl::mathfunc::max {*}$trunkys($port)]]
        box values $x $y $x $y
        label $port c m4
    } else {
        set key [lindex [array names trackslot *,$port] 0]
        lassign [split $key ,] rowindex side
        set x [snap [expr {[lindex $trackspan($key) 0] + 0.2}]]
        set y [snap [tracky $rowindex $side $port]]
        box values $x $y $x $y
        label $port c m3
    }
}

# OUTPUT
select top cell
puts "core: [box values]"
file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
