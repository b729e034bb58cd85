drc off
load azstage

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc at {x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
}

set ports {col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb ib vdd vss}

# routing grid
set pitch 0.6
set trunk_pitch 0.7
set trunk_start -2.0
set device_gap 1.0
set unit_pitch 5.0
set line_pitch 9.7

# device rows, bottom to top: {name type w l drain gate source}
# type n, lvt or p, with the body on vss for n and lvt and on vdd for p
set rows {}

set row {}
lappend row {dtl n 2 2 vss vss vss} {mref n 2 2 ib ib vss}
foreach i {0 1 2} { lappend row [list mtail$i n 2 2 tail ib vss] }
lappend row {mb1 n 2 2 vbp ib vss}
foreach i {3 4 5} { lappend row [list mtail$i n 2 2 tail ib vss] }
lappend row {mb2 n 2 2 vbpc ib vss} {dtr n 2 2 vss vss vss}
lappend rows $row

# input pair in common centroid, each side as two halves
lappend rows {
    {dpl lvt 5 1 vss vss vss} {min1a lvt 5 1 foldl vref tail} {min2a lvt 5 1 foldr sn tail}
    {min2b lvt 5 1 foldr sn tail} {min1b lvt 5 1 foldl vref tail} {dpr lvt 5 1 vss vss vss}
}

lappend rows {
    {dml n 3 1 vss vss vss} {mnml n 3 1 midl mirl vss} {mnmr n 3 1 midr mirl vss} {dmr n 3 1 vss vss vss}
    {mncl n 6 0.5 mirl vbnc midl} {mncr n 6 0.5 drv vbnc midr} {mnb3 n 0.42 2 vbnc vbnc vss}
}

lappend rows {
    {mcasl p 12 0.5 mirl vbpc foldl} {mcasr p 12 0.5 drv vbpc foldr} {mpb2 p 0.42 1.2 vbpc vbpc vdd}
}

set row {}
lappend row {dsl p 4 1 vdd vdd vdd} {mpb1 p 4 1 vbp vbp vdd}
foreach i {0 1 2 3 4 5} {
    lappend row [list msrcl$i p 4 1 foldl vbp vdd] [list msrcr$i p 4 1 foldr vbp vdd]
}
lappend row {mpb3 p 4 1 vbnc vbp vdd} {dsr p 4 1 vdd vdd vdd}
lappend rows $row

set row {}
foreach k {0 1 2 3 4} {
    lappend row [list msip$k p 2 0.15 ip g${k}b p$k] [list msrp$k p 2 0.15 vref g$k p$k]
    lappend row [list minvp$k p 0.84 0.15 g${k}b g$k vdd]
}
lappend row {mfvp p 2 0.15 vref az_db fp} {mfop p 2 0.15 out ampb fp}
lappend row {micp p 4 0.15 col smp_colb ip} {mirp p 4 0.15 vref_col smp_refb ip}
lappend rows $row

set row {}
foreach k {0 1 2 3 4} {
    lappend row [list msin$k lvt 1 0.15 ip g$k p$k] [list msrn$k lvt 1 0.15 vref g${k}b p$k]
    lappend row [list minvn$k n 0.42 0.15 g${k}b g$k vss]
}
# summing-node switch beside its half-size dummy
lappend row {msnd lvt 1.5 0.15 sn az_eb sn} {msn lvt 3 0.15 out az_e sn}
lappend row {mfvn lvt 2 0.15 vref az_d fp} {mfon lvt 2 0.15 out amp fp}
lappend row {micn lvt 2 0.15 col smp_col ip} {mirn lvt 2 0.15 vref_col smp_ref ip}
lappend rows $row

# generator geometry of a mos with guard ring, top gate contact and met1 on the ring's left side
proc mos_shape {type w l} {
    set bx [expr {$l / 2.0 + 0.715}]
    if {$type eq "p"} {
        set by [expr {$w / 2.0 + 0.655}]
        set gate [expr {2 * $by - 0.655 - 0.18 + 0.435}]
    } else {
        set by [expr {$w / 2.0 + 0.63}]
        set gate [expr {2 * $by - 0.63 - 0.155 + 0.39}]
    }
    return [list $bx $by $gate]
}

# pins are {net x y layer}, with y from the base of their row
# a band is one row of parts with a channel of tracks below it and, for mos rows, one above
set bands {}
foreach row $rows {
    set x 0.0
    set height 0
    set below {}
    set above {}
    set parts {}
    foreach dev $row {
        lassign $dev name type w l drain gate source
        lassign [mos_shape $type $w $l] bx by gtop
        set body [expr {$type eq "p" ? "vdd" : "vss"}]
        set ox [expr {$x + $bx}]
        set sd [expr {$l / 2.0 + 0.145}]
        lappend below [list $source [expr {$ox - $sd}] 0.475 m1] [list $drain [expr {$ox + $sd}] 0.475 m1]
        lappend below [list $body $x 0.025 m1]
        lappend above [list $gate $ox $gtop m1]
        lappend parts [list $name $type $w $l $x]
        set height [expr {max($height, 2 * $by)}]
        set x [expr {$x + 2 * $bx + $device_gap}]
    }
    lappend bands [dict create kind mos parts $parts height $height below $below above $above first 1.0 margin 0.5]
}

# compensation capacitor, two plates of 27 um; the top plate leaves on met4 below the plate
set cc_x2 [expr {28.86 + 1.6}]
lappend bands [dict create kind cc parts [list 0 $cc_x2] height 27.4 above {} first 2.4 margin 0.5 \
    below [list {drv 2.5 -1.5 m3} {vss 20 0 m3} [list drv [expr {$cc_x2 + 2.5}] -1.5 m3] [list vss [expr {$cc_x2 + 20}] 0 m3]]]

# capacitor array: interior of 13 by 11 units about its centre, in a ring of dummies
set columns 13
set lines 11
set cx [expr {$columns / 2}]
set cy [expr {$lines / 2}]
# bit 0 takes the centre, and the odd unit of Cf is met by three units whose offsets sum to zero
set unit(0,0) p0
foreach {dx dy} {0 2 1 -1 -1 -1} { set unit($dx,$dy) fp }
foreach {dx dy} {0 -2 -1 1 1 1} { set unit($dx,$dy) dummy }

# pair every free unit with its mirror about the centre, nearest pairs first
set pairs {}
for {set dy -$cy} {$dy <= $cy} {incr dy} {
    for {set dx -$cx} {$dx <= $cx} {incr dx} {
        if {[info exists unit($dx,$dy)] || [info exists taken($dx,$dy)]} continue
        set taken($dx,$dy) 1
        set taken([expr {-$dx}],[expr {-$dy}]) 1
        set radius [expr {hypot($dx * $unit_pitch, $dy * $line_pitch)}]
        lappend pairs [list $radius [expr {abs($dy)}] $dx $dy]
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 3 [lsort -integer -index 2 $pairs]]]]

# deal the pairs in proportion, so every capacitor reaches every radius; the three outermost are dummies
set share {ip 28 fp 22 p1 1 p2 2 p3 4 p4 8}
set dealt 0
foreach {name count} $share { set given($name) 0; incr dealt $count }
set i 0
foreach pair [lrange $pairs 0 end-3] {
    lassign $pair radius ady dx dy
    set best ""
    foreach {name count} $share {
        set lag [expr {$count * ($i + 1.0) / $dealt - $given($name)}]
        if {$best eq "" || $lag > $best_lag + 1e-9} { set best $name; set best_lag $lag }
    }
    incr given($best)
    set unit($dx,$dy) $best
    set unit([expr {-$dx}],[expr {-$dy}]) $best
    incr i
}
foreach pair [lrange $pairs end-2 end] {
    lassign $pair radius ady dx dy
    set unit($dx,$dy) dummy
    set unit([expr {-$dx}],[expr {-$dy}]) dummy
}

# each interior line of units has its own channel of bottom-plate tracks below it
# ip and fp lie next to the sn strip below the channel, and vss shields the bits from it
set plate_nets {p0 p1 p2 p3 p4 vss fp ip}
set ring_pins [list [list vss [expr {$unit_pitch + 2.9}] 0 m3] [list vss [expr {$columns * $unit_pitch + 2.9}] 0 m3]]
lappend bands [dict create kind ring height 2.4 above {} first 0.6 margin 2.0 below $ring_pins]
for {set j 0} {$j < $lines} {incr j} {
    set below [list [list vss 2.9 0 m3] [list vss [expr {($columns + 1) * $unit_pitch + 2.9}] 0 m3]]
    for {set i 0} {$i < $columns} {incr i} {
        set net $unit([expr {$i - $cx}],[expr {$j - $cy}])
        if {$net eq "dummy"} { set net vss }
        lappend below [list $net [expr {($i + 1) * $unit_pitch + 2.9}] 0 m3]
    }
    lappend bands [dict create kind line index $j height 2.4 above {} below $below first 0.6 margin 2.0 fixed $plate_nets]
}
lappend bands [dict create kind ring height 2.4 above {} below $ring_pins first 0.6 margin 2.0 fixed $plate_nets]

# sn takes the track farthest from the parts, so no branch crosses it, with vss beside it
proc track_order {nets} {
    set order {}
    foreach net [lsort -unique $nets] { if {$net ni {sn vss}} { lappend order $net } }
    foreach net {vss sn} { if {$net in $nets} { lappend order $net } }
    return $order
}

# stack the bands and place their tracks
set y 0.0
set channel_list {}
set band_index 0
foreach band $bands {
    set nets {}
    foreach pin [dict get $band below] { lappend nets [lindex $pin 0] }
    set nets [lsort -unique $nets]
    if {[dict exists $band fixed]} {
        set order [dict get $band fixed]
        set count [llength $order]
    } else {
        set order [track_order $nets]
        set count [llength $order]
    }
    # sn keeps 2 um more from the channel beyond it
    set margin [expr {[dict get $band margin] + ("sn" in $nets ? 2.0 : 0)}]
    set base [expr {$y + $margin + [dict get $band first] + max($count - 1, 0) * $pitch}]
    foreach net $nets {
        set track [expr {$base - [dict get $band first] - [lsearch $order $net] * $pitch}]
        dict set channel_y "b$band_index" $net $track
    }
    if {[llength $nets]} { lappend channel_list b$band_index }
    set band_base($band_index) $base
    set band_floor($band_index) [expr {$base - [dict get $band first] - max($count - 1, 0) * $pitch}]
    set y [expr {$base + [dict get $band height]}]

    set nets {}
    foreach pin [dict get $band above] { lappend nets [lindex $pin 0] }
    set nets [track_order $nets]
    if {[llength $nets]} {
        set k 0
        foreach net $nets {
            dict set channel_y "a$band_index" $net [expr {$y + 1.0 + $k * $pitch}]
            incr k
        }
        lappend channel_list a$band_index
        set y [expr {$y + 1.0 + ($k - 1) * $pitch + 0.5 + ("sn" in $nets ? 2.0 : 0)}]
    }
    set y [expr {$y + 0.5}]
    incr band_index
}
set sn_bus [expr {$band_base([expr {$band_index - 2}]) + 3.3}]

# trunks on met3 at the left, for ports and for nets in more than one channel
set seen {}
foreach channel $channel_list {
    foreach net [dict keys [dict get $channel_y $channel]] { dict lappend seen $net $channel }
}
dict lappend seen sn bus
# sn's trunk is the outermost, with vss as its only neighbour
set trunk_nets {}
foreach net [lsort [dict keys $seen]] {
    if {$net ni {sn vss} && ([llength [dict get $seen $net]] > 1 || $net in $ports)} { lappend trunk_nets $net }
}
lappend trunk_nets vss sn
foreach net $ports { if {![dict exists $seen $net]} { error "port $net is never used" } }
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_start - $k * $trunk_pitch}]
    incr k
}

# parts
set band_index 0
foreach band $bands {
    set base $band_base($band_index)
    switch [dict get $band kind] {
        mos {
            set left ""
            foreach part [dict get $band parts] {
                lassign $part name type w l x
                at $x $base
                set device [dict get {n nfet_01v8 lvt nfet_01v8_lvt p pfet_01v8} $type]
                magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 topc 1 botc 0 viagl 100
                if {$left eq ""} { set left $x }
                set right [expr {$x + $l + 1.43}]
            }
            # one well for a whole pfet row
            if {$type eq "p"} {
                rect nwell [expr {$left - 0.265}] [expr {$base - 0.265}] [expr {$right + 0.265}] [expr {$base + [dict get $band height] + 0.265}]
            }
        }
        cc {
            foreach x [dict get $band parts] name {xcc1 xcc2} {
                at $x $base
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 27 l 27
                rect metal4 [expr {$x + 2}] [expr {$base - 1.9}] [expr {$x + 3}] [expr {$base + 1}]
                rect metal3 [expr {$x + 2.3}] [expr {$base - 1.8}] [expr {$x + 2.7}] [expr {$base - 1.2}]
                rect via3 [expr {$x + 2.34}] [expr {$base - 1.66}] [expr {$x + 2.66}] [expr {$base - 1.34}]
            }
        }
        ring {
            # both plates of every ring unit are tied on met4
            set top [expr {$band_index == [llength $bands] - 1}]
            for {set i 0} {$i <= $columns + 1} {incr i} {
                set x [expr {$i * $unit_pitch}]
                at $x $base
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ring[expr {$top ? "t" : "b"}]$i w 2 l 2
            }
            rect metal4 0.5 [expr {$base + 0.7}] [expr {($columns + 1) * $unit_pitch + 3.7}] [expr {$base + 1.7}]
        }
        line {
            set j [dict get $band index]
            foreach i [list 0 [expr {$columns + 1}]] {
                at [expr {$i * $unit_pitch}] $base
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ring${j}_$i w 2 l 2
                rect metal4 [expr {$i * $unit_pitch + 1.9}] [expr {$base + 0.7}] [expr {$i * $unit_pitch + 3.5}] [expr {$base + 1.7}]
            }
            for {set i 0} {$i < $columns} {incr i} {
                set x [expr {($i + 1) * $unit_pitch}]
                set net $unit([expr {$i - $cx}],[expr {$j - $cy}])
                at $x $base
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${net}_${j}_$i w 2 l 2
                # an interior dummy has both plates on vss
                if {$net eq "dummy"} {
                    rect metal4 [expr {$x + 1.9}] [expr {$base + 0.7}] [expr {$x + 3.5}] [expr {$base + 1.7}]
                }
            }
            set line_y($j) $base
        }
    }
    incr band_index
}

# top plates: each unit reaches up to an sn strip above its line, and a spine outside the ring joins the strips
# no sn wire crosses or runs beside a bottom-plate track but ip's, so every bit sees the same wiring per unit
set spine [expr {($columns + 1) * $unit_pitch + 4.5}]
for {set j 0} {$j < $lines} {incr j} {
    set y $line_y($j)
    for {set i 1} {$i <= $columns} {incr i} {
        if {$unit([expr {$i - 1 - $cx}],[expr {$j - $cy}]) eq "dummy"} continue
        rect metal4 [expr {$i * $unit_pitch + 0.7}] [expr {$y + 1.9}] [expr {$i * $unit_pitch + 1.7}] [expr {$y + 3.0}]
    }
    set left [expr {$j == $lines - 1 ? $trunk_x(sn) - 0.5 : 4.0}]
    rect metal4 $left [expr {$y + 2.8}] [expr {$spine + 0.7}] [expr {$y + 3.8}]
}
rect metal4 $spine [expr {$line_y(0) + 2.8}] [expr {$spine + 0.7}] [expr {$line_y([expr {$lines - 1}]) + 3.8}]
rect via3 [expr {$trunk_x(sn) - 0.16}] [expr {$sn_bus - 0.16}] [expr {$trunk_x(sn) + 0.16}] [expr {$sn_bus + 0.16}]

# branches and stubs to their tracks
set band_index 0
foreach band $bands {
    set base $band_base($band_index)
    foreach side {below above} channel [list b$band_index a$band_index] {
        foreach pin [dict get $band $side] {
            lassign $pin net x y layer
            set y [expr {$base + $y}]
            set track [dict get $channel_y $channel $net]
            lappend extent($channel,$net) $x
            if {$layer eq "m1"} {
                set half [expr {$side eq "below" ? 0.115 : 0.13}]
                if {$side eq "below"} {
                    rect metal1 [expr {$x - $half}] [expr {$track - 0.16}] [expr {$x + $half}] [expr {$y + 0.1}]
                } else {
                    rect metal1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$track + 0.16}]
                }
                rect metal1 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] [expr {$track + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
            } else {
                # every unit's stub runs the whole channel, so that each unit sees the same wiring
                set bottom [expr {[dict exists $band fixed] ? $band_floor($band_index) : $track}]
                rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.1}]
                rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
            }
        }
    }
    incr band_index
}

# tracks on met2, and their vias to the trunks
foreach channel $channel_list {
    dict for {net track} [dict get $channel_y $channel] {
        set xs $extent($channel,$net)
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[info exists trunk_x($net)]} {
            set low $trunk_x($net)
            rect via2 [expr {$low - 0.14}] [expr {$track - 0.14}] [expr {$low + 0.14}] [expr {$track + 0.14}]
            lappend trunk_span($net) $track
        }
        rect metal2 [expr {$low - 0.3}] [expr {$track - 0.15}] [expr {$high + 0.3}] [expr {$track + 0.15}]
    }
}
lappend trunk_span(sn) $sn_bus

foreach net $trunk_nets {
    set x $trunk_x($net)
    set low [tcl::mathfunc::min {*}$trunk_span($net)]
    set high [tcl::mathfunc::max {*}$trunk_span($net)]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    if {$net in $ports} {
        at $x [expr {$high + 0.22}]
        label $net center metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
gds write azstage.gds
quit -noprompt
