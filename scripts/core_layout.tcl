drc off
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create core
load core
snap internal

# DRAWING HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias between metal n and n+1, stacked from metal "from" to metal "to"
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        square metal$n $x $y 0.2
        square metal[expr {$n + 1}] $x $y 0.2
        square via$n $x $y 0.13
    }
}

# Terminals of the current row, joined to the channel above it
set terminals {}
proc term {net x y} {
    lappend ::terminals [list $net $x $y]
}

# Place a generated or fixed cell from x to its width on the side given by
# ::side. On the left (-1) it is mirrored and lies from -x outwards.
# Returns the centre of its box and its half sizes.
set side 1
proc place {name x y make {turn 0}} {
    box 0 0 0 0
    eval $make
    select cell $name
    if {$turn} {clockwise 90}
    if {$::side < 0} {sideways}
    lassign [select bbox] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    set cx [expr {$::side * ($x + $hw)}]
    move to [um [expr {$cx - $hw}]] [um $y]
    set ::rowtop [expr {max($::rowtop, $y + 2 * $hh)}]
    return [list $cx [expr {$y + $hh}] $hw $hh]
}

# x offset from a centre, mirrored on the left
proc at {cx offset} {
    return [expr {$cx + $::side * $offset}]
}

# MOS with guard ring: drains strapped low, sources high, gate brought out
# east and ring west. Magic's w is the width of one finger, where the
# schematic's is the total.
proc mos {type name w l nf x y nets {risers 1} {bottom 1}} {
    # With bottom 0 the gates have no bottom contact. The ring is then moved
    # out to keep its pSD 0.3 um from the gates (pSD.j), and the device sits
    # 0.095 um below the cell's centre.
    set ring [expr {$bottom ? {} : {set_y_to_guard 0.4}}]
    lassign $nets drain gate source body
    set vias [expr {$drain eq $source ? {viadrn 100 viasrc 100} : {viadrn +40 viasrc -40}}]
    set place [place $name $x $y [list magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 1 conn_gates 1 topc 1 botc $bottom viagate 100 {*}$vias {*}$ring]]
    lassign $place cx cy hw hh
    if {!$bottom} {set cy [expr {$cy - 0.095}]}
    set pitch [expr {$l + 0.38}]
    set span [expr {$nf * $pitch / 2.0}]
    set end [expr {$w / 2.0 - 0.235}]
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    set sx [at $cx [expr {($last - $nf / 2.0) * $pitch}]]
    if {$drain eq $source} {
        rect metal2 [at $cx [expr {-$span - 0.1}]] [expr {$cy - 0.15}] [at $cx [expr {$span + 0.1}]] [expr {$cy + 0.15}]
        stack $sx $cy 2 3
        term $source $sx $cy
    } else {
        rect metal2 [at $cx [expr {-$span - 0.1}]] [expr {$cy - $end}] [at $cx [expr {$span + 0.1}]] [expr {$cy - $end + 0.3}]
        rect metal2 [at $cx [expr {-$span - 0.1}]] [expr {$cy + $end - 0.3}] [at $cx [expr {$span + 0.1}]] [expr {$cy + $end}]
        # Wide devices get a riser every sixth finger, drains and sources interleaved
        set fingers [list 0]
        set others [list $last]
        if {$risers > 1} {
            set fingers {}
            set others {}
            for {set k 0} {$k <= $nf && [llength $fingers] < $risers} {incr k 6} {lappend fingers $k}
            for {set k 3} {$k <= $nf && [llength $others] < $risers} {incr k 6} {lappend others $k}
        }
        foreach k $fingers {
            set fx [at $cx [expr {($k - $nf / 2.0) * $pitch}]]
            stack $fx [expr {$cy - $end + 0.15}] 2 3
            term $drain $fx [expr {$cy - $end + 0.15}]
        }
        foreach k $others {
            set fx [at $cx [expr {($k - $nf / 2.0) * $pitch}]]
            stack $fx [expr {$cy + $end - 0.15}] 2 3
            term $source $fx [expr {$cy + $end - 0.15}]
        }
    }
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set ::gatey $gy
    rect metal2 [at $cx -$span] [expr {$gy - 0.145}] [at $cx [expr {$hw + 0.65}]] [expr {$gy + 0.145}]
    stack [at $cx [expr {$hw + 0.45}]] $gy 2 3
    term $gate [at $cx [expr {$hw + 0.45}]] $gy
    set by [expr {$cy - $w / 2.0 - 0.59}]
    rect metal1 [at $cx [expr {-$hw - 0.65}]] [expr {$by - 0.2}] [at $cx [expr {-$span - 0.43}]] [expr {$by + 0.2}]
    stack [at $cx [expr {-$hw - 0.45}]] $by 1 3
    term $body [at $cx [expr {-$hw - 0.45}]] $by
    return [expr {$x + 2 * $hw}]
}

# Small single-finger MOS without ring, east half only: drain and source led
# out below on Metal1
proc small {type name w x y nets} {
    lassign $nets drain gate source body
    set place [place $name $x $y [list magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf 1 \
        guard 0 conn_gates 1 topc 1 botc 0 viagate 100 viadrn 0 viasrc 0]]
    lassign $place cx cy hw hh
    # Offsets of the generated cell's origin and gate contact
    switch $w {
        0.15 {set ox 0.745; set oy 0.595; set fx 0.285; set gy 0.235; set fb -0.215}
        0.5  {set ox 0.405; set oy 0.525; set fx 0.255; set gy 0.375; set fb -0.275}
        1    {set ox 0.715; set oy 0.905; set fx 0.255; set gy 0.625; set fb -0.525}
    }
    set ox [expr {$x + $ox}]
    set oy [expr {$y + $oy}]
    set low [expr {$oy + $fb}]
    rect metal1 [at $ox [expr {-$fx - 0.13}]] [expr {$low - 1.2}] [at $ox [expr {-$fx + 0.13}]] [expr {$low + 0.1}]
    rect metal1 [at $ox -1.2] [expr {$low - 1.2}] [at $ox [expr {-$fx + 0.13}]] [expr {$low - 0.8}]
    stack [at $ox -1.0] [expr {$low - 1.0}] 1 3
    term $drain [at $ox -1.0] [expr {$low - 1.0}]
    rect metal1 [at $ox [expr {$fx - 0.13}]] [expr {$low - 1.9}] [at $ox [expr {$fx + 0.13}]] [expr {$low + 0.1}]
    rect metal1 [at $ox [expr {$fx - 0.13}]] [expr {$low - 1.9}] [at $ox 1.2] [expr {$low - 1.5}]
    stack [at $ox 1.0] [expr {$low - 1.7}] 1 3
    term $source [at $ox 1.0] [expr {$low - 1.7}]
    set gy [expr {$oy + $gy}]
    rect metal2 [expr {$ox - 0.15}] [expr {$gy - 0.1}] [expr {$ox + 0.15}] [expr {$gy + 0.9}]
    stack $ox [expr {$gy + 0.7}] 2 3
    term $gate $ox [expr {$gy + 0.7}]
    if {$type eq "pmos"} {
        rect nwell [at $ox 0.5] [expr {$oy - 0.8}] [at $ox 2.7] [expr {$oy + 0.8}]
        rect nsd [at $ox 1.4] [expr {$oy - 0.4}] [at $ox 2.2] [expr {$oy + 0.4}]
        rect nsc [at $ox 1.63] [expr {$oy - 0.17}] [at $ox 1.97] [expr {$oy + 0.17}]
        stack [at $ox 1.8] $oy 1 3
        term $body [at $ox 1.8] $oy
        return [expr {$ox + 2.7}]
    }
    return [expr {$ox + 1.2}]
}

# Resistor laid east to west, ends on Metal2
proc res {type name w l x y nets} {
    lassign $nets first second
    set place [place $name $x $y [list magic::gencell sg13g2::$type $name w $w l $l guard 0 bar 0] 1]
    lassign $place cx cy hw hh
    set end [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}]
    stack [at $cx $end] $cy 2 3
    term $first [at $cx $end] $cy
    stack [at $cx -$end] $cy 2 3
    term $second [at $cx -$end] $cy
    return [expr {$x + 2 * $hw}]
}

# MIM capacitor: top plate led east on TopMetal1, bottom plate taken west on Metal5
proc mim {name w x y nets} {
    lassign $nets top bottom
    set place [place $name $x $y [list magic::gencell sg13g2::cap_cmim $name w $w l $w]]
    lassign $place cx cy hw hh
    rect metal6 [at $cx [expr {$w / 2.0 - 0.2}]] [expr {$cy - 0.82}] [at $cx [expr {$hw + 2.6}]] [expr {$cy + 0.82}]
    set tx [at $cx [expr {$hw + 1.6}]]
    square metal5 $tx $cy 0.41
    square via5 $tx $cy 0.31
    stack $tx $cy 3 5
    term $top $tx $cy
    set bx [at $cx [expr {-$w / 2.0 - 0.35}]]
    stack $bx $cy 3 5
    term $bottom $bx $cy
    return [expr {$x + 2 * $hw + 2.6}]
}

# npn13G2 from the kit's fixed cell, collector west, emitter centre, base east.
# The cell is placed as drawn on both sides, since it is symmetric.
proc npn {name x y nets {strap 1}} {
    lassign $nets collector base emitter
    set ox [expr {$::side * ($x + 3.28)}]
    box [um [expr {$ox - 3.28}]] [um $y] [um [expr {$ox - 3.28}]] [um $y]
    getcell npn13G2
    identify $name
    set ::rowtop [expr {max($::rowtop, $y + 6.97)}]
    set oy [expr {$y + 3.26}]
    rect metal1 [at $ox -0.9] [expr {$oy + 1.01}] [at $ox -0.5] [expr {$oy + 1.65}]
    stack [at $ox -0.7] [expr {$oy + 1.45}] 1 3
    term $collector [at $ox -0.7] [expr {$oy + 1.45}]
    rect metal1 [at $ox 0.5] [expr {$oy - 1.65}] [at $ox 0.9] [expr {$oy - 1.02}]
    stack [at $ox 0.7] [expr {$oy - 1.45}] 1 3
    term $base [at $ox 0.7] [expr {$oy - 1.45}]
    if {$strap} {
        stack $ox $oy 2 3
        term $emitter $ox $oy
    }
    return [expr {$x + 6.56}]
}

# CHANNELS AND SPINES
# Every row is joined to one channel of Metal4 tracks above it by Metal3
# risers. Nets that leave a channel run on Metal3 spines at the edges, on
# both edges where the tank halves use them.
set half 55.0
set both {vss ct vbp code0 code1 code2 off0 off1 off2}
set spines(-1) [concat $both {vdd iref pg na nb vgp pm xp xb tl}]
set spines(1) [concat $both {vbb refg fbg fb ref br eb cmz snub}]
set wide {vss 2.0 vdd 2.0 ct 2.0} ;# the pair's current
foreach side {-1 1} {
    set offset [expr {$half + 1.0}]
    foreach net $spines($side) {
        set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.3}]
        set spine($side,$net) [list [expr {$offset + $width / 2.0}] $width]
        set offset [expr {$offset + $width + 0.5}]
    }
    set edge($side) $offset
}
set outer [expr {max($edge(-1), $edge(1))}]
set rowtop 0.0
set rowy 0.0
array set crossings {}

# Vias where two wires of one net cross, one stack per 0.6 um of overlap
proc join_wires {x y width height} {
    set columns [expr {max(1, int(($width - 0.2) / 0.6))}]
    set rows [expr {max(1, int(($height - 0.2) / 0.6))}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            stack [expr {$x + ($column - ($columns - 1) / 2.0) * 0.6}] [expr {$y + ($row - ($rows - 1) / 2.0) * 0.6}] 3 4
        }
    }
}

proc spined {net} {
    return [expr {[lsearch $::spines(-1) $net] >= 0 || [lsearch $::spines(1) $net] >= 0}]
}

# Tracks of nets that leave the channel run from their last riser to their
# spines. The others end at their last riser or at the last drop from the
# rows above (::drops, net and x). An item "+d" widens the next gap by d um.
set drops {}
proc channel {tracks} {
    foreach terminal [concat $::terminals $::drops] {
        lassign $terminal net x
        lappend reach($net) $x
    }
    set cursor [expr {$::rowtop + 1.2}]
    foreach item $tracks {
        if {[string index $item 0] eq "+"} {
            set cursor [expr {$cursor + [string range $item 1 end]}]
            continue
        }
        set nets [split $item /]
        set width [expr {[dict exists $::wide $item] ? [dict get $::wide $item] : 0.4}]
        set ty [expr {$cursor + $width / 2.0}]
        set cursor [expr {$cursor + $width + 0.4}]
        foreach net $nets side [expr {[llength $nets] == 1 ? 0 : {-1 1}}] {
            set edge [expr {[lsearch $::both $net] >= 0 ? 0 : [lsearch $::spines(-1) $net] >= 0 ? -1 : 1}]
            if {[spined $net] && ($edge == 0 || ![info exists reach($net)])} {
                set from [expr {$side > 0 ? 1.0 : -$::outer}]
                set to [expr {$side < 0 ? -1.0 : $::outer}]
            } elseif {[spined $net]} {
                set from [expr {$edge < 0 ? -$::outer : [tcl::mathfunc::min {*}$reach($net)] - 0.5}]
                set to [expr {$edge > 0 ? $::outer : [tcl::mathfunc::max {*}$reach($net)] + 0.5}]
                if {$side < 0} {set to [expr {min($to, -1.0)}]}
                if {$side > 0} {set from [expr {max($from, 1.0)}]}
            } else {
                set from [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
                set to [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
            }
            rect metal4 $from [expr {$ty - $width / 2.0}] $to [expr {$ty + $width / 2.0}]
            set ylevel($net) $ty
            set ::track($net) $ty
            set ::ends($net) [list $from $to]
            lappend ::crossings($net) [list $ty $width]
        }
    }
    foreach terminal $::terminals {
        lassign $terminal net x y
        if {![info exists ylevel($net)]} {error "no track for $net at $x $y"}
        if {abs($x) > $::half + 0.5} {error "$net at $x lies outside the rows"}
        set ty $ylevel($net)
        rect metal3 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $ty
        stack $x $ty 3 4
    }
    set ::risers $::terminals
    set ::terminals {}
    set ::drops {}
    set ::rowy [expr {$cursor + 0.8}]
    set ::rowtop $::rowy
}

# Tank tap from metal "from" up to TopMetal2. On a plate strip (from 6) it
# must not reach down to Metal5, which is the bottom plate there.
proc tank_stack {x y from} {
    if {$from < 6} {
        stack $x $y $from 5
        square metal5 $x $y 0.41
        square via5 $x $y 0.31
    }
    square metal6 $x $y 1.0
    square metal7 $x $y 1.0
    square via6 $x $y 0.95
}

# BIAS NMOS
set x -$half
set y $rowy
set x [mos nmos xmn0 5 0.25 2 [expr {$x + 1}] $y {iref iref vss vss}]
set x [mos nmos xmn1 5 0.25 8 [expr {$x + 2}] $y {pg iref vss vss}]
set x [mos nmos xn1 4 0.25 1 [expr {$x + 2}] $y {na na vss vss}]
set x [mos nmos xn2 4 0.25 1 [expr {$x + 2}] $y {nb nb vss vss}]
set x [mos nmos xn3 4 0.25 4 [expr {$x + 2}] $y {vgp nb vss vss}]
set x [mos nmos xn4 4 0.25 4 [expr {$x + 2}] $y {pm na vss vss}]
foreach bit {0 1 2} {
    set x [small nmos xdn$bit 0.5 [expr {$x + 2.5}] [expr {$y + 2.5}] [list off$bit code$bit vss vss]]
}
channel {iref pg na nb vgp pm off0 off1 off2 code0 code1 code2 vss}

# BIAS PMOS
set x -$half
set y $rowy
set x [mos pmos xmp0 5 0.25 8 [expr {$x + 1}] $y {pg pg vdd vdd}]
set x [mos pmos xmp1 5 0.25 23 [expr {$x + 2}] $y {xp pg vdd vdd}]
set x [mos pmos xmp2 4.75 0.25 4 [expr {$x + 2}] $y {xb pg vdd vdd}]
set x [mos pmos xmpt 5 0.25 2 [expr {$x + 2}] $y {tl pg vdd vdd}]
set x [mos pmos xm1 5 0.25 8 [expr {$x + 2}] $y {na refg tl vdd}]
set x [mos pmos xm2 5 0.25 8 [expr {$x + 2}] $y {nb fbg tl vdd}]
channel {pg xp xb tl na nb refg fbg vdd}

set x -$half
set y $rowy
set x [mos pmos xp3 8 0.25 4 [expr {$x + 1}] $y {pm pm vdd vdd}]
set x [mos pmos xp4 8 0.25 4 [expr {$x + 2}] $y {vgp pm vdd vdd}]
set x [mos pmos xpass 10 0.13 30 [expr {$x + 2}] $y {ct vgp vdd vdd} 6]
set x [mos pmos xmfp 10 0.13 8 [expr {$x + 2}] $y {vss xp vbp vbp}]
set x [mos pmos xmfb 10 0.13 4 [expr {$x + 2}] $y {vss xb vbb vbb}]
set x [small pmos xms 0.15 [expr {$x + 2.5}] [expr {$y + 2.5}] {fb vgp vdd vdd}]
foreach bit {0 1 2} {
    set x [small pmos xdp$bit 1 [expr {$x + 2.5}] [expr {$y + 2.5}] [list off$bit code$bit ct vdd]]
}
channel {pm vgp ct fb vdd vss xp xb vbp vbb off0 off1 off2 code0 code1 code2}

# BIAS RESISTORS
set x -$half
set y $rowy
set x [res rppd xrbr 0.5 10.8 [expr {$x + 1}] $y {vbp br}]
set x [res rppd xrfp 1 2.8 [expr {$x + 2}] $y {vdd vbp}]
set x [res rppd xreb 1 0.5 [expr {$x + 2}] $y {eb em}]
set x [res rsil xresb 0.5 12 [expr {$x + 2}] $y {em vss}]
set x [res rppd xrfb 1 11.7 [expr {$x + 2}] $y {vdd vbb}]
set x [res rppd xrg1 1 2 [expr {$x + 2}] $y {ref refg}]
set x [res rppd xrg2 1 2 [expr {$x + 2}] $y {fb fbg}]
set x [res rppd xrt 1 17 [expr {$x + 2}] $y {vdd tl}]
set x [res rppd xrm 1 8 [expr {$x + 2}] $y {cmz ct}]
set x [res rsil xrsn 2 6 [expr {$x + 2}] $y {ct snub}]
channel {vbp br vdd eb em vss vbb ref refg fb fbg tl cmz ct snub}

set x -$half
set y $rowy
set x [res rppd xrv1 0.5 34.5 [expr {$x + 1}] $y {vbp ref}]
set x [res rppd xrv2 0.5 10.1 [expr {$x + 2}] $y {ref vss}]
set x [res rppd xrd1 0.5 35.9 [expr {$x + 2}] $y {ct fb}]
set x [res rppd xrd2 0.5 10 [expr {$x + 2}] $y {fb vss}]
channel {vbp ref vss ct fb}

# BIAS CAPACITORS AND REPLICAS
set x -$half
set y $rowy
set x [mim xcxp 14 [expr {$x + 1}] $y {xp vss}]
set x [mim xcxb 10 [expr {$x + 2}] $y {xb vss}]
set x [mim xcvb 10 [expr {$x + 2}] $y {vbb vss}]
set x [mim xcm 14 [expr {$x + 2}] $y {vgp cmz}]
set x [mim xcsn 8.2 [expr {$x + 2}] $y {snub vss}]
set x [npn xqr [expr {$x + 2}] $y {xp br vss}]
set x [npn xqb [expr {$x + 2}] $y {xb vbb eb}]
channel {xp xb vbb vgp cmz snub br eb vss}

# START-UP REFERENCE
set x -$half
set y $rowy
set x [mos nmos xmn5 5 0.25 2 [expr {$x + 1}] $y {su iref vss vss}]
set x [mos nmos xmn6 2.5 0.25 1 [expr {$x + 2}] $y {su su vss vss}]
set x [mos nmos xmn7 5 0.25 2 [expr {$x + 2}] $y {pg su vss vss}]
set x [small nmos xni 0.5 [expr {$x + 2.5}] [expr {$y + 2.5}] {porb por vss vss}]
set x [small pmos xpi 1 [expr {$x + 3.5}] [expr {$y + 2.5}] {porb por vdd vdd}]
set x [small pmos xsw 1 [expr {$x + 3.5}] [expr {$y + 2.5}] {sw porb vdd vdd}]
set x [res rppd xrsu 0.5 17 [expr {$x + 2}] $y {sw su}]
set x [res rppd xrpor 0.5 26 [expr {$x + 2}] $y {por vss}]
set x [mim xcpor 11.5 [expr {$x + 2}] $y {vdd por}]
channel {iref pg su sw por porb vdd vss}

# The rows below are drawn once per tank half, tp and the left half first,
# the tn half as its mirror image. They sit above the bias, where the coil
# lands, and their tank nodes stay out of the channels.
set spinex 11.14 ;# over the middle pair collector

# PLATE GEOMETRY
# Units of 3.8 um lie on a 4.2 um pitch from 1 um off the axis. Each bottom
# plate drops on Metal3 from below its MIM to its track in the switch
# channel. The drops are placed off the unit centres, in the gaps between the
# switch risers.
set platerow(b) {vss p1 p0 p1 vss}
set platerow(a) {vss p2 p2 p2 p2 vss}
array set platedrop {b,1 -0.15 b,2 -0.35 b,3 -0.55 b,4 -1.1 a,2 1.12 a,5 -1.5}
proc unitx {index} {
    return [expr {2.9 + 4.2 * $index}]
}
# Drops of the left half, mirrored for the right. The inner dummies join at
# the axis, and p2 is bridged on Metal5 and drops once.
set platedrops {}
foreach row {b a} {
    set units $platerow($row)
    set last [expr {[llength $units] - 1}]
    lappend platedrops [list vss 0.0] [list vss [expr {[unitx $last] + 3.5}]]
    for {set index 1} {$index <= $last} {incr index} {
        set unit [lindex $units $index]
        if {![info exists platedrop($row,$index)]} continue
        lappend platedrops [list $unit [expr {[unitx $index] + $platedrop($row,$index)}]]
    }
}

# BANK SWITCHES AND PULLS
# The switches on the right have their drains on n, so that the two plates
# of every weight see the same wiring.
set y $rowy
set x -18.15
foreach bit {2 1 2} unit {a a b} mirror {d b c} {
    set side -1
    mos nmos xs$bit$mirror 7.5 0.13 3 $x $y [list n$bit code$bit p$bit vss]
    set side 1
    set x [mos nmos xs$bit$unit 7.5 0.13 3 $x $y [list p$bit code$bit n$bit vss]]
    set x [expr {$x + 2.0}]
}
mos nmos xs0a 7.5 0.13 3 $x $y {p0 code0 n0 vss}
# The pulls are stacked, 1 um apart in x, with their plate ends inwards
foreach side {-1 1} pull {xrp xrn} plate {p n} {
    foreach bit {0 1 2} {
        res rppd $pull$bit 0.5 10 [expr {19.6 + $bit}] [expr {$y + 1.5 * $bit}] [list off$bit $plate$bit]
    }
}
set side 1
foreach drop $platedrops {
    lassign $drop net x
    lappend drops [list $net [expr {-$x}]] [list [string map {p n} $net] $x]
}
set switchdrops $drops
# The plate tracks lie next to the switches, 1 um apart to keep their
# coupling low
channel {p2 +0.6 n2 +0.6 p1 +0.6 n1 +0.6 p0 +0.6 n0 +0.6 vss code0 code1 code2 off0 off1 off2}

# Drops must clear every riser and every other drop by 0.6 um, the width of
# a via pad and the Metal3 space
foreach drop $switchdrops {
    lassign $drop net x
    foreach riser [concat $risers $switchdrops] {
        lassign $riser other rx
        if {abs($rx - $x) > 0.01 && abs($rx - $x) < 0.6} {error "$net drop at $x meets $other at $rx"}
    }
}

# BANK PLATES
# Each half is one row of the four MSB units and one row of the LSB and the
# two middle units, with a shorted dummy at both ends of each row. The top
# plates of a row share one TopMetal1 strip under the spine.
set platerows {}
set y $rowy
foreach row {b a} {
    set units $platerow($row)
    set last [expr {[llength $units] - 1}]
    set cy [expr {$y + 1.9}]
    lappend platerows $cy
    foreach side {-1 1} tank {tp tn} {
        set index 0
        foreach unit $units {
            set plate [expr {$side < 0 ? $unit : [string map {p n} $unit]}]
            place xc$tank$row$index [expr {[unitx $index] - 1.9}] $y {magic::gencell sg13g2::cap_cmim $name w 2.6 l 2.6}
            set ux [expr {$side * [unitx $index]}]
            if {$unit ne "vss"} {
                if {[info exists platedrop($row,$index)]} {
                    set bx [expr {$ux + $side * $platedrop($row,$index)}]
                    stack $bx [expr {$cy - 1.65}] 3 5
                    rect metal3 [expr {$bx - 0.13}] $track($plate) [expr {$bx + 0.13}] [expr {$cy - 1.65}]
                    stack $bx $track($plate) 3 4
                }
                if {$unit eq "p2" && $index < $last - 1} {
                    rect metal5 [expr {$ux + $side * 1.8}] [expr {$cy - 0.5}] [expr {$ux + $side * 2.4}] [expr {$cy + 0.5}]
                }
            }
            incr index
        }

        # Tank strip over the top plates
        rect metal6 [expr {$side * ([unitx 1] - 1.1)}] [expr {$cy - 1.1}] [expr {$side * ([unitx [expr {$last - 1}]] + 1.1)}] [expr {$cy + 1.1}]

        # Outer dummy: top led out on TopMetal1, both plates dropped to vss
        set ux [expr {$side * [unitx $last]}]
        rect metal6 [expr {$ux + $side * 1.1}] [expr {$cy - 0.82}] [expr {$ux + $side * 4.5}] [expr {$cy + 0.82}]
        set tx [expr {$ux + $side * 3.5}]
        square metal5 $tx $cy 0.41
        square via5 $tx $cy 0.31
        foreach dx [list 3.5 $platedrop($row,$last)] dy {0 -1.65} {
            set dx [expr {$ux + $side * $dx}]
            stack $dx [expr {$cy + $dy}] 3 5
            rect metal3 [expr {$dx - 0.13}] $track(vss) [expr {$dx + 0.13}] [expr {$cy + $dy}]
            stack $dx $track(vss) 3 4
        }
    }

    # Inner dummies of both halves: top and bottom plates joined across the axis
    rect metal6 [expr {-[unitx 0] - 1.1}] [expr {$cy - 1.1}] [expr {[unitx 0] + 1.1}] [expr {$cy + 1.1}]
    rect metal5 -1.2 [expr {$cy - 0.41}] 1.2 [expr {$cy + 0.41}]
    square via5 0 $cy 0.31
    stack 0 $cy 3 5
    rect metal3 -0.13 $track(vss) 0.13 $cy
    stack 0 $track(vss) 3 4
    set y [expr {$y + 4.4}]
}
set side 1
set rowtop [expr {$y - 0.6}]

# VARACTORS
# The gate strap crosses the spine, where a stub takes it straight up. The
# gates are contacted at the top only. A bottom strap would be fed through
# the fingers alone, so it would add about 6 fF per side and no drive.
set y [expr {$rowtop + 1.0}]
foreach side {-1 1} tank {tp tn} name {xvp xvn} {
    mos nmos $name 1.25 0.13 25 [expr {$spinex - 7.345}] $y [list vtune $tank vtune vss] 1 0
    set sx [expr {$side * $spinex}]
    rect metal2 [expr {$sx - 0.2}] [expr {$gatey - 0.145}] [expr {$sx + 0.2}] [expr {$gatey + 0.75}]
    tank_stack $sx [expr {$gatey + 0.55}] 2
}
set terminals [lsearch -all -inline -not -regexp $terminals {^t[pn] }]
set side 1
set vartop $rowtop

# CROSS-COUPLED PAIR
# Three single-emitter cells make each Nx 3 transistor. A shorted dummy cell
# closes each row, so every emitter sees a neighbour on both sides. The
# collectors are joined on Metal5 and taken up at the middle one. The row
# is the top one, and its risers drop to the channel that it shares with the
# varactors, so nothing but the spines lies above the collectors.
# Shared channel height
set tracks {vtune vss b1/b2 gp/gn vbp}
set y [expr {$vartop + 1.2 + 0.8}]
foreach item $tracks {
    set y [expr {$y + ([dict exists $wide $item] ? [dict get $wide $item] : 0.4) + 0.4}]
}
set side -1
npn xq1a 1.0 $y {tp b1 vss}
npn xq1b 8.56 $y {tp b1 vss}
npn xq1c 16.12 $y {tp b1 vss}
npn xq1d 23.68 $y {vss vss vss}
res rppd xrb1 0.5 3.6 32.24 $y {vbp b1}
mim xcc1 6.2 38.8 $y {gp b1}
set side 1
npn xq2a 1.0 $y {tn b2 vss}
npn xq2b 8.56 $y {tn b2 vss}
npn xq2c 16.12 $y {tn b2 vss}
npn xq2d 23.68 $y {vss vss vss}
res rppd xrb2 0.5 3.6 32.24 $y {vbp b2}
mim xcc2 6.2 38.8 $y {gn b2}
set yc [expr {$y + 4.71}]
foreach terminal [lsearch -all -inline -regexp $terminals {^t[pn] }] {
    stack [lindex $terminal 1] $yc 3 5
}
foreach side {-1 1} {
    rect metal5 [expr {$side * 3.28}] [expr {$yc - 0.3}] [expr {$side * 19.0}] [expr {$yc + 0.3}]
    tank_stack [expr {$side * $spinex}] $yc 5
}
set terminals [lsearch -all -inline -not -regexp $terminals {^t[pn] }]
set side 1
set pairtop $rowtop
set rowtop $vartop
channel $tracks
set rowy $pairtop

# SPINES
foreach side {-1 1} {
    foreach net $spines($side) {
        if {![info exists crossings($net)]} continue
        lassign $spine($side,$net) offset width
        set sx [expr {$side * $offset}]
        set levels [lsort -real -index 0 $crossings($net)]
        set low [expr {[lindex $levels 0 0] - [lindex $levels 0 1] / 2.0}]
        set high [expr {[lindex $levels end 0] + [lindex $levels end 1] / 2.0}]
        rect metal3 [expr {$sx - $width / 2.0}] $low [expr {$sx + $width / 2.0}] $high
        foreach level $levels {join_wires $sx [lindex $level 0] $width [lindex $level 1]}
    }
}

# TANK SPINES
# One TopMetal2 spine per half joins the plate strips, the varactor gate and
# the pair collectors, and carries the pin at the top edge for the coil.
set top [expr {$rowy + 1.0}]
foreach side {-1 1} {
    set sx [expr {$side * $spinex}]
    foreach strip $platerows {tank_stack $sx $strip 6}
    rect metal7 [expr {$sx - 1.0}] [expr {[lindex $platerows 0] - 1.0}] [expr {$sx + 1.0}] $top
}

# PINS
proc pin {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    select area label
    port make
}
foreach net {tp tn} side {-1 1} {pin $net metal7 [expr {$side * $spinex}] [expr {$top - 0.5}]}
foreach net {ct iref code0 code1 code2 vbb vdd vss} {
    set side [expr {[lsearch $spines(-1) $net] >= 0 ? -1 : 1}]
    pin $net metal3 [expr {$side * [lindex $spine($side,$net) 0]}] [lindex [lsort -real -index 0 $crossings($net)] 0 0]
}
pin gp metal4 [expr {[lindex $ends(gp) 0] + 0.3}] [lindex $crossings(gp) 0 0]
pin gn metal4 [expr {[lindex $ends(gn) 1] - 0.3}] [lindex $crossings(gn) 0 0]
pin vtune metal4 [expr {[lindex $ends(vtune) 0] + 0.3}] [lindex $crossings(vtune) 0 0]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
