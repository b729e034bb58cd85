# The auto-zero stage as one column 40 um wide, stacked along y: the OTA under its
# 3 pF at the bottom, the summing-node spine, the capacitor array in its ring of
# dummy units, the plate buses and the switches at the top.  Devices come from the
# kit's generators.  Wiring: met1 runs along y (device pins, array tracks), met2
# across (channel tracks, shields), met3 in trunks at the left edge (never under a
# MIM but its own plate), met4 carries sn alone, apart from the compensation plates.
drc off
load azstage

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc at {x y} { box values [g $x]um [g $y]um [g $x]um [g $y]um }
proc via {layer x y} {
    set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# one generated cell for each kind of device, placed by its own origin
proc kind {model args} {
    global kinds
    set key [list $model {*}$args]
    if {![info exists kinds($key)]} {
        at 0 0
        magic::gencell sky130::sky130_fd_pr__$model gen {*}$args
        set kinds($key) [instance list celldef gen]
        select cell gen
        delete
    }
    return $kinds($key)
}
proc place {def x y} { at $x $y; getcell $def child 0 0 }

# ---------------------------------------------------------------- rows and channels
# A channel holds met2 tracks 0.6 um apart, its first net lowest; NET.k is a further
# track of NET with no pin, a shield.  Returns the channel's top.
proc chan {name region y nets} {
    global track chans
    set k 0
    foreach net $nets {
        set track($name,$net) [expr {$y + 0.45 + 0.6 * $k}]
        incr k
    }
    dict set chans $name $region
    return [expr {$y + 0.3 + 0.6 * $k}]
}

# A row of devices {model w l nf top strips gates}, left to right from x0 with 0.42 um
# between diffusions and their lower edges at yb.  A device with top 1 has its gate
# contacts above its diffusion and sends its source and drain strips down to the channel
# below; top 0 the reverse.  Fingers of one device share diffusion, strip by strip;
# a single gate net serves every finger.
# The body tap runs along the row on the side named by tap.  Returns the row's top.
proc row {x0 yb below above tap devices} {
    global pins
    set p [string match pfet* [lindex $devices 0 0]]
    set off [expr {$p ? 0.18 : 0.155}]
    set poff [expr {$p ? 0.14 : 0.12}]
    set x $x0
    set wmax 0
    foreach dev $devices {
        lassign $dev model w l nf top strips gates
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set ox [expr {$x + $half}]
        place [kind $model w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]] \
            $ox [expr {$yb + $w / 2.0 + ($top ? $off : -$off)}]
        set k 0
        foreach net $strips {
            lappend pins [list [expr {$top ? $below : $above}] $net \
                [expr {$ox + ($k - $nf / 2.0) * $pitch}] [expr {$yb + $w / 2.0}]]
            incr k
        }
        if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
        set k 0
        foreach net $gates {
            lappend pins [list [expr {$top ? $above : $below}] $net \
                [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$top ? $yb + $w + $off + $poff : $yb - $off - $poff}]]
            incr k
        }
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$x + 2 * $half + 0.42}]
    }
    set yt [expr {$tap eq "below" ? $yb - 1.0 : $yb + $wmax + 1.0}]
    set x1 [expr {$x0 - 0.9}]
    set x2 [expr {$x - 0.42}]
    rect [expr {$p ? "nsd" : "psd"}] $x1 [expr {$yt - 0.25}] $x2 [expr {$yt + 0.25}]
    rect [expr {$p ? "nsc" : "psc"}] [expr {$x1 + 0.2}] [expr {$yt - 0.085}] [expr {$x2 - 0.2}] [expr {$yt + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$yt - 0.085}] [expr {$x2 - 0.12}] [expr {$yt + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$yt - 0.17}] [expr {$x1 + 0.5}] [expr {$yt + 0.17}]
    rect metal1 [expr {$x1 + 0.17}] [expr {$yt - 0.16}] [expr {$x1 + 0.43}] [expr {$yt + 0.16}]
    via mcon [expr {$x1 + 0.3}] $yt
    lappend pins [list [expr {$tap eq "below" ? $below : $above}] [expr {$p ? "vdd" : "vss"}] [expr {$x1 + 0.3}] $yt]
    set top [expr {$tap eq "below" ? $yb + $wmax + 0.5 : $yt + 0.45}]
    if {$p} {
        rect nwell [expr {$x1 - 0.3}] [expr {min($yt - 0.5, $yb - 0.6)}] [expr {$x2 + 0.3}] [expr {max($yt + 0.5, $yb + $wmax + 0.6)}]
        set top [expr {$top + 0.2}]
    }
    return $top
}

# ---------------------------------------------------------------- OTA
# trunks of the OTA at the left, clear of the compensation plates; out, vdd and vref
# run on up the array's left edge to the switches
set trunks(ota) {out 0.3 vdd 1.0 vref 1.7 vss 2.4 ib 3.1 tail 3.8 foldl 4.5 foldr 5.2 vbp 5.9 vbpc 6.6 vbnc 7.3 mirl 8.0 drv 8.7}
set gap 0.8
set y 0.0
set y [chan ch0 ota $y {midl vss midr mirl drv vbnc}]
# NMOS mirror split ABBA with dummies, cascodes with dummies, and the cascode bias diode
set y [row 12.0 [expr {$y + $gap + 1.3}] ch0 ch35 below {
    {nfet_01v8 1.5 1 1 1 {vss vss} {vss}}
    {nfet_01v8 1.5 1 4 1 {midl vss midr vss midl} mirl}
    {nfet_01v8 1.5 1 1 1 {vss vss} {vss}}
    {nfet_01v8 3 0.5 1 1 {vss vss} {vss}}
    {nfet_01v8 3 0.5 2 1 {mirl midl mirl} vbnc}
    {nfet_01v8 3 0.5 2 1 {drv midr drv} vbnc}
    {nfet_01v8 3 0.5 1 1 {vss vss} {vss}}
    {nfet_01v8 0.42 2 1 1 {vbnc vss} {vbnc}}
}]
set y [chan ch35 ota [expr {$y + $gap}] {mirl vbnc vss vbpc vdd}]
# PMOS cascodes with dummies, and their bias diode
set y [row 12.6 [expr {$y + $gap + 0.6}] ch35 ch54 above {
    {pfet_01v8 3 0.5 1 0 {vdd vdd} {vdd}}
    {pfet_01v8 3 0.5 4 0 {mirl foldl mirl foldl mirl} vbpc}
    {pfet_01v8 3 0.5 4 0 {drv foldr drv foldr drv} vbpc}
    {pfet_01v8 3 0.5 1 0 {vdd vdd} {vdd}}
    {pfet_01v8 0.42 1.2 1 0 {vbpc vdd} {vbpc}}
}]
set y [chan ch54 ota [expr {$y + $gap}] {mirl drv vbpc foldl foldr vdd vbp vbnc}]
# PMOS sources LRRL LRRL LRRL on shared diffusion, their bias devices and dummies
set y [row 12.0 [expr {$y + $gap + 1.3}] ch54 ch42 below {
    {pfet_01v8 4 1 1 1 {vdd vdd} {vdd}}
    {pfet_01v8 4 1 1 1 {vbp vdd} {vbp}}
    {pfet_01v8 4 1 12 1 {foldl vdd foldr vdd foldl vdd foldr vdd foldl vdd foldr vdd foldl} vbp}
    {pfet_01v8 4 1 1 1 {vdd vbnc} {vbp}}
    {pfet_01v8 4 1 1 1 {vdd vdd} {vdd}}
}]
set y [chan ch42 ota [expr {$y + $gap}] {vdd vbp ib vss tail vbpc}]
# reference, six tail units in pairs about shared sources, and the bias legs
set y [row 11.0 [expr {$y + $gap + 1.3}] ch42 ch21 below {
    {nfet_01v8 2 2 1 1 {vss vss} {vss}}
    {nfet_01v8 2 2 8 1 {ib vss tail vss tail vss tail vss vbp} ib}
    {nfet_01v8 2 2 1 1 {vss vbpc} {ib}}
    {nfet_01v8 2 2 1 1 {vss vss} {vss}}
}]
set y [chan ch21 ota [expr {$y + $gap}] {ib vss az_e az_eb foldl tail foldr}]
# input pair ABBA about the shared tail, with dummies; the summing-node switch beside its dummy
set y [row 15.5 [expr {$y + $gap + 1.3}] ch21 chT below {
    {nfet_01v8_lvt 5 1 1 1 {vss vss} {vss}}
    {nfet_01v8_lvt 5 1 4 1 {foldl tail foldr tail foldl} {vref sn sn vref}}
    {nfet_01v8_lvt 5 1 1 1 {vss vss} {vss}}
    {nfet_01v8_lvt 1.5 0.15 1 0 {sn sn} {az_eb}}
    {nfet_01v8_lvt 3 0.15 1 0 {sn out} {az_e}}
}]
# the summing node's track between shields, clear of the compensation plates below
set chT [expr {max($y + $gap, 55.3)}]
set y [chan chT ota $chT {vss out vss.1 sn vss.2 vref}]

# compensation, two plates of 27 um over the OTA, bottom plates on vss, top plates drv
set cx 25.47
set ccy {13.7 42.3}
set cc [kind cap_mim_m3_1 w 27 l 27]
foreach cy $ccy { place $cc $cx $cy }
rect metal4 15.0 [expr {[lindex $ccy 0] + 13.0}] 20.0 [expr {[lindex $ccy 1] - 13.0}]
rect metal4 8.45 [expr {[lindex $ccy 0] - 1.0}] 12.0 [expr {[lindex $ccy 0] + 1.0}]
rect metal3 8.5 [expr {[lindex $ccy 0] - 0.3}] 8.9 [expr {[lindex $ccy 0] + 0.3}]
via via3 8.7 [lindex $ccy 0]
set drv_y [lindex $ccy 0]

# ---------------------------------------------------------------- capacitor array
# 5 by 29 active places at a 5 um by 3.6 um pitch in a ring of dummy units, place (c, r)
# about the centre.  Bit 0 takes the centre, the odd unit of Cf is met by three units
# whose offsets sum to zero (and three dummies opposite), and every other unit is one
# of a pair mirrored through the centre, so every capacitor's centroid is the centre.
set unit(0,0) p0
foreach {c r} {0 2 1 -1 -1 -1} { set unit($c,$r) fp }
foreach {c r} {0 -2 1 1 -1 1 1 14 -1 14 2 14 -2 14 1 -14 -1 -14 2 -14 -2 -14} { set unit($c,$r) dummy }
# the bits keep to the middle columns, so a column carries at most six tracks;
# pairs are dealt nearest the centre first, each net in proportion to its count
foreach {c share} {0 {p1 1 p2 2 fp 4 ip 6} 1 {p3 4 p4 8 fp 6 ip 7} 2 {fp 12 ip 15}} {
    set free {}
    for {set r -14} {$r <= 14} {incr r} {
        if {($c == 0 && $r <= 0) || [info exists unit($c,$r)]} continue
        lappend free [list [expr {abs($r)}] $r]
    }
    set total 0
    foreach {name count} $share { set given($name) 0; incr total $count }
    if {$total != [llength $free]} { error "column $c: $total units for [llength $free] places" }
    set i 0
    foreach place [lsort -integer -index 0 [lsort -integer -index 1 $free]] {
        set r [lindex $place 1]
        set best ""
        foreach {name count} $share {
            set lag [expr {$count * ($i + 1.0) / $total - $given($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} { set best $name; set best_lag $lag }
        }
        incr given($best)
        set unit($c,$r) $best
        set unit([expr {-$c}],[expr {-$r}]) $best
        incr i
    }
}

set px 5.0
set py 3.6
# the bottom ring row's centre, above the spine and its shield
set ay [expr {$y + 3.3}]
set top_j 30
proc ux {i} { expr {5.0 + 5.0 * $i} }
proc uy {j} { global ay py; expr {$ay + $py * $j} }

# each active column's tracks under its units: fp, vss between, ip, then the bits
set bus [expr {[uy $top_j] + 2.3}]
set ytop [chan bus switch $bus {fp vss ip p0 p1 p2 p3 p4}]
for {set c -2} {$c <= 2} {incr c} {
    set nets {}
    for {set r -14} {$r <= 14} {incr r} {
        if {$unit($c,$r) ne "dummy"} { lappend nets $unit($c,$r) }
    }
    set k 0
    set off($c,fp) -1.65
    set off($c,vss) -1.1
    set off($c,ip) -0.55
    foreach net [lsort -unique $nets] {
        if {$net ni {fp ip}} { set off($c,$net) [expr {0.55 * $k}]; incr k }
    }
}

set cap [kind cap_mim_m3_1 w 2 l 2]
for {set j 0} {$j <= $top_j} {incr j} {
    for {set i 0} {$i <= 6} {incr i} {
        set x [ux $i]
        set y [uy $j]
        set c [expr {$i - 3}]
        set r [expr {$j - 15}]
        set net [expr {$i == 0 || $i == 6 || $j == 0 || $j == $top_j ? "dummy" : $unit($c,$r)}]
        place $cap $x $y
        via via2 [expr {$x + 0.85}] $y
        if {$net eq "dummy"} {
            # both plates on vss: top plate to the bottom plate's contact, down to the next shield
            rect metal4 $x [expr {$y - 0.3}] [expr {$x + 1.5}] [expr {$y + 0.3}]
            set ys [expr {$j == $top_j ? $y - 1.4 : $y + 1.4}]
            rect metal2 [expr {$x + 0.65}] [expr {min($y - 0.2, $ys)}] [expr {$x + 1.05}] [expr {max($y + 0.2, $ys)}]
        } else {
            # bottom plate down to its track, top plate to the sn line at its left
            set tx [expr {$x + $off($c,$net)}]
            rect metal2 [expr {min($tx, $x + 0.85) - 0.2}] [expr {$y - 0.2}] [expr {max($tx, $x + 0.85) + 0.2}] [expr {$y + 0.2}]
            via via1 $tx $y
            rect metal4 [expr {$x - 2.51}] [expr {$y - 0.4}] [expr {$x - 1.5}] [expr {$y + 0.4}]
            if {![info exists low($c,$net)]} { set low($c,$net) $y }
        }
    }
    # a vss shield on met2 over the tracks between this line of units and the next
    if {$j < $top_j} { rect metal2 2.05 [expr {$y + 1.3}] 37.3 [expr {$y + 2.3}] }
}
# shield under the spine, and a comb down the left edge joining the shields
rect metal2 2.05 [expr {$ay - 2.9}] 37.3 [expr {$ay - 1.5}]
rect metal2 2.05 [expr {$ay - 2.9}] 2.35 [expr {[uy [expr {$top_j - 1}]] + 2.3}]
rect metal2 2.05 [expr {$ay - 2.9}] 2.75 [expr {$ay - 2.45}]
via via2 2.4 [expr {$ay - 2.7}]
lappend extra(ota,vss) [expr {$ay - 2.7}]

# tracks up to the buses; vss down to the spine's shield, tied to every shield it passes
for {set c -2} {$c <= 2} {incr c} {
    set x [ux [expr {$c + 3}]]
    foreach key [array names off $c,*] {
        set net [lindex [split $key ,] 1]
        set tx [expr {$x + $off($key)}]
        set ylow [expr {$net eq "vss" ? $ay - 2.2 : $low($c,$net)}]
        rect metal1 [expr {$tx - 0.13}] [expr {$ylow - 0.16}] [expr {$tx + 0.13}] [expr {$track(bus,$net) + 0.16}]
        via via1 $tx $track(bus,$net)
        lappend ext(bus,$net) $tx
        if {$net eq "vss"} {
            for {set j -1} {$j < $top_j} {incr j} { via via1 $tx [expr {$j < 0 ? $ay - 2.2 : [uy $j] + 1.8}] }
        }
    }
}

# sn: a met4 line in every gap of the active columns, so every unit has one at each
# side, each unit strapped to the line at its left; the spine joins them below the ring
# and drops to the OTA's sn track beside the input pair
for {set i 1} {$i <= 6} {incr i} {
    set xl [expr {[ux $i] - 2.31}]
    rect metal4 [expr {$xl - 0.2}] [expr {$ay - 2.5}] [expr {$xl + 0.2}] [expr {[uy $top_j] + 1.3}]
}
rect metal4 [expr {[ux 1] - 2.51}] [expr {$ay - 2.5}] [expr {[ux 6] - 2.11}] [expr {$ay - 1.9}]
set xd 20.225
set ysn $track(chT,sn)
rect metal4 [expr {$xd - 0.3}] [expr {$ysn}] [expr {$xd + 0.3}] [expr {$ay - 2.2}]
rect metal3 [expr {$xd - 0.25}] [expr {$ysn - 0.2}] [expr {$xd + 0.25}] [expr {$ysn + 0.75}]
via via2 $xd $ysn
via via3 $xd [expr {$ysn + 0.45}]
lappend ext(chT,sn) $xd

# ---------------------------------------------------------------- switches
set trunks(switch) {out 0.3 vdd 1.0 vref 1.7 fp 2.4 vss 3.1 ip 3.8 col 4.5 vref_col 5.2 p0 5.9 p1 6.6 p2 7.3 p3 8.0 p4 8.7 g0b 9.4 g1b 10.1 g2b 10.8 g3b 11.5 g4b 12.2}
set y [chan chA switch [expr {$ytop + $gap}] {fp vss ip vref p0 p1 p2 p3 p4 g0b g1b g2b g3b g4b out col vref_col}]
set ndev {
    {nfet_01v8_lvt 2 0.15 1 1 {vref fp} {az_d}}
    {nfet_01v8_lvt 2 0.15 1 1 {fp out} {amp}}
    {nfet_01v8_lvt 2 0.15 1 1 {col ip} {smp_col}}
    {nfet_01v8_lvt 2 0.15 1 1 {ip vref_col} {smp_ref}}
}
set pdev {
    {pfet_01v8 2 0.15 1 0 {vref fp} {az_db}}
    {pfet_01v8 2 0.15 1 0 {fp out} {ampb}}
    {pfet_01v8 4 0.15 1 0 {col ip} {smp_colb}}
    {pfet_01v8 4 0.15 1 0 {ip vref_col} {smp_refb}}
}
foreach k {0 1 2 3 4} {
    lappend ndev [list nfet_01v8_lvt 1 0.15 1 1 [list vref p$k] [list g${k}b]] \
        [list nfet_01v8_lvt 1 0.15 1 1 [list p$k ip] [list g$k]] [list nfet_01v8 0.42 0.15 1 1 [list vss g${k}b] [list g$k]]
    lappend pdev [list pfet_01v8 2 0.15 1 0 [list vref p$k] [list g$k]] \
        [list pfet_01v8 2 0.15 1 0 [list p$k ip] [list g${k}b]] [list pfet_01v8 0.84 0.15 1 0 [list vdd g${k}b] [list g$k]]
}
set y [row 13.0 [expr {$y + $gap + 1.3}] chA chG below $ndev]
set y [chan chG switch [expr {$y + $gap}] {az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b}]
set y [row 13.6 [expr {$y + $gap + 0.6}] chG chB above $pdev]
set y [chan chB switch [expr {$y + $gap}] {fp vdd ip vref p0 p1 p2 p3 p4 g0b g1b g2b g3b g4b out col vref_col}]

# ---------------------------------------------------------------- wiring
# pins reach their tracks on met1; two pins of different nets must not meet on the way
foreach pin $pins {
    lassign $pin chan net x ya
    if {![info exists track($chan,$net)]} { error "$chan has no track for $net" }
    set ty $track($chan,$net)
    foreach other $pins {
        lassign $other ochan onet ox oya
        if {$ochan ne $chan || $onet eq $net || abs($ox - $x) >= 0.42} continue
        set oty $track($chan,$onet)
        if {min(max($ya, $ty), max($oya, $oty)) + 0.46 > max(min($ya, $ty), min($oya, $oty))} {
            error "$chan: pins of $net and $onet meet at x $x"
        }
    }
    if {$ty < $ya} {
        rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] $ya
    } else {
        rect metal1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] [expr {$ty + 0.16}]
    }
    via via1 $x $ty
    lappend ext($chan,$net) $x
}

# the OTA's vss tracks under the plates reach the plates' margin at the right
foreach key [array names track] {
    lassign [split $key ,] chan net
    if {[dict get $chans $chan] ne "ota" || [lindex [split $net .] 0] ne "vss"} continue
    foreach cy $ccy {
        if {abs($track($key) - $cy) < 13.2} { via via2 39.1 $track($key); lappend ext($key) 39.1 }
    }
}

# tracks on met2, joined at their trunk; a shield track spans its channel
foreach key [array names track] {
    lassign [split $key ,] chan net
    set base [lindex [split $net .] 0]
    set region [dict get $chans $chan]
    set ty $track($key)
    if {$base ne $net} {
        set xs {}
        foreach other [array names ext $chan,*] { lappend xs {*}$ext($other) }
    } elseif {[info exists ext($key)]} {
        set xs $ext($key)
    } else {
        error "$chan: track $net has no pin"
    }
    if {[dict exists $trunks($region) $base]} {
        set tx [dict get $trunks($region) $base]
        lappend xs $tx
        via via2 $tx $ty
        lappend extra($region,$base) $ty
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.15}]
}
lappend extra(ota,drv) $drv_y

# trunks on met3; out, vdd and vref run from the OTA to the switches
foreach region {ota switch} {
    dict for {net tx} $trunks($region) {
        if {![info exists extra($region,$net)]} continue
        set ys $extra($region,$net)
        if {$net in {out vdd vref}} { lappend ys {*}$extra([expr {$region eq "ota" ? "switch" : "ota"}],$net) }
        set span($region,$net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        rect metal3 [expr {$tx - 0.2}] [expr {[lindex $span($region,$net) 0] - 0.2}] [expr {$tx + 0.2}] [expr {[lindex $span($region,$net) 1] + 0.2}]
    }
}

# the array's internal nets, named on their buses for layout/centroids.py
foreach net {fp ip p0 p1 p2 p3 p4} {
    at [dict get $trunks(switch) $net] $track(bus,$net)
    label $net center metal2
}
at $xd $ysn
label sn center metal2

# ports, labelled on metal in the top cell
set ports {col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb ib vdd vss}
set n 0
foreach net $ports {
    incr n
    if {[info exists span(switch,$net)]} {
        at [dict get $trunks(switch) $net] [lindex $span(switch,$net) 1]
        label $net center metal3
    } elseif {[info exists span(ota,$net)]} {
        at [dict get $trunks(ota) $net] [lindex $span(ota,$net) 0]
        label $net center metal3
    } else {
        set chan [expr {$net in {az_e az_eb} ? "ch21" : "chG"}]
        at [expr {[tcl::mathfunc::min {*}$ext($chan,$net)] - 0.2}] $track($chan,$net)
        label $net center metal2
    }
    port make $n
}

select top cell
gds write azstage.gds
quit -noprompt
