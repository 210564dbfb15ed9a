# The helpers live in a namespace of their own, because the other half shares the interpreter and Magic
# already has a command named down.
namespace eval bias {
    # ROUTING HELPERS
    # Every row of devices has its supply strap below it and a channel of met3 tracks above it. Device
    # terminals rise on met2 (gates on met1) into the channel, and a net that spans channels rises on met4.
    variable trackpitch 0.8

    # a channel: nets from the bottom track up, then nets on their own y
    proc channel {name y0 nets {fixed {}}} {
        variable tracky
        variable trackpitch
        set y $y0
        foreach net $nets {
            dict set tracky $name $net $y
            set y [expr {$y + $trackpitch}]
        }
        dict for {net y} $fixed { dict set tracky $name $net $y }
    }
    proc use {name} {
        variable current
        set current $name
    }
    proc trackof {name net} {
        variable tracky
        return [dict get $tracky $name $net]
    }
    proc touch {net x {name ""}} {
        variable current
        variable reach
        if {$name eq ""} { set name $current }
        dict lappend reach [list $name $net] $x
    }
    # every track over the span of what reaches it, exits on to their given x
    proc tracks {exits} {
        variable reach
        dict for {key xs} $reach {
            lassign $key name net
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $exits $key]} { set x2 [dict get $exits $key] }
            set y [trackof $name $net]
            wire metal3 0.4 [expr {$x1 - 0.3}] $y $x2 $y
        }
    }

    # a source or drain bar end up to its net's track
    proc up {point net} {
        variable current
        lassign $point x y
        set yt [trackof $current $net]
        wire metal2 0.32 $x $y $x $yt
        via2 $x $yt
        touch $net $x
    }
    # a gate column up to its net's track
    proc gate {device net} {
        variable current
        lassign [dict get $device g] x y1 y2
        set yt [trackof $current $net]
        wire metal1 0.3 $x $y2 $x $yt
        via13 $x $yt
        touch $net $x
    }
    # a source bar down to the strap, and the guard ring onto the strap
    proc down {point ystrap} {
        lassign $point x y
        wire metal2 0.32 $x $y $x [expr {$ystrap - 0.3}]
        via1 $x [expr {$ystrap - 0.3}]
        via1 $x [expr {$ystrap + 0.3}]
    }
    proc tie {device ystrap} {
        lassign [dict get $device box] x1 y1 x2 y2
        rect metal1 [expr {$x1 + 0.2}] $ystrap [expr {$x1 + 0.6}] $y1
    }
    # a resistor end contact up to its net's track
    proc strip_up {x y net} {
        set y [expr {round($y * 200.0) / 200.0}]
        via1 $x $y
        up [list $x $y] $net
    }
    # a net from a track of one channel to a track of another, on met4 at x
    proc riser {net x from to} {
        set y1 [trackof $from $net]
        set y2 [trackof $to $net]
        via3 $x $y1
        via3 $x $y2
        wire metal4 0.4 $x $y1 $x $y2
        touch $net $x $from
        touch $net $x $to
    }

    # a transistor whose source is the row's supply: source down, drain and gate up
    proc fet {name type x y w l nf drain gnet ystrap} {
        set m [mos $name $type $x $y $w $l $nf 1]
        down [dict get $m a] $ystrap
        tie $m $ystrap
        up [dict get $m b] $drain
        gate $m $gnet
        return $m
    }
    # a transistor with both source and drain on tracks
    proc pass {name type x y w l nf anet bnet gnet ystrap} {
        set m [mos $name $type $x $y $w $l $nf]
        tie $m $ystrap
        up [dict get $m a] $anet
        up [dict get $m b] $bnet
        gate $m $gnet
        return $m
    }
    # strips of one resistor in series, joined alternately at top and bottom from the first strip
    proc chain {strips} {
        set n [llength $strips]
        for {set i 0} {$i < $n - 1} {incr i} {
            lassign [lindex $strips $i] x0 t0 b0
            lassign [lindex $strips [expr {$i + 1}]] x1 t1 b1
            if {$i % 2 == 0} {
                wire metal1 0.3 $x0 $t0 $x1 $t0
            } else {
                wire metal1 0.3 $x0 $b0 $x1 $b0
            }
        }
    }
    # one resistor of n strips in series on a strap, its ends on the nets first and last
    proc line {name x y w l n first last ystrap} {
        set r [res $name $x $y $w $l $n]
        tie $r $ystrap
        set s [dict get $r strips]
        chain $s
        lassign [lindex $s 0] xa ta ba
        strip_up $xa $ba $first
        lassign [lindex $s end] xa ta ba
        strip_up $xa [expr {$n % 2 ? $ta : $ba}] $last
    }

    # BIAS HALF
    proc draw {} {
        variable reach
        variable tracky
        set reach [dict create]
        set tracky [dict create]
        set nfet sky130_fd_pr__nfet_01v8
        set pfet sky130_fd_pr__pfet_01v8

        # FLOOR PLAN
        set xl -229.0
        set xrow -171.0
        set ytop 120.0
        set yn1 2.0
        set yn2 35.3
        set yp1 64.1
        set yp2 89.1
        set sn1 [expr {$yn1 - 1.2}]
        set sn2 [expr {$yn2 - 1.2}]
        set sp1 [expr {$yp1 - 1.2}]
        set sp2 [expr {$yp2 - 1.2}]

        # CHANNELS
        channel c1 18.3 {vi_bottom replica_bottom replica_source vi_source tune_in vtune en v_mid ib_replica mid_bottom mid_top floor_bottom floor_source ib_fix stack_top stack_mid enb bypass_b lpf_bypass}
        channel c2 50.9 {lpf_bypass bypass_b tune_in sink pfix_raw nfix_raw} {nfix 56.1 en 57.2 enb 58.3 ntune 59.4 ptune 60.5 pfix 61.6}
        channel c3 75.3 {lpf_bypass bypass_b en enb ib_ring stack_top ptune pfix_raw ib_replica ib_fix tune_in mid_top nfix_raw nfix pfix}
        channel c4 115.8 {tune_in ntune nfix_raw sink ib_fix}

        # VOLTAGE TO CURRENT: DEGENERATION ARRAY
        # strip 0 is the replica's xrdegr, strips 1 to 46 the parallel xrdeg
        use c1
        set r [res xrdeg $xl $yn1 0.69 60 47]
        tie $r $sn1
        set s [dict get $r strips]
        lassign [lindex $s 1] x1 t1 b1
        lassign [lindex $s 46] x46 t46 b46
        wire metal1 1.0 $x1 $t1 $x46 $t1
        wire metal1 1.0 $x1 $b1 $x46 $b1
        # four taps each way, since the whole tuning current passes here
        foreach i {46 44 42 40} {
            lassign [lindex $s $i] xa ta ba
            via1 $xa $ta
            wire metal2 0.32 $xa $ta $xa [trackof c1 vi_source]
            via2 $xa [trackof c1 vi_source]
            touch vi_source $xa
        }
        foreach i {45 43 41 39} {
            lassign [lindex $s $i] xa ta ba
            strip_up $xa $ba vi_bottom
        }
        lassign [lindex $s 0] x0 t0 b0
        strip_up $x0 $b0 replica_bottom
        via1 $x0 $t0
        set xj [expr {$x0 - 1.2}]
        path metal2 0.32 $x0 $t0 $xj $t0 $xj [trackof c1 replica_source]
        via2 $xj [trackof c1 replica_source]
        touch replica_source $xj

        # VOLTAGE TO CURRENT: ROW N1
        fet xvien $nfet -171 $yn1 9.2 0.15 20 vi_bottom en $sn1
        pass xvi $nfet -157.96 $yn1 9.2 0.5 20 vi_source tune_in vtune $sn1
        fet xvienr $nfet -138.72 $yn1 2 0.15 2 replica_bottom en $sn1
        pass xvir $nfet -134.32 $yn1 2 0.5 2 replica_source ib_replica v_mid $sn1

        # V_MID
        fet xmidbottom $nfet -129.3 $yn1 1 0.15 1 mid_bottom en $sn1
        set r [res xrmid -125.42 $yn1 0.35 10 20]
        tie $r $sn1
        set s [dict get $r strips]
        chain [lrange $s 0 9]
        chain [lrange $s 10 19]
        lassign [lindex $s 9] xa ta ba
        lassign [lindex $s 10] xb tb bb
        wire metal1 0.3 $xa $ba $xb $ba
        strip_up $xb $bb v_mid
        lassign [lindex $s 0] xa ta ba
        strip_up $xa $ba mid_top
        lassign [lindex $s 19] xa ta ba
        strip_up $xa $ba mid_bottom

        # FLOOR CURRENT: ROW N1
        fet xfloren $nfet -105.87 $yn1 2 0.15 2 floor_bottom en $sn1
        line xrfloor -101.47 $yn1 0.69 10 5 floor_bottom floor_source $sn1
        pass xnfloor $nfet -92.67 $yn1 3.2 4 1 floor_source ib_fix stack_top $sn1
        pass xnstack2 $nfet -84.94 $yn1 5 0.5 2 stack_mid stack_top stack_top $sn1
        fet xnstack1 $nfet -79.92 $yn1 5 0.5 2 stack_mid stack_mid $sn1

        # ENABLE: ROW N1
        fet xenbn $nfet -74.9 $yn1 0.5 0.15 1 enb en $sn1
        fet xbypassn $nfet -71.02 $yn1 0.5 0.15 1 bypass_b lpf_bypass $sn1

        use c2
        # FIXED PART: ROW N2
        fet xsinkdiode $nfet -171 $yn2 4 0.9 2 sink sink $sn2
        fet xsinkoff $nfet -165.18 $yn2 1 0.15 1 sink enb $sn2
        fet xnfixcopy $nfet -161.3 $yn2 4 0.9 2 pfix_raw sink $sn2
        fet xnfixdiode $nfet -155.48 $yn2 1.2 0.9 2 nfix_raw nfix_raw $sn2
        fet xnfixoff $nfet -149.66 $yn2 1 0.15 1 nfix_raw enb $sn2

        # TUNING PART: ROW N2
        fet xntunediode $nfet -145.78 $yn2 10.2 0.9 4 ntune ntune $sn2
        fet xntuneoff $nfet -137.58 $yn2 1 0.15 1 ntune enb $sn2
        fet xntunecopy $nfet -133.7 $yn2 6.8 0.9 2 ptune ntune $sn2

        # FIXED LINE LOW-PASS: ROW N2
        # each line leaves its resistor on the right, next to its switches and the capacitors
        line xrpfix -127.88 $yn2 0.35 9.95 20 pfix_raw pfix $sn2
        pass xbypasspfix $nfet -108.33 $yn2 2 0.15 2 pfix_raw pfix lpf_bypass $sn2
        pass xdummypfix $nfet -103.93 $yn2 2 0.15 1 pfix pfix bypass_b $sn2
        line xrnfix -100.05 $yn2 0.35 9.95 20 nfix_raw nfix $sn2
        pass xbypassnfix $nfet -80.5 $yn2 2 0.15 2 nfix_raw nfix lpf_bypass $sn2
        pass xdummynfix $nfet -76.1 $yn2 2 0.15 1 nfix nfix bypass_b $sn2
        fet xstand $nfet -72.22 $yn2 2.4 1.8 2 tune_in nfix $sn2

        # ROW P1
        use c3
        fet xpbias $pfet -171 $yp1 2 1 2 ib_ring ib_ring $sp1
        fet xpstack $pfet -164.98 $yp1 2 1 2 stack_top ib_ring $sp1
        fet xprdiode $pfet -158.96 $yp1 8 0.5 2 ib_replica ib_replica $sp1
        fet xproff $pfet -153.94 $yp1 1 0.15 1 ib_replica en $sp1
        fet xprmirror $pfet -150.06 $yp1 8 0.5 2 ib_fix ib_replica $sp1
        fet xfixdiode $pfet -145.04 $yp1 8 0.5 2 ib_fix ib_fix $sp1
        fet xfixoff $pfet -140.02 $yp1 1 0.15 1 ib_fix en $sp1
        fet xtuneoff $pfet -136.14 $yp1 1 0.15 1 tune_in en $sp1
        fet xmidtop $pfet -132.26 $yp1 2 0.15 1 mid_top enb $sp1
        fet xenbp $pfet -128.38 $yp1 1 0.15 1 enb en $sp1
        fet xbypassp $pfet -124.5 $yp1 1 0.15 1 bypass_b lpf_bypass $sp1
        fet xpfixdiode $pfet -120.62 $yp1 3 0.3 2 pfix_raw pfix_raw $sp1
        fet xpfixoff $pfet -116 $yp1 1 0.15 1 pfix_raw en $sp1
        fet xptunediode $pfet -102.44 $yp1 8.5 0.3 4 ptune ptune $sp1
        fet xptuneoff $pfet -96.64 $yp1 1 0.15 1 ptune en $sp1
        pass xbypasspfixp $pfet -90 $yp1 2 0.15 2 pfix_raw pfix bypass_b $sp1
        pass xdummypfixp $pfet -85.6 $yp1 2 0.15 1 pfix pfix lpf_bypass $sp1
        pass xbypassnfixp $pfet -81.72 $yp1 2 0.15 2 nfix_raw nfix bypass_b $sp1
        pass xdummynfixp $pfet -77.32 $yp1 2 0.15 1 nfix nfix lpf_bypass $sp1
        # one well over the row, so that neighbouring wells never sit closer than their spacing
        rect nwell $xrow [expr {$yp1 - 0.4}] -75.7 [expr {$yp1 + 10.6}]

        # ROW P2
        use c4
        fet xtunediode $pfet -171 $yp2 24 0.5 10 tune_in tune_in $sp2
        fet xtunecopy $pfet -159.66 $yp2 24 0.5 30 ntune tune_in $sp2
        fet xfixcopy $pfet -132.52 $yp2 18 0.5 12 nfix_raw ib_fix $sp2
        fet xsinkcopy $pfet -119.6 $yp2 18 0.5 12 sink ib_fix $sp2
        # one well over the row
        rect nwell $xrow [expr {$yp2 - 0.4}] -108.95 [expr {$yp2 + 26.1}]

        # LINES BETWEEN CHANNELS
        riser tune_in -145 c1 c2
        riser tune_in -145 c2 c3
        riser tune_in -145 c3 c4
        riser en -108 c1 c2
        riser en -108 c2 c3
        riser enb -120.5 c1 c2
        riser enb -120.5 c2 c3
        riser lpf_bypass -92 c1 c2
        riser lpf_bypass -92 c2 c3
        riser bypass_b -95 c1 c2
        riser bypass_b -95 c2 c3
        riser ib_fix -126 c1 c3
        riser ib_fix -126 c3 c4
        riser ib_replica -136 c1 c3
        riser stack_top -148 c1 c3
        riser mid_top -122 c1 c3
        riser nfix_raw -104 c2 c3
        riser nfix_raw -104 c3 c4
        riser nfix -73.5 c2 c3
        riser pfix -86 c2 c3
        riser pfix_raw -110 c2 c3
        riser ntune -134 c2 c4
        riser ptune -101.5 c2 c3
        riser sink -138 c2 c4

        # FIXED LINE CAPACITORS
        # nfix below the exit tracks with its bottom plates on vss, pfix above them on vdd
        foreach cx {-61.8 -33.4} column {0 1} {
            foreach cy {2.0 28.4} row {0 1} { mim xcnfix_$column$row $cx $cy 25 25 }
            foreach cy {63.2 89.6} row {0 1} { mim xcpfix_$column$row $cx $cy 25 25 }
            set xc [expr {$cx + 12.7}]
            wire metal4 0.6 $xc 14.7 $xc [trackof c2 nfix]
            via3 $xc [trackof c2 nfix]
            touch nfix $xc c2
            wire metal4 0.6 $xc 102.3 $xc [trackof c2 pfix]
            via3 $xc [trackof c2 pfix]
        }
        rect metal3 -61.8 2.0 -2.2 53.8
        rect metal3 -61.8 63.2 -4.15 115.0
        for {set i 0} {$i < 10} {incr i} {
            via2 -2.5 [expr {4.0 + 5.0 * $i}]
            via2 -4.5 [expr {65.0 + 5.0 * $i}]
        }

        # SUPPLY SPINES AND STRAPS
        # Painted after the devices: in a fresh cell, Magic loses what was painted before its first generator call.
        rect metal2 -5.0 0 -4.0 $ytop
        rect metal2 -3.0 0 -2.0 $ytop
        # Every strap is doubled on met2 as far as the vdd spine and joined under the capacitors, to halve
        # the drop that the large mirror currents leave along it.
        foreach ys [list $sn1 $sn2] {
            rect metal1 $xl [expr {$ys - 0.6}] -2.0 [expr {$ys + 0.6}]
            rect metal2 $xrow [expr {$ys - 0.6}] -5.6 [expr {$ys + 0.6}]
            foreach x {-2.7 -2.3} { via1 $x $ys }
            for {set i 0} {$i < 12} {incr i} { via1 [expr {-8.0 - 4.5 * $i}] $ys }
        }
        foreach ys [list $sp1 $sp2] {
            rect metal1 $xrow [expr {$ys - 0.6}] -4.0 [expr {$ys + 0.6}]
            rect metal2 $xrow [expr {$ys - 0.6}] -4.0 [expr {$ys + 0.6}]
            foreach x {-4.7 -4.3} { via1 $x $ys }
            for {set i 0} {$i < 12} {incr i} { via1 [expr {-8.0 - 4.5 * $i}] $ys }
        }

        # TRACKS AND PINS
        foreach net {vtune en lpf_bypass} { touch $net $xl c1 }
        touch ib_ring $xl c3
        set exits [dict create]
        foreach net {nfix en enb ntune ptune pfix} { dict set exits [list c2 $net] -1.2 }
        tracks $exits
        foreach net {vtune en lpf_bypass} { pin $net metal3 [expr {$xl + 0.2}] [trackof c1 $net] }
        pin ib_ring metal3 [expr {$xl + 0.2}] [trackof c3 ib_ring]
        pin vdd metal2 -4.5 0.5
        pin vss metal2 -2.5 0.5
    }
}

proc draw_bias {} { bias::draw }
