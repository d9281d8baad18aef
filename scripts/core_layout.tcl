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
proc mos {type name w l nf x y nets {risers 1}} {
    lassign $nets drain gate source body
    set vias [expr {$drain eq $source ? {viadrn 100 viasrc 100} : {viadrn +40 viasrc -40}}]
    set place [place $name $x $y [list magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 1 conn_gates 1 topc 1 botc 1 viagate 100 {*}$vias]]
    lassign $place cx cy hw hh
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
set spines(-1) [concat $both {p0 p1 p2 vdd iref pg na nb vgp pm xp xb tl}]
set spines(1) [concat $both {n0 n1 n2 vbb refg fbg fb ref br eb cmz snub}]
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
set strap 3.0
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
# spines; the others, the tank nodes among them, end at their last riser.
proc channel {tracks} {
    foreach terminal $::terminals {
        lassign $terminal net x
        lappend reach($net) $x
    }
    foreach net {tp tn} side {-1 1} {lappend reach($net) [expr {$side * $::strap}]}
    set cursor [expr {$::rowtop + 1.2}]
    foreach item $tracks {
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
    set ::terminals {}
    set ::rowy [expr {$cursor + 0.8}]
    set ::rowtop $::rowy
}

# Tank strap from a Metal4 track up to TopMetal2
proc tank_stack {x y} {
    stack $x $y 4 5
    square metal5 $x $y 0.41
    square via5 $x $y 0.31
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
set x [mos pmos xmfp 10 0.13 4 [expr {$x + 2}] $y {vss xp vbp vbp}]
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

# The rows below are drawn once per tank half, tp and the left half first,
# the tn half as its mirror image.

# CROSS-COUPLED PAIR
# Three single-emitter cells make each Nx 3 transistor. A shorted dummy cell
# closes each row, so every emitter sees a neighbour on both sides.
set y $rowy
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
channel {tp/tn b1/b2 gp/gn vbp vss}

# BANK SWITCHES AND PULLS
set y $rowy
set x -18.15
foreach bit {2 1 2} unit {a a b} mirror {d b c} {
    set side -1
    mos nmos xs$bit$mirror 7.5 0.13 3 $x $y [list p$bit code$bit n$bit vss]
    set side 1
    set x [mos nmos xs$bit$unit 7.5 0.13 3 $x $y [list p$bit code$bit n$bit vss]]
    set x [expr {$x + 2.0}]
}
mos nmos xs0a 7.5 0.13 3 $x $y {p0 code0 n0 vss}
foreach side {-1 1} pull {xrp xrn} plate {p n} {
    set x 19.6
    foreach bit {0 1 2} {
        set x [res rppd $pull$bit 0.5 10 $x $y [list $plate$bit off$bit]]
        set x [expr {$x + 1.0}]
    }
}
set side 1
# vss between the plate nodes keeps the two halves' coupling equal
channel {vss p2 p1 p0 vss n0 n1 n2 vss code0 code1 code2 off0 off1 off2}

# BANK PLATES
# Each half is one row of the four MSB units and one row of the LSB and the
# two middle units, with a shorted dummy at both ends of each row.
foreach units {{vss p2 p2 p2 p2 vss} {vss p1 p0 p1 vss}} tracks {{tp/tn p2/n2 vss} {tp/tn p1/n1 p0/n0 vss}} row {a b} {
    set y $rowy
    foreach side {-1 1} tank {tp tn} {
        set x 5.5
        set index 0
        foreach unit $units {
            set plate [expr {$side < 0 ? $unit : [string map {p n} $unit]}]
            set top [expr {$unit eq "vss" ? "vss" : $tank}]
            set x [mim xc$tank$row$index 2.6 $x $y [list $top $plate]]
            set x [expr {$x + 1.4}]
            incr index
        }
    }
    set side 1
    channel $tracks
}

# VARACTORS
set y $rowy
foreach side {-1 1} tank {tp tn} name {xvp xvn} {
    mos nmos $name 1.25 0.13 25 5.0 $y [list vtune $tank vtune vss]
}
set side 1
channel {tp/tn vtune vss}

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

# TANK NODES
set top [expr {$rowy + 2.0}]
foreach net {tp tn} side {-1 1} {
    set sx [expr {$side * $strap}]
    set levels [lsort -real [lmap level $crossings($net) {lindex $level 0}]]
    foreach level $levels {tank_stack $sx $level}
    rect metal7 [expr {$sx - 1.0}] [expr {[lindex $levels 0] - 1.0}] [expr {$sx + 1.0}] $top
}

# PINS
proc pin {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    select area label
    port make
}
foreach net {tp tn} side {-1 1} {pin $net metal7 [expr {$side * $strap}] [expr {$top - 0.5}]}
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
