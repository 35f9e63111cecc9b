# device sizes, w per finger in um
set size(pair)       {kind nfet_01v8_lvt w 2     l 0.3  nf 20} ;# at 0.15 um the pair lost band 31 at ss_hot
set size(latch)      {kind nfet_01v8_lvt w 2     l 0.3  nf 20} ;# at 0.15 um the period wandered
set size(tail)       {kind nfet_01v8_lvt w 5     l 0.5  nf 20}
set size(latch_tail) {kind nfet_01v8_lvt w 7     l 0.5  nf 20} ;# 1.4 times the tail, wider sinks froze the low bands
set size(steer)      {kind pfet_01v8_lvt w 4     l 0.5  nf 10}
set size(steer_src)  {kind pfet_01v8_lvt w 4     l 0.5  nf 20}
set size(bit0_n)     {kind nfet_01v8_lvt w 2.1   l 0.15 nf 1}  ;# switches use each type's shortest channel
set size(bit1_n)     {kind nfet_01v8_lvt w 2.1   l 0.15 nf 2}  ;# to keep channel charge off the ring
set size(bit2_n)     {kind nfet_01v8_lvt w 1.07  l 0.15 nf 1}  ;# bits 2 to 4 sit above binary for ss_hot carries
set size(bit3_n)     {kind nfet_01v8_lvt w 1.07  l 0.15 nf 2}
set size(bit4_n)     {kind nfet_01v8_lvt w 0.94  l 0.15 nf 5}  ;# 4.71/5 is off the 5 nm grid
set size(bit0_p)     {kind pfet_01v8_lvt w 2.1   l 0.35 nf 1}
set size(bit1_p)     {kind pfet_01v8_lvt w 2.1   l 0.35 nf 2}
set size(bit2_p)     {kind pfet_01v8_lvt w 1.75  l 0.35 nf 1}
set size(bit3_p)     {kind pfet_01v8_lvt w 0.875 l 0.35 nf 4}  ;# the kit centres it and draws 0.88
set size(bit4_p)     {kind pfet_01v8_lvt w 0.96  l 0.35 nf 8}  ;# 7.7/8 is off the 5 nm grid
set size(inv_n)      {kind nfet_01v8     w 0.42  l 0.15 nf 1}  ;# inverters only drive switch gates
set size(inv_p)      {kind pfet_01v8     w 0.84  l 0.15 nf 1}
set size(head)       {kind nfet_03v3_nvt w 5     l 0.5  nf 40} ;# shortest native 3.3 V channel
set size(load)       {kind res_high_po_1p41 l 2.31} ;# kit width nearest four times the first ring's
set size(deg)        {kind res_high_po_2p85 l 2.04} ;# narrower, the contacts would be most of 362 ohm
set size(lsb_res)    {kind res_high_po_0p35 l 9.7}
set size(bit1_res)   {kind res_high_po_0p69 l 10.1} ;# twice the lsb width, so about half its resistance
set size(decap)      {kind cap_mim_m3_1 w 30 l 30}  ;# largest single MIM the kit draws

# layout pitches in um
set device_gap 2.0
set rail_width 2.0
set track 0.8
set spine_pitch 0.8

file mkdir build/layout
cd build/layout
foreach file [glob -nocomplain *.mag] {file delete $file}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# kit transistor geometry, gate contacts on top; gx and gy span the guard ring's centre lines
proc mos_geometry {kind w l nf} {
    set gate_to_contact [expr {[string match pfet* $kind] ? 0.32 : 0.275}]
    if {[string match *03v3* $kind]} {
        set gate_space 0.38
        set tap_space 0.38
        set interleave 0
        set half_gate [expr {$l / 2.0}]
    } else {
        set gate_space 0.2
        set tap_space 0.28
        set interleave [expr {$nf > 1 && $l < 0.26}]
        set half_gate [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    }
    set top [expr {$w / 2.0 + $gate_to_contact + 0.165}]
    set bottom [expr {$interleave ? $top : $w / 2.0 + 0.13}]
    set yc [grid [expr {($bottom - $top) / 2.0}]]
    set dx [expr {2 * $half_gate + 0.29}]
    set gx [expr {($nf - 1) * $dx + 2 * $half_gate + 0.58 + 2 * ($tap_space + 0.06) + 0.17}]
    set gy [expr {$top + $bottom + 2 * ($gate_space + 0.06) + 0.17}]
    set pad [expr {$yc + $w / 2.0 + $gate_to_contact}]
    set gates [list [list [expr {$pad - 0.115}] [expr {$pad + 0.205}]]]
    if {$interleave} {
        set low [expr {$yc - $w / 2.0 - $gate_to_contact}]
        lappend gates [list [expr {$low - 0.205}] [expr {$low + 0.115}]]
    }
    if {$w >= 0.78} {
        # bars stay under 3 um so that the wide-metal spacing never applies
        set reach [expr {min($w / 2.0, 2.97)}]
        set drain [list [expr {$yc + 0.07}] [expr {$yc + $reach}]]
        set source [list [expr {$yc - $reach}] [expr {$yc - 0.07}]]
    } else {
        # too narrow for two bars: the source bar hangs below the channel
        set edge [expr {$yc + $w / 2.0}]
        set drain [list [expr {$edge - 0.32}] $edge]
        set source [list [expr {$edge - 0.80}] [expr {$edge - 0.48}]]
    }
    set half [expr {$nf * $dx / 2.0}]
    return [dict create gx $gx gy $gy yc $yc dx $dx half $half gates $gates \
        drain $drain source $source small [expr {$half < 1.8}]]
}

# transistor cell with metal2 straps, drains on the even strips; small devices get
# their straps stretched past the ring to leave room for taps
proc mos_cell {name group {dummy 0}} {
    global size device_gap well_depth inverter_pitch
    set spec $size($group)
    set kind [dict get $spec kind]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set nf [expr {$dummy ? 2 : [dict get $spec nf]}]
    set geo [mos_geometry $kind $w $l $nf]
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [dict create w $w l $l nf $nf topc 1 botc 0 viagt 100]]

    set dx [dict get $geo dx]
    set half [dict get $geo half]
    set stretch [expr {[dict get $geo gx] / 2.0 + 0.65}]
    set gate_end [expr {[dict get $geo small] ? $stretch : $half}]
    foreach bar [dict get $geo gates] {
        lassign $bar y1 y2
        rect m1 -$half $y1 $half $y2
        rect m2 -$gate_end $y1 $gate_end $y2
        rect via1 -$half [expr {$y1 + 0.03}] $half [expr {$y2 - 0.03}]
    }
    foreach {term first} {drain 0 source 1} {
        lassign [dict get $geo $term] y1 y2
        set patch_top [expr {$term eq "source" ? max($y2, [dict get $geo yc]) : $y2}]
        for {set k $first} {$k <= $nf} {incr k 2} {
            set x [expr {($k - $nf / 2.0) * $dx}]
            rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $patch_top
            rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
        }
        set x1 [expr {-$half - 0.13}]
        set x2 [expr {$half + 0.13}]
        if {[dict get $geo small]} {
            if {$term eq "drain"} {set x1 -$stretch} else {set x2 $stretch}
        }
        rect m2 $x1 $y1 $x2 $y2
    }

    # the well spans half the gap to each neighbour and reaches the row's deepest ring,
    # so that a pmos row is one well; painted in the top cell it spoils magic's implants
    if {[string match pfet* $kind]} {
        set x [expr {[dict get $geo gx] / 2.0 + $device_gap / 2.0 + 0.05}]
        if {$group eq "inv_p"} {set x [expr {$inverter_pitch / 2.0 + 0.05}]}
        set y [expr {[dict get $geo gy] / 2.0 + 0.4}]
        rect nwell -$x [expr {$y - 0.8 - $well_depth($group)}] $x $y
    }

    # dummy terminals tied to the ring through the row rail
    if {$dummy} {
        set bottom [lindex [dict get $geo source] 0]
        foreach bar [dict get $geo gates] {
            set bottom [expr {min($bottom, [lindex $bar 0])}]
        }
        rect m2 [expr {-$half - 0.13}] $bottom [expr {$half + 0.13}] [expr {[dict get $geo gy] / 2.0 + 0.115}]
    }
    save $name
    return $geo
}

# one vertical resistor; the far head's pad is stretched past the ring for its tap
proc res_cell {name group {dummy 0}} {
    global size
    set kind [dict get $size($group) kind]
    set l [dict get $size($group) l]
    load $name -silent
    box 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [dict create l $l viagt 100]]
    sky130::sky130_fd_pr__${kind}_draw $params
    set ring [expr {[dict get $params w] / 2.0 + 0.565}]
    set head [expr {$l / 2.0 + 1.0}]
    foreach y [list $head -$head] {
        rect m1 -0.16 [expr {$y - 0.48}] 0.16 [expr {$y + 0.48}]
        rect via1 -0.13 [expr {$y - 0.45}] 0.13 [expr {$y + 0.45}]
    }
    rect m2 -0.25 [expr {$head - 0.5}] 0.25 [expr {$head + 0.5}]
    rect m2 -0.25 [expr {-$head - 0.5}] [expr {$ring + 0.65}] [expr {-$head + 0.5}]
    if {$dummy} {
        rect m2 -0.25 [expr {-$head - 0.5}] 0.25 [expr {$l / 2.0 + 2.76}]
    }
    save $name
    return [dict create gx [expr {2 * $ring}] gy [expr {$l + 5.29}] head $head tap [expr {$ring + 0.4}]]
}

# well depth of each pmos row
foreach groups {{bit0_p bit1_p bit2_p bit3_p bit4_p} {steer steer_src} {inv_p}} {
    set deepest 0
    foreach group $groups {
        set spec $size($group)
        set geo [mos_geometry [dict get $spec kind] [dict get $spec w] [dict get $spec l] [dict get $spec nf]]
        set deepest [expr {max($deepest, [dict get $geo gy])}]
    }
    foreach group $groups {set well_depth($group) $deepest}
}

# inverter nmos and pmos share columns, so their stubs never cross
set inverter_pitch 0
foreach group {inv_n inv_p} {
    foreach nf {1 2} {
        set spec $size($group)
        set geo [mos_geometry [dict get $spec kind] [dict get $spec w] [dict get $spec l] $nf]
        set inverter_pitch [expr {max($inverter_pitch, [dict get $geo gx] + $device_gap)}]
    }
}

# device cells
foreach group {pair latch tail latch_tail steer steer_src bit0_n bit1_n bit2_n bit3_n bit4_n
               bit0_p bit1_p bit2_p bit3_p bit4_p inv_n inv_p head} {
    set geometry($group) [mos_cell $group $group]
}
foreach group {pair latch tail latch_tail steer steer_src bit0_n bit0_p inv_n inv_p head} {
    set geometry(dummy_$group) [mos_cell dummy_$group $group 1]
}
foreach group {load deg lsb_res bit1_res} {
    set geometry($group) [res_cell $group $group]
}
set geometry(dummy_load) [res_cell dummy_load load 1]

load decap -silent
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w [dict get $size(decap) w] l [dict get $size(decap) l]]]
save decap

# top cell
load ring_core -silent
box 0 0 0 0

# sx and sy are -1 for the left half and for stage b
proc place {inst group x y sx sy} {
    global placed
    set orient [expr {$sx < 0 ? ($sy < 0 ? "180" : "h") : ($sy < 0 ? "v" : "0")}]
    if {$orient eq "0"} {
        getcell $group child 0 0 parent ${x}um ${y}um
    } else {
        getcell $group $orient child 0 0 parent ${x}um ${y}um
    }
    set placed($inst) [list $group $x $y $sx $sy]
}

# tap of a terminal, {x y other_gate_bars low high} in um, where low and high bound
# the column along the bar; g, d, s for transistors, top and bottom for resistors
proc pin {inst term} {
    global geometry placed
    lassign $placed($inst) group x y sx sy
    set geo $geometry($group)
    if {$term eq "top"} {
        return [list $x [expr {$y + $sy * [dict get $geo head]}] {} $x $x]
    }
    if {$term eq "bottom"} {
        set tap [expr {$x + $sx * [dict get $geo tap]}]
        set ends [list [expr {$x + $sx * 0.2}] $tap]
        return [list $tap [expr {$y - $sy * [dict get $geo head]}] {} \
            [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    set half [dict get $geo half]
    set small [dict get $geo small]
    set reach [expr {[dict get $geo gx] / 2.0 + 0.4}]
    set extra {}
    switch $term {
        g {
            set ys {}
            foreach bar [dict get $geo gates] {
                lappend ys [expr {$y + $sy * ([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
            }
            set ytap [lindex $ys 0]
            set extra [lrange $ys 1 end]
            set local 0.0
            set range [expr {$small ? [list -$reach $reach] : [list [expr {0.2 - $half}] [expr {$half - 0.2}]]}]
        }
        d {
            set local [expr {$small ? -$reach : -$half / 2.0}]
            set range [list [expr {$small ? -$reach : -$half}] [expr {$half - 0.1}]]
            lassign [dict get $geo drain] y1 y2
        }
        s {
            set local [expr {$small ? $reach : $half / 2.0}]
            set range [list [expr {0.1 - $half}] [expr {$small ? $reach : $half}]]
            lassign [dict get $geo source] y1 y2
        }
    }
    if {$term ne "g"} {set ytap [expr {$y + $sy * ($y1 + $y2) / 2.0}]}
    set ends [list [expr {$x + $sx * [lindex $range 0]}] [expr {$x + $sx * [lindex $range 1]}]]
    return [list [expr {$x + $sx * $local}] $ytap $extra \
        [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc m3_line {x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect m3 [expr {$x - $h}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.2}]
}

proc m4_line {y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect m4 [expr {min($x1, $x2) - 0.25}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $h}]
}

# metal3 stubs drawn so far; a stub slides along its bar until its column is free
set stubs {}

proc column_free {net x low high} {
    global stubs
    foreach other $stubs {
        lassign $other name ox olow ohigh
        if {$name ne $net && abs($ox - $x) < 0.8 && $low < $ohigh + 0.3 && $olow < $high + 0.3} {
            return 0
        }
    }
    return 1
}

proc stub {net tap y_end} {
    global stubs
    lassign $tap x y extra xlow xhigh
    set low [expr {[tcl::mathfunc::min $y $y_end {*}$extra] - 0.2}]
    set high [expr {[tcl::mathfunc::max $y $y_end {*}$extra] + 0.2}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set column [grid [expr {$x + $step * 0.4}]]
        if {$column < $xlow - 0.001 || $column > $xhigh + 0.001} continue
        if {[column_free $net $column $low $high]} {
            lappend stubs [list $net $column $low $high]
            m3_line $column [expr {$low + 0.2}] [expr {$high - 0.2}]
            via2_at $column $y
            foreach other $extra {via2_at $column $other}
            return $column
        }
    }
    error "no free column for $net near ($x, $y)"
}

# one net in one channel
proc strap {net trunk taps {reach {}} {centred 0}} {
    global spine core_half spine_pitch
    set xs $reach
    foreach tap $taps {
        set x [stub $net $tap $trunk]
        via3_at $x $trunk
        lappend xs $x
    }
    if {[info exists spine($net)]} {
        foreach column $spine($net) {
            set x [lindex $column 0]
            via3_at $x $trunk
            lappend xs $x
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.5)}]
    if {$centred} {
        set edge [expr {$core_half + 1.5 + 2 * $spine_pitch}]
        set x1 [expr {min($x1, -min($x2, $edge))}]
        set x2 [expr {max($x2, min(-$x1, $edge))}]
    }
    m4_line $trunk $x1 $x2
}

proc tie {net tap rail_y} {
    via2_at [stub $net $tap $rail_y] $rail_y
}

# stage nets; out is the stage output pair and in the pair gates
proc net_name {stage symbol} {
    if {$stage eq "a"} {
        array set map {out_p i_p out_n i_n in_p q_p in_n q_n}
    } else {
        array set map {out_p q_p out_n q_n in_p i_n in_n i_p}
    }
    if {[info exists map($symbol)]} {return $map($symbol)}
    if {$symbol in {tail latch deg_c deg_m steer lsb_p lsb_n bit1_p bit1_n}} {
        return ${stage}_$symbol
    }
    return $symbol
}

# rows, left half listed from the middle out
set rows {
    pair   {center {tail tail} side {{pair pair_p} {dummy_pair dummy}}}
    latch  {center {latch_tail latch_tail} side {{latch latch_p} {dummy_latch dummy}}}
    band_n {center {} side {{bit4_n sw4} {bit3_n sw3} {bit2_n sw2} {bit1_n sw1} {bit0_n sw0} {dummy_bit0_n dummy}}}
    band_p {center {} side {{bit4_p sp4} {bit3_p sp3} {bit2_p sp2} {bit1_p sp1} {bit0_p sp0} {dummy_bit0_p dummy}}}
    res    {center {} side {{deg deg} {bit1_res r_bit1} {lsb_res r_lsb} {load r_load} {dummy_load dummy}}}
    steer  {center {steer_src steer_src} side {{steer steer} {dummy_steer dummy}}}
}
set row_order {pair latch band_n band_p res steer}
array set row_rail {pair vss latch vss band_n vss band_p rail res vss steer vdd inv_n vss inv_p vdd}

# terminal nets; _l devices sit in the left half
set wiring {
    pair {
        tail      {d tail g vtail s vss}
        pair_p_l  {d out_p g in_p s tail}    pair_p_r  {d out_n g in_n s tail}
    }
    latch {
        latch_tail {d latch g vtail s vss}
        latch_p_l {d out_p g out_n s latch}  latch_p_r {d out_n g out_p s latch}
    }
    band_n {
        sw0_l {d rail g band0 s lsb_p}   sw0_r {d rail g band0 s lsb_n}
        sw1_l {d rail g band1 s bit1_p}  sw1_r {d rail g band1 s bit1_n}
        sw2_l {d rail g band2 s out_p}   sw2_r {d rail g band2 s out_n}
        sw3_l {d rail g band3 s out_p}   sw3_r {d rail g band3 s out_n}
        sw4_l {d rail g band4 s out_p}   sw4_r {d rail g band4 s out_n}
    }
    band_p {
        sp0_l {d lsb_p g band0_n s rail}   sp0_r {d lsb_n g band0_n s rail}
        sp1_l {d bit1_p g band1_n s rail}  sp1_r {d bit1_n g band1_n s rail}
        sp2_l {d out_p g band2_n s rail}   sp2_r {d out_n g band2_n s rail}
        sp3_l {d out_p g band3_n s rail}   sp3_r {d out_n g band3_n s rail}
        sp4_l {d out_p g band4_n s rail}   sp4_r {d out_n g band4_n s rail}
    }
    res {
        deg_l {top deg_c bottom steer}     deg_r {top deg_m bottom steer}
        r_bit1_l {top out_p bottom bit1_p} r_bit1_r {top out_n bottom bit1_n}
        r_lsb_l {top out_p bottom lsb_p}   r_lsb_r {top out_n bottom lsb_n}
        r_load_l {top out_p bottom rail}   r_load_r {top out_n bottom rail}
    }
    steer {
        steer_src {d steer g vsteer s vdd}
        steer_l {d tail g vctrl s deg_c}   steer_r {d latch g vmid s deg_m}
    }
    inv_n {
        invn0 {d band0_n g band0 s vss}  invn1 {d band1_n g band1 s vss}
        invn2 {d band2_n g band2 s vss}  invn3 {d band3_n g band3 s vss}
        invn4 {d band4_n g band4 s vss}
    }
    inv_p {
        invp0 {d band0_n g band0 s vdd}  invp1 {d band1_n g band1 s vdd}
        invp2 {d band2_n g band2 s vdd}  invp3 {d band3_n g band3 s vdd}
        invp4 {d band4_n g band4 s vdd}
    }
}

# each channel lies between a row whose stubs rise to it and one whose stubs drop to it
set channels {inner {pair latch} band {band_n band_p} bias {res steer}}

# nets of a channel: those of the lower row only, then shared, then the upper row only,
# so that stubs from the two rows seldom meet in one column
proc channel_nets {stage lower upper} {
    global wiring row_rail
    foreach row [list $lower $upper] {
        set found($row) {}
        foreach {inst terms} [dict get $wiring $row] {
            foreach {term symbol} $terms {
                set net [net_name $stage $symbol]
                if {$net ne $row_rail($row) && $net ni $found($row)} {lappend found($row) $net}
            }
        }
    }
    set order {}
    foreach net $found($lower) {if {$net ni $found($upper)} {lappend order $net}}
    foreach net $found($lower) {if {$net in $found($upper)} {lappend order $net}}
    foreach net $found($upper) {if {$net ni $found($lower)} {lappend order $net}}
    return $order
}

# trunk tracks of a channel, one or two nets each. A left-half net and its mirror share
# a track, so both see the same neighbours; the ring nodes cross between halves in the
# inner channel, where a fixed order keeps them symmetric instead.
proc channel_tracks {stage name lower upper} {
    set tracks {}
    if {$name eq "inner"} {
        foreach symbol {tail in_p out_p vtail out_n in_n latch} {
            lappend tracks [list [net_name $stage $symbol]]
        }
        return $tracks
    }
    set mirror {}
    foreach {left right} {out_p out_n lsb_p lsb_n bit1_p bit1_n deg_c deg_m tail latch vctrl vmid} {
        dict set mirror [net_name $stage $left] [net_name $stage $right]
    }
    set nets [channel_nets $stage $lower $upper]
    foreach net $nets {
        if {[dict exists $mirror $net] && [dict get $mirror $net] in $nets} {
            lappend tracks [list $net [dict get $mirror $net]]
        } elseif {$net ni [dict values $mirror]} {
            lappend tracks [list $net]
        }
    }
    return $tracks
}

proc tallest {groups} {
    global geometry
    set height 0
    foreach group $groups {
        set height [expr {max($height, [dict get $geometry($group) gy])}]
    }
    return $height
}

proc row_groups {row} {
    global rows
    set groups {}
    foreach item [list [dict get $rows $row center] {*}[dict get $rows $row side]] {
        if {[llength $item]} {lappend groups [lindex $item 0]}
    }
    return $groups
}

proc place_row {stage row sy y} {
    global rows geometry device_gap row_extent
    set spec [dict get $rows $row]
    set right [expr {$device_gap / 2.0}]
    if {[llength [dict get $spec center]]} {
        lassign [dict get $spec center] group name
        place ${stage}_$name $group 0 [expr {$y - $sy * [dict get $geometry($group) gy] / 2.0}] 1 $sy
        set right [expr {[dict get $geometry($group) gx] / 2.0}]
    }
    set extent {}
    foreach half {-1 1} suffix {l r} {
        set x [expr {$half * $right}]
        foreach item [dict get $spec side] {
            lassign $item group name
            set gx [dict get $geometry($group) gx]
            set x [expr {$x + $half * ($device_gap + $gx / 2.0)}]
            place ${stage}_${name}_$suffix $group $x [expr {$y - $sy * [dict get $geometry($group) gy] / 2.0}] $half $sy
            set x [expr {$x + $half * $gx / 2.0}]
        }
        lappend extent $x
    }
    set row_extent($stage,$row) $extent
}

# stage a upward, stage b mirrored below
set y 0.6
foreach {name pair} $channels {
    lassign $pair lower upper
    set ring_line($lower) [grid [expr {$y + [tallest [row_groups $lower]]}]]
    set channel($name) [expr {$ring_line($lower) + $rail_width + 0.5}]
    set count [expr {max([llength [channel_tracks a $name $lower $upper]], [llength [channel_tracks b $name $lower $upper]])}]
    set y [expr {$channel($name) + ($count - 1) * $track + 1.0}]
    set ring_line($upper) [grid [expr {$y + [tallest [row_groups $upper]]}]]
    set y [expr {$ring_line($upper) + $rail_width + 0.8}]
}
set stage_top [expr {$y - 0.8}]
foreach row $row_order {
    place_row a $row 1 $ring_line($row)
    place_row b $row -1 -$ring_line($row)
}

# side spines; a stage a net and its stage b twin share a column, and nets that feed
# both halves get one column on each side
set core_half 0
foreach key [array names row_extent] {
    lassign $row_extent($key) left right
    set core_half [expr {max($core_half, -$left, $right)}]
}
set left_spines {i_p q_p tail deg_c lsb_p bit1_p vctrl steer vtail vsteer
                 band0 band1 band2 band3 band4 band0_n band1_n band2_n band3_n band4_n}
set right_spines {i_n q_n latch deg_m lsb_n bit1_n vmid steer vtail vsteer}
foreach side {-1 1} names [list $left_spines $right_spines] supply {vdd rail} {
    set x [expr {$side * ($core_half + 1.5)}]
    foreach net $names {
        foreach name [lsort -unique [list [net_name a $net] [net_name b $net]]] {
            lappend spine($name) [list [grid $x] 0.5]
        }
        set x [expr {$x + $side * $spine_pitch}]
    }
    set spine($supply) [list [list [grid [expr {$x + $side * 0.8}]] 2.0]]
}
set x_vdd [lindex $spine(vdd) 0 0]
set x_rail [lindex $spine(rail) 0 0]
set ring_left [expr {$x_vdd - 3.0}]
set ring_right [expr {$x_rail + 3.0}]

# row rails; vss rails run into the guard ring, vdd and rail stop at their spine
proc row_rail {y sy left right} {
    global rail_width
    set y1 [expr {$y - $sy * 0.115}]
    set y2 [expr {$y + $sy * ($rail_width - 0.115)}]
    rect m1 $left $y1 $right $y2
    rect m2 $left $y1 $right $y2
    rect via1 [expr {$left + 0.2}] [expr {min($y1, $y2) + 0.35}] [expr {$right - 0.2}] [expr {max($y1, $y2) - 0.2}]
}

proc draw_rail {stage row line sy} {
    global row_rail row_extent rail_center ring_left ring_right x_vdd x_rail rail_width
    set rail_center($stage,$row) [expr {$line + $sy * ($rail_width / 2.0 - 0.115)}]
    lassign $row_extent($stage,$row) left right
    switch $row_rail($row) {
        vss {
            row_rail $line $sy $ring_left $ring_right
            return
        }
        vdd {
            row_rail $line $sy [expr {$x_vdd - 1.0}] [expr {$right + 0.5}]
            set x $x_vdd
        }
        rail {
            row_rail $line $sy [expr {$left - 0.5}] [expr {$x_rail + 1.0}]
            set x $x_rail
        }
    }
    foreach dx {-0.6 0 0.6} {via2_at [expr {$x + $dx}] $rail_center($stage,$row)}
}

foreach stage {a b} sy {1 -1} {
    foreach row $row_order {
        draw_rail $stage $row [expr {$sy * $ring_line($row)}] $sy
    }
}

# channel straps; in the inner channel every ring node reaches across to the far pair
# device, so that all four run the same length
set far [lindex [pin a_pair_p_r g] 0]

proc route_channel {stage name lower upper first step} {
    global wiring placed row_rail rail_center trunks far
    set tracks [channel_tracks $stage $name $lower $upper]
    foreach net [join $tracks] {set taps($net) {}}
    foreach row [list $lower $upper] {
        foreach {inst terms} [dict get $wiring $row] {
            if {![info exists placed(${stage}_$inst)]} continue
            foreach {term symbol} $terms {
                set net [net_name $stage $symbol]
                set tap [pin ${stage}_$inst $term]
                if {$net eq $row_rail($row)} {
                    tie $net $tap $rail_center($stage,$row)
                } else {
                    lappend taps($net) $tap
                }
            }
        }
    }
    set trunk $first
    foreach nets $tracks {
        foreach net $nets {
            set reach {}
            if {$name eq "inner" && $net in {i_p q_p}} {set reach $far}
            if {$name eq "inner" && $net in {i_n q_n}} {set reach -$far}
            strap $net $trunk $taps($net) $reach [expr {[llength $nets] == 1 && $name in {band bias}}]
            lappend trunks($net) $trunk
        }
        set trunk [expr {$trunk + $step}]
    }
}

foreach stage {a b} sy {1 -1} {
    foreach {name pair} $channels {
        route_channel $stage $name {*}$pair [expr {$sy * $channel($name)}] [expr {$sy * $track}]
    }
}

# band inverters, rail follower and decoupling capacitor below stage b
set stage_bottom [expr {-$stage_top}]
set mim_half 15.93
set mim_x [expr {$core_half + 8.0 - $mim_half}]
set mim_center [grid [expr {$stage_bottom - 1.6 - 15.2}]]
set mim_bottom [expr {$mim_center - 15.2}]
set head_right [expr {$mim_x - $mim_half - 3.0}]

set line(inv_n) [expr {$stage_bottom - 1.0 - [tallest {inv_n dummy_inv_n}]}]
set first_trunk [expr {$line(inv_n) - $rail_width - 0.5}]
set count [llength [channel_tracks c inverter inv_n inv_p]]
set line(inv_p) [expr {$first_trunk - ($count - 1) * $track - 1.0 - [tallest {inv_p dummy_inv_p}]}]
set line(head) [expr {min($line(inv_p) - $rail_width - 0.8 - [tallest head], $mim_bottom - 0.6)}]

foreach row {inv_n inv_p} {
    set devices [list dummy_$row dummy_${row}_r]
    foreach bit {4 3 2 1 0} {lappend devices $row [string map {_ {}} $row]$bit}
    lappend devices dummy_$row dummy_${row}_l
    set x [expr {$head_right + $inverter_pitch / 2.0}]
    foreach {group name} $devices {
        set x [expr {$x - $inverter_pitch}]
        place c_$name $group $x [expr {$line($row) + [dict get $geometry($group) gy] / 2.0}] 1 -1
    }
    set row_extent(c,$row) [list [expr {$x - $inverter_pitch / 2.0}] [expr {$head_right + 0.5}]]
    draw_rail c $row $line($row) -1
}
route_channel c inverter inv_n inv_p $first_trunk -$track

set gx_head [dict get $geometry(head) gx]
set gx_dummy [dict get $geometry(dummy_head) gx]
set head_x [expr {$head_right - $device_gap - $gx_dummy - $gx_head / 2.0}]
place c_head head $head_x [expr {$line(head) + [dict get $geometry(head) gy] / 2.0}] 1 -1
foreach side {-1 1} name {l r} {
    place c_head_dummy_$name dummy_head [expr {$head_x + $side * (($gx_head + $gx_dummy) / 2.0 + $device_gap)}] \
        [expr {$line(head) + [dict get $geometry(dummy_head) gy] / 2.0}] $side -1
}
row_rail $line(head) -1 $ring_left $ring_right
set trunk [expr {$line(head) - $rail_width - 0.5}]
foreach {term net} {d vdd s rail g vhead} {
    set reach [expr {$net eq "vhead" ? $head_x + 2.0 : {}}]
    strap $net $trunk [list [pin c_head $term]] $reach
    lappend trunks($net) $trunk
    set trunk [expr {$trunk - $track}]
}
set ring_bottom [expr {$trunk - 0.6}]

# capacitor top plate down and under the bottom plate's own metal4 to the rail spine,
# bottom plate down onto the follower's vss rail
getcell decap child 0 0 parent ${mim_x}um ${mim_center}um
set strap_y [expr {$mim_center - 16.5}]
rect m4 [expr {$mim_x + 5.0}] [expr {$strap_y - 0.4}] [expr {$mim_x + 13.0}] [expr {$mim_center - 14.6}]
m4_line $strap_y [expr {$mim_x + 5.0}] [expr {$x_rail + 0.8}] 0.8
foreach dx {-0.5 0.5} {via3_at [expr {$x_rail + $dx}] $strap_y}
lappend trunks(rail) $strap_y
rect m3 [expr {$mim_x - 10.0}] [expr {$mim_center - 15.1}] [expr {$mim_x + 10.0}] [expr {$line(head) - 1.8}]
rect via2 [expr {$mim_x - 9.8}] [expr {$line(head) - 1.6}] [expr {$mim_x + 9.8}] [expr {$line(head) - 0.3}]

# spines
lappend trunks(vdd) $rail_center(a,steer) $rail_center(b,steer) $rail_center(c,inv_p)
lappend trunks(rail) $rail_center(a,band_p) $rail_center(b,band_p)
foreach net [array names spine] {
    if {![info exists trunks($net)]} continue
    set low [expr {[tcl::mathfunc::min {*}$trunks($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$trunks($net)] + 0.3}]
    foreach column $spine($net) {
        m3_line [lindex $column 0] $low $high [lindex $column 1]
    }
}

# substrate guard ring around the core, contacted to metal1 on its sides only
# because the kit's corner vias collide
set ring_top [expr {$stage_top + 1.2}]
load core_ring -silent
box 0 0 0 0
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub
        glc 1 grc 1 gtc 1 gbc 1 viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1}]
save core_ring
load ring_core
box 0 0 0 0
getcell core_ring child 0 0 parent [grid [expr {($ring_left + $ring_right) / 2.0}]]um \
    [grid [expr {($ring_top + $ring_bottom) / 2.0}]]um

# port and net labels
proc net_label {net layer x y {index 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$index} {port make $index}
}

proc spine_middle {net} {
    global trunks
    return [expr {([tcl::mathfunc::min {*}$trunks($net)] + [tcl::mathfunc::max {*}$trunks($net)]) / 2.0}]
}

set index 1
foreach net {i_p i_n q_p q_n vctrl band0 band1 band2 band3 band4 vtail vsteer vhead vmid vdd vss} {
    switch $net {
        vss {net_label vss m1 [expr {$ring_left + 3.0}] [expr {$line(head) - $rail_width / 2.0 + 0.115}] $index}
        vhead {net_label vhead m4 [expr {$head_x + 1.0}] [lindex $trunks(vhead) 0] $index}
        default {net_label $net m3 [lindex $spine($net) 0 0] [spine_middle $net] $index}
    }
    incr index
}
foreach net {rail a_tail a_latch b_tail b_latch a_steer b_steer band0_n band1_n band2_n band3_n band4_n} {
    net_label $net m3 [lindex $spine($net) 0 0] [spine_middle $net]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ring_core bounding box %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
save ring_core

# implants are written cell by cell, because magic's interaction pass fills the inside
# of n-tap rings wherever top-cell routing overlaps a device cell
cif *hier write disable
gds write ring_core.gds
quit -noprompt
