# sizes in the schematic's terms: MOS total W, fingers, L; MIM W, L
array set size {
    MS          {20 4 0.15}
    MSR         {20 4 0.15}
    MD          {13 2 0.15}
    MSA         {4 1 0.15}
    CH          {24.35 24.35}
    CA          {10.34 10.34}

    bm.MINVP    {8 1 0.15}
    bm.MINVN    {4 1 0.15}
    bm.M1       {4 1 0.15}
    bm.M2       {4 1 0.15}
    bm.MKEEP1   {0.42 1 0.15}
    bm.MKEEP2   {0.42 1 0.15}
    bm.MPRE     {12 4 0.15}
    bm.MCHG     {4 1 0.15}
    bm.MBOT     {8 1 0.15}
    bm.MDLY1P   {3 1 0.4}
    bm.MDLY1N   {1 1 0.6}
    bm.MDLY2P   {2 1 0.6}
    bm.MDLY2N   {1 1 0.15}
    bm.MLOADP   {2 1 2}
    bm.MLOADN   {2 1 2}
    bm.MP       {6 1 0.15}
    bm.MPU      {1 1 0.15}
    bm.MKICK    {1 1 0.15}
    bm.MREL     {1 1 0.15}
    bm.MBIN     {4 1 0.15}
    bm.MCAS     {20 4 0.15}
    bm.MDIS     {20 4 0.15}
    bm.MLIFT    {2 1 0.15}
    bm.CB       {15.75 15.75}
    bm.C1       {4.5 4.5}
    bm.C2       {4.5 4.5}

    ba.MINVP    {8 1 0.15}
    ba.MINVN    {4 1 0.15}
    ba.M1       {4 1 0.15}
    ba.M2       {4 1 0.15}
    ba.MKEEP1   {0.42 1 0.15}
    ba.MKEEP2   {0.42 1 0.15}
    ba.MPRE     {0.42 1 0.15}
    ba.MCHG     {3 1 0.15}
    ba.MBOT     {2 1 0.15}
    ba.MP       {3 1 0.15}
    ba.MPU      {1 1 0.15}
    ba.MKICK    {4 1 0.15}
    ba.MREL     {1 1 0.15}
    ba.MBIN     {2 1 0.15}
    ba.MCAS     {3 1 0.15}
    ba.MLIFT    {5 1 0.15}
    ba.MDIS     {3 1 0.15}
    ba.MINVDP   {2 1 0.15}
    ba.MINVDN   {1 1 0.15}
    ba.MCLKB    {3 1 1}
    ba.MBON     {0.42 1 0.15}
    ba.CB       {20 20}
    ba.C1       {4.5 4.5}
    ba.C2       {4.5 4.5}
}

# boost cells, from the switches outward: device, type (n, nlvt or p), drain, gate, source; the devices
# on g come first, then those on bot and top, so that the local tracks stay short
set boot_main {
    MCAS n g vdd dis      MP p g pg top
    MPU p pg g top
    MREL n pg g bot       MBIN n bot g s          MKICK n pg clk bot
    MBOT n bot clkbd vss  MPRE nlvt vdd vdd top/2    MCHG n vdd d1 top/2
    MDIS n dis clkb vss   MLIFT p dis clkb vdd    M1 n vdd d2 d1
    M2 n vdd d1 d2        MKEEP1 n vdd vdd d1     MKEEP2 n vdd vdd d2
    MINVN n clkb clk vss  MINVP p clkb clk vdd
    MDLY1N n clkbm clkb vss  MDLY1P p clkbm clkb vdd
    MLOADN n vss clkbm vss   MLOADP p vdd clkbm vdd
    MDLY2N n clkbd clkbm vss MDLY2P p clkbd clkbm vdd
}
set boot_aux {
    MCAS n g vdd dis      MLIFT n vdd clkd g      MP p g pg top
    MPU p pg g top        MREL n pg g bot       MBIN n bot g s          MBON n bot clkd s
    MKICK n pg clkd bot   MBOT n bot clkb vss     MPRE n vdd vdd top/2
    MCHG n vdd d1 top/2     MDIS n dis clkb vss     M1 n vdd d2 d1
    M2 n vdd d1 d2        MKEEP1 n vdd vdd d1     MKEEP2 n vdd vdd d2
    MINVN n clkb clk vss  MINVP p clkb clk vdd
    MINVDN n clkd clkb vss   MINVDP p clkd clkb vdd   MCLKB n vss clkb vss
}

# boost cell ports as seen from th_half
array set port_of {
    bm.s in  bm.g g_main  bm.clk ck_main  bm.vdd vdd  bm.vss vss
    ba.s aux ba.g g_dummy ba.clk ck_dummy ba.vdd vdd ba.vss vss  ba.bot aux_bot
}

# channel tracks under the device row, top to bottom: nets, width. A bare name stands
# for that local net of both boost cells. The gate nets take the level next to the
# devices, with local tracks between them and the supply and clock tracks.
set tracks {
    {g_main g_dummy} 0.33   d1 0.33   pg 0.33   {bot aux_bot} 0.33   top 0.33
    {in ba.dis} 0.33   inx 0.33   {aux bm.dis} 0.33   {out clkbm clkd} 0.33   clkbd 0.33
    clkb 0.33   d2 0.33   {ck_main ck_dummy} 0.33   vdd 0.6   vss 0.8
}

set gap 1.2
set strap 1.9
set track_space 0.35
set mim_space 2.0
set out_dir build/layout

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

# microns on the 5 nm grid
proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# vias with the directional enclosure of the lower and upper metal
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}


# generator call at the origin; returns the bounding box
proc generate {name gen args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set bbox [select bbox]
    select clear
    return $bbox
}

proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# vertical metal2 already drawn, so that capacitor stubs find a free column
proc used {x y0 y1} { lappend ::columns [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] }

proc free_x {xfrom xto y0 y1} {
    set step [expr {$xto > $xfrom ? 0.05 : -0.05}]
    set steps [expr {int(abs($xto - $xfrom) / 0.05)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$xfrom + $i * $step}]
        set clear 1
        foreach c $::columns {
            lassign $c cx c0 c1
            if {abs($cx - $x) < 0.45 && $c1 > min($y0, $y1) - 0.3 && $c0 < max($y0, $y1) + 0.3} {
                set clear 0
                break
            }
        }
        if {$clear} { return $x }
    }
    error "no free column between $xfrom and $xto"
}

# a local net of a boost cell takes its own entry, or else the one of its bare name;
# top/2 is the far half of top, joined to it through the plate of CB
proc track_key {net} {
    set net [lindex [split $net /] 0]
    if {[info exists ::track_y($net)]} { return $net }
    return [lindex [split $net .] end]
}

proc track_y {net} { return $::track_y([track_key $net]) }

proc land {net x} { lappend ::landing($net) $x }

proc stub2 {net x y} {
    set yt [track_y $net]
    vwire metal2 $x $y $yt 0.2
    via2 $x $yt
    used $x $y $yt
    land $net $x
}

proc stub1 {net x y} {
    set yt [track_y $net]
    vwire metal1 $x $y $yt 0.23
    via1 $x $yt
    via2 $x $yt
    used $x [expr {$yt - 0.2}] [expr {$yt + 0.2}]
    land $net $x
}

# MOS in its own guard ring, ring bottom on the row line y = 0, gate drop on the left and
# ring tap on the right (mirrored where flip is 1); where is {left X}, {right X} or
# {stripe K X} for the ring's outer edges or the centre of one source or drain stripe
proc mos {name type wtot nf l where stripe_nets gate ring {flip 0}} {
    set side [expr {$flip ? -1 : 1}]
    set w [expr {double($wtot) / $nf}]
    set gen [dict get {n sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8} $type]
    lassign [generate $name $gen w $w l $l nf $nf viagb 100] x0 y0 x1 y1
    set rx [expr {($x1 - $x0) / 2 - 0.265}]
    set ry [expr {($y1 - $y0) / 2 - 0.265}]
    set pitch [expr {$nf == 1 ? $l + 0.29 : $l + 0.33}]
    lassign $where rule value stripe
    switch $rule {
        left { set cx [expr {$value + 0.085 + $rx}] }
        right { set cx [expr {$value - 0.085 - $rx}] }
        stripe { set cx [expr {$stripe - ($value - $nf / 2.0) * $pitch}] }
    }
    set cy $ry
    shift $name [expr {$cx - ($x0 + $x1) / 2}] [expr {$cy - ($y0 + $y1) / 2}]

    # source and drain stripes
    set yv [expr {$w < 0.6 ? $cy - 0.05 : $cy - $w / 2 + 0.16}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        via1 $xk $yv
        stub2 [lindex $stripe_nets [expr {$k % 2}]] $xk $yv
    }

    # gate pads, alternating top and bottom on several fingers
    set xg [expr {$cx - $side * ($rx + 0.45)}]
    set ytop [expr {$cy + $w / 2 + 0.275}]
    set ybot [expr {$cy - $w / 2 - 0.275}]
    set half [expr {($l + 0.14) / 2}]
    if {$nf == 1} {
        hwire metal1 $ytop [expr {$xg - $side * 0.115}] [expr {$cx + $side * $half}] 0.23
        # the unused bottom pad alone is under the metal1 minimum area
        rect metal1 [expr {$cx - $half}] [expr {$ybot - 0.195}] [expr {$cx + $half}] [expr {$ybot + 0.115}]
    } else {
        for {set j 0} {$j < $nf} {incr j} {
            set xj [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch + $side * $half}]
            if {$j % 2} {
                if {![info exists xtop] || $side * ($xj - $xtop) > 0} { set xtop $xj }
            } elseif {![info exists xbot] || $side * ($xj - $xbot) > 0} {
                set xbot $xj
            }
        }
        hwire metal1 $ytop [expr {$xg - $side * 0.115}] $xtop 0.23
        hwire metal1 $ybot [expr {$xg - $side * 0.115}] $xbot 0.23
    }
    stub1 $gate $xg [expr {$ytop + 0.115}]

    # ring tap
    set xt [expr {$cx + $side * ($rx + 0.45)}]
    hwire metal1 [expr {$cy - $ry}] [expr {$cx + $side * ($rx - 0.1)}] $xt 0.23
    via1 $xt [expr {$cy - $ry}]
    stub2 $ring $xt [expr {$cy - $ry}]

    return [list $cx $cy $rx $ry $xg [expr {$cx - $rx - 0.085}] [expr {$cx + $rx + 0.085}]]
}

# MIM with its metal3 plate's top edge at ytop and one side at where ({left X} or
# {right X}); tabs above the plate reach the channel, both at the end named by near (left,
# right or an x to start from); a second top net takes a tab at the far end, so that the
# plate joins the two halves of its net
proc mim {name w l where ytop topnet botnet near {far ""}} {
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 w $w l $l] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    lassign $where rule value
    set xleft [expr {$rule eq "left" ? $value : $value - $width}]
    shift $name [expr {$xleft - $x0}] [expr {$ytop - $y1}]
    set x1 [expr {$xleft + $width}]
    set x0 $xleft
    set y1 $ytop
    set ystack [expr {$y1 + 1.4}]

    # a top tab that ends just short of the plate's metal4 edge leaves a sliver under
    # the metal4 minimum width, so both top tabs stay wholly over the plate
    if {$near eq "right"} {
        set xb [free_x [expr {$x1 - 0.4}] [expr {$x0 + 0.4}] $ystack [track_y $botnet]]
        used $xb $ystack [track_y $botnet]
        set xtop [free_x [expr {min($xb - 1.0, $x0 + $w - 0.3)}] [expr {$x0 + 0.6}] $ystack [track_y $topnet]]
        set xfar [expr {$x0 + 0.6}]
    } else {
        set start [expr {$near eq "left" ? $x0 + 0.6 : max($near, $x0 + 0.6)}]
        set xtop [free_x $start [expr {$x1 - 0.4}] $ystack [track_y $topnet]]
        used $xtop $ystack [track_y $topnet]
        set xb [free_x [expr {$xtop + 1.0}] [expr {$x1 - 0.4}] $ystack [track_y $botnet]]
        set xfar [expr {$x0 + $w - 0.3}]
    }

    # bottom plate on metal3
    vwire metal3 $xb [expr {$y1 - 0.1}] [expr {$ystack + 0.25}] 0.6
    via2 $xb $ystack
    stub2 $botnet $xb $ystack

    # top plate on metal4, dropped to metal2 beyond the plate
    used $xb $ystack [track_y $topnet]
    mim_top $topnet $xtop $y1 $ystack
    if {$far ne ""} { mim_top $far [free_x $xfar $xtop $ystack [track_y $far]] $y1 $ystack }
    return [list $x0 $x1]
}

proc mim_top {net x y1 ystack} {
    vwire metal4 $x [expr {$y1 - 0.6}] [expr {$ystack + 0.165}] 0.6
    via3 $x $ystack
    via2 $x $ystack
    rect metal3 [expr {$x - 0.25}] [expr {$ystack - 0.25}] [expr {$x + 0.25}] [expr {$ystack + 0.25}]
    stub2 $net $x $ystack
}

proc net_of {cell net} {
    if {[info exists ::port_of($cell.$net)]} { return $::port_of($cell.$net) }
    return $cell.$net
}

# one boost cell from the switches outward; the first device is placed by where
proc boost {cell devices dir where} {
    set geometry {}
    foreach {dev type d g s} $devices {
        lassign $::size($cell.$dev) wt nf l
        if {$type in {n nlvt}} {
            set ring vss
        } elseif {$dev in {MP MPU}} {
            set ring $cell.top
        } else {
            set ring vdd
        }
        set stripes [list [net_of $cell $s] [net_of $cell $d]]
        set g [mos $cell.$dev $type $wt $nf $l $where $stripes [net_of $cell $g] $ring]
        dict set geometry $dev $g
        lassign $g cx cy rx ry xg left right
        if {$dir eq "left"} {
            set where [list right [expr {$left - $::gap}]]
        } else {
            set where [list left [expr {$right + $::gap}]]
        }
    }

    # one well island for the boosted PMOS pair
    set a [dict get $geometry MP]
    set b [dict get $geometry MPU]
    if {[lindex $a 0] > [lindex $b 0]} { lassign [list $a $b] b a }
    set x0 [expr {[lindex $a 0] + [lindex $a 2] + 0.265}]
    set x1 [expr {[lindex $b 0] - [lindex $b 2] - 0.265}]
    set top [expr {min(2 * [lindex $a 3], 2 * [lindex $b 3]) + 0.265}]
    rect nwell $x0 -0.265 $x1 $top
    return $geometry
}

# build
file mkdir $out_dir
load th_half -silent
units microns
snap internal
set columns {}

set y -1.2
foreach {nets width} $tracks {
    set yc [expr {$y - $width / 2}]
    foreach net $nets {
        set track_y($net) $yc
        set track_w($net) $width
    }
    set y [expr {$yc - $width / 2 - $track_space}]
}
set channel_bottom [expr {$y + $track_space}]

# switches: MS, its replica MSR, MSA and MD side by side; MD is mirrored so that both gate drops face
# their boost cells
set ms [mos MS n {*}$size(MS) {left 0} {in out} g_main vss]
# the replica of MS beside it, with the same fingers and stubs, so that out sees inx as it sees in
set msr [mos MSR n {*}$size(MSR) [list left [expr {[lindex $ms 6] + $gap}]] {inx out} vss vss]
set msa [mos MSA n {*}$size(MSA) [list left [expr {[lindex $msr 6] + $gap}]] {in aux} g_main vss]
set md [mos MD n {*}$size(MD) [list left [expr {[lindex $msa 6] + $gap}]] {out out} g_dummy vss 1]

# the gate straps: from each switch's gate drop to the nearest g stripe of its MCAS, equal length
set nf [lindex $size(bm.MCAS) 1]
set bm [boost bm $boot_main left [list stripe [expr {$nf - 1}] [expr {[lindex $ms 4] - $strap}]]]
set ba [boost ba $boot_aux right [list stripe 1 [expr {[lindex $md 4] + $strap}]]]
puts "gate straps [format %.2f $strap] um on metal3"

# capacitors under the channel, each boost capacitor under its own cell's bot and top devices
set ymim [expr {$channel_bottom - $mim_space}]
lassign $size(CH) w l
set xch [expr {([lindex $ms 5] + [lindex $md 6]) / 2 - $w / 2}]
lassign [mim CH {*}$size(CH) [list left $xch] $ymim out vss [lindex $ms 0]] ch0 ch1
lassign [mim bm.CB {*}$size(bm.CB) [list right [expr {$ch0 - $mim_space}]] $ymim bm.top bm.bot right bm.top/2] x0 x1
lassign [mim bm.C1 {*}$size(bm.C1) [list right [expr {$x0 - $mim_space}]] $ymim bm.d1 bm.clkb right] x0 x1
lassign [mim bm.C2 {*}$size(bm.C2) [list right [expr {$x0 - $mim_space}]] $ymim bm.d2 ck_main right] x0 x1
lassign [mim ba.CB {*}$size(ba.CB) [list left [expr {$ch1 + $mim_space}]] $ymim ba.top aux_bot left ba.top/2] x0 x1
lassign [mim CA {*}$size(CA) [list left [expr {$x1 + $mim_space}]] $ymim aux vss left] x0 x1
lassign [mim ba.C1 {*}$size(ba.C1) [list left [expr {$x1 + $mim_space}]] $ymim ba.d1 ba.clkb left] x0 x1
lassign [mim ba.C2 {*}$size(ba.C2) [list left [expr {$x1 + $mim_space}]] $ymim ba.d2 ck_dummy left] x0 x1

# channel tracks, each from its first stub to its last
foreach net [array names landing] {
    set xs [lsort -real $landing($net)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    hwire metal3 [track_y $net] $x0 [expr {[lindex $xs end] + 0.25}] $track_w([track_key $net])
    set track_x0($net) $x0
}

# ports on their tracks, in the order of the schematic
set index 1
foreach net {in out ck_main ck_dummy vdd vss inx} {
    set x [expr {$track_x0($net) + 0.2}]
    set y [track_y $net]
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $index
    port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    incr index
}

select top cell
expand
gds write $out_dir/th_half.gds

# the pair: th_half and its mirror image, for the area and the picture
load th_pair -silent
box values 0 0 0 0
getcell th_half
box values 0 0 0 0
getcell th_half h
select cell th_half_0
lassign [select bbox] x0 y0 x1 y1
select cell th_half_1
lassign [select bbox] u0 v0 u1 v1
shift th_half_1 [expr {$x1 + 2.0 - $u0}] [expr {$y0 - $v0}]
select top cell
gds write $out_dir/th_pair.gds
quit -noprompt
