# DRAWING HELPERS
# Arguments are in um; Magic's internal grid here is 0.005 um (200 a um).
drc off
snap internal
proc u {x} { return [expr {int(round($x*200.0))}] }
proc um {n} { return [expr {$n/200.0}] }

# a rectangle of one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# a straight wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
    } else {
        error "wire $layer ($x1,$y1)-($x2,$y2) is not straight"
    }
}
# a wire through a list of corner points x1 y1 x2 y2 x3 y3 ...
proc path {layer w args} {
    foreach {x y} $args {
        if {[info exists px]} { wire $layer $w $px $py $x $y }
        set px $x; set py $y
    }
}
# vias: each centred on (x,y), with the metal the kit needs around the cut
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect metal4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via12 {x y} { via1 $x $y }
proc via13 {x y} { via1 $x $y; via2 $x $y }
proc via23 {x y} { via2 $x $y }
proc via34 {x y} { via3 $x $y }
proc via24 {x y} { via2 $x $y; via3 $x $y; rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
proc pin {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# DEVICES FROM THE KIT'S GENERATORS
set devdir build/layout/dev
file mkdir $devdir
# Magic's first generator call in a session draws nothing: make it in a scratch cell
cellname create scratch
load scratch
edit
box 0 0 0 0
catch {magic::gencell sky130::sky130_fd_pr__nfet_01v8 warm w 1 l 0.15}

# the rects of a generated cell, read back from the .mag that Magic writes: layer -> {x1 y1 x2 y2} ...
proc readmag {cell} {
    global devdir
    set here [pwd]
    cd $devdir
    writeall force $cell
    cd $here
    set f [open $devdir/$cell.mag]
    set d [dict create]
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend d $layer [list $a $b $c $e]
        }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> bb]} { dict set d FIXED_BBOX $bb }
    }
    close $f
    return $d
}

# place one generated device with the lower left of its fixed box at (x,y) um;
# returns the rects in um of the placed device, and its box as "box"
proc gen {name type x y args} {
    select clear
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::$type $name {*}$args
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    set d [readmag $cell]
    lassign [dict get $d FIXED_BBOX] fx1 fy1 fx2 fy2
    set ox [expr {[u $x] - $fx1}]
    set oy [expr {[u $y] - $fy1}]
    set out [dict create box [list $x $y [um [expr {$ox+$fx2}]] [um [expr {$oy+$fy2}]]]]
    dict for {layer rs} $d {
        if {$layer eq "FIXED_BBOX"} continue
        foreach r $rs {
            lassign $r a b c e
            dict lappend out $layer [list [um [expr {$ox+$a}]] [um [expr {$oy+$b}]] [um [expr {$ox+$c}]] [um [expr {$oy+$e}]]]
        }
    }
    return $out
}

# A MOSFET of nf fingers of width w (each), guard ring tied on top and bottom.
# Its terminals are brought out so that the wiring never needs the device's inside:
#   g: a met1 column left of the guard ring, joined to every gate contact
#   a, b: the two sets of source/drain stripes (a holds the outer ones), met2 bars that end right of
#         the guard ring (w >= 1; a leaves upwards, b, which ends further right, either way), or for a
#         narrow single finger, met2 stubs above (a) and below (b); flip puts a below and b above
#   tap: the guard ring's met1 on top and bottom (y of each)
# Returns a dict: g {x y1 y2}, a {x y}, b {x y}, tap {ytop ybottom}, box, and the stripes' x.
proc mos {name type x y w l nf {flip 0}} {
    set d [gen $name $type $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100 viagl 0 viagr 0 topc 1 botc 1]
    lassign [dict get $d box] bx1 by1 bx2 by2
    set stripes {}; set top {}; set bottom {}
    foreach r [dict get $d viali] {
        lassign $r a b c e
        if {($e - $b) > 1.5 * ($c - $a)} { lappend stripes $r; continue }
        if {($b + $e) > ($by1 + $by2)} { lappend top $r } else { lappend bottom $r }
    }
    set stripes [lsort -real -index 0 $stripes]
    # the guard ring's contacts are the outermost row on each side; the rest are gate contacts
    set ytop [tcl::mathfunc::max {*}[lmap r $top {lindex $r 1}]]
    set ybot [tcl::mathfunc::min {*}[lmap r $bottom {lindex $r 1}]]
    set gtop [lmap r $top {expr {[lindex $r 1] < $ytop ? $r : [continue]}}]
    set gbot [lmap r $bottom {expr {[lindex $r 1] > $ybot ? $r : [continue]}}]
    set ytap [expr {$ytop + 0.085}]
    set ybtap [expr {$ybot + 0.085}]
    # gate: a met1 bar over each row of gate contacts, out to a column left of the guard ring
    set gx [expr {$bx1 - 0.35}]
    set gy1 1e9; set gy2 -1e9
    foreach row [list $gtop $gbot] {
        if {[llength $row] == 0} continue
        set yc [expr {([lindex $row 0 1] + [lindex $row 0 3]) / 2.0}]
        set xr [expr {[tcl::mathfunc::max {*}[lmap r $row {lindex $r 2}]] + 0.06}]
        rect metal1 [expr {$gx - 0.15}] [expr {$yc - 0.115}] $xr [expr {$yc + 0.115}]
        set gy1 [expr {min($gy1, $yc)}]; set gy2 [expr {max($gy2, $yc)}]
    }
    rect metal1 [expr {$gx - 0.15}] [expr {$gy1 - 0.115}] [expr {$gx + 0.15}] [expr {$gy2 + 0.115}]
    # source and drain
    set xs [lmap r $stripes {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]
    set sy1 [lindex $stripes 0 1]; set sy2 [lindex $stripes 0 3]
    set ymid [expr {($sy1 + $sy2) / 2.0}]
    set xa {}; set xb {}
    set i 0
    foreach xc $xs { if {$i % 2 == 0} { lappend xa $xc } else { lappend xb $xc }; incr i }
    set xo [expr {$bx2 + 0.35}]
    if {$w >= 1.0} {
        set off [expr {min($w/2.0 - 0.25, 0.5)}]
        if {$flip} { set off [expr {-$off}] }
        set ya [expr {$ymid + $off}]; set yb [expr {$ymid - $off}]
        foreach xc $xa { via1 $xc $ya }
        foreach xc $xb { via1 $xc $yb }
        wire metal2 0.32 [lindex $xa 0] $ya $xo $ya
        wire metal2 0.32 [lindex $xb 0] $yb [expr {$xo + 0.6}] $yb
        set pa [list $xo $ya]; set pb [list [expr {$xo + 0.6}] $yb]
    } else {
        if {$nf != 1} { error "$name: a narrow device has one finger" }
        via1 [lindex $xa 0] $ymid
        via1 [lindex $xb 0] $ymid
        set yu [expr {$by2 + 0.35}]; set yd [expr {$by1 - 0.35}]
        if {$flip} { set t $yu; set yu $yd; set yd $t }
        wire metal2 0.26 [lindex $xa 0] $ymid [lindex $xa 0] $yu
        wire metal2 0.26 [lindex $xb 0] $ymid [lindex $xb 0] $yd
        set pa [list [lindex $xa 0] $yu]; set pb [list [lindex $xb 0] $yd]
    }
    return [dict create g [list $gx $gy1 $gy2] a $pa b $pb tap [list $ytap $ybtap] box [list $bx1 $by1 $bx2 $by2] xs $xs]
}

# A high-resistance poly resistor of n strips of width w (0.35 or 0.69) and length l each, in one guard
# ring tied at its bottom. Returns the strips' end contacts, left to right: {x ytop ybottom} each, met1.
proc res {name x y w l n} {
    set type [dict get {0.35 sky130_fd_pr__res_high_po_0p35 0.69 sky130_fd_pr__res_high_po_0p69} $w]
    set d [gen $name $type $x $y l $l nx $n guard 1 viagb 100 viagt 0 viagl 0 viagr 0]
    lassign [dict get $d box] bx1 by1 bx2 by2
    set ends {}
    foreach r [dict get $d viali] {
        lassign $r a b c e
        if {($e - $b) > 1.5 * ($c - $a)} { lappend ends $r }
    }
    set strips {}
    foreach r [lsort -real -index 0 $ends] {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set yc [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        dict lappend strips [format %.3f $xc] $yc
    }
    set out {}
    dict for {xc ys} $strips { lappend out [list $xc [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]] }
    set tap {}
    foreach r [dict get $d viali] {
        lassign $r a b c e
        if {($e - $b) <= 1.5 * ($c - $a) && $b < $by1 + 0.5} { set tap [expr {($b + $e) / 2.0}] }
    }
    return [dict create strips $out box [list $bx1 $by1 $bx2 $by2] tap $tap]
}
# A MIM capacitor unit w x l um. Returns its top plate's met4 centre and its bottom plate's met3 rect.
proc mim {name x y w l} {
    set d [gen $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l]
    set m3 [lindex [lsort -real -decreasing -index end [lmap r [dict get $d metal3] {list {*}$r [expr {([lindex $r 2]-[lindex $r 0])*([lindex $r 3]-[lindex $r 1])}]}]] 0]
    set xs {}; set ys {}
    foreach r [dict get $d metal3] { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    set bottom [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    # the top plate's contact is its mimcapcontact; the bottom plate also reaches met4 through its via column
    lassign [lindex [dict get $d mimcapcontact] 0] a b c e
    set cx [expr {($a + $c) / 2.0}]
    set cy [expr {($b + $e) / 2.0}]
    set v [lindex [dict get $d via3] 0]
    return [dict create top [list $cx $cy] bottom $bottom bvia [list [expr {([lindex $v 0]+[lindex $v 2])/2.0}] $cy] box [dict get $d box]]
}
