# STAGES, BANK, PLATE LEVELS, BAND DECODE AND OUTPUT
# Stage k sits in column k of pitch 15.5 um, its seven bank units and three plate holds below it, so the
# bank is one array of 3 x 7 units. The three ring nodes run on met3 tracks of the same length over all
# three columns, so the return from stage 3 is wired like the other two nodes.

set pitch 15.5
set x0 6.0
set ys 77.5
set ntrack {1 21.35 2 22.75 3 24.15}

# one ring stage; returns the x of its isolating inverter's output
proc stage {k x y} {
    global ntrack ybus
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set prev [expr {$k == 1 ? 3 : $k - 1}]
    set tk [expr {$y + [dict get $ntrack $k]}]
    set tp [expr {$y + [dict get $ntrack $prev]}]
    set yvn [expr {$y + 12.4}]
    set yvp [expr {$y + 33.2}]
    set yvdd [expr {$y + 46.3}]

    # starvers and inverter
    set snt [mos xsnt$k $nfet [expr {$x + 1.0}] [expr {$y + 1.8}] 7 0.9 4 1]
    set snf [mos xsnf$k $nfet [expr {$x + 9.4}] [expr {$y + 1.8}] 6 0.9 1 1]
    set in [mos xin$k $nfet [expr {$x + 1.0}] [expr {$y + 13.0}] 6 0.2 2 1]
    set ip [mos xip$k $pfet [expr {$x + 1.0}] [expr {$y + 24.8}] 6 0.2 4]
    set spt [mos xspt$k $pfet [expr {$x + 1.0}] [expr {$y + 34.0}] 8.5 0.3 8]
    set spf [mos xspf$k $pfet [expr {$x + 9.4}] [expr {$y + 34.0}] 7.2 0.3 2]

    # isolating or dummy inverter, and the hold device
    set ison [mos xison$k $nfet [expr {$x + 7.0}] [expr {$y + 18.0}] 1 0.15 1 1]
    set isop [mos xisop$k $pfet [expr {$x + 7.0}] [expr {$y + 24.8}] 2 0.15 1]
    if {$k == 1} {
        set stop [mos xstop$k $pfet [expr {$x + 11.0}] [expr {$y + 24.8}] 0.42 0.15 1]
    } else {
        set stop [mos xstop$k $nfet [expr {$x + 11.0}] [expr {$y + 18.0}] 0.42 0.15 1 1]
    }

    # source lines vn and vp
    foreach {m t} [list $in a $snt b $snf b] {
        lassign [dict get $m $t] px py
        wire metal2 0.32 $px $py $px $yvn
        via1 $px $yvn
    }
    wire metal1 0.3 [lindex [dict get $in a] 0] $yvn [lindex [dict get $snf b] 0] $yvn
    foreach {m t} [list $ip a $spt b $spf b] {
        lassign [dict get $m $t] px py
        wire metal2 0.32 $px $py $px $yvp
        via1 $px $yvp
    }
    wire metal1 0.3 [lindex [dict get $ip a] 0] $yvp [lindex [dict get $spf b] 0] $yvp

    # supplies of the starvers
    foreach m [list $snt $snf] {
        lassign [dict get $m a] px py
        wire metal2 0.32 $px $py $px [expr {$y + 0.6}]
        via1 $px [expr {$y + 0.6}]
        lassign [dict get $m box] bx1 by1 bx2 by2
        rect metal1 [expr {$bx1 + 0.2}] [expr {$y + 0.6}] [expr {$bx1 + 0.6}] $by1
    }
    foreach m [list $spt $spf] {
        lassign [dict get $m a] px py
        wire metal2 0.32 $px $py $px $yvdd
        via1 $px $yvdd
        lassign [dict get $m box] bx1 by1 bx2 by2
        rect metal1 [expr {$bx1 + 0.2}] $by2 [expr {$bx1 + 0.6}] $yvdd
    }
    # inverters' guard rings to the starvers' guard rings
    rect metal1 [expr {$x + 1.2}] [lindex [dict get $snt box] 3] [expr {$x + 1.6}] [expr {$y + 13.0}]
    rect metal1 [expr {$x + 1.2}] [lindex [dict get $ip box] 3] [expr {$x + 1.6}] [expr {$y + 34.0}]

    # isolating inverter's sources through the guard rings of the inverter, the hold device and a starver
    lassign [dict get $ison a] px py
    wire metal2 0.32 $px $py $px [expr {$y + 13.0}]
    via1 $px [expr {$y + 13.0}]
    wire metal1 0.23 [expr {$x + 2.8}] [expr {$y + 13.0}] [expr {$px + 0.13}] [expr {$y + 13.0}]
    wire metal1 0.23 [expr {$x + 8.4}] [expr {$y + 18.0}] [expr {$x + 11.2}] [expr {$y + 18.0}]
    via1 $px [expr {$y + 18.0}]
    lassign [dict get $isop a] px py
    wire metal2 0.32 $px $py $px [expr {$y + 34.0}]
    via1 $px [expr {$y + 34.0}]
    wire metal1 0.23 [expr {$px - 0.13}] [expr {$y + 34.0}] [expr {$x + 9.6}] [expr {$y + 34.0}]

    # hold device
    lassign [dict get $stop a] px py
    if {$k == 1} {
        wire metal2 0.26 $px $py $px [expr {$y + 34.0}]
        via1 $px [expr {$y + 34.0}]
    } else {
        via1 $px [expr {$y + 18.0}]
    }
    lassign [dict get $stop b] px py
    wire metal2 0.26 $px $py $px $tk
    via2 $px $tk

    # output node to its track
    foreach m [list $ip $in] {
        lassign [dict get $m b] px py
        wire metal2 0.32 $px $py $px $tk
        via2 $px $tk
    }
    # input node from the previous track
    set gx [lindex [dict get $in g] 0]
    rect metal1 [expr {$gx - 0.15}] [lindex [dict get $in g] 2] [expr {$gx + 0.15}] [lindex [dict get $ip g] 1]
    via13 $gx $tp
    # isolating inverter's input from this stage's track, its output joined
    set gx [lindex [dict get $ison g] 0]
    rect metal1 [expr {$gx - 0.15}] [lindex [dict get $ison g] 2] [expr {$gx + 0.15}] [lindex [dict get $isop g] 1]
    via13 $gx $tk
    set ox [lindex [dict get $isop b] 0]
    wire metal2 0.32 $ox [lindex [dict get $isop b] 1] $ox [lindex [dict get $ison b] 1]

    # gate lines
    via13 [lindex [dict get $spt g] 0] [expr {$y + [dict get $ybus ptune]}]
    via13 [lindex [dict get $spf g] 0] [expr {$y + [dict get $ybus pfix]}]
    via13 [lindex [dict get $snt g] 0] [expr {$y + [dict get $ybus ntune]}]
    via13 [lindex [dict get $snf g] 0] [expr {$y + [dict get $ybus nfix]}]
    if {$k == 1} {
        via13 [lindex [dict get $stop g] 0] [expr {$y + [dict get $ybus en]}]
    } else {
        via13 [lindex [dict get $stop g] 0] [expr {$y + [dict get $ybus enb]}]
    }
    return [dict create out $ox]
}
set ybus {ptune 41.5 pfix 39.5 ntune 7.5 nfix 5.5 en 25.8 enb 19.0}

# one bank column under stage k: seven unit capacitors with their switches, rows from the top
# (bits 2 2 2 2 1 1 0), and three plate holds of three strips each below them
set rowbits {2 2 2 2 1 1 0}
set yres 18.0
set ylevel {0 16.5 1 15.8 2 17.2}
set xconnect {0 3.0 1 3.8 2 4.6}
proc bankcolumn {k x} {
    global ys rowbits yres ylevel ntrack
    set nfet sky130_fd_pr__nfet_01v8
    set xm [expr {$x + 4.2}]
    set xn [expr {$xm + 1.55}]
    set platex {0 9.4 1 10.2 2 11.0}
    for {set t 0} {$t < 7} {incr t} {
        set bit [lindex $rowbits $t]
        set y [expr {$ys - 1.5 - 3.57 - 5.0 * $t}]
        set sw [mos xsw${k}_$t $nfet [expr {$x + 1.0}] $y 2 0.15 2]
        set c [mim xcb${k}_$t $xm [expr {$y + 0.235}] 2.7 2.7]
        lassign [dict get $c bottom] px1 py1 px2 py2
        # source to the guard ring, drain to the plate
        lassign [dict get $sw a] ax ay
        wire metal2 0.32 $ax $ay $ax [expr {$y + 3.57}]
        via1 $ax [expr {$y + 3.57}]
        wire metal1 0.23 [expr {$x + 2.8}] [expr {$y + 3.57}] [expr {$ax + 0.13}] [expr {$y + 3.57}]
        lassign [dict get $sw b] bx by
        wire metal2 0.32 $bx $by [expr {$xm + 3.5}] $by
        via2 [expr {$xm + 3.5}] $by
        # gate to the row's band line, guard ring to the row's ground strap
        set gx [lindex [dict get $sw g] 0]
        rect metal1 [expr {$gx - 0.15}] [expr {$y - 0.55}] [expr {$gx + 0.15}] [lindex [dict get $sw g] 1]
        via1 $gx [expr {$y - 0.55}]
        rect metal1 [expr {$x + 1.2}] [expr {$y - 1.2}] [expr {$x + 1.6}] $y
        # plates of one bit joined
        if {$t < 6 && [lindex $rowbits [expr {$t + 1}]] == $bit} {
            rect metal3 [expr {$xm + 3.3}] [expr {$py1 - 1.9}] [expr {$xm + 3.9}] $py1
        }
        # the lowest plate of each bit down to its hold
        if {$t == 6 || [lindex $rowbits [expr {$t + 1}]] != $bit} {
            set vx [expr {$x + [dict get $platex $bit]}]
            wire metal3 0.3 $px2 [expr {($py1 + $py2) / 2.0}] $vx [expr {($py1 + $py2) / 2.0}]
            dict set platey $bit [expr {($py1 + $py2) / 2.0}]
        }
        if {$t == 6} { set ytop6 [expr {$y + 0.235 + 1.55}] }
    }
    # ring node over the top plates
    set yt [expr {$ys + [dict get $ntrack $k]}]
    via34 $xn $yt
    wire metal4 0.6 $xn $yt $xn $ytop6

    # plate holds: strips 3i to 3i+2 in series, the plate at the top of strip 3i
    set r [res xph$k [expr {$x + 1.0}] $yres 0.35 16.67 9]
    set s [dict get $r strips]
    set jog {0 2.1 1 1.4 2 0.7}
    foreach bit {0 1 2} {
        lassign [lindex $s [expr {3 * $bit}]] s0x s0t s0b
        lassign [lindex $s [expr {3 * $bit + 1}]] s1x s1t s1b
        lassign [lindex $s [expr {3 * $bit + 2}]] s2x s2t s2b
        set vx [expr {$x + [dict get $platex $bit]}]
        set yj [expr {$s0t + 0.8 + [dict get $jog $bit]}]
        path metal3 0.3 $vx [dict get $platey $bit] $vx $yj $s0x $yj $s0x $s0t
        rect metal1 [expr {$s0x - 0.2}] [expr {$s0t - 0.25}] [expr {$s0x + 0.2}] [expr {$s0t + 0.25}]
        via13 $s0x $s0t
        wire metal1 0.3 $s0x $s0b $s1x $s0b
        wire metal1 0.3 $s1x $s1t $s2x $s1t
        via1 $s2x $s2b
        set yl [dict get $ylevel $bit]
        wire metal2 0.3 $s2x $s2b $s2x $yl
        via2 $s2x $yl
    }
}

# one inverter of the decode: pfet above nfet, gates joined on the left; returns its gate column
# x and its output's met2 corner
proc inverter {name x y} {
    set n [mos ${name}n sky130_fd_pr__nfet_01v8 $x $y 0.5 0.15 1 1]
    set p [mos ${name}p sky130_fd_pr__pfet_01v8 $x [expr {$y + 3.2}] 1 0.15 1]
    set gx [lindex [dict get $n g] 0]
    rect metal1 [expr {$gx - 0.15}] [lindex [dict get $n g] 2] [expr {$gx + 0.15}] [lindex [dict get $p g] 1]
    lassign [dict get $p b] pbx pby
    lassign [dict get $n b] nbx nby
    set yj [expr {$y + 2.8}]
    path metal2 0.26 $pbx $pby $pbx $yj $nbx $yj $nbx $nby
    # supplies
    lassign [dict get $p a] px py
    wire metal2 0.32 $px $py $px [expr {$y + 6.6}]
    via1 $px [expr {$y + 6.6}]
    rect metal1 [expr {$x + 0.2}] [lindex [dict get $p tap] 0] [expr {$x + 0.6}] [expr {$y + 6.6}]
    lassign [dict get $n a] px py
    wire metal2 0.26 $px $py $px [expr {$y - 0.9}]
    via1 $px [expr {$y - 0.9}]
    rect metal1 [expr {$x + 0.2}] [expr {$y - 0.9}] [expr {$x + 0.6}] $y
    return [list $gx $pbx $pby]
}

# one plate level under column bit+1: release inverter, divider of four strips, level capacitor
set ydecode -10.2
set yconnect {0 -6.4 1 -5.7 2 -5.0}
proc level {bit x} {
    global ydecode yconnect xconnect ylevel
    set yc [dict get $yconnect $bit]
    # release inverter, driven by the band's connect line
    lassign [inverter xrelease$bit [expr {$x + 1.0}] $ydecode] rgx rox roy
    via13 $rgx $yc
    # band inverter
    lassign [inverter xband$bit [expr {$x + 5.0}] $ydecode] bgx box boy
    via1 $bgx [expr {$ydecode + 1.0}]
    wire metal2 0.3 $bgx [expr {$ydecode + 1.0}] $bgx [expr {$ydecode - 1.8}]
    pin band$bit metal2 $bgx [expr {$ydecode - 1.8}]
    wire metal2 0.32 $box $boy $box $yc
    via2 $box $yc
    wire metal3 0.3 [dict get $xconnect $bit] $yc $box $yc
    # divider: release at the bottom of strip 0, level at the bottoms of strips 1 and 2, ground at strip 3
    set r [res xrlevel$bit [expr {$x + 0.3}] -2.5 0.35 12.5 4]
    lassign [dict get $r strips] s0 s1 s2 s3
    lassign $s0 s0x s0t s0b
    lassign $s1 s1x s1t s1b
    lassign $s2 s2x s2t s2b
    lassign $s3 s3x s3t s3b
    wire metal1 0.3 $s0x $s0t $s1x $s0t
    wire metal1 0.3 $s1x $s1b $s2x $s1b
    wire metal1 0.3 $s2x $s2t $s3x $s2t
    rect metal1 [expr {$s3x - 0.15}] -2.5 [expr {$s3x + 0.15}] $s3b
    path metal2 0.3 $rox $roy $rox -1.6 $s0x -1.6 $s0x $s0b
    via1 $s0x $s0b
    # level node to its capacitor and its line
    set lx [expr {($s1x + $s2x) / 2.0}]
    via1 $lx $s1b
    wire metal2 0.3 $lx $s1b $lx [dict get $ylevel $bit]
    via2 $lx [dict get $ylevel $bit]
    set c [mim xclevel$bit [expr {$x + 6.0}] 3.0 7 7]
    lassign [dict get $c top] tx ty
    wire metal4 0.6 $tx $ty $tx 1.5
    via24 $tx 1.5
    wire metal2 0.3 $lx 1.5 $tx 1.5
    lassign [dict get $c bottom] px1 py1 px2 py2
    rect metal3 [expr {$px2 - 1.2}] -2.5 [expr {$px2 - 0.6}] $py1
    via13 [expr {$px2 - 0.9}] -2.5
}

# output driver right of stage 3, fed from the isolating inverter's output
proc driver {x osc_b_x} {
    global ys
    set p [mos xdrvp sky130_fd_pr__pfet_01v8 $x [expr {$ys + 24.8}] 3 0.15 2]
    set n [mos xdrvn sky130_fd_pr__nfet_01v8 $x [expr {$ys + 16.0}] 3 0.15 1 1]
    set gx [lindex [dict get $n g] 0]
    rect metal1 [expr {$gx - 0.15}] [lindex [dict get $n g] 2] [expr {$gx + 0.15}] [lindex [dict get $p g] 1]
    wire metal1 0.3 $osc_b_x [expr {$ys + 21.1}] $gx [expr {$ys + 21.1}]
    via1 $osc_b_x [expr {$ys + 21.1}]
    lassign [dict get $p b] pbx pby
    lassign [dict get $n b] nbx nby
    path metal2 0.32 $pbx $pby $pbx [expr {$ys + 22.4}] $nbx [expr {$ys + 22.4}] $nbx $nby
    pin osc metal2 $pbx [expr {$ys + 22.4}]
    lassign [dict get $p a] px py
    wire metal2 0.32 $px $py $px [expr {$ys + 46.3}]
    via1 $px [expr {$ys + 46.3}]
    lassign [dict get $n a] px py
    wire metal2 0.32 $px $py $px [expr {$ys + 0.6}]
    via1 $px [expr {$ys + 0.6}]
    rect metal1 [expr {$x + 0.2}] [expr {$ys + 0.6}] [expr {$x + 0.6}] [expr {$ys + 16.0}]
}

proc draw_core {} {
    global pitch x0 ys ntrack ybus rowbits xconnect yconnect ylevel yres ydecode
    set xend [expr {$x0 + 3 * $pitch}]

    # STAGES AND BANK
    for {set k 1} {$k <= 3} {incr k} {
        set x [expr {$x0 + ($k - 1) * $pitch}]
        set s [stage $k $x $ys]
        bankcolumn $k $x
        if {$k == 3} { set osc_b_x [dict get $s out] }
    }
    driver [expr {$xend + 0.5}] $osc_b_x
    rect nwell [expr {$x0 - 0.5}] [expr {$ys + 24.3}] [expr {$xend + 4.0}] [expr {$ys + 47.5}]

    # ring tracks, gate lines
    dict for {k y} $ntrack { wire metal3 0.3 $x0 [expr {$ys + $y}] $xend [expr {$ys + $y}] }
    dict for {name y} $ybus { wire metal3 0.4 -1.0 [expr {$ys + $y}] $xend [expr {$ys + $y}] }

    # supply straps of the stages
    wire metal1 1.2 -3.0 [expr {$ys + 0.6}] [expr {$xend + 4.0}] [expr {$ys + 0.6}]
    wire metal1 1.2 -5.0 [expr {$ys + 46.3}] [expr {$xend + 4.0}] [expr {$ys + 46.3}]

    # BAND LINES AND GROUND STRAPS OF THE BANK
    for {set t 0} {$t < 7} {incr t} {
        set bit [lindex $rowbits $t]
        set y [expr {$ys - 1.5 - 3.57 - 5.0 * $t}]
        set xv [dict get $xconnect $bit]
        wire metal2 0.3 $xv [expr {$y - 0.55}] [expr {$x0 + 2 * $pitch + 0.65}] [expr {$y - 0.55}]
        via2 $xv [expr {$y - 0.55}]
        wire metal1 0.5 -3.0 [expr {$y - 1.2}] $xend [expr {$y - 1.2}]
        if {![info exists topy] || ![dict exists $topy $bit]} { dict set topy $bit [expr {$y - 0.55}] }
    }
    # the top row's guard rings to the stages' ground strap
    for {set k 1} {$k <= 3} {incr k} {
        set x [expr {$x0 + ($k - 1) * $pitch}]
        rect metal1 [expr {$x + 1.2}] [expr {$ys - 1.5}] [expr {$x + 1.6}] [expr {$ys + 0.6}]
    }
    foreach bit {0 1 2} {
        set xv [dict get $xconnect $bit]
        wire metal3 0.3 $xv [dict get $yconnect $bit] $xv [dict get $topy $bit]
    }

    # PLATE LEVELS AND DECODE
    foreach bit {0 1 2} { level $bit [expr {$x0 + $bit * $pitch}] }
    dict for {bit y} $ylevel { wire metal3 0.3 [expr {$x0 + 2.0}] $y [expr {$x0 + 2 * $pitch + 9.0}] $y }
    wire metal1 0.5 -3.0 $yres $xend $yres
    wire metal1 0.5 -3.0 -2.5 $xend -2.5
    wire metal1 0.6 -5.0 [expr {$ydecode + 6.6}] $xend [expr {$ydecode + 6.6}]
    wire metal1 0.6 -3.0 [expr {$ydecode - 0.9}] $xend [expr {$ydecode - 0.9}]
}
