# first resonator of both paths, placed and wired by hand; make layout runs it
# in Magic with the kit's magicrc and writes build/layout/resonator1.gds

file mkdir build/layout
cd build/layout
drc off

# geometry

proc g {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts are painted after the metal around them, so that metal never covers a cut
set cuts {}
proc cut {layer x1 y1 x2 y2} {lappend ::cuts [list $layer $x1 $y1 $x2 $y2]}
proc cut_square {layer x y half} {
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc flush_cuts {} {
    foreach one $::cuts {rect {*}$one}
    set ::cuts {}
}

proc net_width {net} {
    if {$net in {VDD VSS}} {return 0.6}
    return 0.2
}

# summing nodes and integrator outputs keep a wide gap to their neighbours in
# spines and channels, to keep their load and coupling low
set wide_nets {SP SN INP INN WP WN sumap suman sumbp sumbn W1AP W1AN W1BP W1BN
    OTA1AP OTA1AN OTA1BP OTA1BN}
# wider gaps between named neighbours, set by a block before it is built
set extra_gap {}
proc net_gap {previous net {gap 0.3}} {
    if {[dict exists $::extra_gap "$previous $net"]} {return [dict get $::extra_gap "$previous $net"]}
    if {$previous in $::wide_nets || $net in $::wide_nets} {return 0.9}
    return $gap
}

# Metal2 runs vertically from device terminals, metal3 horizontally in the
# channels between rows, metal4 vertically in the spines at a cell's side and
# on to its pins; metal5 and TopMetal1 carry the capacitor plates.
# vertical strap from a terminal at y1 to its track at y2, with cuts down to metal3
proc strap {layer x y1 y2 {width 0.2}} {
    set dir [expr {$y2 < $y1 ? -1 : 1}]
    set half [expr {$width / 2.0}]
    switch $layer {
        m2 {
            rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + $dir * 0.15}]
            cut_square via2 $x $y2 0.1
        }
        m4 {
            rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + $dir * 0.15}]
            cut_square via3 $x $y2 0.1
        }
        m5 {
            rect metal5 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y2 + $dir * 0.3}]
            square metal4 $x $y2 0.2
            cut_square via4 $x $y2 0.1
            cut_square via3 $x $y2 0.1
        }
        m6 {
            rect metal6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] [expr {$y2 + $dir * 0.82}]
            square metal4 $x $y2 0.2
            cut_square via5 $x $y2 0.31
            cut_square via4 $x $y2 0.1
            cut_square via3 $x $y2 0.1
        }
    }
}

# bounding box of one layer in the edit cell
proc layer_box {layer} {
    box values -1000 -1000 1000 1000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc cell_box {cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    return $found
}

# devices

# finger width is the table's W over its fingers; drains sit on the even contacts.
# The generator's own vias are left off, because its metal2 on the gate bar of
# long devices comes 0.15 um from the contact strips; the script cuts its own.
proc make_device {type width length fingers} {
    set finger [g [expr {double($width) / $fingers}]]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger l $length \
        nf $fingers m 1 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    set frame [cell_box $cell]
    set contacts [layer_box [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]]
    set gate [layer_box polycont]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.16) / $fingers}]
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend xs [expr {[lindex $contacts 0] + 0.08 + $i * $pitch}]
    }
    return [dict create cell $cell box $frame contacts $xs strip [lindex $contacts 3] \
        gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]]
}

# vias of one placed device, and its terminals: sources and drains up, gate down
proc device_terminals {device ox oy} {
    set ops {}
    set up {}
    set i 0
    set vy [expr {$oy + [dict get $device strip] - 0.15}]
    foreach cx [dict get $device contacts] {
        set x [expr {$ox + $cx}]
        set net [dict get $device [expr {$i % 2 ? "source" : "drain"}]]
        lappend ops [list cut via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]]
        lappend up [list $x [expr {$vy - 0.15}] $net m2 0.2]
        incr i
    }
    set gy [expr {$oy + [dict get $device gate_y]}]
    lappend ops [list rect metal1 [expr {$ox - 0.15}] [expr {$gy - 0.45}] [expr {$ox + 0.15}] [expr {$gy + 0.05}]]
    lappend ops [list cut via1 [expr {$ox - 0.1}] [expr {$gy - 0.35}] [expr {$ox + 0.1}] [expr {$gy - 0.15}]]
    set down [list [list $ox [expr {$gy - 0.1}] [dict get $device gate] m2 0.2]]
    return [list $ops $up $down]
}

# lower-case nets are local to one copy of a table, upper-case nets are its ports
proc local_net {net prefix map} {
    if {[dict exists $map $net]} {return [dict get $map $net]}
    if {[string is lower [string index $net 0]]} {return $prefix$net}
    return $net
}

proc make_devices {table {prefix ""} {map {}}} {
    set devices [dict create]
    foreach {name type width length fingers drain gate source bulk} $table {
        set shape [make_device $type $width $length $fingers]
        foreach net {drain gate source bulk} {
            set $net [local_net [set $net] $prefix $map]
        }
        dict set devices $prefix$name [dict merge $shape [dict create type $type \
            drain $drain gate $gate source $source bulk $bulk]]
    }
    return $devices
}

# groups of devices sharing a bulk, laid out from their own lower left corner;
# each returns its size, the shapes to paint and the terminals to wire:
# up (sources and drains, to the channel above) and down (gates and taps, to the channel below)

proc shifted {terminals dx} {
    set moved {}
    foreach one $terminals {
        lset one 0 [expr {[lindex $one 0] + $dx}]
        lappend moved $one
    }
    return $moved
}

# nmos on a substrate tap (nsub) or pmos in a well with its tap (nwell)
proc group_mos {kind bulk members devices} {
    set ops {}
    set up {}
    set down {}
    set taps {}
    set x 1.0
    set top 0
    foreach name $members {
        set device [dict get $devices $name]
        lassign [dict get $device box] llx lly urx ury
        set ox [expr {$x - $llx}]
        set oy [expr {1.3 - $lly}]
        lappend ops [list device [dict get $device cell] $x 1.3]
        lassign [device_terminals $device $ox $oy] more more_up more_down
        lappend ops {*}$more
        lappend up {*}$more_up
        lappend down {*}$more_down
        set top [expr {max($top, $oy + $ury)}]
        set x [expr {$x + $urx - $llx + 0.4}]
        lappend taps [expr {$x - 0.2}]
    }
    set width [expr {$x + 0.6}]
    set taps [lreplace $taps end end]
    lappend taps 0.6 [expr {$width - 0.6}]

    if {$kind eq "nwell"} {
        lassign {nsd nsc} diffusion contact
        lappend ops [list rect nwell 0 0.05 $width $top]
    } else {
        lassign {psd psc} diffusion contact
    }
    lappend ops [list rect $diffusion 0.3 0.3 [expr {$width - 0.3}] 0.6]
    lappend ops [list rect metal1 0.3 0.3 [expr {$width - 0.3}] 0.6]
    lappend ops [list cut $contact 0.4 0.37 [expr {$width - 0.4}] 0.53]
    foreach tx $taps {
        lappend ops [list cut via1 [expr {$tx - 0.1}] 0.35 [expr {$tx + 0.1}] 0.55]
        lappend down [list $tx 0.6 $bulk m2 0.2]
    }
    return [dict create width $width height [expr {$top + 0.2}] ops $ops up $up down $down]
}

# nmos in an isolation box of 8 um x 12 um, as the sampler's isolbox: a well ring
# tied to the ring net over a deep n-well, and a tap column for the isolated p-well;
# active keeps 0.6 um inside the ring for the 1.24 um of n-buried layer around it
proc group_iso {bulk ring members devices} {
    set ops {}
    set up {}
    set down {}
    lappend ops [list rect dnwell 0.4 0.4 7.6 11.6]
    lappend ops [list rect pwell 1.05 1.05 6.95 10.95]
    foreach {x1 y1 x2 y2} {0 0 8 1.05  0 10.95 8 12  0 0 1.05 12  6.95 0 8 12} {
        lappend ops [list rect nwell $x1 $y1 $x2 $y2]
    }
    foreach {x1 y1 x2 y2} {0.525 0.525 7.475 0.525  0.525 11.475 7.475 11.475
                           0.525 0.525 0.525 11.475  7.475 0.525 7.475 11.475} {
        lappend ops [list rect nsd [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]]
        lappend ops [list rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]]
        lappend ops [list cut nsc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]]
    }
    foreach tx {0.525 7.475} {
        lappend ops [list cut via1 [expr {$tx - 0.1}] 0.425 [expr {$tx + 0.1}] 0.625]
        lappend down [list $tx 0.675 $ring m2 0.2]
    }

    set x 1.65
    set top 0
    foreach name $members {
        set device [dict get $devices $name]
        lassign [dict get $device box] llx lly urx ury
        set ox [expr {$x - $llx}]
        set oy [expr {1.65 - $lly}]
        lappend ops [list device [dict get $device cell] $x 1.65]
        lassign [device_terminals $device $ox $oy] more more_up more_down
        lappend ops {*}$more
        lappend up {*}$more_up
        lappend down {*}$more_down
        set top [expr {max($top, $oy + $ury)}]
        set x [expr {$x + $urx - $llx + 0.28}]
    }
    if {$x + 0.3 > 6.35 || $top > 10.35} {error "devices do not fit the isolation box"}
    lappend ops [list rect psd $x 1.65 [expr {$x + 0.3}] $top]
    lappend ops [list rect metal1 $x 1.65 [expr {$x + 0.3}] $top]
    lappend ops [list cut psc [expr {$x + 0.07}] 1.72 [expr {$x + 0.23}] [expr {$top - 0.07}]]
    lappend ops [list cut via1 [expr {$x + 0.05}] 1.75 [expr {$x + 0.25}] 1.95]
    lappend down [list [expr {$x + 0.15}] 2.0 $bulk m2 0.2]
    return [dict create width 8.0 height 12.0 ops $ops up $up down $down]
}

proc paint_ops {ops dx dy} {
    foreach op $ops {
        lassign $op kind a b c d e
        switch $kind {
            rect {rect $a [expr {$b + $dx}] [expr {$c + $dy}] [expr {$d + $dx}] [expr {$e + $dy}]}
            cut {cut $a [expr {$b + $dx}] [expr {$c + $dy}] [expr {$d + $dx}] [expr {$e + $dy}]}
            device {
                box values [g [expr {$b + $dx}]] [g [expr {$c + $dy}]] [g [expr {$b + $dx}]] [g [expr {$c + $dy}]]
                getcell $a
            }
        }
    }
}

# capacitor terminals: the bottom plate leaves on metal5 near its left edge,
# the top plate on TopMetal1 near its right edge, both down into the channel below
proc cap_terminals {size cx cy top bottom} {
    set half [expr {$size / 2.0}]
    return [list \
        [list [expr {$cx - $half}] [expr {$cy - $half - 0.3}] $bottom m5 0.4] \
        [list [expr {$cx + $half - 1.12}] [expr {$cy - $half + 0.7}] $top m6 1.64]]
}

# tracks of one channel: nets wired up from the row below first, then nets wired
# down from the row above, with a gap between so that their straps never meet;
# each group's tracks follow the order given for it, then the order of the terminals
proc channel_plan {up down {order {}}} {
    set tracks {}
    set y 0.45
    foreach group {up down} {
        set nets {}
        if {[dict exists $order $group]} {
            foreach net [dict get $order $group] {lappend nets $net}
        }
        foreach terminal [set $group] {
            set net [lindex $terminal 2]
            if {$net ni $nets} {lappend nets $net}
        }
        set previous {}
        foreach net $nets {
            set width [net_width $net]
            if {$previous ne {}} {set y [expr {$y + [net_gap $previous $net 0.25]}]}
            lappend tracks [list $group $net [expr {$y + $width / 2.0}] $width]
            set y [expr {$y + $width}]
            set previous $net
        }
        if {[llength $nets]} {set y [expr {$y + 0.65}]}
    }
    return [dict create tracks $tracks height [expr {max($y + 0.2, 1.2)}]]
}

proc track_of {plan group net} {
    foreach track [dict get $plan tracks] {
        if {[lindex $track 0] eq $group && [lindex $track 1] eq $net} {return $track}
    }
    error "no $group track for $net"
}

# a cell of rows of groups from the bottom up with channels between them; the
# spines sit at the left, and a port's spine runs on to the top or bottom edge as its pin.
# orders gives the track order of a channel by its number from the bottom, and inner
# the order of the spines of local nets after the ports
proc build_block {cell devices rows caps ports {bottom_ports {}} {orders {}} {inner {}}} {
    set layouts {}
    foreach row $rows {
        set x 0
        set height 0
        set placed {}
        set up {}
        set down {}
        foreach group $row {
            set kind [lindex $group 0]
            switch $kind {
                nsub - nwell {set layout [group_mos $kind [lindex $group 1] [lindex $group 2] $devices]}
                iso {set layout [group_iso [lindex $group 1] [lindex $group 2] [lindex $group 3] $devices]}
            }
            lappend placed [list $x [dict get $layout ops]]
            lappend up {*}[shifted [dict get $layout up] $x]
            lappend down {*}[shifted [dict get $layout down] $x]
            set height [expr {max($height, [dict get $layout height])}]
            set x [expr {$x + [dict get $layout width] + 2.0}]
        }
        lappend layouts [dict create placed $placed up $up down $down height $height]
    }

    # capacitors sit over a row on metal5 and TopMetal1, their terminals drop into the channel below it
    set cap_cells [dict create]
    set cap_down [dict create]
    foreach entry $caps {
        lassign $entry name size top bottom row x
        if {![dict exists $cap_cells $size]} {
            dict set cap_cells $size [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
        }
        set half [expr {$size / 2.0 + 0.6}]
        dict lappend cap_down $row {*}[cap_terminals $size [expr {$x + $half}] [expr {0.3 + $half}] $top $bottom]
    }

    set count [llength $rows]
    set plans {}
    for {set c 0} {$c <= $count} {incr c} {
        set up [expr {$c > 0 ? [dict get [lindex $layouts [expr {$c - 1}]] up] : {}}]
        set down [expr {$c < $count ? [dict get [lindex $layouts $c] down] : {}}]
        if {[dict exists $cap_down $c]} {lappend down {*}[dict get $cap_down $c]}
        set order [expr {[dict exists $orders $c] ? [dict get $orders $c] : {}}]
        lappend plans [channel_plan $up $down $order]
    }

    # spines: ports in the given order, then nets with more than one track
    set uses [dict create]
    foreach plan $plans {
        foreach track [dict get $plan tracks] {dict incr uses [lindex $track 1]}
    }
    set spined $ports
    foreach net [concat $bottom_ports $inner] {
        if {$net ni $spined} {lappend spined $net}
    }
    dict for {net n} $uses {
        if {$n > 1 && $net ni $spined} {lappend spined $net}
    }
    set spines [dict create]
    set x 0.5
    set previous {}
    foreach net $spined {
        set width [net_width $net]
        if {$previous ne {}} {set x [expr {$x + [net_gap $previous $net]}]}
        dict set spines $net [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
        set previous $net
    }
    set x [expr {$x + 0.3}]
    set x0 [expr {$x + 0.7}]

    set y 0
    set channel_y {}
    set row_y {}
    for {set c 0} {$c <= $count} {incr c} {
        lappend channel_y $y
        set y [expr {$y + [dict get [lindex $plans $c] height]}]
        if {$c < $count} {
            lappend row_y $y
            set y [expr {$y + [dict get [lindex $layouts $c] height]}]
        }
    }
    set ceiling $y

    load $cell
    set reach [dict create]
    for {set r 0} {$r < $count} {incr r} {
        set layout [lindex $layouts $r]
        set ry [lindex $row_y $r]
        foreach item [dict get $layout placed] {
            paint_ops [lindex $item 1] [expr {$x0 + [lindex $item 0]}] $ry
        }
        foreach {group c} [list up [expr {$r + 1}] down $r] {
            set plan [lindex $plans $c]
            foreach terminal [dict get $layout $group] {
                lassign $terminal tx ty net layer width
                set track [track_of $plan $group $net]
                set x [expr {$x0 + $tx}]
                strap $layer $x [expr {$ry + $ty}] [expr {[lindex $channel_y $c] + [lindex $track 2]}] $width
                dict lappend reach "$c $group $net" $x
            }
        }
    }
    foreach entry $caps {
        lassign $entry name size top bottom row x
        set half [expr {$size / 2.0 + 0.6}]
        set cx [expr {$x0 + $x + $half}]
        set cy [expr {[lindex $row_y $row] + 0.3 + $half}]
        box values [g [expr {$cx - $half}]] [g [expr {$cy - $half}]] [g [expr {$cx - $half}]] [g [expr {$cy - $half}]]
        getcell [dict get $cap_cells $size]
        foreach terminal [cap_terminals $size $cx $cy $top $bottom] {
            lassign $terminal tx ty net layer width
            set track [track_of [lindex $plans $row] down $net]
            strap $layer $tx $ty [expr {[lindex $channel_y $row] + [lindex $track 2]}] $width
            dict lappend reach "$row down $net" $tx
        }
    }

    # tracks, then spines with a cut at every track of their net
    set ends [dict create]
    for {set c 0} {$c <= $count} {incr c} {
        foreach track [dict get [lindex $plans $c] tracks] {
            lassign $track group net ty width
            set ty [expr {[lindex $channel_y $c] + $ty}]
            set xs [dict get $reach "$c $group $net"]
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                lappend xs $sx
                cut via3 [expr {$sx - [net_width $net] / 2.0}] [expr {$ty - $width / 2.0}] \
                    [expr {$sx + [net_width $net] / 2.0}] [expr {$ty + $width / 2.0}]
                dict lappend ends $net $ty
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
            rect metal3 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
        }
    }
    set pins [dict create]
    set bottom_pins [dict create]
    dict for {net sx} $spines {
        set half [expr {[net_width $net] / 2.0}]
        set ys [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]
        if {$net in $ports} {
            lappend ys $ceiling
            dict set pins $net $sx
        }
        if {$net in $bottom_ports} {
            lappend ys 0
            dict set bottom_pins $net $sx
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15 - $half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15 + $half}]
        if {$net in $ports} {set y2 $ceiling}
        if {$net in $bottom_ports} {set y1 0}
        rect metal4 [expr {$sx - $half}] $y1 [expr {$sx + $half}] $y2
    }
    flush_cuts
    return [dict create cell $cell box [cell_box $cell] pins $pins pin_y $ceiling \
        bottom_pins $bottom_pins]
}

# capacitor array: 7 um units, paths A and B interleaved in one common-centroid
# array of 4 x 14 inside a ring of dummies; every unit drops both plates into the
# channel below its row, path A's nets leave through spines on the left, path B's on the right

proc build_array {cell pattern groups} {
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7]
    set pitch 8.6
    set rows [llength $pattern]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]

    # spines from the outside in, mirrored for path B. Each summing node lies
    # between its own Ci1 bottom plate and its own Cs1 top plate, and each Cs1
    # bottom plate outside its top plate, so that no spine couples the input
    # or the other side into a summing node.
    set left {}
    set right {}
    foreach {code plate} {SAp 1 SAp 0 Ap 0 Ap 1 An 1 An 0 SAn 0 SAn 1} {
        lappend left [lindex [dict get $groups $code] $plate]
        set right [linsert $right 0 [lindex [dict get $groups [string map {A B} $code]] $plate]]
    }
    set spines [dict create]
    set x 0.5
    foreach nets [list $left $right] {
        set previous {}
        foreach net $nets {
            if {$previous ne {}} {set x [expr {$x + [net_gap $previous $net]}]}
            dict set spines $net [expr {$x + 0.1}]
            set x [expr {$x + 0.2}]
            set previous $net
        }
        if {$nets eq $left} {
            set x0 [expr {$x + 0.8}]
            set x [expr {$x0 + $columns * $pitch - 0.4 + 0.5}]
        }
    }
    set x [expr {$x + 0.3}]
    set shield_left -0.5
    set shield_right [expr {$x + 0.5}]

    # channels: the two plates of each group on neighbouring tracks, bottom
    # plate below, with a VSS track between groups. The coupling inside a group
    # only adds to its own capacitor, and the wide gap to the shields keeps the
    # summing nodes light. The first top-plate track starts high enough to keep
    # its TopMetal1 pad clear of the plates of the row below.
    set plans {}
    foreach line $pattern {
        set codes {}
        foreach code $line {
            if {$code ni $codes} {lappend codes $code}
        }
        set tracks {}
        set y 0.45
        foreach code $codes {
            lassign [dict get $groups $code] top bottom
            if {[llength $tracks]} {
                lappend tracks [list down VSS [expr {$y + 1.2 + 0.1}] 0.2]
                set y [expr {$y + 2.6}]
            }
            lappend tracks [list down $bottom [expr {$y + 0.1}] 0.2]
            set y [expr {max($y + 1.1, 1.8)}]
            lappend tracks [list down $top [expr {$y + 0.1}] 0.2]
            set y [expr {$y + 0.2}]
        }
        lappend plans [dict create tracks $tracks height [expr {$y + 0.45}]]
    }

    load $cell
    set y 8.2
    set row_y {}
    set channel_y {}
    foreach plan $plans {
        lappend channel_y $y
        set y [expr {$y + [dict get $plan height] + 0.3}]
        lappend row_y $y
        set y [expr {$y + 8.2}]
    }
    set top_row [expr {$y + 0.4}]

    # units and their straps
    set reach [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set yb [lindex $row_y $r]
        set j 1
        foreach code [lindex $pattern $r] {
            lassign [dict get $groups $code] top bottom
            set cx [expr {$x0 + 4.1 + $j * $pitch}]
            box values [g [expr {$cx - 4.1}]] [g $yb] [g [expr {$cx - 4.1}]] [g $yb]
            getcell $unit
            foreach terminal [cap_terminals 7 $cx [expr {$yb + 4.1}] $top $bottom] {
                lassign $terminal tx ty net layer width
                set track [track_of [lindex $plans $r] down $net]
                strap $layer $tx $ty [expr {[lindex $channel_y $r] + [lindex $track 2]}] $width
                dict lappend reach "$r $net" $tx
            }
            incr j
        }
    }

    # dummies: plates joined on metal5 and TopMetal1 around the ring, with a
    # TopVia1 in each join, so every dummy is shorted and tied to VSS
    set ring {}
    for {set j 0} {$j < $columns} {incr j} {lappend ring [list $j 0]}
    set ring_y [list 0 {*}$row_y $top_row]
    for {set k 1} {$k < [llength $ring_y]} {incr k} {lappend ring [list [expr {$columns - 1}] [lindex $ring_y $k]]}
    for {set j [expr {$columns - 2}]} {$j >= 0} {incr j -1} {lappend ring [list $j $top_row]}
    for {set k [expr {[llength $ring_y] - 2}]} {$k > 0} {incr k -1} {lappend ring [list 0 [lindex $ring_y $k]]}
    foreach dummy $ring {
        lassign $dummy j yb
        set cx [expr {$x0 + 4.1 + $j * $pitch}]
        box values [g [expr {$cx - 4.1}]] [g $yb] [g [expr {$cx - 4.1}]] [g $yb]
        getcell $unit
    }
    for {set k 1} {$k < [llength $ring]} {incr k} {
        lassign [lindex $ring [expr {$k - 1}]] j1 y1
        lassign [lindex $ring $k] j2 y2
        set x1 [expr {$x0 + 4.1 + min($j1, $j2) * $pitch}]
        set x2 [expr {$x0 + 4.1 + max($j1, $j2) * $pitch}]
        set ya [expr {min($y1, $y2) + 4.1}]
        set yb [expr {max($y1, $y2) + 4.1}]
        if {$j1 != $j2} {
            rect metal5 [expr {$x1 + 4.0}] [expr {$ya - 4.1}] [expr {$x2 - 4.0}] [expr {$ya + 4.1}]
            rect metal6 [expr {$x1 + 3.2}] [expr {$ya - 1.0}] [expr {$x2 - 3.2}] [expr {$ya + 1.0}]
            cut_square via5 [expr {($x1 + $x2) / 2.0}] $ya 0.31
        } else {
            rect metal5 [expr {$x1 - 4.1}] [expr {$ya + 4.0}] [expr {$x1 + 4.1}] [expr {$yb - 4.0}]
            rect metal6 [expr {$x1 - 1.0}] [expr {$ya + 3.2}] [expr {$x1 + 1.0}] [expr {$yb - 3.2}]
            cut_square via5 $x1 [expr {($ya + $yb) / 2.0}] 0.31
        }
    }
    set pins [dict create]
    foreach j [list 0 [expr {$columns - 1}]] side {left right} {
        set cx [expr {$x0 + 4.1 + $j * $pitch}]
        rect metal4 [expr {$cx - 0.3}] 0 [expr {$cx + 0.3}] 1.3
        cut_square via4 $cx 1.0 0.1
        dict set pins VSS_$side $cx
    }

    # tracks to the spines, spines down to the bottom edge
    set tops [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        foreach track [dict get [lindex $plans $r] tracks] {
            lassign $track group net ty width
            set ty [expr {[lindex $channel_y $r] + $ty}]
            if {$net eq "VSS"} {
                set xs [list $shield_left $shield_right]
                cut_square via3 $shield_left $ty 0.1
                cut_square via3 $shield_right $ty 0.1
            } else {
                set xs [dict get $reach "$r $net"]
                set sx [dict get $spines $net]
                lappend xs $sx
                cut_square via3 $sx $ty 0.1
            }
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ty - 0.1}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ty + 0.1}]
            if {![dict exists $tops $net] || [dict get $tops $net] < $ty} {dict set tops $net $ty}
        }
    }
    dict set spines VSS_shield_left $shield_left
    dict set spines VSS_shield_right $shield_right
    dict set tops VSS_shield_left [dict get $tops VSS]
    dict set tops VSS_shield_right [dict get $tops VSS]
    dict unset tops VSS
    dict for {net sx} $spines {
        rect metal4 [expr {$sx - 0.1}] 0 [expr {$sx + 0.1}] [expr {[dict get $tops $net] + 0.25}]
        dict set pins $net $sx
    }
    flush_cuts
    return [dict create cell $cell box [cell_box $cell] pins $pins]
}

# units of each group: top plate, bottom plate, path; Ci1 twelve and Cs1 two a side a path
set array_groups {
    An  {suman W1AP A}  Ap  {sumap W1AN A}  Bn  {sumbn W1BP B}  Bp  {sumbp W1BN B}
    SAp {botap topap A} SAn {botan topan A} SBp {botbp topbp B} SBn {botbn topbn B}
}

# rows from the bottom; every group's centroid is the array's centre, and each
# row is the mirror of itself with A and B exchanged, so both paths see the
# same neighbours
set array_pattern {
    {An  Bp  Bn  Ap  SAp An  Bp  Ap  Bn  SBp Bp  An  Ap  Bn}
    {Bp  An  Ap  SBn Bn  Bp  An  Bn  Ap  An  SAn Bp  Bn  Ap}
    {Ap  Bn  Bp  SAn An  Ap  Bn  An  Bp  Bn  SBn Ap  An  Bp}
    {Bn  Ap  An  Bp  SBp Bn  Ap  Bp  An  SAp Ap  Bn  Bp  An}
}

set array [build_array capacitors $array_pattern $array_groups]

# samplers and switches of one path; the other path's copy is its mirror image,
# so both see the same wiring and clocks

# sampler as in its schematic; the isolation box holds m1, m3, m9 and m10

set sampler_table {
    m1  nmos 8   0.13 1 OUT g   IN  bb
    m2  pmos 4   0.13 1 OUT PHB IN  VDD
    m3  nmos 1   0.13 1 IN  g   bb  bb
    m4  nmos 2   0.13 1 bb  PHB VSS VSS
    m5  pmos 1   0.13 1 VDD g   bt  bt
    m6  pmos 2   0.13 1 g   z   bt  bt
    m7  pmos 0.5 0.13 1 z   PH  VDD VDD
    m8  nmos 0.5 0.13 1 z   PH  bb  VSS
    m9  nmos 0.5 0.13 1 z   g   bb  bb
    m10 nmos 2   0.13 1 g   VDD k   bb
    m11 nmos 0.5 0.13 1 k   PHB VSS VSS
}

# switch_n and switch_tg as in their schematics
set switch_table {
    botp  nmos 2 0.13 1 BP  PE   VCMI VSS
    botn  nmos 2 0.13 1 BN  PE   VCMI VSS
    chsp  nmos 2 0.13 1 BP  C0   SN   VSS
    chsn  nmos 2 0.13 1 BN  C0   SP   VSS
    chxp  nmos 2 0.13 1 BP  C1   SP   VSS
    chxn  nmos 2 0.13 1 BN  C1   SN   VSS
    rsip  nmos 2 0.13 1 SP  RST  VCMI VSS
    rsin  nmos 2 0.13 1 SN  RST  VCMI VSS
    refnp nmos 2 0.13 1 TP  PI   XP   VSS
    refpp pmos 4 0.13 1 XP  PIB  TP   VDD
    refnn nmos 2 0.13 1 TN  PI   XN   VSS
    refpn pmos 4 0.13 1 XN  PIB  TN   VDD
    rsonp nmos 2 0.13 1 WP  RST  VCM  VSS
    rsopp pmos 4 0.13 1 VCM RSTB WP   VDD
    rsonn nmos 2 0.13 1 WN  RST  VCM  VSS
    rsopn pmos 4 0.13 1 VCM RSTB WN   VDD
}

set devices [make_devices $switch_table]
set devices [dict merge $devices [make_devices $sampler_table p_ {IN INP OUT TP PH PS PHB PSB}]]
set devices [dict merge $devices [make_devices $sampler_table n_ {IN INN OUT TN PH PS PHB PSB}]]

set switch_rows {
    {{nsub VSS {chxp chsn rsip botp botn rsin chsp chxn refnp refnn rsonp rsonn}} {nwell VDD {refpp refpn rsopp rsopn}}}
    {{nsub VSS {p_m4 p_m8 p_m11}} {iso p_bb VDD {p_m1 p_m3 p_m9 p_m10}}
     {nsub VSS {n_m4 n_m8 n_m11}} {iso n_bb VDD {n_m1 n_m3 n_m9 n_m10}}}
    {{nwell VDD {p_m2 p_m7}} {nwell p_bt {p_m5 p_m6}} {nwell VDD {n_m2 n_m7}} {nwell n_bt {n_m5 n_m6}}}
}

# boost capacitors over the sampler rows
set switch_caps {
    {p_c1 12 p_bt p_bb 2 0}
    {n_c1 12 n_bt n_bb 2 15}
}

# pins on top go to the capacitor array, those at the bottom to the OTA; the
# summing nodes sit between quiet spines
set switch_ports {VDD SP VSS SN VCM WP RST WN RSTB VCMI INP INN XP XN PS PSB PI PIB PE C0 C1 TP TN BP BN}
set switch_bottom {VDD VSS SP SN VCM PS PSB PI PIB RST RSTB}
set switches [build_block switches $devices $switch_rows $switch_caps $switch_ports $switch_bottom]

# OTA, from its device table: name, type, W (um), L (um), fingers, drain, gate, source, bulk
# sizes follow the ota schematic, where each is explained; rows and caps below place them

set ota_table {
    tail   pmos 66 0.4  12 tail cmfb VDD  VDD
    in1    pmos 24 0.2  4  d1   g1   tail tail
    in2    pmos 24 0.2  4  d2   g2   tail tail
    top1   pmos 42 0.4  6  t1   VBP  VDD  VDD
    top2   pmos 42 0.4  6  t2   VBP  VDD  VDD
    cp1    pmos 36 0.3  6  OUTN VBPC u1   VDD
    cp2    pmos 36 0.3  6  OUTP VBPC u2   VDD
    cn1    nmos 18 0.5  3  OUTN VBNC s1   VSS
    cn2    nmos 18 0.5  3  OUTP VBNC s2   VSS
    sink1  nmos 66 1    12 d1   VBN  VSS  VSS
    sink2  nmos 66 1    12 d2   VBN  VSS  VSS
    chi1   nmos 6  0.13 1  INP  CHB  g1   VSS
    chi2   nmos 6  0.13 1  INN  CHB  g2   VSS
    chi3   nmos 6  0.13 1  INP  CH   g2   VSS
    chi4   nmos 6  0.13 1  INN  CH   g1   VSS
    chf1   nmos 4  0.13 1  d1   CHB  s1   VSS
    chf2   nmos 4  0.13 1  d2   CHB  s2   VSS
    chf3   nmos 4  0.13 1  d1   CH   s2   VSS
    chf4   nmos 4  0.13 1  d2   CH   s1   VSS
    cht1   pmos 8  0.13 1  u1   CH   t1   VDD
    cht2   pmos 8  0.13 1  u2   CH   t2   VDD
    cht3   pmos 8  0.13 1  u2   CHB  t1   VDD
    cht4   pmos 8  0.13 1  u1   CHB  t2   VDD
    sout1  nmos 2  0.13 1  OUTP P2   csp  VSS
    pout1  pmos 4  0.13 1  csp  P2B  OUTP VDD
    sout2  nmos 2  0.13 1  OUTN P2   csn  VSS
    pout2  pmos 4  0.13 1  csn  P2B  OUTN VDD
    sref1  nmos 2  0.13 1  VCM  P1   csp  VSS
    sref2  nmos 2  0.13 1  VCM  P1   csn  VSS
    psref1 pmos 4  0.13 1  VCM  P1B  csp  VDD
    psref2 pmos 4  0.13 1  VCM  P1B  csn  VDD
    ncm    nmos 2  0.13 1  cmfb P2   csb  VSS
    pcm    pmos 4  0.13 1  csb  P2B  cmfb VDD
    nref   nmos 2  0.13 1  VBP  P1   csb  VSS
    pref   pmos 4  0.13 1  csb  P1B  VBP  VDD
    nrst   nmos 2  0.13 1  cmfb RST  VBP  VSS
    prst   pmos 4  0.13 1  cmfb RSTB VBP  VDD
}

# capacitors: name, size (um), top plate, bottom plate, row, x
set ota_caps {
    {sense1 5 OUTP cmfb 3 2}
    {sense2 5 OUTN cmfb 3 11}
    {ref1   4 csp  csb  3 20}
    {ref2   4 csn  csb  3 28}
}

set ota_rows {
    {{nsub VSS {sink1 sink2}}}
    {{nsub VSS {chf1 chf3 cn1 chi1 chi4 sout1 sref1 ncm nrst nref sref2 sout2 chi3 chi2 cn2 chf4 chf2}}}
    {{nwell VDD {top1 tail top2}} {nwell tail {in1 in2}}}
    {{nwell VDD {cp1 cht1 cht3 pout1 psref1 pcm prst pref psref2 pout2 cht4 cht2 cp2}}}
}

# Spines and tracks are placed in a fixed order. Each net of one side (d1 s1 t1 u1 g1 csp
# OUTN INP) has the mirror nets of the other side's neighbours, except that the outermost
# low-swing nets (d1 d2 t1 t2) may end beside a supply, VCM or a quiet line where the mirror
# net ends at the channel's edge or beside another quiet line. The shared lines VBP, cmfb and
# tail lie between the two nets of a pair or beside supplies and other shared lines; csb's
# spine lies beside d2. The cascode lines VBNC and VBPC lie between quiet lines and below the
# chop tracks, whose straps cross them alike. In the first order of the terminals the chop
# clocks ran beside VBNC and VBPC (18 and 7 fF from one chop phase only), OUTN's spine beside
# VBP and csp's track beside cmfb (8 to 10 fF to one side only), which moved the bias and
# common-mode lines at VALID (design notes, Whole modulator).
# Each input's spine runs between quiet ones, and the outputs' spines keep 3 um from VCM and
# the bias spines, so that the nearest spine of both outputs is VDD.
set ota_ports {INP VSS INN VCM OUTP VDD OUTN VBP VBN VBPC VBNC P1 P1B P2 P2B CH CHB RST RSTB}
set ota_orders {
    1 {up {d1 d2 VSS} down {VBNC RST P2 P1 CH CHB VSS}}
    2 {up {d1 s1 OUTN INP g1 csp cmfb csn g2 INN OUTP s2 d2 VCM csb VBP} down {g1 VDD g2 VBP cmfb tail}}
    3 {up {d1 t1 tail t2 d2 VDD} down {VBPC P2B P1B CH CHB RSTB cmfb VDD csp OUTP csb OUTN csn}}
    4 {up {t1 u1 OUTN csp csb csn OUTP u2 t2 VCM VBP cmfb}}
}
set ota_inner {d1 t1 g1 csp cmfb csn g2 t2 d2 csb tail}
# g2's track keeps the group gap to VBP, as g1 does to VBP below it
set extra_gap {{OUTN VBP} 3.0 {VCM OUTP} 3.0 {g2 VBP} 0.65}

set ota [build_block ota [make_devices $ota_table] $ota_rows $ota_caps $ota_ports {} $ota_orders $ota_inner]
set extra_gap {}

# top cell: the array on top, the switches of both paths below it and the OTAs at
# the bottom; path A is the mirror image of path B about the centre line, and
# the spines of the array and the OTAs sit outside those of the switches, so
# that no pin from above meets one from below in the channels between them

proc place {block x mirrored y} {
    lassign [dict get $block box] llx lly urx ury
    set left [expr {$mirrored ? $x - $urx : $x + $llx}]
    box values [g $left] [g [expr {$y + $lly}]] [g $left] [g [expr {$y + $lly}]]
    if {$mirrored} {getcell [dict get $block cell] h} else {getcell [dict get $block cell]}
}

proc placed_pins {pins x mirrored map} {
    set found {}
    dict for {pin px} $pins {
        set net [expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}]
        lappend found [list $net [expr {$mirrored ? $x - $px : $x + $px}] [net_width $net]]
    }
    return $found
}

# one track a net in the order given; pins come up from y0 and down from the top
proc top_channel {y0 order below above} {
    set y [expr {$y0 + 0.6}]
    set tracks [dict create]
    set previous {}
    foreach net $order {
        set width [net_width $net]
        if {$previous ne {}} {set y [expr {$y + [net_gap $previous $net]}]}
        dict set tracks $net [expr {$y + $width / 2.0}]
        set y [expr {$y + $width}]
        set previous $net
    }
    set y [expr {$y + 0.3}]
    set ceiling [expr {$y + 0.5}]
    set reach [dict create]
    foreach {pins start} [list $below [expr {$y0 - 0.1}] $above [expr {$ceiling + 0.1}]] {
        foreach pin $pins {
            lassign $pin net x width
            if {![dict exists $tracks $net]} {error "no track for $net"}
            strap m4 $x $start [dict get $tracks $net] $width
            dict lappend reach $net $x
        }
    }
    set ends [dict create]
    dict for {net ty} $tracks {
        set half [expr {[net_width $net] / 2.0}]
        set margin [expr {max(0.15, $half + 0.05)}]
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - $margin}]
        set x2 [expr {max([tcl::mathfunc::max {*}[dict get $reach $net]] + $margin, $x1 + 0.8)}]
        rect metal3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        dict set ends $net [list $x1 $ty]
    }
    return [list $ceiling $ends]
}

# pins of each path's cells and the nets they take
set path_a {XP XA1P XN XA1N PS P1 PSB P1B PI P2 PIB P2B PE P1E C0 IA0 C1 IA1
    WP W1AP WN W1AN SP sumap SN suman TP topap TN topan BP botap BN botan}
set path_b {XP XB1P XN XB1N PS P2 PSB P2B PI P1 PIB P1B PE P2E C0 IB0 C1 IB1
    WP W1BP WN W1BN SP sumbp SN sumbn TP topbp TN topbn BP botbp BN botbn}
set ota_a {INP sumap INN suman OUTP OTA1AP OUTN OTA1AN VBP VBP1 VBN VBN1
    CH CHOPA CHB CHOPAB P1 P2 P1B P2B P2 P1 P2B P1B}
set ota_b {INP sumbp INN sumbn OUTP OTA1BP OUTN OTA1BN VBP VBP1 VBN VBN1
    CH CHOPB CHB CHOPBB P1 P1 P1B P1B P2 P2 P2B P2B}

# tracks of the channels from the bottom. Between the shared nets each run of a
# path's nets reads the same backwards with A and B exchanged, so every track has
# its mirror net's neighbours, and the clocks load both paths alike.
set lower_order {VSS sumap VDD sumbp RST suman VCM sumbn RSTB CHOPA P1 P2 CHOPB VBPC
    CHOPAB P1B P2B CHOPBB VBNC OTA1AP OTA1AN VBP1 OTA1BN OTA1BP VBN1}
set upper_order {VSS sumap W1AN W1AP suman VDD sumbn W1BP W1BN sumbp VCM P1E P1 P2 P2E
    VCMI IA0 P1B P2B IB0 INP IA1 XA1P XB1P IB1 INN XA1N XB1N RST topap topbp
    RSTB topan botap botan botbn botbp topbn}
set ports {VDD VSS INP INN VCMI VCM XA1P XA1N XB1P XB1N P1 P1B P2 P2B P1E P2E IA0 IA1 IB0 IB1
    CHOPA CHOPAB CHOPB CHOPBB RST RSTB VBP1 VBN1 VBPC VBNC W1AP W1AN W1BP W1BN OTA1AP OTA1AN OTA1BP OTA1BN}

load resonator1
lassign [dict get $ota box] llx lly urx ury
set ota_a_x [expr {-1.0 - $urx}]
set ota_b_x [expr {1.0 + $urx}]
place $ota $ota_a_x 0 0
place $ota $ota_b_x 1 0
set below [concat [placed_pins [dict get $ota pins] $ota_a_x 0 $ota_a] \
    [placed_pins [dict get $ota pins] $ota_b_x 1 $ota_b]]

lassign [dict get $switches box] llx lly urx ury
set switch_a_x [expr {$llx - 1.0}]
set switch_b_x [expr {1.0 - $llx}]
set above [concat [placed_pins [dict get $switches bottom_pins] $switch_a_x 1 $path_a] \
    [placed_pins [dict get $switches bottom_pins] $switch_b_x 0 $path_b]]
lassign [top_channel [dict get $ota pin_y] $lower_order $below $above] switch_y lower
place $switches $switch_a_x 1 $switch_y
place $switches $switch_b_x 0 $switch_y

set below [concat [placed_pins [dict get $switches pins] $switch_a_x 1 $path_a] \
    [placed_pins [dict get $switches pins] $switch_b_x 0 $path_b]]
lassign [dict get $array box] llx lly urx ury
set array_x [expr {-($llx + $urx) / 2.0}]
set above [placed_pins [dict get $array pins] $array_x 0 \
    {VSS_left VSS VSS_right VSS VSS_shield_left VSS VSS_shield_right VSS}]
lassign [top_channel [expr {$switch_y + [dict get $switches pin_y]}] $upper_order $below $above] array_y upper
place $array $array_x 0 $array_y

# port labels on the channel tracks
foreach net $ports {
    set found [expr {[dict exists $upper $net] ? [dict get $upper $net] : [dict get $lower $net]}]
    lassign $found x y
    box values [g [expr {$x + 0.1}]] [g [expr {$y - 0.05}]] [g [expr {$x + 0.2}]] [g [expr {$y + 0.05}]]
    label $net c metal3
}
flush_cuts

gds write resonator1.gds
quit -noprompt
