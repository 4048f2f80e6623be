# volcas_integrator layout from the kit's device generators; run by make layout from the project root

# sizes
set follower_w 90
set follower_l 0.5
set follower_nf 10
set source_w 2
set source_l 1
set source_units 6
set bias_switch_w 8
set write_near_w 48
set write_far_w 8
set stack_near_w 2
set stack_far_w 1
set cap_unit_w 15.65
set vtcm_cap_w 44
set delay_cap_w 5

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set ports {tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set hvt sky130_fd_pr__pfet_01v8_hvt
set mimcap sky130_fd_pr__cap_mim_m3_1

# device list
set devices {}
set row_tag logic
set serial 0

proc mos {name model d g s b w l {nf 1}} {
    global devices row_tag serial
    if {$name eq ""} {set name M[incr serial]}
    lappend devices [dict create name $name kind mos model $model w $w l $l nf $nf \
        nets [list $d $g $s $b] row $row_tag]
}

proc mim {name top bottom w l} {
    global devices row_tag serial
    if {$name eq ""} {set name C[incr serial]}
    lappend devices [dict create name $name kind mim w $w l $l nets [list $top $bottom] row $row_tag]
}

proc inv {tag a y {wn 0.42} {wp 0.84} {ln 0.15} {lp 0.15}} {
    global nfet hvt
    mos MP$tag $hvt $y $a vdda vdda $wp $lp
    mos MN$tag $nfet $y $a vss vss $wn $ln
}

proc nand {tag inputs y {wp 0.84} {lp 0.15}} {
    global nfet hvt
    set k 0
    foreach a $inputs {mos MP${tag}_[incr k] $hvt $y $a vdda vdda $wp $lp}
    set top $y
    set k 0
    foreach a $inputs {
        incr k
        set bottom [expr {$k == [llength $inputs] ? "vss" : "${y}_m[expr {$k > 1 ? $k - 1 : ""}]"}]
        mos MN${tag}_$k $nfet $top $a $bottom vss 0.84 0.15
        set top $bottom
    }
}

proc nor {tag inputs y} {
    global nfet hvt
    set wp [expr {0.84 * [llength $inputs]}]
    set top vdda
    set k 0
    foreach a $inputs {
        incr k
        set bottom [expr {$k == [llength $inputs] ? $y : "${y}_s$k"}]
        mos MP${tag}_$k $hvt $bottom $a $top vdda $wp 0.15
        set top $bottom
    }
    set k 0
    foreach a $inputs {mos MN${tag}_[incr k] $nfet $y $a vss vss 0.42 0.15}
}

# input buffers
foreach {port inverted buffered} {int_en en_b en bias_en bias_b bias int_ph ph_b ph int_rst rst_b rst pd_a pd_b pd} {
    inv $inverted $port $inverted
    inv $buffered $inverted $buffered
}

# break-before-make delays
foreach {stage source delayed} {dl1 en d1 dl2 d1 d2 dl3 d2 d3 dl4 d3 d4 dl5 ph phd} {
    inv ${stage}_x $source ${stage}_x 0.42 1.26 1 1
    mim "" ${stage}_x vss $delay_cap_w $delay_cap_w
    inv $stage ${stage}_x $delayed
}
inv phd_b phd phd_b

# write, input, park and bias enables
nor run {rst pd} run
inv hold run hold
nand wf_b {en d3 run} wf_b
inv wf wf_b wf
nand wn_b {d2 d3 run} wn_b
inv wn wn_b wn
foreach {phase select} {e ph_b o ph} {
    nand wf${phase}_b [list wf $select] wf${phase}_b 0.84 0.5
    nand wn${phase}_b [list wn $select] wn${phase}_b 2 0.15
}
nand ino_b {d3 ph_b run} ino_b
inv ino ino_b ino
nand ine_b {d3 ph run} ine_b
inv ine ine_b ine
nor park {en d4} park
nor bon_n {bias d4} bon_n
nor bon {bon_n pd} bon
nor bias_off {bon pd} bias_off

# stack and reset enables
nor sto_n {ph phd hold} sto_n
inv sto_b sto_n sto_b
inv sto sto_b sto
nor ste_n {ph_b phd_b hold} ste_n
inv ste_b ste_n ste_b
inv ste ste_b ste
nor rstv {rst_b pd} rstv

# Capacitor row, each capacitor in two units mirrored about the row centre.
# Grounded metal3 and metal4 strips between the units and at both ends give
# every unit the same surroundings and keep the plates of neighbours apart.
set row_tag caps
foreach cap {co1 ce1 co2 ce2 ce2 co2 ce1 co1} {
    lappend devices [dict create name shield_$cap kind shield l $cap_unit_w nets vss row caps]
    mim "" ${cap}_f ${cap}_n $cap_unit_w $cap_unit_w
}
lappend devices [dict create name shield_end kind shield l $cap_unit_w nets vss row caps]

set plates {co1 {tp fp sto out_a1 out_b1 o} ce1 {tn fn ste out_a1 out_b1 e}
            co2 {tn fn sto out_b2 out_a2 o} ce2 {tp fp ste out_b2 out_a2 e}}

# near-plate reset and power-down clamps
set row_tag plate
foreach cap {co1 ce1 co2 ce2} {
    mos "" $nfet ${cap}_n rstv vtcm vss 0.42 0.15
    mos "" $nfet ${cap}_n pd vss vss 0.42 0.15
}

# Stack switches, input chopper and the fp, fn clamps. The tp and fp devices
# come first and the tn and fn devices mirror them, so each stacked node gets
# a track of the same length as its twin.
foreach {cap wiring} $plates {
    lassign $wiring near far enable
    dict set stack_near $cap [list ${cap}_n $enable $near]
    dict set stack_far $cap [list ${cap}_f $enable $far]
}
proc stack_switch {which cap} {
    global nfet stack_near_w stack_far_w stack_near stack_far
    lassign [dict get [set stack_$which] $cap] plate enable node
    mos "" $nfet $plate $enable $node vss [set stack_${which}_w] 0.15
}
# Each far plate's devices in one group: write switch, stack switch and
# both clamps, in mirrored order on the n side. The far-plate spine drops
# onto the stack switch, Mfar_<cap>.
proc far_group {cap order} {
    global plates nfet lvt write_far_w stack_far_w
    lassign [dict get $plates $cap] near far enable near_writer far_writer phase
    foreach role $order {
        switch $role {
            write {mos "" $lvt ${cap}_f wf${phase}_b $far_writer $far_writer $write_far_w 0.35 2}
            stack {mos Mfar_$cap $nfet ${cap}_f $enable $far vss $stack_far_w 0.15}
            reset {mos "" $nfet ${cap}_f rstv vtcm vss 0.42 0.15}
            off {mos "" $nfet ${cap}_f pd vss vss 0.42 0.15}
        }
    }
}
proc chopper {follower phase node} {
    global nfet
    mos "" $nfet g_$follower [expr {$phase eq "odd" ? "ino" : "ine"}] $node vss 0.42 0.15
}
stack_switch near co1
stack_switch near ce2
chopper b1 even tp
far_group co1 {write stack reset off}
far_group ce2 {write stack reset off}
chopper a1 odd fp
chopper a2 odd fp
chopper b2 even fp
mos Mclamp_fp $nfet fp pd vss vss 0.42 0.15
mos Mclamp_fn $nfet fn pd vss vss 0.42 0.15
chopper b2 odd fn
chopper a2 even fn
chopper a1 even fn
far_group ce1 {off reset stack write}
far_group co2 {off reset stack write}
chopper b1 odd tn
stack_switch near co2
stack_switch near ce1

# One row for each buffer: the write switches that the buffer drives, its
# clamps, the followers in two units each as a b b a with a dummy at both
# ends, then the current-source units interleaved between the bias switches.
# Every follower unit has its own well on its source.
if {$follower_nf % 2} {error "follower_nf must be even, each follower is drawn as two units"}
set unit_w [expr {$follower_w / 2.0}]
set unit_nf [expr {$follower_nf / 2}]
set dummy_w [expr {2.0 * $follower_w / $follower_nf}]
foreach {a b written} {a1 b1 {co1 ce1} a2 b2 {co2 ce2}} {
    set row_tag buffer_$a
    foreach cap $written {
        lassign [dict get $plates $cap] near far enable near_writer far_writer phase
        mos "" $lvt ${cap}_n wn${phase}_b $near_writer $near_writer $write_near_w 0.35 4
    }
    foreach follower [list $a $b] {
        mos "" $nfet g_$follower park vtcm vss 0.42 0.15
        mos "" $nfet g_$follower pd vss vss 0.42 0.15
        mos "" $nfet out_$follower pd vss vss 0.42 0.15
        mos "" $nfet cs_$follower pd vss vss 0.42 0.15
    }
    mos "" $lvt vdda vdda vdda vdda $dummy_w $follower_l 2
    foreach follower [list $a $b $b $a] {
        mos "" $lvt vss g_$follower out_$follower out_$follower $unit_w $follower_l $unit_nf
    }
    mos "" $lvt vdda vdda vdda vdda $dummy_w $follower_l 2
    mos "" $lvt out_$a bias_off cs_$a cs_$a $bias_switch_w 0.35 2
    for {set k 0} {$k < $source_units} {incr k} {
        foreach follower [expr {$k % 2 ? [list $b $a] : [list $a $b]}] {
            mos "" $pfet cs_$follower vbp vdda vdda $source_w $source_l
        }
    }
    mos "" $lvt out_$b bias_off cs_$b cs_$b $bias_switch_w 0.35 2
}

# vtcm reservoir, at the end of the logic rows to keep the plate row low
set row_tag logic
mim "" vtcm vss $vtcm_cap_w $vtcm_cap_w

# geometry helpers, in um on the 5 nm grid
proc um {v} {return [format %.3fum [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

# Generated cells are cached by their parameters, because the generator
# names a cell by a hash and would draw a duplicate otherwise.
array set made {}
proc device_cell {device params} {
    global made
    set key "$device $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$device {*}$params]
    }
    return $made($key)
}

# MOS placement, pins face south: drain at mid-height, source bar below the
# fingers, gate bar on top, bulk on the bottom side of the guard ring.
set gate_contact 0.405
set guard_x 0.85
set guard_y 0.8

proc mos_geometry {w l nf} {
    global gate_contact guard_x guard_y
    set pitch [expr {$l + 0.29}]
    set core_x [expr {$nf * $pitch + 0.29}]
    set core_y [expr {$w + 0.13 + $gate_contact + 0.165}]
    set ring_x [expr {$core_x / 2.0 + $guard_x}]
    set ring_y [expr {$core_y / 2.0 + $guard_y}]
    return [list $pitch $ring_x $ring_y]
}

# PMOS wells of different nets must stay 1.27 um apart, hence the wider margin
proc mos_extent {dev} {
    set w [expr {[dict get $dev w] / double([dict get $dev nf])}]
    lassign [mos_geometry $w [dict get $dev l] [dict get $dev nf]] pitch ring_x ring_y
    set half_x [expr {$ring_x + 0.085 + ([string match *pfet* [dict get $dev model]] ? 0.6 : 0.1)}]
    return [list $half_x [expr {$ring_y + 0.3}]]
}

proc mim_extent {dev} {
    return [list [expr {[dict get $dev w] / 2.0 + 1.6}] [expr {[dict get $dev l] / 2.0 + 2.6}]]
}

# draws one MOS with its centre at x y, returns its pins as {net x y}
proc draw_mos {dev x y} {
    global gate_contact guard_x guard_y
    set nf [dict get $dev nf]
    set l [dict get $dev l]
    set w [expr {[dict get $dev w] / double($nf)}]
    lassign [dict get $dev nets] d g s b
    lassign [mos_geometry $w $l $nf] pitch ring_x ring_y
    set cell [device_cell [dict get $dev model] [list w $w l $l nf $nf topc 1 botc 0 \
        gate_to_polycont $gate_contact viagb 100 \
        set_x_to_guard $guard_x set_y_to_guard $guard_y]]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0

    set y0 [expr {$y - ($gate_contact + 0.035) / 2.0}]
    set gate_y [expr {$y0 + $w / 2.0 + $gate_contact}]
    set source_y [expr {$y0 - $w / 2.0 - 0.35}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set gate_x [expr {$x + $nf * $pitch / 2.0 + 0.55}]

    # drain stripes strapped on metal2
    set last_drain [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    for {set k 0} {$k <= $nf} {incr k 2} {via1 [expr {$x0 + $k * $pitch}] $y0}
    rect metal2 [expr {$x0 - 0.13}] [expr {$y0 - 0.16}] [expr {$last_drain + 0.13}] [expr {$y0 + 0.16}]

    # source stripes run down to a metal1 bar
    set last_source [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        set xs [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$xs - 0.115}] [expr {$source_y - 0.115}] [expr {$xs + 0.115}] $y0
    }
    rect metal1 [expr {$x0 + $pitch - 0.115}] [expr {$source_y - 0.115}] \
        [expr {$last_source + 0.115}] [expr {$source_y + 0.115}]
    via1 [expr {$x0 + $pitch}] $source_y

    # gate contacts joined on metal1 and taken to the right
    rect metal1 [expr {$x0 + $pitch / 2.0 - 0.1}] [expr {$gate_y - 0.115}] \
        [expr {$gate_x + 0.13}] [expr {$gate_y + 0.115}]
    via1 $gate_x $gate_y

    set bulk_x [expr {$x - $ring_x + 0.35}]
    via1 $bulk_x [expr {$y - $ring_y}]

    return [list [list $d $x0 $y0] [list $g $gate_x $gate_y] \
        [list $s [expr {$x0 + $pitch}] $source_y] [list $b $bulk_x [expr {$y - $ring_y}]]]
}

# draws one MIM with its centre at x y; both plates come out on the south side
proc draw_mim {dev x y} {
    global mimcap
    set w [dict get $dev w]
    set l [dict get $dev l]
    lassign [dict get $dev nets] top bottom
    set cell [device_cell $mimcap [list w $w l $l]]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0

    set pin_y [expr {$y - $l / 2.0 - 2.2}]
    set top_x [expr {$x - $w / 2.0 + 0.6}]
    set bottom_x [expr {$x + $w / 2.0 - 0.6}]
    rect metal4 [expr {$top_x - 0.3}] [expr {$pin_y - 0.2}] [expr {$top_x + 0.3}] [expr {$y - $l / 2.0 + 0.6}]
    square metal3 $top_x $pin_y 0.6
    square via3 $top_x $pin_y 0.34
    via2 $top_x $pin_y
    rect metal3 [expr {$bottom_x - 0.3}] [expr {$pin_y - 0.2}] [expr {$bottom_x + 0.3}] [expr {$y - $l / 2.0}]
    via2 $bottom_x $pin_y
    return [list [list $top $top_x $pin_y] [list $bottom $bottom_x $pin_y]]
}

# draws one grounded strip beside the MIM units, centred like them
proc draw_shield {dev x y} {
    set l [dict get $dev l]
    set pin_y [expr {$y - $l / 2.0 - 2.2}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$pin_y - 0.2}] [expr {$x + 0.2}] [expr {$y + $l / 2.0 + 0.2}]
    }
    square metal3 $x $pin_y 0.6
    square via3 $x $pin_y 0.34
    via2 $x $pin_y
    return [list [list vss $x $pin_y]]
}

proc extent {dev} {
    switch [dict get $dev kind] {
        mos {return [mos_extent $dev]}
        mim {return [mim_extent $dev]}
        shield {return [list 0.5 [expr {[dict get $dev l] / 2.0 + 2.6}]]}
    }
}

# rows, top to bottom; logic wraps at the row width
set row_width 150
set rows {}
set analog_tags {caps plate buffer_a1 buffer_a2}
foreach tag $analog_tags {
    set members {}
    foreach dev $devices {if {[dict get $dev row] eq $tag} {lappend members $dev}}
    lappend rows $members
}
set members {}
set used 0
foreach dev $devices {
    if {[dict get $dev row] ne "logic"} continue
    set span [expr {2 * [lindex [extent $dev] 0] + 0.6}]
    if {$used + $span > $row_width && $members ne {}} {
        lappend rows $members
        set members {}
        set used 0
    }
    lappend members $dev
    set used [expr {$used + $span}]
}
lappend rows $members

load volcas_integrator
drc off
snap internal
box values 0 0 0 0

# The capacitor plates, follower gates and vbp get wide slots in the channels
# and in the spine band, which keeps their coupling to any other net down to
# a few fF.
set track_pitch 0.8
set spine_pitch 0.9
set wide_pitch 2.4
set band_pitch 5.0
set wide_nets {co1_f co1_n ce1_f ce1_n co2_f co2_n ce2_f ce2_n g_a1 g_b1 g_a2 g_b2 vbp ino ine wfo_b wfe_b out_b1 out_a2}
proc slot {net pitch} {
    global wide_nets wide_pitch
    return [expr {[string trimright $net +] in $wide_nets ? $wide_pitch : $pitch}]
}

# Track offsets below the channel top, and the channel depth. The stacked
# nodes take the first tracks, then the plates, in wide slots between extra
# vss tracks (vss+, vss++), so that every far plate lies between its own
# near plate and one other far plate, and every near plate beside one vss
# track. Each follower gate runs between one ino and one ine track, extra
# ones again named with a +, since any difference between its coupling to
# the two enables leaves an offset that the chopping does not cancel. In
# the plate row tn and fn share the tracks of tp and fp, and the four far
# plates one track, since their spans lie apart.
set plate_nets {co1_f co1_n ce1_f ce1_n co2_f co2_n ce2_f ce2_n}
proc track_slots {nets} {
    global track_pitch
    if {"fp" in $nets} {
        set twins {tn tp fn fp ce1_f co1_f co2_f co1_f ce2_f co1_f}
        set first {tp fp tn fn co1_f vss+ co1_n ce1_n vss++ co2_n ce2_n vss
            rstv vtcm sto ste pd ino g_b1 ine g_a1 ino+ g_a2 ine+ g_b2 ino++
            wfo_b out_b1 wfe_b out_a2}
    } else {
        set twins {}
        set first {vss+ co1_n co1_f ce1_f ce1_n vss++ co2_n co2_f ce2_f ce2_n vss}
    }
    set ordered [concat [lmap net $first {expr {[string trimright $net +] in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
    set offsets {}
    set depth 0
    foreach net $ordered {
        if {[dict exists $twins $net] && [dict exists $offsets [dict get $twins $net]]} {
            dict set offsets $net [dict get $offsets [dict get $twins $net]]
            continue
        }
        set pitch [slot $net $track_pitch]
        if {[string match vss* $net] && "co1_f" in $nets} {set pitch [slot co1_n $track_pitch]}
        dict set offsets $net [expr {$depth + $pitch / 2.0 - $track_pitch / 2.0}]
        set depth [expr {$depth + $pitch}]
    }
    return [list $offsets $depth]
}

# channel depths first, so the spine field width is known before placement
set top_y 0
set channels {}
set channel_nets {}
set row_index 0
foreach members $rows {
    set height 0
    foreach dev $members {set height [expr {max($height, [lindex [extent $dev] 1])}]}
    set nets {}
    foreach dev $members {foreach net [dict get $dev nets] {if {$net ni $nets} {lappend nets $net}}}
    lappend channels [list $members $top_y $height $nets]
    set depth [lindex [track_slots $nets] 1]
    set top_y [expr {$top_y - 2 * $height - 1.0 - $depth - 1.5}]
    foreach net $nets {dict lappend channel_nets $net $row_index}
    incr row_index
}

set spines {}
foreach net $ports {
    if {[llength [dict get $channel_nets $net]] > 1} {lappend spines $net}
}
dict for {net where} $channel_nets {
    if {[llength $where] > 1 && $net ni $spines} {lappend spines $net}
}

# Spines of nets that stay within the analog rows run in a band over the
# left end of those rows, next to the switches they serve; the others run
# in the field left of every row. The band holds no MIM, as the capacitor
# row lies above it and the vtcm MIM below the logic rows.
set band {}
set field {}
foreach net $spines {
    set analog [expr {$net ni {vdda vss}}]
    foreach row [dict get $channel_nets $net] {
        if {$row >= [llength $analog_tags]} {set analog 0}
    }
    if {$analog} {lappend band $net} else {lappend field $net}
}
# The chopper and far-write enables run down the field each between two
# quiet spines, as they switch at the swaps
set quiet {vtcm vdda vss pd rstv}
set kicking {ine ino wfo_b wfe_b}
set lead [list [lindex $quiet 0]]
foreach k $kicking q [lrange $quiet 1 end] {lappend lead $k $q}
set field [concat $lead [lmap net $field {expr {$net in $lead ? [continue] : $net}}]]

# The far plates drop straight from the capacitor channel to their groups.
# The far-write outputs run between the near plates, off the follower gates.
set band [lmap net $band {expr {$net in $plate_nets && [string match *_f $net] ? [continue] : $net}}]
set band [concat [lmap net $band {expr {$net in {out_b1 out_a2 co2_n ce2_n g_b1 g_a1 g_a2 g_b2} ? [continue] : $net}}] \
    [lmap net {out_b1 out_a2 co2_n ce2_n g_b1 g_a1 g_a2 g_b2} {expr {$net in $band ? $net : [continue]}}]]
set spine_x {}
set sx 0
foreach net $field {
    set pitch [slot $net $spine_pitch]
    dict set spine_x $net [expr {$sx + $pitch / 2.0}]
    set sx [expr {$sx + $pitch}]
}
set device_x [expr {$sx + 3.0}]
set sx [expr {$device_x + 1.0}]
foreach net $band {
    set pitch [expr {$net in $wide_nets ? $band_pitch : $spine_pitch}]
    dict set spine_x $net [expr {$sx + $pitch / 2.0}]
    set sx [expr {$sx + $pitch}]
}

# device centres, placed left to right from device_x
set centres {}
foreach channel $channels {
    set x $device_x
    foreach dev [lindex $channel 0] {
        set half [lindex [extent $dev] 0]
        set x [expr {$x + $half}]
        dict set centres [dict get $dev name] $x
        set x [expr {$x + $half + 0.6}]
    }
}
foreach cap {co1 ce1 co2 ce2} {dict set spine_x ${cap}_f [dict get $centres Mfar_$cap]}

set spine_rows {}
set tracks {}
foreach channel $channels {
    lassign $channel members row_top height nets
    set row_bottom [expr {$row_top - 2 * $height}]
    set x $device_x
    set pins {}
    foreach dev $members {
        set half [lindex [extent $dev] 0]
        set x [expr {$x + $half}]
        set found [draw_[dict get $dev kind] $dev $x [expr {$row_bottom + [lindex [extent $dev] 1]}]]
        lappend pins {*}$found
        set x [expr {$x + $half + 0.6}]
    }

    # one metal3 track a net, metal2 drops from each pin
    set track_top [expr {$row_top - 2 * $height - 0.8}]
    set offsets [lindex [track_slots $nets] 0]
    # under the capacitors every plate drop runs down to the lowest plate
    # track, so that each crosses the same tracks
    set floor {}
    if {"co1_f" in $nets && "fp" ni $nets} {
        set floor [expr {$track_top - [tcl::mathfunc::max {*}[lmap net $plate_nets {dict get $offsets $net}]]}]
    }
    set spans {}
    dict for {net offset} $offsets {
        set track_y [expr {$track_top - $offset}]
        set low [expr {$net in $plate_nets && $floor ne "" ? $floor : $track_y}]
        set left 1e9
        set right -1e9
        foreach pin $pins {
            lassign $pin pin_net px py
            if {$pin_net ne [string trimright $net +]} continue
            rect metal2 [expr {$px - 0.1}] [expr {$low - 0.16}] [expr {$px + 0.1}] [expr {$py + 0.16}]
            via2 $px $track_y
            set left [expr {min($left, $px)}]
            set right [expr {max($right, $px)}]
        }
        set base [string trimright $net +]
        if {$base in $spines} {
            set sx [dict get $spine_x $base]
            set left [expr {min($left, $sx)}]
            set right [expr {max($right, $sx)}]
            if {$net eq $base} {
                square metal3 $sx $track_y 0.42
                square via3 $sx $track_y 0.34
                dict lappend spine_rows $net $track_y
            }
        }
        dict set spans $net [list $left $right $track_y]
    }

    # The pin offsets inside a device are not mirrored, so the tracks of the
    # stacked nodes are stretched to mirror images of each other about the
    # axis between the fp and fn clamps.
    if {"fp" in $nets} {
        set axis [expr {([dict get $centres Mclamp_fp] + [dict get $centres Mclamp_fn]) / 2.0}]
        foreach {p n} {tp tn fp fn} {
            lassign [dict get $spans $p] p_left p_right p_y
            lassign [dict get $spans $n] n_left n_right n_y
            set left [expr {min($p_left, 2 * $axis - $n_right)}]
            set right [expr {max($p_right, 2 * $axis - $n_left)}]
            dict set spans $p [list $left $right $p_y]
            dict set spans $n [list [expr {2 * $axis - $right}] [expr {2 * $axis - $left}] $n_y]
        }
    }

    # the four far plates, and the four near plates, get tracks of one length,
    # but for the far plates' short local tracks in the plate channel
    foreach side [expr {"fp" in $nets ? "_n" : "_f _n"}] {
        set group [lmap cap {co1 ce1 co2 ce2} {expr {[dict exists $spans $cap$side] ? "$cap$side" : [continue]}}]
        if {[llength $group] < 4} continue
        set left [tcl::mathfunc::min {*}[lmap net $group {lindex [dict get $spans $net] 0}]]
        set right [tcl::mathfunc::max {*}[lmap net $group {lindex [dict get $spans $net] 1}]]
        foreach net $group {dict set spans $net [list $left $right [lindex [dict get $spans $net] 2]]}
    }

    dict for {net span} $spans {
        lassign $span left right track_y
        set right [expr {max($right, $left + 0.5)}]
        rect metal3 [expr {$left - 0.19}] [expr {$track_y - 0.19}] [expr {$right + 0.19}] [expr {$track_y + 0.19}]
        dict set tracks $net [list [expr {($left + $right) / 2.0}] $track_y]
    }
}

# metal4 spines join the tracks of a net across channels; the far-plate
# spines all run as long as the longest
set far_drop 0
foreach cap {co1 ce1 co2 ce2} {
    set ys [dict get $spine_rows ${cap}_f]
    set far_drop [expr {max($far_drop, [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys])}]
}
foreach net $spines {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_rows $net]
    set y_bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y_top [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $plate_nets && [string match *_f $net]} {set y_bottom [expr {$y_top - $far_drop - 0.4}]}
    if {$net in $ports && $net in $field} {set y_top [expr {max($y_top, 1.0)}]}
    rect metal4 [expr {$sx - 0.2}] $y_bottom [expr {$sx + 0.2}] $y_top
    dict set tracks $net [list $sx [expr {$y_top - 0.2}] metal4]
}

# ports, labelled on their spine top or on their one track
set port_index 0
foreach net $ports {
    lassign [dict get $tracks $net] px py layer
    if {$layer eq ""} {set layer metal3}
    box values [um [expr {$px - 0.17}]] [um [expr {$py - 0.17}]] [um [expr {$px + 0.17}]] [um [expr {$py + 0.17}]]
    label $net c $layer
    port make [incr port_index]
}

select top cell
puts "volcas_integrator bbox [box values]"
file mkdir $out_dir
gds write $out_dir/volcas_integrator.gds
lef write $out_dir/volcas_integrator.lef -hide
quit -noprompt
