# Echora core: charge pump, bias and boosted amplifier on VBOOST
#
# Every device is a kit generator cell in a row, with its own guard ring. Each
# terminal drops on metal2 into the routing channel under its row, where every
# net has one metal3 track. Nets that reach more than one channel, and every
# port, climb a metal2 spine on the left. The capacitors sit in the top row and
# drop on metal4. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/echora_core.tcl

set cell echora_core
set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $outdir

set ports {VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST}
set wide {VSS 2.0 VBOOST 2.0 VIN 2.0}

# Rows, top to bottom. A device is {name type W L nf drain gate source body}
# with W the total width; a dummy has every terminal on one net. A capacitor
# column is {name cap w l units top bottom}, the resistor {name res L a b body}.

set caprow {
    {XPUMP.XCF1 cap 32 32 7 FLY1 PLATE1}
    {XPUMP.XCF2 cap 32 32 7 FLY2 PLATE2}
    {XPUMP.XCR.1 cap 30 30 4 VBOOST VSS}
    {XPUMP.XCR.2 cap 30 30 4 VBOOST VSS}
    {XPUMP.XCR.3 cap 30 30 3 VBOOST VSS}
    {XBIAS.XCBP cap 22 22 2 VBP VBOOST}
    {XAMP.XCKV cap 22 22 2 KV VSS}
    {XAMP.XCK cap 40 33 8 KS VOUT}
}

# pump, mirrored about its centre line, phase 1 on the left
set pump_switch {
    {XPUMP.XMP1 p 48 0.5 8 FLY1 FLY2 VBOOST VBOOST}
    {XPUMP.XMN1 n 24 0.5 4 FLY1 FLY2 VIN VSS}
    {XPUMP.XMN2 n 24 0.5 4 FLY2 FLY1 VIN VSS}
    {XPUMP.XMP2 p 48 0.5 8 FLY2 FLY1 VBOOST VBOOST}
}
set pump_driver {
    {XPUMP.XMD2 p 48 0.5 8 PLATE1 CLKQ VIN VIN}
    {XPUMP.XMD1 n 24 0.5 4 PLATE1 CLKQ VSS VSS}
    {XPUMP.XMD3 n 24 0.5 4 PLATE2 CLKP VSS VSS}
    {XPUMP.XMD4 p 48 0.5 8 PLATE2 CLKP VIN VIN}
}
set pump_logic {
    {XPUMP.XMS4 p 12 0.5 2 CLKQ CLKP VIN VIN}
    {XPUMP.XMS3 n 6 0.5 1 CLKQ CLKP VSS VSS}
    {XPUMP.XMS2 p 6 0.5 1 CLKP CLKN VIN VIN}
    {XPUMP.XMS1 n 3 0.5 1 CLKP CLKN VSS VSS}
    {XPUMP.XMG3 p 2 0.5 1 CLKN CLK VIN VIN}
    {XPUMP.XMG4 p 2 0.5 1 CLKN ON VIN VIN}
    {XPUMP.XMG1 n 2 0.5 1 CLKN ON GATEMID VSS}
    {XPUMP.XMG2 n 2 0.5 1 GATEMID CLK VSS VSS}
    {XPUMP.XMP3 p 2 0.5 1 VIN VBOOST VBOOST VBOOST}
}

# bias
set bias_p {
    {XBIAS.XMI1 p 1 0.5 1 OFF_H ON_H VBOOST VBOOST}
    {XBIAS.XMD1 p 1 0.5 1 VBP ON_H VBOOST VBOOST}
    {XBIAS.XMD6 p 1 0.5 1 VCP ON_H VBOOST VBOOST}
    {XBIAS.XMP1 p 2 4 1 VBP VBP VBOOST VBOOST}
    {XBIAS.XMP2 p 2 4 1 NG VBP VBOOST VBOOST}
    {XBIAS.XMP3 p 2 4 1 VBN VBP VBOOST VBOOST}
    {XBIAS.XMP4 p 2 4 1 VCN VBP VBOOST VBOOST}
    {XBIAS.XMP5 p 1 4 1 VCP VCP VBOOST VBOOST}
}
set bias_start {
    {XBIAS.XMS2 p 0.5 20 1 SU1 OFF_H VBOOST VBOOST}
    {XBIAS.XMS3 p 0.5 20 1 SU2 OFF_H SU1 VBOOST}
    {XBIAS.XMS4 p 0.5 20 1 SU OFF_H SU2 VBOOST}
}
set bias_n {
    {XBIAS.XMI2 n 1 0.5 1 OFF_H ON_H VSS VSS}
    {XBIAS.XMN1 n 20 1 2 NG NG VSS VSS}
    {XBIAS.XMN2 n 80 1 8 VBP NG NS VSS}
    {XBIAS.XMS5 n 40 1 4 SU NG VSS VSS}
    {XBIAS.XMS1 n 1 1 1 VBP SU VSS VSS}
    {XBIAS.XMN3 n 2 4 1 VBN VBN VSS VSS}
    {XBIAS.XMN5 n 2 4 1 VCP VBN VSS VSS}
    {XBIAS.XMN4 n 1 12 1 VCN VCN VSS VSS}
    {XBIAS.XMD2 n 1 0.5 1 NG OFF_H VSS VSS}
    {XBIAS.XMD3 n 1 0.5 1 SU OFF_H VSS VSS}
    {XBIAS.XMD4 n 1 0.5 1 VBN OFF_H VSS VSS}
    {XBIAS.XMD5 n 1 0.5 1 VCN OFF_H VSS VSS}
}
set bias_res {
    {XBIAS.XR1 res 190.8 NS VSS VSS}
}

# amplifier
#
# A matched group is written as a pattern of letters, one for each unit, with
# the devices in letter order: every device is cut into equal units of its
# fingers, and each x is a dummy of the first device's unit on the given net.
proc interleave {pattern dummy_net args} {
    set letters {A B C D E F}
    set units {}
    foreach dev $args letter [lrange $letters 0 [expr {[llength $args] - 1}]] {
        set count [llength [lsearch -all [split $pattern ""] $letter]]
        lassign $dev name type W L nf
        if {$count == 0 || $nf % $count != 0} {error "$name: $nf fingers in $count units"}
        dict set units $letter [list $count [expr {double($W) / $count}] [expr {$nf / $count}]]
    }
    lassign [lindex $args 0] first type
    lassign [dict get $units A] count unit_w unit_nf
    set L [lindex [lindex $args 0] 3]
    set row {}
    set index 0
    foreach letter [split $pattern ""] {
        incr index
        if {$letter eq "x"} {
            lappend row [list $first.dummy$index $type $unit_w $L $unit_nf \
                $dummy_net $dummy_net $dummy_net $dummy_net]
            continue
        }
        set dev [lindex $args [lsearch $letters $letter]]
        lassign $dev name type W L nf d g s b
        lassign [dict get $units $letter] count w nfu
        lappend row [list $name.$index $type $w $L $nfu $d $g $s $b]
    }
    return $row
}

# input quad in common centroid, four units each
set amp_input [interleave xABCDDCBAABCDDCBAx TAIL \
    {XAMP.XM1A p 120 1 12 X1 VREF TAIL TAIL} \
    {XAMP.XM2A p 120 1 12 X2 FB TAIL TAIL} \
    {XAMP.XM2B p 120 1 12 D2 FB TAIL TAIL} \
    {XAMP.XM1B p 120 1 12 D1 VREF TAIL TAIL}]

# output mirror, six units each
set amp_pmirror [interleave xABBAABBAABBAx VBOOST \
    {XAMP.XM9  p 48 2 12 T1 L VBOOST VBOOST} \
    {XAMP.XM10 p 48 2 12 T2 L VBOOST VBOOST}]

# recycling mirrors, the two diodes in the middle
set amp_nmirror [interleave xDBBACDDBx VSS \
    {XAMP.XM3A n 8 4 2 D1 D1 VSS VSS} \
    {XAMP.XM3B n 24 4 6 X2 D1 VSS VSS} \
    {XAMP.XM4A n 8 4 2 D2 D2 VSS VSS} \
    {XAMP.XM4B n 24 4 6 X1 D2 VSS VSS}]

set amp_tail {
    {XAMP.XM0 p 48 4 24 TAIL VBP VBOOST VBOOST}
    {XAMP.XMKP p 2 4 1 KV VBP VBOOST VBOOST}
}
set amp_cascode {
    {XAMP.XM11 p 48 1 12 L VCP T1 VBOOST}
    {XAMP.XM12 p 48 1 12 GATE VCP T2 VBOOST}
    {XAMP.XMD1 p 1 0.5 1 L ON_H VBOOST VBOOST}
    {XAMP.XM5 n 10 1 1 L VCN X1 VSS}
    {XAMP.XM6 n 10 1 1 GATE VCN X2 VSS}
}

# Every device on KD sits side by side in this row, so that KD takes one short
# track next to the devices and stays off the spine. KD's wiring capacitance
# sets how late the kick comes on, about 1 mV of undershoot for each 6 fF.
set amp_kick {
    {XAMP.XMKQ p 256 0.5 32 KB KB KR VBOOST}
    {XAMP.XMKR p 2 0.5 1 KR KR VBOOST VBOOST}
    {XAMP.XMKU p 5 0.5 1 VSS KB KD VBOOST}
    {XAMP.XMD2 p 1 0.5 1 KD ON_H VBOOST VBOOST}
    {XAMP.XMKD p 1 0.5 1 KD KD VBOOST VBOOST}
    {XAMP.XMK  p 60 0.5 5 GATE KD VBOOST VBOOST}
    {XAMP.XMKF n 2 0.5 1 VBOOST KT KD VSS}
    {XAMP.XMKM n 8 0.5 1 KD PK KN VSS}
    {XAMP.XMKG p 8 0.5 1 KC PKB KN VBOOST}
    {XAMP.XMKC n 30 0.5 3 KC KV KS VSS}
    {XAMP.XMKE p 16 0.5 4 KD VCP KE VBOOST}
    {XAMP.XMKI p 48 4 24 KE KT VBOOST VBOOST}
    {XAMP.XMKJ p 20 4 10 KT KT VBOOST VBOOST}
}

# stage sink and its copy, one finger a unit
set amp_kick_sink [concat [interleave xAABABABAAx VSS \
    {XAMP.XMKS n 24 8 6 KS VBN VSS VSS} \
    {XAMP.XMKT n 12 8 3 KT VBN VSS VSS}] {
    {XAMP.XMKB n 1 8 1 KV KV VSS VSS}
    {XAMP.XMKN n 1 16 1 KB VBN VSS VSS}
}]

# park detector and its inverter
set amp_park {
    {XAMP.XMKW n 4 0.5 1 PK GATE VOUT VSS}
    {XAMP.XMKO n 2 0.5 1 PK VR VOUT VSS}
    {XAMP.XMKA p 0.5 8 1 VR VBP VBOOST VBOOST}
    {XAMP.XMKAU n 1 1 1 VR VR VM VSS}
    {XAMP.XMKAL n 1 12 1 VM VM VSS VSS}
    {XAMP.XMKX p 2 4 1 PK VBP VBOOST VBOOST}
    {XAMP.XMKY p 2 0.5 1 PKB PK VBOOST VBOOST}
    {XAMP.XMKZ n 2 4 1 PKB VBN VSS VSS}
}

# row name, devices, centred on the pump axis or packed from the left
set rows [list \
    [list pump_switch $pump_switch centre] \
    [list pump_driver $pump_driver centre] \
    [list pump_logic $pump_logic centre] \
    [list bias_p $bias_p left] \
    [list bias_start $bias_start left] \
    [list bias_n $bias_n left] \
    [list amp_tail $amp_tail left] \
    [list amp_input $amp_input left] \
    [list amp_pmirror $amp_pmirror left] \
    [list amp_cascode $amp_cascode left] \
    [list amp_kick $amp_kick left] \
    [list amp_kick_sink $amp_kick_sink left] \
    [list amp_park $amp_park left] \
    [list amp_nmirror $amp_nmirror left] \
    [list bias_res $bias_res left]]

# Geometry

set gap 2.0

# nets that take the track nearest their row, for the least wiring capacitance
set top_tracks {KD}
set track_pitch 1.0
set track_width 0.5
set stub_width 0.2
set spine_pitch 1.0
set spine_width 0.5
set pump_axis 110.0

proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]
    set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]
    set yb [ongrid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {name x y {orient ""}} {
    box values 0 0 0 0
    set x [ongrid $x]
    set y [ongrid $y]
    if {$orient eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

proc net_width {net} {
    global wide track_width
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return $track_width
}

# Generator cells are made once for each size and reused. They are drawn as
# magic::gencell_makecell does, but under a counted name, because its hash of
# the parameter values gives two of our sizes the same cell.
array set made {}
proc device_cell {key generator args} {
    global made
    if {![info exists made($key)]} {
        set base [namespace tail $generator]
        set library [namespace qualifiers $generator]
        set parameters [magic::gencell_defaults $base $library [dict create {*}$args]]
        set name ${base}_[array size made]
        suspendall
        cellname create $name
        pushstack $name
        ${library}::${base}_draw $parameters
        property library $library
        property gencell $base
        property parameters $parameters
        popstack
        resumeall
        set made($key) $name
    }
    return $made($key)
}

# Outline and terminals of one device: half width, half height and a list of
# {x y net layer} taps relative to its centre.
proc mos_shape {type W L nf d g s b} {
    set w [expr {double($W) / $nf}]
    set pitch [expr {$L + 0.29}]
    if {$type eq "p"} {
        set gpc 0.32
        set k 0.17
        set well 0.475
    } else {
        set gpc 0.275
        set k 0.165
        set well 0.33
    }
    set yc [expr {($gpc + $k - 0.13) / 2.0}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.67}]
    set ring_y [expr {($w + 0.13 + $gpc + $k) / 2.0 + 0.525}]
    set bottom [expr {$yc - $w / 2.0}]
    set taps {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 == 0 ? $d : $s}]
        lappend taps [list $x [expr {$bottom + min(0.25, $w / 2.0)}] $net m1]
    }
    set gate_y [expr {$bottom - $gpc}]
    lappend taps [list [expr {(0.5 - $nf / 2.0) * $pitch}] $gate_y $g gate]
    lappend taps [list [expr {-$ring_x}] [expr {-$ring_y + 0.3}] $b m1]
    set extra {}
    if {$nf > 1} {
        set x1 [expr {(0.5 - $nf / 2.0) * $pitch}]
        set x2 [expr {($nf / 2.0 - 0.5) * $pitch}]
        set extra [list m1 $x1 [expr {$gate_y - 0.115}] $x2 [expr {$gate_y + 0.115}]]
    }
    return [list [expr {$ring_x + $well}] [expr {$ring_y + $well}] $taps $extra $w]
}

# Drawing state

# Drop a metal2 stub from a tap to the channel track. The pads around each via
# give the one-direction overlaps of via.5a and via2.4a; the gate pad runs
# sideways to keep its metal1 clear of the source and drain strips above.
proc stub {x y layer track_y with_via} {
    global stub_width
    set h [expr {$stub_width / 2.0}]
    if {$layer eq "gate"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.26
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $h}] $y [expr {$x + $h}] $track_y
    if {$with_via} {
        rect m2 [expr {$x - 0.14}] [expr {$track_y - 0.185}] [expr {$x + 0.14}] [expr {$track_y + 0.185}]
        square via2 $x $track_y 0.28
    }
}

# Place one row with its base at y, return the list of taps in layout coordinates.
proc draw_row {devices x0 base align} {
    global gap pump_axis
    set shapes {}
    set width 0
    set height 0
    foreach dev $devices {
        set type [lindex $dev 1]
        if {$type eq "res"} {
            lassign $dev name type L a bnet body
            set shape [list [expr {$L / 2.0 + 2.855}] 1.48 \
                [list [list [expr {-$L / 2.0 - 1.0}] 0 $a m1] \
                      [list [expr {$L / 2.0 + 1.0}] 0 $bnet m1] \
                      [list [expr {-$L / 2.0 + 5.0}] -1.27 $body m1]] {} 1.41]
        } else {
            lassign $dev name type W L nf d g s b
            set shape [mos_shape $type $W $L $nf $d $g $s $b]
        }
        lappend shapes $shape
        set width [expr {$width + 2 * [lindex $shape 0] + $gap}]
        set height [expr {max($height, 2 * [lindex $shape 1])}]
    }
    set width [expr {$width - $gap}]
    if {$align eq "centre"} {
        set x [expr {$pump_axis - $width / 2.0}]
    } else {
        set x $x0
    }
    set taps {}
    foreach dev $devices shape $shapes {
        lassign $shape hw hh devtaps extra w
        set type [lindex $dev 1]
        set cx [expr {$x + $hw}]
        set cy [expr {$base + $hh}]
        if {$type eq "res"} {
            set L [lindex $dev 2]
            set c [device_cell res$L sky130::sky130_fd_pr__res_high_po_1p41 \
                l $L guard 1 viagl 0 viagr 100]
            place $c $cx $cy 90
        } else {
            lassign $dev name type W L nf
            set gen [expr {$type eq "p" ? "sky130::sky130_fd_pr__pfet_g5v0d10v5" : "sky130::sky130_fd_pr__nfet_g5v0d10v5"}]
            set c [device_cell $type/$w/$L/$nf $gen w $w l $L nf $nf guard 1 \
                topc 0 botc 1 viagl 100 viagr 0 viagt 0 viagb 0 \
                viasrc 100 viadrn 100 viagate 100 full_metal 1]
            place $c $cx $cy
        }
        if {$extra ne ""} {
            lassign $extra layer x1 y1 x2 y2
            rect $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
        }
        foreach t $devtaps {
            lassign $t tx ty net layer
            lappend taps [list [expr {$cx + $tx}] [expr {$cy + $ty}] $net $layer]
        }
        set x [expr {$x + 2 * $hw + $gap}]
    }
    return [list $taps $height $x]
}

# Capacitor columns bottom-aligned at y, packed from the flying pair, which
# straddles the pump axis. Their taps are metal4 at the lower edge.
proc draw_caps {columns base} {
    global pump_axis
    set first [lindex $columns 0]
    set x [expr {$pump_axis - 2.0 - 2 * ([lindex $first 2] / 2.0 + 0.93)}]
    set taps {}
    foreach col $columns {
        lassign $col name type w l units top bottom
        set c [device_cell cap/$w/$l/$units sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $w l $l nx 1 ny $units wmax $w lmax $l]
        set hw [expr {$w / 2.0 + 0.93}]
        set hh [expr {$units * ($l + 1.6) / 2.0}]
        set cx [expr {$x + $hw}]
        place $c $cx [expr {$base + $hh}]
        lappend taps [list [expr {$cx - 0.73}] [expr {$base + 2.0}] $top m4]
        set bx [expr {$cx + $w / 2.0 + 0.67}]
        if {$units == 1} {
            # a single unit's bottom-plate strip stops short of the cell edge
            lappend taps [list $bx [expr {$base + 1.2}] $bottom m4]
        } else {
            lappend taps [list $bx $base $bottom m4]
        }
        set x [expr {$cx + $hw + 4.0}]
    }
    return $taps
}

proc cap_height {columns} {
    set height 0
    foreach col $columns {
        lassign $col name type w l units
        set height [expr {max($height, $units * ($l + 1.6))}]
    }
    return $height
}

# Assign tracks under a row and drop its stubs; return the channel's bottom.
proc draw_channel {taps top} {
    global track_pitch channels top_tracks
    set nets {}
    foreach t $taps {
        set net [lindex $t 2]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    foreach net [lreverse $top_tracks] {
        set i [lsearch -exact $nets $net]
        if {$i > 0} {set nets [linsert [lreplace $nets $i $i] 0 $net]}
    }
    set y [expr {$top - 1.0}]
    set tracks {}
    foreach net $nets {
        set w [net_width $net]
        set centre [expr {$y - $w / 2.0}]
        dict set tracks $net $centre
        set y [expr {$y - $w - ($track_pitch - 0.5)}]
    }
    # Taps of one net closer than a via pitch share the first one's via2.
    set last {}
    foreach t [lsort -real -index 0 $taps] {
        lassign $t x ty net layer
        set ny [dict get $tracks $net]
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.26}] $ty [expr {$x + 0.26}] [expr {$ny - 0.26}]
            square via3 $x $ny 0.32
        } elseif {[dict exists $last $net] && $x - [dict get $last $net] < 0.75} {
            stub $x $ty $layer $ny 0
            rect m2 [dict get $last $net] [expr {$ny - 0.14}] $x [expr {$ny + 0.14}]
        } else {
            stub $x $ty $layer $ny 1
        }
        dict set last $net $x
        dict lappend xs $net $x
    }
    foreach net $nets {
        lappend channels [list $net [dict get $tracks $net] [dict get $xs $net]]
    }
    return [expr {$y - 0.5}]
}

# Substrate ring around the pump, drawn by the kit's guard ring procedure
proc pump_ring {x1 y1 x2 y2} {
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub \
        diff_spacing 0.31 diff_tap_space 0.38 diff_gate_space 0.38 \
        glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1 \
        viagl 100 viagr 100 viagt 0 viagb 0]]
    cellname create echora_pump_ring
    pushstack echora_pump_ring
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    popstack
    place echora_pump_ring [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Build

load $cell
select top cell
box values 0 0 0 0

set channels {}
set x0 70.0
set y 0.0

# the pump ring clears the widest pump row by 3 um
set pump_width 0
foreach row [lrange $rows 0 2] {
    set width 0
    foreach dev [lindex $row 1] {
        lassign $dev name type W L nf d g s b
        set width [expr {$width + 2 * [lindex [mos_shape $type $W $L $nf $d $g $s $b] 0] + $gap}]
    }
    set pump_width [expr {max($pump_width, $width - $gap)}]
}
set ring_left [expr {$pump_axis - $pump_width / 2.0 - 3.0}]
set ring_right [expr {$pump_axis + $pump_width / 2.0 + 3.0}]

set capbase [expr {$y - [cap_height $caprow]}]
set bottom [draw_channel [draw_caps $caprow $capbase] [expr {$capbase - 0.5}]]
set y [expr {$bottom - 3.0}]

foreach row $rows {
    lassign $row rowname devices align
    set height 0
    foreach dev $devices {
        if {[lindex $dev 1] eq "res"} {
            set height [expr {max($height, 2.96)}]
        } else {
            lassign $dev name type W L nf d g s b
            set height [expr {max($height, 2 * [lindex [mos_shape $type $W $L $nf $d $g $s $b] 1])}]
        }
    }
    set base [expr {$y - $height}]
    lassign [draw_row $devices $x0 $base $align] taps height xend
    if {$rowname eq "pump_switch"} {
        set ring_top [expr {$y + 1.0}]
    }
    if {$rowname eq "pump_logic"} {
        lappend taps [list $ring_left [expr {$base + 0.5}] VSS m1]
    }
    set bottom [draw_channel $taps [expr {$base - 0.5}]]
    set y [expr {$bottom - 2.0}]
    if {$rowname eq "pump_logic"} {
        pump_ring $ring_left [expr {$bottom - 0.5}] $ring_right $ring_top
        set y [expr {$y - 3.0}]
    }
}

# Spines for nets in more than one channel and for every port
set count {}
foreach ch $channels {
    dict incr count [lindex $ch 0]
}
set spine_x {}
set x 2.0
foreach net [concat $ports [dict keys $count]] {
    if {[dict exists $spine_x $net]} continue
    if {[lsearch -exact $ports $net] < 0 && [dict get $count $net] < 2} continue
    set w [expr {[dict exists $wide $net] ? [dict get $wide $net] + 0.5 : $spine_width}]
    dict set spine_x $net [expr {$x + $w / 2.0}]
    dict set spine_w $net $w
    set x [expr {$x + $w + ($spine_pitch - 0.5)}]
}
if {$x > $x0 - 2.0} {error "spines reach the rows at x = $x"}

foreach ch $channels {
    lassign $ch net ty xs
    set tw [net_width $net]
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set sw [dict get $spine_w $net]
        set xa [expr {$sx - $sw / 2.0}]
        dict lappend spine_y $net $ty
        rect via2 [expr {$sx - $sw / 2.0 + 0.06}] [expr {$ty - $tw / 2.0 + 0.06}] \
            [expr {$sx + $sw / 2.0 - 0.06}] [expr {$ty + $tw / 2.0 - 0.06}]
    }
    rect m3 [expr {$xa - 0.4}] [expr {$ty - $tw / 2.0}] [expr {$xb + 0.4}] [expr {$ty + $tw / 2.0}]
}

foreach net [dict keys $spine_x] {
    set sx [dict get $spine_x $net]
    set sw [dict get $spine_w $net]
    set ys [dict get $spine_y $net]
    set ya [tcl::mathfunc::min {*}$ys]
    set yb [tcl::mathfunc::max {*}$ys]
    set tw [net_width $net]
    rect m2 [expr {$sx - $sw / 2.0}] [expr {$ya - $tw / 2.0}] [expr {$sx + $sw / 2.0}] [expr {$yb + $tw / 2.0 + 1.0}]
    if {[lsearch -exact $ports $net] >= 0} {
        rect m2 [expr {$sx - $sw / 2.0}] [expr {$yb + $tw / 2.0}] [expr {$sx + $sw / 2.0}] [expr {$yb + $tw / 2.0 + 1.0}]
        label $net c metal2
    }
}

select top cell
gds write $outdir/$cell.gds
puts "wrote $outdir/$cell.gds"
quit -noprompt
