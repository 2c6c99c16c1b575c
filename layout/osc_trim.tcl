# =============================================================================
# osc_trim.tcl - Magic layout of the oscillator core and trim array
# =============================================================================

# -----------------------------------------------------------------------------
# Painting helpers
# -----------------------------------------------------------------------------
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# 0.2 um cut with 0.05 um of metal beyond it on all four sides
proc via {layer x y} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6} $layer]
    if {$layer eq "via5"} {
        rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect metal6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
        rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc label_net {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# =============================================================================
# Oscillator core transistors (y <= 0)
# =============================================================================
# Rails, PMOS line, mirror and cascode columns above a metal3 channel; below
# it the comparator and latch cluster with its own short channel, then the
# long-gate strip, NMOS line and NMOS columns. The main channel ends at the
# top edge in Metal4 stubs that the array continues: TRIMk at trimx k, VSS
# for the array's switches, TNODE at 60..62 and VSS at 70..72.
namespace eval core {
    variable stubs {}
    variable inner {}
    variable local {}
}

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------
proc core::ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc core::um {value} {
    return [format %.3fum [ongrid $value]]
}

proc core::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc core::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# pads and stacked vias from metal1 up to metal$top
proc core::stack {x y top} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    for {set level 2} {$level <= $top} {incr level} {
        rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] \
            [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set level 1} {$level < $top} {incr level} {
        via via$level $x $y
    }
}

proc core::stub {net x y side {half 0.15} {list stubs}} {
    variable $list
    lappend $list [list $net $x $y $side $half]
}

# Side p sits above the channel and drops metal2 from a via1; side n sits
# below it and rises on metal4 from a full stack. While the cluster is
# drawn, its own nets go to the inner channel and every other net rises on
# metal4 straight to the main channel.
proc core::terminal {net x y side} {
    variable local
    set list [expr {$net in $local ? "inner" : "stubs"}]
    if {$local ne "" && $list eq "stubs"} {set side n}
    if {$side eq "p"} {
        via via1 $x $y
    } else {
        stack $x $y 4
    }
    stub $net $x $y $side 0.15 $list
}

# Removes the stubs of a net from a list and returns them
proc core::take {net list} {
    variable $list
    set taken {}
    set kept {}
    foreach stub [set $list] {
        if {[lindex $stub 0] eq $net} {lappend taken $stub} else {lappend kept $stub}
    }
    set $list $kept
    return $taken
}

proc core::tap {kind x1 x2 ytop} {
    rect metal1 $x1 [expr {$ytop - 0.6}] $x2 $ytop
    rect ${kind}subdiff [expr {$x1 + 0.1}] [expr {$ytop - 0.5}] [expr {$x2 - 0.1}] [expr {$ytop - 0.1}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$ytop - 0.38}] \
        [expr {$x2 - 0.2}] [expr {$ytop - 0.22}]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
proc core::where {node} {
    goto $node
    return [lrange [box values] 0 1]
}

# One generator call; the device is moved so that its gate centre (or its
# left contact) lands on x y. Returns the contact and gate pad centres.
proc core::mos {name type w l x y {rotated 0} {pad top} {anchor centre} {oxide lv}} {
    box values 0 0 0 0
    set top [expr {$pad eq "top"}]
    magic::gencell sg13g2::sg13_${oxide}_$type $name w $w l $l nf 1 m 1 guard 0 \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0
    if {$rotated} {rotate 90}

    set points [dict create]
    foreach terminal {D S G} {
        dict set points $terminal [where $name/$terminal]
    }
    lassign [dict get $points D] xd yd
    lassign [dict get $points S] xs ys
    if {$anchor eq "left"} {
        set dx [ongrid [expr {$x - $xd}]]
    } else {
        set dx [ongrid [expr {$x - ($xd + $xs) / 2.0}]]
    }
    set dy [ongrid [expr {$y - ($yd + $ys) / 2.0}]]

    select cell $name
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]}
    select clear

    dict for {terminal point} $points {
        lassign $point px py
        dict set points $terminal [list [ongrid [expr {$px + $dx}]] [ongrid [expr {$py + $dy}]]]
    }
    return $points
}

# Unrotated device in a line along a rail. The rail-side diffusion edge is at
# edge; nets are {left gate right}. A terminal on the rail net drops straight
# onto the rail, the others step 0.4 um outward so that the three vias keep
# metal pitch even at l = 0.13 um. Returns the right contact's x, and the
# next left contact can follow 1.4 um further.
proc core::line {name w l xleft edge side nets rail {gatex ""}} {
    if {$side eq "n"} {
        set sign 1
        set type nmos
        set railnet VSS
        set pad top
    } else {
        set sign -1
        set type pmos
        set railnet VDD
        set pad bottom
    }
    set ycentre [expr {$edge + $sign * max($w, 0.3) / 2.0}]
    set points [mos $name $type $w $l $xleft $ycentre 0 $pad left]

    lassign [dict get $points G] xgate ygate
    set yvia [expr {$ygate + $sign * 0.45}]
    if {$gatex ne ""} {set xgate $gatex}
    rect metal1 [expr {$xgate - 0.15}] $ygate [expr {$xgate + 0.15}] [expr {$yvia + $sign * 0.15}]
    terminal [lindex $nets 1] $xgate $yvia $side

    # The step fills the whole contact height on the pad side, which leaves
    # no metal1 notch beside a wide contact.
    set reach [expr {max(0.1, max($w - 0.14, 0.16) / 2.0)}]
    foreach {key net outward} [list D [lindex $nets 0] -1 S [lindex $nets 2] 1] {
        lassign [dict get $points $key] x y
        if {$net eq $railnet} {
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail
            continue
        }
        set xstep [expr {$x + $outward * 0.4}]
        rect metal1 $x [expr {$y - $sign * 0.1}] [expr {$xstep + $outward * 0.15}] \
            [expr {$y + $sign * $reach}]
        rect metal1 [expr {$xstep - 0.15}] $y [expr {$xstep + 0.15}] [expr {$yvia + $sign * 0.15}]
        terminal $net $xstep $yvia $side
    }
    return [lindex [dict get $points S] 0]
}

# Matched mirror and cascode columns, both rotated so that the current runs
# from the rail through the mirror into the cascode, which share their middle
# contact. Every column is {mirror cascode gate far}, an empty column is a
# dummy tied to the rail. Gate and far nets run on metal3 bars, and each bar
# leaves once through a lane left of a column centre.
proc core::columns {side x0 pitch w columns rail gatebars cascodebar farbar lanes} {
    if {$side eq "n"} {
        set dir 1
        set type nmos
        set prefix Mdummy_n
    } else {
        set dir -1
        set type pmos
        set prefix Mdummy_p
    }
    set ymirror  [expr {$rail + $dir * 4.72}]
    set ycascode [expr {$ymirror + $dir * 5.38}]
    set yfar     [expr {$ycascode + $dir * 1.19}]
    set yjoint   [expr {$ymirror + $dir * 4.19}]
    set half     [expr {($w - 0.14) / 2.0}]

    set bary [dict create]
    foreach net $gatebars offset {-1.5 1.5} {
        if {$net ne ""} {dict set bary $net [expr {$ymirror + $dir * $offset}]}
    }
    dict set bary $cascodebar $ycascode
    dict set bary $farbar     [expr {$yfar + $dir * 0.7}]

    set i 0
    set dummies 0
    foreach column $columns {
        set x [expr {$x0 + $i * $pitch}]
        incr i
        set dummy [expr {[llength $column] == 0}]
        if {$dummy} {
            set mirror  ${prefix}m$dummies
            set cascode ${prefix}c$dummies
            incr dummies
        } else {
            lassign $column mirror cascode gate far
        }
        mos $mirror $type $w 8 $x $ymirror 1
        set points [mos $cascode $type $w 2 $x $ycascode 1]
        set xgate [lindex [dict get $points G] 0]
        if {abs([lindex [dict get $points [expr {$dir > 0 ? "D" : "S"}]] 1] - $yfar) > 0.001} {
            error "core: the generator moved the far contact of $cascode"
        }

        # rail contact
        set right [expr {$dummy ? $xgate + 0.15 : $x + $half}]
        rect metal1 [expr {$x - $half}] [expr {$ymirror - $dir * 4.06}] $right $rail

        if {$dummy} {
            rect metal1 [expr {$xgate - 0.15}] $rail [expr {$xgate + 0.15}] [expr {$yfar + $dir * 0.13}]
            foreach y [list $yjoint $yfar] {
                rect metal1 [expr {$x - $half}] [expr {$y - 0.13}] $right [expr {$y + 0.13}]
            }
            continue
        }

        # gates onto their bars
        foreach y [list [dict get $bary $gate] $ycascode] {
            rect metal1 [expr {$xgate - 0.15}] [expr {$y - 0.15}] [expr {$xgate + 0.15}] [expr {$y + 0.15}]
            rect metal2 [expr {$xgate - 0.15}] [expr {$y - 0.25}] [expr {$xgate + 0.15}] [expr {$y + 0.25}]
            via via1 $xgate $y
            via via2 $xgate $y
        }

        # far contact
        rect metal1 [expr {$x - 0.15}] [expr {$yfar - 0.15}] [expr {$x + 0.15}] [expr {$yfar + 0.15}]
        if {$far eq $farbar} {
            set ybar [dict get $bary $farbar]
            rect metal2 [expr {$x - 0.15}] [expr {$yfar - $dir * 0.15}] \
                [expr {$x + 0.15}] [expr {$ybar + $dir * 0.15}]
            via via1 $x $yfar
            via via2 $x $ybar
        } else {
            terminal $far $x $yfar $side
        }
    }

    set xlast [expr {$x0 + ($i - 1) * $pitch}]
    dict for {net y} $bary {
        rect metal3 [expr {$x0 - 1.0}] [expr {$y - 0.15}] \
            [expr {$xlast + $w / 2.0 + 0.6}] [expr {$y + 0.15}]
    }

    # bar exits
    dict for {net column} $lanes {
        set x [expr {$x0 + $column * $pitch - max(0.6, $w / 2.0 - 0.3)}]
        set y [dict get $bary $net]
        via [expr {$side eq "p" ? "via2" : "via3"}] $x $y
        stub $net $x $y $side
    }
}

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# One metal3 track a net. Side p stubs come down on metal2, side n stubs
# come up on metal4, and stubs t come down on metal4 from the top edge.
proc core::channel {tracks top pitch ports {list stubs}} {
    set stubs [set ::core::$list]
    set ytrack [dict create]
    set extent [dict create]
    set lows   [dict create]
    set highs  [dict create]
    set i 0
    foreach net $tracks {
        dict set ytrack $net [expr {$top - $i * $pitch}]
        incr i
    }
    foreach stub $stubs {
        lassign $stub net x y side half
        dict lappend extent $net [expr {$x - $half}] [expr {$x + $half}]
    }

    foreach net $tracks {
        set y [dict get $ytrack $net]
        set xs [dict get $extent $net]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$net in $ports} {set lo 0}
        dict set lows $net $lo
        dict set highs $net $hi
        rect metal3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    }

    # Every net of the core that is neither a port nor labelled at the top
    # edge is labelled on its track with its name in the flattened
    # schematic of osc_trim (instance Xcore), so that a netlist extracted
    # without LVS names the nodes that the benches probe as the schematic
    # does.
    set topnets {}
    foreach stub $stubs {
        lassign $stub net x y side half
        if {$side eq "t"} {lappend topnets $net}
    }
    foreach net $tracks {
        if {$net in $ports || $net in $topnets} continue
        set y [dict get $ytrack $net]
        box values [um [dict get $lows $net]] [um [expr {$y - 0.15}]] \
            [um [dict get $highs $net]] [um [expr {$y + 0.15}]]
        label xcore_$net c metal3
    }

    foreach stub $stubs {
        lassign $stub net x y side half
        set yt [dict get $ytrack $net]
        switch $side {
            p {
                rect metal2 [expr {$x - $half}] [expr {$yt - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
                via via2 $x $yt
            }
            n {
                rect metal4 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$yt + 0.15}]
                via via3 $x $yt
            }
            t {
                rect metal4 [expr {$x - $half}] [expr {$yt - 0.15}] [expr {$x + $half}] 0
                rect via3 [expr {$x - $half + 0.1}] [expr {$yt - 0.1}] \
                    [expr {$x + $half - 0.1}] [expr {$yt + 0.1}]
            }
        }
    }
    return $ytrack
}

# Metal4 risers to both channels and the stubs from the top edge share
# the space between the lines; two of different nets must not meet.
proc core::clash {ymain yinner} {
    set risers {}
    foreach {list ytrack} [list stubs $ymain inner $yinner] {
        foreach stub [set ::core::$list] {
            lassign $stub net x y side half
            if {$side eq "p"} continue
            set yt [dict get $ytrack $net]
            lappend risers [list $net [expr {$x - $half}] [expr {$x + $half}] \
                [expr {min($y, $yt) - 0.25}] [expr {max($y, $yt) + 0.25}]]
        }
    }
    foreach a $risers {
        foreach b $risers {
            lassign $a na ax1 ax2 ay1 ay2
            lassign $b nb bx1 bx2 by1 by2
            if {$na eq $nb || $ax1 > $bx1} continue
            if {$bx1 - $ax2 < 0.21 && $ay1 < $by2 && $by1 < $ay2} {
                error "core: metal4 of $na at x $ax1 meets $nb at x $bx1"
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
proc draw_core {} {
    set core::stubs {}
    set core::inner {}
    set core::local {}
    set units [units]
    units microns

    # floorplan, um
    set right       105.2                   ;# rail ends
    set vddrail     -0.5                    ;# top of the VDD rail
    set pline       -1.7                    ;# top of the PMOS line diffusion
    set channel     -14.6                   ;# first main track
    set pitch       0.6
    set ctop        -35.3                   ;# top of the cluster VDD rail
    set cpline      -36.5                   ;# top of the cluster PMOS diffusion
    set inner       -40.2                   ;# first cluster track
    set ipitch      0.8
    set cnline      -48.1                   ;# bottom of the cluster NMOS diffusion
    set crail       -48.43                  ;# top of the cluster VSS rail
    set strip       -50.97                  ;# bottom of the long-gate diffusion
    set rail1       -51.3                   ;# top of the upper VSS rail
    set nline       -63.92                  ;# bottom of the NMOS line diffusion
    set rail2       -64.3                   ;# top of the lower VSS rail

    # rails, ties and well
    core::tap n 0.3 $right $vddrail
    core::tap p 0.3 $right $rail1
    core::tap p 0.3 $right $rail2
    core::rect metal1 0.3 $rail2 0.9 [expr {$rail1 - 0.6}]
    core::rect nwell 0.0 -13.6 [expr {$right + 0.3}] -0.2
    set vddedge [expr {$vddrail - 0.6}]

    # rails onto their tracks
    core::via via1 0.6 [expr {$vddrail - 0.3}]
    core::stub VDD 0.6 [expr {$vddrail - 0.3}] p
    core::stack 8.0 [expr {$rail1 - 0.3}] 4
    core::stub VSS 8.0 [expr {$rail1 - 0.3}] n

    # ---------------------------------------------------------------------
    # PMOS line under the VDD rail
    # ---------------------------------------------------------------------
    set pdevices {
        Mrp   0.3  0.13 {RNGB  RNG   VDD}
        Mdn   0.15 10   {NPARK NPARK VDD}
    }
    set x 1.6
    foreach {name w l nets} $pdevices {
        set x [expr {[core::line $name $w $l $x $pline p $nets $vddedge] + 1.4}]
    }

    # ---------------------------------------------------------------------
    # PMOS mirrors and cascodes
    # ---------------------------------------------------------------------
    # Unit 0 and the bias legs sit at the centre among the range units, a
    # dummy at each end.
    set pcolumns {
        {}
        {Mpm1 Mpc1 VPG  PSRCR}
        {Mpm2 Mpc2 VPG  PSRCR}
        {Mpm3 Mpc3 VPG  PSRCR}
        {Mpm4 Mpc4 VPG  PSRCR}
        {Mb1m Mb1c VPG  VNG}
        {Mpm0 Mpc0 VPG  PSRC}
        {Mb2m Mb2c VPG  VNC}
        {Mpm5 Mpc5 VPG  PSRCR}
        {Mpm6 Mpc6 VPG  PSRCR}
        {Mpm7 Mpc7 VPG  PSRCR}
        {Mpm8 Mpc8 VPG  PSRCR}
        {}
    }
    set x0 [expr {$x + 0.6}]
    core::columns p $x0 2.8 2 $pcolumns $vddedge {VPG} VPC PSRCR \
        {VPG 6 VPC 9 PSRCR 10}

    # range switch right of the columns, to keep PSRC and PSRCR short
    core::line Msrp 0.3 0.13 [expr {$x0 + 12 * 2.8 + 2.6}] $pline p {PSRC RNGB PSRCR} $vddedge

    # ---------------------------------------------------------------------
    # NMOS line on the lower VSS rail
    # ---------------------------------------------------------------------
    set ndevices {
        Mri   0.3  0.13 {RNGB  RNG   VSS}
    }
    # The first via clears the stubs that come down from the top edge.
    set x 11.5
    foreach {name w l nets} $ndevices {
        set x [expr {[core::line $name $w $l $x $nline n $nets $rail2] + 1.4}]
    }
    set xcluster [expr {$x + 1.0}]

    # ---------------------------------------------------------------------
    # NMOS mirrors and cascodes
    # ---------------------------------------------------------------------
    set ncolumns {
        {}
        {Mnm1 Mnc1 VNG  NSNKR}
        {Mnm2 Mnc2 VNG  NSNKR}
        {Mnm3 Mnc3 VNG  NSNKR}
        {Mnm4 Mnc4 VNG  NSNKR}
        {Mb1g Mb1n VNG  VNG}
        {Mnm0 Mnc0 VNG  NSNK}
        {Mnm5 Mnc5 VNG  NSNKR}
        {Mnm6 Mnc6 VNG  NSNKR}
        {Mnm7 Mnc7 VNG  NSNKR}
        {Mnm8 Mnc8 VNG  NSNKR}
        {}
    }
    core::columns n 80.0 2.0 1 $ncolumns $rail2 {VNG} VNC NSNKR \
        {VNG 6 VNC 8 NSNKR 9}

    # range switch left of the columns, to keep NSNK and NSNKR short
    core::line Msrn 0.3 0.13 76.0 $nline n {NSNKR RNG NSNK} $rail2

    # ---------------------------------------------------------------------
    # Comparator, latch, drivers and switches
    # ---------------------------------------------------------------------
    # A row of PMOS over a row of NMOS with their own short channel, between
    # the main channel and the long-gate strip. Nets that leave the cluster
    # rise on metal4 from the device straight to the main channel, so the
    # switching nets never run beside TNODE, PSRC or NSNK.
    set core::local {H L LB Q QB nq1 nr1 DIS}
    set cpdevices {
        Mll   2    2    {VDD   VPG   L}
        Mlip  0.15 1    {VDD   L     LB}
        Mr1p  0.15 0.13 {VDD   LB    QB}
        Mr2p  0.15 0.13 {QB    Q     VDD}
        Mq2p  0.15 0.13 {VDD   QB    Q}
        Mq1p  0.15 1    {Q     H     VDD}
        Mhl   2    2    {VDD   VPG   H}
        Md2p  1    0.13 {VDD   QB    CLKI}
        Md1p  0.5  0.13 {VDD   QB    DIS}
        Msp   0.5  0.13 {PSRC  DIS   TNODE}
        Mpn   0.5  0.13 {NPARK DIS   NSNK}
    }
    set cndevices {
        Mli   0.15 8    {VSS   TNODE L}
        Mlin  0.15 1    {VSS   L     LB}
        Mr1n  0.15 0.13 {QB    LB    nr1}
        Mr2n  0.15 0.13 {nr1   Q     VSS}
        Mq2n  0.15 0.13 {VSS   QB    nq1}
        Mq1n  0.15 1    {nq1   H     Q}
        Md2n  0.5  0.13 {VSS   QB    CLKI}
        Md1n  0.3  0.13 {VSS   QB    DIS}
        Msn   0.5  0.13 {NSNK  DIS   TNODE}
        Mpp   0.5  0.13 {PPARK DIS   PSRC}
    }
    set cvddedge [expr {$ctop - 0.6}]
    set xp $xcluster
    foreach {name w l nets} $cpdevices {
        set xp [expr {[core::line $name $w $l $xp $cpline p $nets $cvddedge] + 1.4}]
    }
    set xn $xcluster
    foreach {name w l nets} $cndevices {
        # NMOS risers from here on would cross those of the PMOS row
        if {$name eq "Md2n"} {set xn [expr {max($xn, $xp)}]}
        set xn [expr {[core::line $name $w $l $xn $cnline n $nets $crail] + 1.4}]
    }
    set xend [expr {max($xp, $xn)}]
    puts "cluster: x [format %.2f $xcluster]..[format %.2f $xend]"
    set core::local {}

    # cluster rails and well, each rail rising to its main track
    core::tap n [expr {$xcluster - 1.0}] [expr {$xend + 1.4}] $ctop
    core::tap p [expr {$xcluster - 1.0}] [expr {$xend + 1.4}] $crail
    core::rect nwell [expr {$xcluster - 1.3}] [expr {$cpline - 2.5}] [expr {$xend + 1.7}] [expr {$ctop + 0.3}]
    core::stack $xend [expr {$ctop - 0.3}] 4
    core::stub VDD $xend [expr {$ctop - 0.3}] n
    core::stack [expr {$xend + 0.8}] [expr {$crail - 0.3}] 4
    core::stub VSS [expr {$xend + 0.8}] [expr {$crail - 0.3}] n

    # ---------------------------------------------------------------------
    # Long-gate NMOS strip above the upper VSS rail
    # ---------------------------------------------------------------------
    # Their vias stay clear of the lanes that the NMOS line and the NMOS
    # array below send up through this strip.
    set x [core::line Mhi 0.15 60 0.75 $strip n {VSS TNODE H} $rail1 5.0]
    set x [core::line Mb2d 0.3 20 [expr {$x + 1.4}] $strip n {VSS VNC VNC} $rail1 80.0]
    core::line Mdp 0.15 20 [expr {$x + 1.0}] $strip n {VSS PPARK PPARK} $rail1 101.0

    # H runs along the strip on metal3 and rises under the gate stub of Mq1n
    lassign [lindex [core::take H stubs] 0] net xh yh
    foreach stub $core::inner {
        lassign $stub net x y side
        if {$net eq "H" && $side eq "n"} {set xg $x}
    }
    core::rect metal3 [expr {min($xh, $xg) - 0.15}] [expr {$yh - 0.15}] \
        [expr {max($xh, $xg) + 0.15}] [expr {$yh + 0.15}]
    core::via via3 $xg $yh
    core::stub H $xg $yh n 0.15 inner

    set itracks {H L LB Q nq1 nr1 QB DIS}
    set yinner [core::channel $itracks $inner $ipitch {} inner]

    # ---------------------------------------------------------------------
    # Channel, top-edge stubs and ports
    # ---------------------------------------------------------------------
    # Nets continued by the capacitor part take the top tracks, so that
    # no stub from below has to pass one of their stubs from above.
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        core::stub TRIM$bit [trimx $bit] 0 t 0.2
    }
    core::stub VSS   $::strip::vssx 0 t 0.2
    core::stub TNODE 61.0 0 t 1.0
    core::stub VSS   71.0 0 t 1.0

    set ports {RNG TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
               CLKI VPG VPC VDD VSS}
    set tracks {TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TNODE VSS
                VPG VPC VNG VNC VDD PSRC PSRCR PPARK NPARK NSNK NSNKR
                RNG RNGB CLKI}
    set ytrack [core::channel $tracks $channel $pitch $ports]
    core::clash $ytrack $yinner

    foreach stub $core::stubs {
        lassign $stub net x y side half
        if {$side ne "t"} continue
        box values [core::um [expr {$x - $half}]] -0.5um [core::um [expr {$x + $half}]] 0um
        label $net c metal4
    }

    set index 1
    foreach net $ports {
        set y [dict get $ytrack $net]
        box values 0um [core::um [expr {$y - 0.15}]] 0.4um [core::um [expr {$y + 0.15}]]
        label $net c metal3
        select area label
        port make $index
        select clear
        incr index
    }

    box values 0 0 0 0
    units {*}$units
}

# =============================================================================
# Array switches: one switch and one keeper beside every bottom-plate segment
# =============================================================================
# Every row of 32 units and every island of the mixed row has its own NMOS
# switch and PMOS keeper, so that a bottom plate ends at its own segment and
# only the static TRIM lines travel. A bit then weighs its units, and its
# wiring in proportion to its segments, rather than its own long route.
#
# A switch cell is drawn in a frame: u runs along the rails, v across them
# from the bottom-plate stack (v = 0) past the VSS rail, the NMOS, the two
# via rows and the PMOS to the VDD rail. In the channel above the mixed row
# u is x and v is y; in the strip left of the array u is y and v is -x, so
# the cells turn a quarter to face the rows.
namespace eval strip {
    variable kind channel
    variable origin 0.0
    variable vssx 11.25                     ;# x of the strip's VSS column
    variable c 12.0                         ;# x of the strip's stacks (v = 0)
    # v of the cell's features
    variable vss  {0.45 1.05}               ;# VSS rail (metal1 and tie)
    # The generator's thick-oxide marker reaches 0.75 um either side of the
    # switch's centre and must keep 0.27 um from the tie's Activ (TGO.b).
    variable vn   2.0                       ;# NMOS centre
    variable yvn  2.4                       ;# NMOS via row
    variable yvp  3.2                       ;# PMOS via row and TNODE line
    variable vp   4.02                      ;# PMOS centre
    variable vdd  {4.55 5.15}               ;# VDD rail (metal1 and tie)
    variable well {3.5 5.45}                ;# NWell
}

proc trimx {bit} { return [expr {1.0 + (8 - $bit) * 0.8}] }

proc strip::frame {what at} {
    variable kind $what
    variable origin $at
}

proc strip::xy {u v} {
    variable kind
    variable origin
    if {$kind eq "channel"} { return [list $u [expr {$origin + $v}]] }
    return [list [expr {$origin - $v}] $u]
}

proc strip::uv {x y} {
    variable kind
    variable origin
    if {$kind eq "channel"} { return [list $x [expr {$y - $origin}]] }
    return [list $y [expr {$origin - $x}]]
}

proc strip::rect {layer u1 v1 u2 v2} {
    lassign [xy $u1 $v1] x1 y1
    lassign [xy $u2 $v2] x2 y2
    core::rect $layer $x1 $y1 $x2 $y2
}

proc strip::via {layer u v} {
    lassign [xy $u $v] x y
    core::via $layer $x $y
}

# pads of 0.3 by 0.5 um keep the Metal2 to Metal4 area rule
proc strip::pad {layer u v} {
    rect $layer [expr {$u - 0.25}] [expr {$v - 0.15}] [expr {$u + 0.25}] [expr {$v + 0.15}]
}

# contact-filled tie strip along u between v1 and v2
proc strip::tie {kind u1 u2 v1 v2} {
    rect metal1 $u1 $v1 $u2 $v2
    rect ${kind}subdiff [expr {$u1 + 0.1}] [expr {$v1 + 0.1}] [expr {$u2 - 0.1}] [expr {$v2 - 0.1}]
    set vc [expr {($v1 + $v2) / 2.0}]
    rect ${kind}subdiffcont [expr {$u1 + 0.2}] [expr {$vc - 0.08}] [expr {$u2 - 0.2}] [expr {$vc + 0.08}]
}

# One device with its gate pad towards the other device; returns the frame
# points of its lower-u contact, its upper-u contact and its gate pad.
proc strip::mos {name type u v} {
    variable kind
    set rotated [expr {$kind ne "channel"}]
    set towards [expr {$type eq "nmos" ? "top" : "bottom"}]
    if {$rotated} { set towards [expr {$towards eq "top" ? "bottom" : "top"}] }
    lassign [xy $u $v] x y
    # oxide, w and l of the switch and the keeper
    lassign [dict get {nmos {hv 0.15 0.45} pmos {lv 0.15 0.13}} $type] oxide w l
    set points [core::mos $name $type $w $l $x $y $rotated $towards centre $oxide]
    set contacts {}
    foreach key {D S} { lappend contacts [uv {*}[dict get $points $key]] }
    set contacts [lsort -real -index 0 $contacts]
    set gate [uv {*}[dict get $points G]]
    if {$type eq "nmos" && [lindex $gate 1] < $v || $type eq "pmos" && [lindex $gate 1] > $v} {
        error "strip: the gate pad of $name faces away from its partner"
    }
    return [list {*}$contacts $gate]
}

# Switch and keeper of one segment, centred at u; the bottom-plate stack sits
# at u - 0.685, v = 0 and ends on metal4. The gate line reaches v = trimv.
proc strip::cell {bit index u trimv} {
    variable vss
    variable vn
    variable yvn
    variable yvp
    variable vp
    set ub [expr {$u - 0.685}]
    set ut [expr {$u + 0.685}]

    # NMOS: lower contact to the plate, upper contact onto the VSS rail
    lassign [mos Msw${bit}_$index nmos $u $vn] low high gate
    lassign $low ul vl
    rect metal1 $ul [expr {$vl - 0.1}] [expr {$ub - 0.15}] [expr {$vl + 0.1}]
    rect metal1 [expr {$ub - 0.15}] $vl [expr {$ub + 0.15}] [expr {$yvn + 0.15}]
    via via1 $ub $yvn
    lassign $high uh vh
    rect metal1 [expr {$uh - 0.13}] [lindex $vss 1] [expr {$uh + 0.13}] $vh
    lassign $gate ug vg
    rect metal1 [expr {$ug - 0.15}] $vg [expr {$ug + 0.15}] [expr {$yvn + 0.15}]
    via via1 $ug $yvn

    # PMOS: lower contact to the plate, upper contact to TNODE
    lassign [mos Mkp${bit}_$index pmos $u $vp] low high gate
    lassign $low ul vl
    rect metal1 $ul [expr {$vl - 0.1}] [expr {$ub - 0.15}] [expr {$vl + 0.1}]
    rect metal1 [expr {$ub - 0.15}] [expr {$yvp - 0.15}] [expr {$ub + 0.15}] $vl
    via via1 $ub $yvp
    lassign $high uh vh
    rect metal1 [expr {$ut + 0.15}] [expr {$vh - 0.1}] $uh [expr {$vh + 0.1}]
    rect metal1 [expr {$ut - 0.15}] [expr {$yvp - 0.15}] [expr {$ut + 0.15}] $vh
    via via1 $ut $yvp
    pad metal2 $ut $yvp
    via via2 $ut $yvp
    pad metal3 $ut $yvp
    via via3 $ut $yvp
    lassign $gate ug2 vg
    if {abs($ug2 - $ug) > 0.001} { error "strip: the gates of segment ${bit}_$index are not aligned" }
    rect metal1 [expr {$ug - 0.15}] [expr {$yvp - 0.15}] [expr {$ug + 0.15}] $vg
    via via1 $ug $yvp

    # plate line from the stack to both drains, gate line to its TRIM line
    rect metal2 [expr {$ub - 0.15}] -0.15 [expr {$ub + 0.15}] [expr {$yvp + 0.15}]
    via via2 $ub 0
    pad metal3 $ub 0
    via via3 $ub 0
    rect metal2 [expr {$ug - 0.15}] [expr {min($yvn, $trimv) - 0.15}] \
                [expr {$ug + 0.15}] [expr {max($yvp, $trimv) + 0.15}]
    via via2 $ug $trimv
    rect metal3 [expr {$ug - 0.15}] [expr {$trimv - 0.15}] [expr {$ug + 0.15}] [expr {$trimv + 0.15}]
}

# VSS rail, NWell and VDD rail of the strip from u1 to u2; the NWell starts
# at wellfrom to meet the core's
proc strip::rails {u1 u2 wellfrom} {
    variable vss
    variable vdd
    variable well
    tie p $u1 $u2 {*}$vss
    rect nwell $wellfrom [lindex $well 0] [expr {$u2 + 0.3}] [lindex $well 1]
    tie n $u1 $u2 {*}$vdd
}

# =============================================================================
# Trim array, dummy ring and base capacitor (y >= 0)
# =============================================================================
# Rows of 32 units share one Metal5 bottom plate.  The order of the rows is
# mirrored about a channel at the centre, so every group of 64 units or more
# has its centroid on the channel's centre line.  The row below the channel
# holds bits 4 to 0 as islands mirrored about its own centre, plus one spare
# unit that is tied to TNODE. A TNODE shield runs between every two rows, so
# that neighbouring bottom plates couple to TNODE rather than to each other.
proc draw_array {} {
    set mim    1.3
    set plate  2.5
    set pitch  1.9
    set skip   3.2                          ;# two plate margins, a shield, two gaps
    set rowp   3.2                          ;# plate, shield and two 0.24 gaps
    set base   14.0
    set gap    0.24                         ;# Metal5 spacing

    set end_ext 1.1

    # columns, with the mixed row's island boundaries at 3.2 um
    set segments {8 4 2 1 1 1 1 2 4 8}
    set segbits  {4 3 2 1 0 spare 1 2 3 4}
    set bounds {}
    set total 0
    foreach size $segments { incr total $size; lappend bounds $total }
    set dummy_left 14.0
    set first [expr {$dummy_left + $plate / 2.0 + $gap + $end_ext + $mim / 2.0}]
    set colx [list $first]
    for {set col 1} {$col < 32} {incr col} {
        set step [expr {[lsearch $bounds $col] >= 0 ? $skip : $pitch}]
        lappend colx [expr {[lindex $colx end] + $step}]
    }
    set last [lindex $colx end]
    set dummy_right [expr {$last + $mim / 2.0 + $end_ext + $gap + $plate / 2.0}]
    set half [expr {$plate / 2.0}]
    set vx [expr {$first - $mim / 2.0 - 0.92}]      ;# Via4 of a row, 0.82 from its MIM

    # rows from the bottom: dummy, seven rows, mixed row, channel, row of 32,
    # seven rows, dummy
    set lower {256 128 256 64 256 128 256}
    set order [concat dummy [lreverse $lower] mixed channel 32 $lower dummy]
    set y 3.6
    set rows {}
    foreach kind $order {
        if {$kind eq "channel"} {
            # one line of switch cells: their stacks 2.3 um above the mixed
            # row, 5.45 um of cell and the shield under row 32
            set ymixed [lindex $rows end 1]
            set y [expr {$ymixed + 9.0}]
            continue
        }
        lappend rows [list $kind $y]
        set y [expr {$y + $rowp}]
    }
    set ybottom [lindex $rows 0 1]
    set ytop    [lindex $rows end 1]
    set y32     [expr {$ymixed + 9.0}]
    set ychan   [expr {$ymixed + 2.3}]      ;# v = 0 of the channel cells, clear
                                            ;# of the shield's Metal4 line

    # unit capacitor, generated once and placed by instance
    box values 0 0 0 0
    set before [cellname list allcells]
    magic::gencell sg13g2::cap_cmim unit_proto w 1.3 l 1.3 wmin 1.14 lmin 1.14 cap_surround 0
    set unit {}
    foreach def [cellname list allcells] {
        if {$def ni $before} { set unit $def }
    }
    if {$unit eq ""} { error "osc_trim: the unit capacitor was not generated" }
    select cell unit_proto
    delete
    proc place_unit {unit x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $unit child 0 0
    }

    # dummy ring, both plates on TNODE
    rect metal5 [expr {$dummy_left - $half}] [expr {$ybottom - $half}] \
                [expr {$dummy_left + $half}] [expr {$ytop + $half}]
    rect metal5 [expr {$dummy_right - $half}] [expr {$ybottom - $half}] \
                [expr {$dummy_right + $half}] [expr {$ytop + $half}]
    foreach row $rows {
        lassign $row kind y
        place_unit $unit $dummy_left  $y
        place_unit $unit $dummy_right $y
        if {$kind eq "dummy"} {
            rect metal5 [expr {$dummy_left - $half}] [expr {$y - $half}] \
                        [expr {$dummy_right + $half}] [expr {$y + $half}]
            foreach x $colx { place_unit $unit $x $y }
        }
    }

    # TNODE shields between neighbouring rows, ring to ring; the channel's
    # side of row 32 gets one too
    set xl [expr {$dummy_left + $half - 0.1}]
    set xr [expr {$dummy_right - $half + 0.1}]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set ya [lindex $a 1]
        set yb [lindex $b 1]
        if {$yb - $ya > $rowp + 0.01} continue
        rect metal5 $xl [expr {$ya + $half + $gap}] $xr [expr {$yb - $half - $gap}]
    }
    rect metal5 $xl [expr {$y32 - $half - $gap - 0.22}] $xr [expr {$y32 - $half - $gap}]

    # full rows: plate, and a Via4 at its left end down to its switch cell
    set bitof {256 8 128 7 64 6 32 5}
    set count [dict create]
    set cells {}
    foreach row $rows {
        lassign $row kind y
        if {![dict exists $bitof $kind]} continue
        set bit [dict get $bitof $kind]
        dict incr count $bit
        rect metal5 [expr {$first - $mim / 2.0 - $end_ext}] [expr {$y - $half}] \
                    [expr {$last + $mim / 2.0 + $end_ext}]  [expr {$y + $half}]
        foreach x $colx { place_unit $unit $x $y }
        via via4 $vx $y
        lappend cells [list $bit [expr {[dict get $count $bit] - 1}] $y]
    }

    # strip of switch cells left of the ring, one a row
    strip::frame strip $strip::c
    set ulow 0.3
    set uhigh [expr {$ytop + 1.0}]
    foreach cell $cells {
        lassign $cell bit index y
        set u [expr {$y + 0.685}]
        strip::cell $bit $index $u [expr {$strip::c - [trimx $bit]}]
        # plate line on metal4 under the ring to the row's Via4
        strip::rect metal4 [expr {$y - 0.2}] [expr {$strip::c - $vx - 0.15}] \
                           [expr {$y + 0.2}] 0.15
    }
    strip::rails $ulow $uhigh -0.6
    # VDD column down into the core's VDD rail, without contacts there
    strip::rect metal1 -0.9 [lindex $strip::vdd 0] [expr {$ulow + 0.1}] [lindex $strip::vdd 1]
    strip::rect nsubdiff -0.8 [expr {[lindex $strip::vdd 0] + 0.1}] [expr {$ulow + 0.2}] \
                         [expr {[lindex $strip::vdd 1] - 0.1}]
    # TNODE line of the keepers, VSS down to its stub at the core edge
    strip::rect metal4 [expr {$ytop}] [expr {$strip::yvp - 0.2}] $ulow [expr {$strip::yvp + 0.2}]
    core::stack $strip::vssx 0.55 4
    core::rect metal4 [expr {$strip::vssx - 0.2}] 0 [expr {$strip::vssx + 0.2}] 0.8
    label_net VSS metal4 [expr {$strip::vssx - 0.2}] 0 [expr {$strip::vssx + 0.2}] 0.6

    # mixed row: one Metal5 island a segment, a tab up to its switch cell
    strip::frame channel $ychan
    set trimv {0 0.7 1 1.3 2 1.9 3 2.5 4 3.9}
    set shield_lo [expr {$ymixed + $half + $gap}]
    set shield_hi [expr {$shield_lo + 0.3}]
    set tabs {}
    set start 0
    set index [dict create]
    set xlast 0
    foreach size $segments bit $segbits {
        set x1 [lindex $colx $start]
        set x2 [lindex $colx [expr {$start + $size - 1}]]
        rect metal5 [expr {$x1 - $half}] [expr {$ymixed - $half}] \
                    [expr {$x2 + $half}] [expr {$ymixed + $half}]
        for {set col $start} {$col < $start + $size} {incr col} {
            place_unit $unit [lindex $colx $col] $ymixed
        }
        set tx [expr {($x1 + $x2) / 2.0}]
        incr start $size
        if {$bit eq "spare"} {
            # the spare island joins the shield above it
            rect metal5 [expr {$tx - 0.5}] [expr {$ymixed + $half - 0.1}] \
                        [expr {$tx + 0.5}] $shield_hi
            continue
        }
        dict incr index $bit
        rect metal5 [expr {$tx - 0.15}] [expr {$ymixed + $half - 0.1}] \
                    [expr {$tx + 0.15}] [expr {$ychan + 0.15}]
        via via4 $tx $ychan
        strip::rect metal4 [expr {$tx - 0.25}] -0.15 [expr {$tx + 0.25}] 0.15
        strip::cell $bit [expr {[dict get $index $bit] - 1}] [expr {$tx + 0.685}] [dict get $trimv $bit]
        lappend tabs $tx
        dict lappend reach $bit [expr {$tx + 0.685}]
        set xlast [expr {$tx + 1.6}]
    }

    # shields between the islands, from the shield below the row to the one
    # above it, so that neighbouring islands couple to TNODE
    set below [expr {$ymixed - $half - $gap - 0.22}]
    foreach col $bounds {
        if {$col >= 32} continue
        set xb [expr {([lindex $colx [expr {$col - 1}]] + [lindex $colx $col]) / 2.0}]
        rect metal5 [expr {$xb - 0.11}] $below [expr {$xb + 0.11}] $shield_hi
    }
    # the ring reaches to the same gap from the two outer islands
    rect metal5 [expr {$xl - 0.1}] [expr {$ymixed - $half}] \
                [expr {$first - $half - $gap}] [expr {$ymixed + $half}]
    rect metal5 [expr {$last + $half + $gap}] [expr {$ymixed - $half}] \
                [expr {$xr + 0.1}] [expr {$ymixed + $half}]

    # segmented shield above the mixed row, each piece on a metal4 TNODE line
    set x $xl
    foreach tx [concat $tabs [expr {$xr + 0.39}]] {
        set x2 [expr {$tx - 0.15 - $gap}]
        rect metal5 $x $shield_lo $x2 $shield_hi
        if {$x > $xl && $x2 < $xr} { via via4 [expr {($x + $x2) / 2.0}] [expr {($shield_lo + $shield_hi) / 2.0}] }
        set x [expr {$tx + 0.15 + $gap}]
    }
    set ysh [expr {($shield_lo + $shield_hi) / 2.0}]
    rect metal4 [expr {$dummy_left - 0.2}] [expr {$ysh - 0.2}] [expr {$dummy_right + 0.2}] [expr {$ysh + 0.2}]
    via via4 $dummy_left $ysh
    via via4 $dummy_right $ysh

    # channel rails; VSS joins the strip's column, VDD jumps over it on metal2
    set cstart [expr {$strip::c - 1.05}]
    strip::tie p $cstart $xlast {*}$strip::vss
    set wstart [expr {$strip::c + 0.1}]
    strip::rect nwell $wstart [lindex $strip::well 0] [expr {$xlast + 0.3}] [lindex $strip::well 1]
    strip::tie n [expr {$wstart + 0.2}] $xlast {*}$strip::vdd
    set vj [expr {([lindex $strip::vdd 0] + [lindex $strip::vdd 1]) / 2.0}]
    set xj [expr {$strip::c - ([lindex $strip::vdd 0] + [lindex $strip::vdd 1]) / 2.0}]
    strip::rect metal2 [expr {$xj - 0.15}] [expr {$vj - 0.15}] [expr {$wstart + 0.5}] [expr {$vj + 0.15}]
    strip::via via1 $xj $vj
    strip::via via1 [expr {$wstart + 0.35}] $vj
    # keeper TNODE line, from the strip's line to the last cell, onto the ring
    strip::rect metal4 [expr {$strip::c - $strip::yvp - 0.2}] [expr {$strip::yvp - 0.2}] \
                       $xlast [expr {$strip::yvp + 0.2}]
    via via4 $dummy_left [expr {$ychan + $strip::yvp}]

    # TRIM lines: metal3 up the strip from the core stubs, bits 4 to 0 turn
    # into the channel in a staircase
    foreach bit {8 7 6 5 4 3 2 1 0} {
        set gx [trimx $bit]
        if {$bit >= 5} {
            set ymax $ytop
            foreach cell $cells {
                lassign $cell b i y
                if {$b == $bit} { set ymax $y }
            }
            set ymax [expr {$ymax + 0.685}]
        } else {
            set ymax [expr {$ychan + [dict get $trimv $bit]}]
            set xend [tcl::mathfunc::max {*}[dict get $reach $bit]]
            rect metal3 $gx [expr {$ymax - 0.15}] [expr {$xend + 0.15}] [expr {$ymax + 0.15}]
        }
        rect metal3 [expr {$gx - 0.15}] 0.3 [expr {$gx + 0.15}] [expr {$ymax + 0.15}]
        via via3 $gx 0.45
        rect metal4 [expr {$gx - 0.2}] 0 [expr {$gx + 0.2}] 0.6
        label_net TRIM$bit metal4 [expr {$gx - 0.2}] 0 [expr {$gx + 0.2}] 0.6
    }

    # base capacitor beside the array, bottom plate to VSS
    set cb_left [expr {$dummy_right + $half + 1.0 + 0.6}]
    set cb_bottom [expr {$ybottom - $mim / 2.0}]
    box values [um [expr {$cb_left - 0.6}]] [um [expr {$cb_bottom - 0.6}]] \
               [um [expr {$cb_left - 0.6}]] [um [expr {$cb_bottom - 0.6}]]
    magic::gencell sg13g2::cap_cmim cbase w $base l $base wmin 1.14 lmin 1.14 cap_surround 0
    set cb_right [expr {$cb_left + $base}]
    set cb_top   [expr {$cb_bottom + $base}]
    set vy [expr {$cb_bottom - 1.02}]
    rect metal5 [expr {$cb_left - 0.6}] [expr {$vy - 0.2}] [expr {$cb_right + 0.6}] $cb_bottom
    rect metal4 [expr {$cb_left - 0.6}] [expr {$vy - 0.2}] [expr {$cb_right + 0.6}] [expr {$vy + 0.2}]
    for {set x [expr {$cb_left + 0.4}]} {$x < $cb_right - 0.2} {set x [expr {$x + 0.6}]} {
        via via4 $x $vy
    }
    rect metal4 70.0 0 72.0 [expr {$vy + 0.2}]
    rect metal4 70.0 [expr {$vy - 0.2}] [expr {$cb_left - 0.6}] [expr {$vy + 0.2}]
    label_net VSS metal4 70.0 0 72.0 0.6

    # TNODE down from the dummy ring: TopVia1 to the sheet and Via4 to the core
    set tab_bottom 0.6
    rect metal5 60.0 $tab_bottom 62.0 [expr {$ybottom - $half + 0.1}]
    set ty [expr {$ybottom - $mim / 2.0 - 1.117 - 0.31}]
    via via5 61.0 $ty
    foreach vx {61.3 61.8} { foreach vy2 {0.8 1.3} { via via4 $vx $vy2 } }
    rect metal4 60.0 0 62.0 1.5
    label_net TNODE metal4 60.0 0 62.0 0.6

    # one TopMetal1 sheet over every top plate
    rect metal6 [expr {$dummy_left - $half}] [expr {$ybottom - $half}] \
                [expr {$dummy_right + $half}] [expr {$ytop + $half}]
    rect metal6 [expr {$dummy_right}] [expr {$cb_bottom - 0.7}] \
                [expr {$cb_right + 0.7}] [expr {$cb_top + 0.7}]
    rect metal6 60.0 [expr {$ty - 0.63}] 62.0 [expr {$ybottom}]

    puts "array: x [format %.2f [expr {$dummy_left - $half}]]..[format %.2f [expr {$cb_right + 0.6}]], y 0..[format %.2f [expr {$ytop + $half}]]"
}

# =============================================================================
# Top cell
# =============================================================================
# Run from the build folder: magic writes the generated device cells beside
# the script's output. OSC_TRIM_GDS names the GDS to write.
if {![info exists ::env(OSC_TRIM_GDS)]} {
    puts stderr "osc_trim.tcl: set OSC_TRIM_GDS to the GDS to write"
    quit -noprompt
}
cellname create osc_trim
load osc_trim
draw_core
draw_array
select top cell
gds write $::env(OSC_TRIM_GDS)
quit -noprompt
