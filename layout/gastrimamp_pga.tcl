# DEVICE SIZES
# Finger width w and length l in um, nf fingers an instance. The schematic gives the
# total width, nf times the finger width. Kinds n and p are g5v0d10v5 devices, ln and
# lp the 1.8 V devices at the shifter inputs.
array set size {
    top_n    {n  6    0.5  8}
    top_p    {p  9    0.5  16}
    top_nbs  {n  1    0.5  1}
    top_nbo  {n  1    0.5  1}
    top_pbs  {p  1    0.5  1}
    top_pbo  {p  1    0.5  1}
    tap1_n   {n  5    0.5  4}
    tap1_p   {p  5    0.5  4}
    tap_n    {n  4    0.5  1}
    tap_p    {p  4    0.5  1}
    dec_n    {n  1.68 0.5  1}
    dec_p    {p  0.84 0.5  1}
    inv_n    {n  1.68 0.5  1}
    inv_p    {p  3.36 0.5  1}
    mode_n   {n  0.84 0.5  1}
    mode_p   {p  2.52 0.5  1}
    buf_n    {n  2.52 0.5  1}
    buf_p    {p  5.04 0.5  1}
    sh_in    {ln 0.42 0.15 1}
    sh_ip    {lp 0.84 0.15 1}
    sh_na    {n  4    0.5  1}
    sh_nf    {n  8    0.5  1}
    sh_nb    {n  4    0.5  1}
    sh_latch {p  0.42 2    1}
    sh_weak  {p  0.42 20   1}
    sh_drop  {n  0.42 1    1}
    sh_on    {n  0.84 0.5  1}
    sh_op    {p  1.68 0.5  1}
}

# Ladder units of each segment and the end dummies: width and length in um
array set res {
    top   {5.73 35}
    tap2  {5.73 35}
    tap4  {5.73 35}
    tap8  {5.73 35}
    tap16 {5.73 35}
    tap32 {5.73 35}
    rg    {5.73 35}
    dummy {5.73 35}
}

# Tap-pole capacitor: unit side in um, units across and down
array set caps {
    tap {15 1 1}
}

# GRID AND LAYERS
drc off
load gastrimamp_pga

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via arrays over a rectangle, for the wires that carry the ladder current
proc via1_area {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc via2_area {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc via3_area {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# From metal2 up to metal4 at one point
proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}

# DEVICE CELLS
# Every generator cell is made once for each parameter set, then placed by its origin
# (the device centre) with getcell.
set defs [dict create]

proc devdef {gen params} {
    global defs
    set key "$gen $params"
    if {![dict exists $defs $key]} {
        box 0 0 0 0
        magic::gencell sky130::$gen scratch {*}$params
        select cell scratch
        dict set defs $key [instance list celldef scratch]
        delete
    }
    return [dict get $defs $key]
}

proc place {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent [q $x]um [q $y]um
    identify $name
    select clear
}

# MOS GEOMETRY
# Offsets of the generators from the device centre, for topc 1 botc 1.
proc geom {kind w l nf} {
    set pitch [expr {$l + 0.29}]
    switch $kind {
        n  { lassign {0.275 0.965 0.67 0.33  nfet_g5v0d10v5} gpad ring side outer gen }
        p  { lassign {0.32  1.01  0.67 0.475 pfet_g5v0d10v5} gpad ring side outer gen }
        ln { lassign {0.275 0.785 0.57 0.21  nfet_01v8} gpad ring side outer gen }
        lp { lassign {0.32  0.83  0.57 0.265 pfet_01v8} gpad ring side outer gen }
    }
    set ringx [expr {$nf * $pitch / 2.0 + $side}]
    return [dict create kind $kind gen sky130_fd_pr__$gen w $w l $l nf $nf pitch $pitch \
        gate_y [expr {$w / 2.0 + $gpad}] ring_y [expr {$w / 2.0 + $ring}] \
        ringx $ringx halfx [expr {$ringx + $outer}] halfy [expr {$w / 2.0 + $ring + $outer}]]
}

proc sizegeom {key} {
    global size
    lassign $size($key) kind w l nf
    return [geom $kind $w $l $nf]
}

proc colx {g k} {
    return [expr {($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc gatex {g i} {
    return [expr {($i + 0.5 - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc mosdef {g gt gb {gl 0} {gr 0}} {
    return [devdef [dict get $g gen] [list w [dict get $g w] l [dict get $g l] nf [dict get $g nf] m 1 \
        topc 1 botc 1 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        viagt $gt viagb $gb viagl $gl viagr $gr]]
}

# LADDER ARRANGEMENT
# Segments are named by their upper tap. Place 34 is the middle of 69 units, 0 and 68
# are the end dummies. Each half holds, from the middle out, two Rg units, one tap16
# unit and then 30 units of the upper segments interleaved as bits (top on every other
# place, tap2 on every fourth, tap4 on every eighth, tap8 on every sixteenth), so that
# every segment has its centroid in the middle. The one tap32 unit sits in the middle,
# and each series pair of Rg has one unit on each side of it.
set unit_count 69
set middle 34
set segments {
    top   ltop  tap2  32
    tap2  tap2  tap4  16
    tap4  tap4  tap8  8
    tap8  tap8  tap16 4
    tap16 tap16 tap32 2
    tap32 tap32 tap64 1
}

proc ones {k} {
    set n 0
    while {$k & 1} { incr n; set k [expr {$k >> 1}] }
    return $n
}

array set unit_seg {}
set slots {}
for {set k 0} {$k < 31} {incr k} {
    if {$k != 15} { lappend slots $k }
}
set bit_seg {top tap2 tap4 tap8}
set i 0
foreach k $slots {
    set seg [lindex $bit_seg [ones $k]]
    set unit_seg([expr {$middle - 4 - $i}]) $seg
    set unit_seg([expr {$middle + 4 + $i}]) $seg
    incr i
}
set unit_seg([expr {$middle - 3}]) tap16
set unit_seg([expr {$middle + 3}]) tap16
set unit_seg($middle) tap32
set last_unit [expr {$unit_count - 1}]
foreach p [list 0 $last_unit] { set unit_seg($p) dummy }

# Series order: each segment is run from one end of the array to the other, the next
# one back, so that each tap joins two units near the same end.
set chain {}
set descending 1
foreach {seg upper lower count} $segments {
    set places {}
    foreach p [array names unit_seg] {
        if {$unit_seg($p) eq $seg} { lappend places $p }
    }
    if {[llength $places] != $count} { error "segment $seg has [llength $places] units, not $count" }
    set order [expr {$descending ? "-decreasing" : "-increasing"}]
    set descending [expr {!$descending}]
    set k 0
    foreach p [lsort -integer $order $places] {
        incr k
        set next [expr {$k == $count ? $lower : "${upper}_$k"}]
        lappend chain [list $p xr[string map {ltop top} $upper]_$k $next]
    }
}

# Node n follows the n-th unit from the top and lies on the top heads when n is even,
# so no unit needs turning. Internal nodes take the schematic's names.
array set head {}
set n 0
set node ltop
foreach item $chain {
    lassign $item p name next
    set upper_side [expr {$n % 2 == 0 ? "top" : "bottom"}]
    set lower_side [expr {$upper_side eq "top" ? "bottom" : "top"}]
    set head($p,$upper_side) $node
    set head($p,$lower_side) $next
    set unit_name($p) $name
    set node $next
    incr n
}
if {$node ne "tap64" || $n != 63} { error "the ladder ends at $node after $n units" }

# Rg: two series pairs in parallel from tap64 (bottom heads) to PGA_REF
foreach {p name upper lower} [list \
        [expr {$middle - 2}] xrg_1 tap64 rg_a [expr {$middle + 2}] xrg_2 rg_a PGA_REF \
        [expr {$middle - 1}] xrg_3 tap64 rg_b [expr {$middle + 1}] xrg_4 rg_b PGA_REF] {
    set unit_seg($p) rg
    set unit_name($p) $name
    if {$upper eq "tap64"} {
        set head($p,bottom) $upper
        set head($p,top) $lower
    } else {
        set head($p,top) $upper
        set head($p,bottom) $lower
    }
}
foreach p [list 0 $last_unit] {
    set unit_name($p) xrd_[expr {$p == 0 ? 1 : 2}]
    set head($p,top) VSS
    set head($p,bottom) VSS
}
for {set p 0} {$p < $unit_count} {incr p} {
    if {![info exists unit_seg($p)]} { error "place $p is empty" }
}

# BAND DEVICES
# One row of nMOS over the VSS strap and one of pMOS under the VDDA strap, with one
# channel of metal2 tracks between them. Each column holds an nMOS and a pMOS at the
# same centre: {nMOS pMOS}, each {name key drain gate source} or "-".
set columns {}

proc column {n p} {
    global columns
    lappend columns [list pair $n $p]
}

# Gain-code shifters, copies of the trim shifter
foreach b {0 1 2} {
    set lv gain_lv$b
    column [list xg${b}_vn sh_in g${b}_inb $lv VSS] [list xg${b}_vp sh_ip g${b}_inb $lv VCCD]
    column [list xg${b}_na sh_na g${b}_a $lv g${b}_f] [list xg${b}_pa sh_latch g${b}_a g${b}_b VDDA]
    column [list xg${b}_nf sh_nf g${b}_f VCCD VSS] [list xg${b}_pb sh_latch g${b}_b g${b}_a VDDA]
    column [list xg${b}_on sh_on g$b g${b}_a VSS] [list xg${b}_op sh_op g$b g${b}_a VDDA]
    column [list xg${b}_obn sh_on g${b}b g${b}_b VSS] [list xg${b}_obp sh_op g${b}b g${b}_b VDDA]
    lappend columns [list weak $b [list xg${b}_nb sh_nb g${b}_b g${b}_inb VSS] \
        [list xg${b}_d sh_drop g${b}_b g${b}_a $lv]]
}

# Mode
column {xm_n1 mode_n pga_n g0 VSS} {xm_p1 mode_p pga_x1 g0 VDDA}
column {xm_n2 mode_n pga_n g1 VSS} {xm_p2 mode_p pga_x2 g1 pga_x1}
column {xm_n3 mode_n pga_n g2 VSS} {xm_p3 mode_p pga_n g2 pga_x2}
column {xm_in inv_n pga pga_n VSS} {xm_ip inv_p pga pga_n VDDA}
column {xm_bn buf_n pgab pga VSS} {xm_bp buf_p pgab pga VDDA}

# Tap switches, G = 1 to 64, each a transmission gate in one column
foreach {gain tap} {1 ltop 2 tap2 4 tap4 8 tap8 16 tap16 32 tap32 64 tap64} {
    set key [expr {$gain == 1 ? "tap1" : "tap"}]
    lappend columns [list tap $gain $tap ${key}_n ${key}_p]
}

# Tap decoder: a NAND of the three code bits and swin, then an inverter
foreach {gain bits} {1 {g2b g1b g0} 2 {g2b g1 g0b} 4 {g2b g1 g0} 8 {g2 g1b g0b}
                     16 {g2 g1b g0} 32 {g2 g1 g0b} 64 {g2 g1 g0}} {
    set stack [concat $bits swin]
    set lower sel${gain}_n
    for {set i 1} {$i <= 4} {incr i} {
        set upper $lower
        set lower [expr {$i == 4 ? "VSS" : "sel${gain}_x$i"}]
        set gate [lindex $stack [expr {$i - 1}]]
        column [list xd${gain}_n$i dec_n $upper $gate $lower] [list xd${gain}_p$i dec_p sel${gain}_n $gate VDDA]
    }
    column [list xd${gain}_in inv_n sel$gain sel${gain}_n VSS] [list xd${gain}_ip inv_p sel$gain sel${gain}_n VDDA]
}

# Body-switch pull-downs of SW_TOP
column {xtop_nbo top_nbo top_pw pgab VSS} {xtop_pbo top_pbo top_nw pga VDDA}

set ports {VCCD inn_i swin gain_lv0 gain_lv1 gain_lv2 pga pgab}

# WEAK-DEFAULT DEVICES
# The four L = 20 pMOS of a shifter's default stand upright, side by side, so that they
# take the height of the pMOS row rather than its length. Offsets of the turned
# generator cell from its centre: source and drain pads, gate strip, ring bar.
lassign $size(sh_weak) kind weak_w weak_l
set weak_def [devdef sky130_fd_pr__pfet_g5v0d10v5 [list w $weak_w l $weak_l nf 1 m 1 \
    topc 1 botc 0 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
    viagt 0 viagb 0 viagl 100 viagr 0]]
set weak_halfx [expr {$weak_w / 2.0 + 1.31}]
set weak_halfy [expr {$weak_l / 2.0 + 1.29}]
set weak_end [expr {$weak_l / 2.0 + 0.145}]
set weak_sdx -0.18
set weak_gx 0.35
set weak_ring [expr {$weak_l / 2.0 + 0.815}]
set weak_pitch [expr {2 * $weak_halfx + 2.1}]

# PLACEMENT
set x_start 4.0
set gap 1.6
set cursor $x_start
set placed {}
foreach col $columns {
    set type [lindex $col 0]
    switch $type {
        pair {
            lassign $col type n p
            set half 0
            foreach dev [list $n $p] {
                if {$dev eq "-"} { continue }
                set g [sizegeom [lindex $dev 1]]
                set extra [expr {[dict get $g kind] in {ln lp} ? 1.0 : 0}]
                set half [expr {max($half, [dict get $g ringx] + $gap + $extra)}]
            }
            set x [expr {$cursor + $half}]
            set cursor [expr {$x + $half}]
            lappend placed [list pair $x $n $p]
        }
        tap {
            lassign $col type gain tap nkey pkey
            set g [sizegeom $pkey]
            set half [expr {[dict get $g ringx] + $gap}]
            set x [expr {$cursor + $half}]
            set cursor [expr {$x + $half}]
            lappend placed [list tap $x $gain $tap $nkey $pkey]
        }
        weak {
            lassign $col type b nb drop
            set x0 [expr {$cursor + 0.4}]
            set width [expr {4 * $weak_pitch + 0.4}]
            set gnb [sizegeom [lindex $nb 1]]
            set gdrop [sizegeom [lindex $drop 1]]
            set xnb [expr {$cursor + [dict get $gnb ringx] + $gap}]
            set xdrop [expr {$xnb + [dict get $gnb ringx] + 2 * $gap + [dict get $gdrop ringx]}]
            set cursor [expr {max($x0 + $width, $xdrop + [dict get $gdrop ringx] + $gap)}]
            lappend placed [list weak $x0 $b $xnb $nb $xdrop $drop]
        }
    }
}
set band_end $cursor

# CHANNEL TERMINALS
# Each terminal is {net x side layer}: side "below" comes from the nMOS row, "above"
# from the pMOS row, "through" joins both rows at the same x.
set terms {}
proc term {net x side layer} {
    global terms
    lappend terms [list $net $x $side $layer]
}

# Points of a device at centre x: drain, source and gate jumper x
proc mos_points {g x} {
    set ringx [dict get $g ringx]
    return [list [expr {$x - $ringx - 0.8}] [expr {$x + $ringx + 0.8}] [expr {$x + [gatex $g 0]}]]
}

foreach item $placed {
    switch [lindex $item 0] {
        pair {
            lassign $item type x n p
            set points {}
            foreach dev [list $n $p] side {below above} supply {VSS VDDA} {
                if {$dev eq "-"} { continue }
                lassign $dev name key dnet gnet snet
                lassign [mos_points [sizegeom $key] $x] xd xs xg
                foreach net [list $dnet $snet $gnet] jx [list $xd $xs $xg] layer {m3 m3 m1} {
                    if {$net eq $supply && $layer eq "m3"} { continue }
                    lappend points [list $net $jx $side $layer]
                }
            }
            # Same net at the same point of both devices: one wire through the channel
            foreach t $points {
                lassign $t net jx side layer
                set other [lsearch -all -inline -exact -index 0 $points $net]
                set through 0
                foreach o $other {
                    lassign $o onet ox oside olayer
                    if {$oside ne $side && $olayer eq $layer && abs($ox - $jx) < 0.01} { set through 1 }
                }
                if {$through} {
                    if {$side eq "below"} { term $net $jx through $layer }
                } else {
                    term $net $jx $side $layer
                }
            }
        }
        tap {
            lassign $item type x gain tap nkey pkey
            lassign [mos_points [sizegeom $pkey] $x] xd xs xg
            term $tap $xd through m3
            term inn_i $xs through m3
            term sel$gain $xg below m1
            term sel${gain}_n $xg above m1
        }
        weak {
            lassign $item type x0 b xnb nb xdrop drop
            foreach dev [list $nb $drop] x [list $xnb $xdrop] {
                lassign $dev name key dnet gnet snet
                lassign [mos_points [sizegeom $key] $x] xd xs xg
                term $dnet $xd below m3
                if {$snet ne "VSS"} { term $snet $xs below m3 }
                term $gnet $xg below m1
            }
            set xw4 [expr {$x0 + 3.5 * $weak_pitch}]
            term g${b}_a [expr {$xw4 + $weak_sdx}] above m3
            term gain_lv$b [expr {$x0 + 3 * $weak_pitch}] above m3
        }
    }
}

# LADDER AND SW_TOP, ACROSS
# The tap capacitor stands left of the array, SW_TOP right of it, beside the ladder top.
# Offsets of a cap_mim_m3_1 unit of side s from its centre: bottom plate (metal3) half
# sizes and the top edge of the top plate (metal4).
proc cap_geom {s} {
    return [dict create half_m3 [expr {$s / 2.0 + 0.93}] half_y [expr {$s / 2.0 + 0.2}] \
        top_y [expr {$s / 2.0 - 0.195}]]
}
lassign $caps(tap) cap_side cap_nx cap_ny
set gcap [cap_geom $cap_side]
set cap_def [devdef sky130_fd_pr__cap_mim_m3_1 [list w $cap_side l $cap_side nx $cap_nx ny $cap_ny]]
set cap_halfx [dict get $gcap half_m3]
set cap_x [expr {$x_start + $cap_halfx}]

set unit_wmax 0
set unit_lmax 0
foreach key [array names res] {
    lassign $res($key) w l
    set unit_wmax [expr {max($unit_wmax, $w)}]
    set unit_lmax [expr {max($unit_lmax, $l)}]
}
set unit_pitch [expr {$unit_wmax + 0.48}]
set unit_halfx [expr {$unit_wmax / 2.0 + 0.2}]
set unit_halfy [expr {$unit_lmax / 2.0 + 2.28}]
set head_y [expr {$unit_lmax / 2.0 + 1.0}]
set arr_x0 [expr {$cap_x + $cap_halfx + 3.0 + $unit_halfx}]
proc ux {p} {
    global arr_x0 unit_pitch
    return [expr {$arr_x0 + $p * $unit_pitch}]
}

set gn [sizegeom top_n]
set gp [sizegeom top_p]
set gnbs [sizegeom top_nbs]
set gpbs [sizegeom top_pbs]
set block_x0 [expr {[ux [expr {$unit_count - 1}]] + $unit_halfx + 3.0}]
set dnw_x0 [expr {$block_x0 + 1.0}]
set bs_x [expr {$dnw_x0 + 2.03 + max([dict get $gnbs halfx], [dict get $gpbs halfx])}]
set ltop_bus [list [expr {$bs_x + [dict get $gnbs ringx] + 0.5}] [expr {$bs_x + [dict get $gnbs ringx] + 3.5}]]
set sw_n_x [expr {[lindex $ltop_bus 1] + 1.0 + [dict get $gn halfx]}]
set sw_p_x [expr {[lindex $ltop_bus 1] + 1.0 + [dict get $gp halfx]}]
set sw_right [expr {max($sw_n_x + [dict get $gn halfx], $sw_p_x + [dict get $gp halfx])}]
set top_bus [list [expr {$sw_right + 1.0}] [expr {$sw_right + 4.0}]]
set dnw_x1 [expr {$sw_n_x + [dict get $gn halfx] + 2.03}]
set block_x1 [expr {max([lindex $top_bus 1], $dnw_x1 + 0.55) + 1.0}]

# Risers on metal4 from SW_TOP to the band: gate lines, well lines and the deep n-well
array set riser [list \
    pga    [expr {$sw_n_x - 1.5}] \
    pgab   [expr {$sw_p_x - 3.0}] \
    top_pw [expr {$sw_n_x + 1.5}] \
    VDDA   [expr {$sw_n_x + 3.5}] \
    top_nw [expr {$sw_p_x + 3.0}]]
foreach net {pga pgab top_pw top_nw} {
    foreach t $terms {
        if {abs([lindex $t 1] - $riser($net)) < 1.2} { error "riser $net meets a band terminal" }
    }
}
foreach net {pga pgab top_pw top_nw} { term $net $riser($net) riser m4 }

# CHANNEL ROUTING
# Left-edge packing of one track a net. A jumper from the nMOS row and one from the pMOS
# row on the same layer and nearly the same x must not overlap, so the net coming from
# below then takes the lower track.
proc pack {intervals below_of {gap 0.0}} {
    array set lo {}
    array set hi {}
    foreach {net a b} $intervals {
        set lo($net) $a
        set hi($net) $b
    }
    set left [lsort [array names lo]]
    array set track {}
    set row 0
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set ok 1
            if {[dict exists $below_of $net]} {
                foreach lower [dict get $below_of $net] {
                    if {![info exists track($lower)] || $track($lower) >= $row} { set ok 0 }
                }
            }
            if {$ok} { lappend ready [list $net $lo($net)] }
        }
        set end -1e9
        set chosen {}
        foreach item [lsort -real -index 1 $ready] {
            set net [lindex $item 0]
            if {$lo($net) > $end + $gap} {
                lappend chosen $net
                set track($net) $row
                set end $hi($net)
            }
        }
        if {![llength $chosen]} { error "channel constraints form a loop among: $left" }
        set rest {}
        foreach net $left {
            if {![info exists track($net)]} { lappend rest $net }
        }
        set left $rest
        incr row
    }
    return [list $row [array get track]]
}

array set clearance {m1 0.8 m3 1.0 m4 1.2}
set below_of [dict create]
array set lo {}
array set hi {}
array set term_count {}
foreach t $terms {
    lassign $t net x side layer
    if {![info exists lo($net)]} {
        set lo($net) $x
        set hi($net) $x
        set term_count($net) 0
    }
    set lo($net) [expr {min($lo($net), $x)}]
    set hi($net) [expr {max($hi($net), $x)}]
    incr term_count($net)
    foreach u $terms {
        lassign $u unet ux uside ulayer
        if {$ulayer ne $layer || $layer eq "m4" || abs($ux - $x) >= $clearance($layer)} { continue }
        if {$unet eq $net} {
            if {abs($ux - $x) > 0.01 && abs($ux - $x) < 0.6} { error "two vias of $net at x = $x on $layer" }
            continue
        }
        if {$side eq "below" && $uside eq "above"} {
            dict lappend below_of $unet $net
        } elseif {$side eq $uside || "through" in [list $side $uside]} {
            error "$net and $unet meet at x = $x on $layer"
        }
    }
}
foreach net $ports { set lo($net) 0.5 }
set band_intervals {}
foreach net [array names lo] {
    if {$term_count($net) < 2 && $net ni $ports} { continue }
    lappend band_intervals $net [expr {$lo($net) - 0.6}] [expr {$hi($net) + 0.6}]
}
lassign [pack $band_intervals $below_of] band_tracks band_track_list
array set band_track $band_track_list

# LADDER CHANNELS
# Heads of one net next to each other are bridged on metal1. Each run of bridged heads
# then drops on a metal1 jumper to the net's track, in the channel above the array for
# the top heads and below it for the bottom heads. Tap switches land on the same tracks.
set landings [dict create]
foreach item $placed {
    if {[lindex $item 0] ne "tap"} { continue }
    lassign $item type x gain tap nkey pkey
    lassign [mos_points [sizegeom $pkey] $x] xd
    set side [expr {$tap eq "tap64" ? "bottom" : "top"}]
    dict lappend landings $side,$tap $xd
}
set cap_top_x [expr {$cap_x - 2.0}]
set cap_bottom_x [expr {$cap_x + $cap_halfx - 1.0}]
dict lappend landings top,ltop $cap_top_x
dict lappend landings top,tap2 $cap_bottom_x

array set runs {}
foreach side {top bottom} {
    for {set p 0} {$p < $unit_count} {incr p} {
        set net $head($p,$side)
        if {$net eq "VSS"} { continue }
        set key $side,$net
        if {[info exists runs($key)] && [lindex $runs($key) end end] == $p - 1} {
            set run [lindex $runs($key) end]
            lset runs($key) end [concat $run $p]
        } else {
            lappend runs($key) [list $p]
        }
    }
}

array set ladder_intervals {top {} bottom {}}
array set jumpers {}
foreach key [array names runs] {
    lassign [split $key ,] side net
    set xs {}
    foreach run $runs($key) {
        set p [lindex $run [expr {([llength $run] - 1) / 2}]]
        lappend jumpers($key) $p
        lappend xs [ux $p]
    }
    if {[dict exists $landings $key]} { lappend xs {*}[dict get $landings $key] }
    if {[llength $xs] < 2} {
        unset jumpers($key)
        continue
    }
    lappend ladder_intervals($side) $net [expr {[tcl::mathfunc::min {*}$xs] - 1.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 1.4}]
}
array set ladder_track {}
foreach side {top bottom} {
    lassign [pack $ladder_intervals($side) [dict create] 0.6] ladder_tracks($side) list
    foreach {net row} $list { set ladder_track($side,$net) $row }
}

# HEIGHTS
# From the bottom: ladder channel, array, ladder channel, VSS strap, nMOS row, band
# channel, pMOS row, VDDA strap. SW_TOP stands right of the array.
set ladder_pitch 2.0
set ladder_width 1.4
set band_pitch 1.0
proc track_ys {base count pitch} {
    set ys {}
    for {set i 0} {$i < $count} {incr i} { lappend ys [expr {$base + $i * $pitch}] }
    return $ys
}
set bottom_base 1.5
set bottom_ys [track_ys $bottom_base $ladder_tracks(bottom) $ladder_pitch]
set arr_y [expr {$bottom_base + ($ladder_tracks(bottom) - 1) * $ladder_pitch + $ladder_width / 2.0 + 1.2 + $unit_halfy}]
set top_base [expr {$arr_y + $unit_halfy + 1.2 + $ladder_width / 2.0}]
set top_ys [track_ys $top_base $ladder_tracks(top) $ladder_pitch]
set vss_y0 [expr {$top_base + ($ladder_tracks(top) - 1) * $ladder_pitch + $ladder_width / 2.0 + 1.2}]

proc ladder_y {side net} {
    global ladder_track bottom_ys top_ys
    set ys [expr {$side eq "top" ? $top_ys : $bottom_ys}]
    return [lindex $ys $ladder_track($side,$net)]
}

set nrow_high 0
set prow_high $weak_halfy
foreach item $placed {
    set keys {}
    switch [lindex $item 0] {
        pair { foreach dev [lrange $item 2 3] { if {$dev ne "-"} { lappend keys [lindex $dev 1] } } }
        tap { lappend keys {*}[lrange $item 4 5] }
        weak { lappend keys [lindex $item 4 1] [lindex $item 6 1] }
    }
    foreach key $keys {
        set g [sizegeom $key]
        if {[dict get $g kind] in {n ln}} {
            set nrow_high [expr {max($nrow_high, [dict get $g halfy])}]
        } else {
            set prow_high [expr {max($prow_high, [dict get $g halfy])}]
        }
    }
}

set vss_strap [list $vss_y0 [expr {$vss_y0 + 2.8}]]
set vss_band [list [expr {$vss_y0 + 0.4}] [expr {$vss_y0 + 1.0}]]
set vss_land [expr {$vss_y0 + 2.2}]
set nrow_floor [expr {$vss_y0 + 3.87}]
set nrow_top [expr {$nrow_floor + 2 * $nrow_high}]
set band_base [expr {$nrow_top + 1.5}]
set band_ys [track_ys $band_base $band_tracks $band_pitch]
set prow_floor [expr {$band_base + ($band_tracks - 1) * $band_pitch + 1.5}]
set prow_top [expr {$prow_floor + 2 * $prow_high}]
set vdda_strap [list [expr {$prow_top + 0.325}] [expr {$prow_top + 3.125}]]
set vdda_band [list [expr {$prow_top + 2.225}] [expr {$prow_top + 2.825}]]
set vdda_land [expr {$prow_top + 0.925}]
set x_end [expr {max($band_end, $block_x1)}]

proc band_y {net} {
    global band_track band_ys
    return [lindex $band_ys $band_track($net)]
}

# SUPPLY STRAPS
proc strap {y1 y2 band1 band2 x2} {
    rect metal1 0 $y1 $x2 $y2
    rect metal2 0 $y1 $x2 $y2
    rect via1 0.3 $band1 [expr {$x2 - 0.3}] $band2
}
strap {*}$vss_strap {*}$vss_band $x_end
strap {*}$vdda_strap {*}$vdda_band $x_end

# MOS IN THE BAND
# nMOS hang from the top of their row with the gate towards the channel and the body
# ring on the VSS strap, pMOS stand on the floor of theirs with the body on the VDDA
# strap. Drains leave on the left, sources on the right, on metal2 bars. A 1.8 V device
# is too short for a via on each column, so its bars leave on metal1 first, and the
# 1.8 V pMOS ties its well (VCCD) to its source through the ring's right bar. Returns
# the jumper points {x y} of drain, source and gate.
proc mos_draw {name key x row {body strap}} {
    global nrow_top prow_floor vss_strap vdda_strap
    set g [sizegeom $key]
    set kind [dict get $g kind]
    set w [dict get $g w]
    set l [dict get $g l]
    set nf [dict get $g nf]
    set ringx [dict get $g ringx]
    if {$row eq "n"} {
        set y [expr {$nrow_top - [dict get $g halfy]}]
        set dir 1
        set def [mosdef $g 0 100]
    } else {
        set y [expr {$prow_floor + [dict get $g halfy]}]
        set dir -1
        if {$body eq "source"} {
            set def [mosdef $g 0 0 0 100]
        } else {
            set def [mosdef $g 100 0]
        }
    }
    place $def $name $x $y
    set ring_bar [expr {$y - $dir * [dict get $g ring_y]}]
    set gate_y [expr {$y + $dir * [dict get $g gate_y]}]

    if {$body eq "strap"} {
        if {$row eq "n"} {
            rect metal1 [expr {$x - 0.4}] [expr {[lindex $vss_strap 1] - 0.1}] [expr {$x + 0.4}] [expr {$ring_bar + 0.115}]
        } else {
            rect metal1 [expr {$x - 0.4}] [expr {$ring_bar - 0.115}] [expr {$x + 0.4}] [expr {[lindex $vdda_strap 0] + 0.1}]
        }
    }

    if {$nf == 1} {
        set yd $y
        set ys $y
    } else {
        set yd [expr {$y + $dir * $w / 4.0}]
        set ys [expr {$y - $dir * $w / 4.0}]
    }
    set xdj [expr {$x - $ringx - 0.8}]
    set xsj [expr {$x + $ringx + 0.8}]
    set dcols {}
    set scols {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend dcols [expr {$x + [colx $g $k]}] } else { lappend scols [expr {$x + [colx $g $k]}] }
    }
    if {$kind in {ln lp}} {
        hwire metal1 $yd [expr {$xdj - 0.16}] [lindex $dcols 0] 0.23
        hwire metal1 $ys [lindex $scols 0] [expr {$xsj + 0.16}] 0.23
        via1 $xdj $yd
        via1 $xsj $ys
    } else {
        foreach cx $dcols { via1 $cx $yd }
        hwire metal2 $yd [expr {$xdj - 0.25}] [lindex $dcols end]
        foreach cx $scols { via1 $cx $ys }
        hwire metal2 $ys [lindex $scols 0] [expr {$xsj + 0.25}]
    }
    via2 $xdj $yd
    via2 $xsj $ys
    if {$body eq "source"} { via1 [expr {$x + $ringx}] $ys }

    set x0 [expr {$x + [gatex $g 0] - $l / 2.0 + 0.02}]
    set x1 [expr {$x + [gatex $g [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    if {$x1 - $x0 < 0.4} {
        set x0 [expr {($x0 + $x1) / 2.0 - 0.2}]
        set x1 [expr {$x0 + 0.4}]
    }
    rect metal1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]

    # The far gate contact of a 1.8 V device is below the metal1 minimum area alone
    if {$kind in {ln lp}} {
        set far_y [expr {$y - $dir * [dict get $g gate_y]}]
        rect metal1 $x0 [expr {$far_y - 0.115}] $x1 [expr {$far_y + 0.115}]
    }
    return [list [list $xdj $yd] [list $xsj $ys] [list [expr {$x + [gatex $g 0]}] $gate_y]]
}

# Jumper from a device point to a track, a strap land or another point
proc jumper {layer x y1 y2} {
    if {$layer eq "m1"} {
        vwire metal1 $x $y1 $y2 0.26
    } else {
        vwire metal3 $x $y1 $y2
    }
}

proc land {layer x y} {
    if {$layer eq "m1"} { via1 $x $y } else { via2 $x $y }
}

proc to_track {net layer x y} {
    jumper $layer $x $y [band_y $net]
    land $layer $x [band_y $net]
}

set band_nets [array names band_track]
foreach item $placed {
    switch [lindex $item 0] {
        pair {
            lassign $item type x n p
            set ends [dict create]
            foreach dev [list $n $p] row {n p} {
                if {$dev eq "-"} { continue }
                lassign $dev name key dnet gnet snet
                set body [expr {[lindex $size($key) 0] eq "lp" ? "source" : "strap"}]
                lassign [mos_draw $name $key $x $row $body] dpt spt gpt
                dict set ends $row d [list $dnet $dpt m3]
                dict set ends $row s [list $snet $spt m3]
                dict set ends $row g [list $gnet $gpt m1]
            }
            dict for {row pins} $ends {
                set other [expr {$row eq "n" ? "p" : "n"}]
                set supply [expr {$row eq "n" ? "VSS" : "VDDA"}]
                set land_y [expr {$row eq "n" ? $vss_land : $vdda_land}]
                dict for {pin end} $pins {
                    lassign $end net pt layer
                    lassign $pt jx jy
                    if {$net eq $supply && $layer eq "m3"} {
                        jumper m3 $jx $jy $land_y
                        via2 $jx $land_y
                        continue
                    }
                    if {[dict exists $ends $other $pin]} {
                        lassign [dict get $ends $other $pin] onet opt
                        if {$onet eq $net && abs([lindex $opt 0] - $jx) < 0.01} {
                            if {$row eq "n"} {
                                jumper $layer $jx $jy [lindex $opt 1]
                                if {$net in $band_nets} { land $layer $jx [band_y $net] }
                            }
                            continue
                        }
                    }
                    to_track $net $layer $jx $jy
                }
            }
        }
        tap {
            lassign $item type x gain tap nkey pkey
            lassign [mos_draw xs${gain}_n $nkey $x n] ndpt nspt ngpt
            lassign [mos_draw xs${gain}_p $pkey $x p] pdpt pspt pgpt
            set side [expr {$tap eq "tap64" ? "bottom" : "top"}]
            set ty [ladder_y $side $tap]
            jumper m3 [lindex $pdpt 0] [lindex $pdpt 1] $ty
            via2 [lindex $pdpt 0] $ty
            jumper m3 [lindex $pspt 0] [lindex $pspt 1] [lindex $nspt 1]
            land m3 [lindex $pspt 0] [band_y inn_i]
            to_track sel$gain m1 {*}$ngpt
            to_track sel${gain}_n m1 {*}$pgpt
        }
        weak {
            lassign $item type x0 b xnb nb xdrop drop
            foreach dev [list $nb $drop] x [list $xnb $xdrop] {
                lassign $dev name key dnet gnet snet
                lassign [mos_draw $name $key $x n] dpt spt gpt
                to_track $dnet m3 {*}$dpt
                if {$snet eq "VSS"} {
                    jumper m3 {*}$spt $vss_land
                    via2 [lindex $spt 0] $vss_land
                } else {
                    to_track $snet m3 {*}$spt
                }
                to_track $gnet m1 {*}$gpt
            }

            # Upright default devices: source and drain ends chained on metal2 at the top
            # and bottom, gates joined on a metal2 bar across the middle
            set y [expr {$prow_floor + $weak_halfy}]
            set ends {}
            for {set k 1} {$k <= 4} {incr k} {
                set x [expr {$x0 + ($k - 0.5) * $weak_pitch}]
                place $weak_def xg${b}_w$k $x $y 90
                rect metal1 [expr {$x - 0.4}] [expr {$y + $weak_ring - 0.115}] [expr {$x + 0.4}] [expr {[lindex $vdda_strap 0] + 0.1}]
                via1 [expr {$x + $weak_gx}] $y
                set sx [expr {$x + $weak_sdx}]
                via1 $sx [expr {$y + $weak_end}]
                via1 $sx [expr {$y - $weak_end}]
                lappend ends $sx
            }
            hwire metal2 $y [expr {[lindex $ends 0] + 0.3}] [expr {[lindex $ends 3] + 0.7}] 0.32
            lassign $ends s1 s2 s3 s4
            hwire metal2 [expr {$y + $weak_end}] $s1 $s2 0.32
            hwire metal2 [expr {$y - $weak_end}] $s2 $s3 0.32
            hwire metal2 [expr {$y + $weak_end}] $s3 $s4 0.32
            via2 $s1 [expr {$y - $weak_end}]
            jumper m3 $s1 [expr {$y - $weak_end}] $vdda_land
            via2 $s1 $vdda_land
            via2 $s4 [expr {$y - $weak_end}]
            to_track g${b}_a m3 $s4 [expr {$y - $weak_end}]
            set gx [expr {$x0 + 3 * $weak_pitch}]
            via2 $gx $y
            to_track gain_lv$b m3 $gx $y
        }
    }
}

# Band tracks. Two jumpers of one net that land close together are joined on their
# own layer, so that their pads leave no narrow gap.
foreach net $band_nets {
    set x1 [expr {$net in $ports ? 0.5 : $lo($net) - 0.3}]
    set y [band_y $net]
    hwire metal2 $y $x1 [expr {$hi($net) + 0.3}]
    foreach layer {m1 m3} metal {metal1 metal3} half {0.16 0.25} {
        set xs [lsort -real [lmap t $terms {
            expr {[lindex $t 0] eq $net && [lindex $t 3] eq $layer ? [lindex $t 1] : [continue]}
        }]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 1.2} { rect $metal [expr {$a - $half}] [expr {$y - $half}] [expr {$b + $half}] [expr {$y + $half}] }
        }
    }
}

# LADDER ARRAY
proc unit_def {seg} {
    global res
    lassign $res($seg) w l
    set gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    return [devdef $gen [list w $w l $l m 1 nx 1 guard 0]]
}

for {set p 0} {$p < $unit_count} {incr p} {
    place [unit_def $unit_seg($p)] $unit_name($p) [ux $p] $arr_y
}

# Bridges between neighbouring heads of one net
foreach key [array names runs] {
    lassign [split $key ,] side net
    set hy [expr {$side eq "top" ? $arr_y + $head_y : $arr_y - $head_y}]
    foreach run $runs($key) {
        foreach p [lrange $run 0 end-1] {
            rect metal1 [expr {[ux $p] + 1.0}] [expr {$hy - 0.9}] [expr {[ux [expr {$p + 1}]] - 1.0}] [expr {$hy + 0.9}]
        }
    }
}

# Jumpers and tracks
# Each track has a metal4 twin, joined at every jumper, which brings its resistance to
# about a quarter. A jumper next to a tap switch's metal3 drain keeps its metal2 landing
# only.
foreach key [array names jumpers] {
    lassign [split $key ,] side net
    set ty [ladder_y $side $net]
    set hy [expr {$side eq "top" ? $arr_y + $head_y : $arr_y - $head_y}]
    set xs {}
    foreach p $jumpers($key) {
        set x [ux $p]
        vwire metal1 $x $hy $ty 2.0
        via1_area [expr {$x - 0.9}] [expr {$ty - 0.6}] [expr {$x + 0.9}] [expr {$ty + 0.6}]
        set clear 1
        dict for {drain_key drains} $landings {
            if {$drain_key eq $key} { continue }
            foreach drain $drains {
                if {abs($drain - $x) < 1.5} { set clear 0 }
            }
        }
        if {$clear} {
            via2_area [expr {$x - 0.9}] [expr {$ty - 0.6}] [expr {$x + 0.9}] [expr {$ty + 0.6}]
            via3_area [expr {$x - 0.9}] [expr {$ty - 0.6}] [expr {$x + 0.9}] [expr {$ty + 0.6}]
        }
        lappend xs $x
    }
    if {[dict exists $landings $key]} {
        foreach x [dict get $landings $key] {
            if {$x != $cap_top_x} { via3 $x $ty }
            lappend xs $x
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    hwire metal2 $ty $x1 $x2 $ladder_width
    hwire metal4 $ty $x1 $x2 $ladder_width
}

# End dummies: both heads on VSS, up to the strap
foreach p [list 0 $last_unit] {
    set x [ux $p]
    vwire metal1 $x [expr {$arr_y - $head_y}] [expr {$arr_y + $head_y}] 2.0
    vwire metal1 $x [expr {$arr_y + $head_y}] [expr {[lindex $vss_strap 0] + 0.1}] 2.0
}

# PGA_REF: the bottom heads of Rg straight down to the cell's edge
set ref_x1 [expr {[ux [expr {$middle + 1}]] - 2.5}]
set ref_x2 [expr {[ux [expr {$middle + 2}]] + 2.5}]
if {$head([expr {$middle + 1}],bottom) ne "PGA_REF" || $head([expr {$middle + 2}],bottom) ne "PGA_REF"} {
    error "PGA_REF heads moved"
}
rect metal1 $ref_x1 0 $ref_x2 [expr {$arr_y - $head_y + 0.9}]

# TAP CAPACITOR
# Top plate (ltop) up on metal4, bottom plate (tap2) up on metal3, to their tracks.
if {$cap_nx != 1 || $cap_ny != 1} { error "the tap capacitor is drawn as one unit" }
place $cap_def xctap $cap_x $arr_y
set plate_top [expr {$arr_y + [dict get $gcap top_y]}]
set ty [ladder_y top ltop]
vwire metal4 $cap_top_x [expr {$plate_top - 1.0}] [expr {$ty + 0.3}] 1.0
via3 $cap_top_x $ty
via2 $cap_top_x $ty
set ty [ladder_y top tap2]
vwire metal3 $cap_bottom_x [expr {$arr_y + [dict get $gcap half_y] - 1.0}] $ty 1.0
via2 $cap_bottom_x $ty

# SW_TOP
# The nMOS pair sits in an isolated p-well (top_pw) over deep n-well on VDDA, the pMOS
# pair in one n-well on top_nw. Drains go right to the TOP bus and sources left to the ltop
# bus on wide bars with a via on every column, because their resistance is a gain error.
proc sw_draw {name g x y dir} {
    set w [dict get $g w]
    set nf [dict get $g nf]
    if {$dir > 0} {
        set def [mosdef $g 0 100]
    } else {
        set def [mosdef $g 100 0]
    }
    place $def $name $x $y
    set gate_y [expr {$y + $dir * [dict get $g gate_y]}]
    set ring_bar [expr {$y - $dir * [dict get $g ring_y]}]
    set l [dict get $g l]
    set x0 [expr {$x + [gatex $g 0] - $l / 2.0 + 0.02}]
    set x1 [expr {$x + [gatex $g [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    rect metal1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]
    set dcols {}
    set scols {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend dcols [expr {$x + [colx $g $k]}] } else { lappend scols [expr {$x + [colx $g $k]}] }
    }
    if {$nf == 1} {
        via1 [lindex $dcols 0] $y
        via1 [lindex $scols 0] $y
        return [dict create yd $y ys $y bar 0.4 gate_y $gate_y ring_bar $ring_bar dcols $dcols scols $scols gx [expr {$x + [gatex $g 0]}]]
    }
    set bar [expr {min($w / 2.0 - 0.6, 2.0)}]
    set yd [expr {$y + $dir * $w / 4.0}]
    set ys [expr {$y - $dir * $w / 4.0}]
    foreach cols [list $dcols $scols] yb [list $yd $ys] {
        foreach cx $cols {
            via1_area [expr {$cx - 0.19}] [expr {$yb - $bar / 2.0}] [expr {$cx + 0.19}] [expr {$yb + $bar / 2.0}]
        }
    }
    return [dict create yd $yd ys $ys bar $bar gate_y $gate_y ring_bar $ring_bar dcols $dcols scols $scols gx [expr {$x + [gatex $g 0]}]]
}

set y_p [expr {$vss_y0 - 2.5 - [dict get $gp halfy]}]
set nw_line [expr {$y_p + [dict get $gp halfy] + 1.0}]
set pgab_line [expr {$y_p - [dict get $gp halfy] - 1.0}]
set dnw_y1 [expr {$y_p - [dict get $gp halfy] - 4.5}]
set y_n [expr {$dnw_y1 - 2.83 - [dict get $gn halfy]}]
set pga_line [expr {$y_n + [dict get $gn halfy] + 0.9}]
set pw_line [expr {$y_n - [dict get $gn halfy] - 0.9}]
set dnw_y0 [expr {$y_n - [dict get $gn halfy] - 2.83}]
if {$dnw_y0 - 0.55 < 0.5} { error "SW_TOP does not fit beside the array" }
lassign $ltop_bus lb1 lb2
lassign $top_bus tb1 tb2

set swp [sw_draw xtop_p $gp $sw_p_x $y_p -1]
set swpbs [sw_draw xtop_pbs $gpbs $bs_x $y_p -1]
rect nwell [expr {$bs_x - [dict get $gpbs halfx]}] [expr {$y_p - [dict get $gp halfy]}] \
    [expr {$sw_p_x + [dict get $gp halfx]}] [expr {$y_p + [dict get $gp halfy]}]
set swn [sw_draw xtop_n $gn $sw_n_x $y_n 1]
set swnbs [sw_draw xtop_nbs $gnbs $bs_x $y_n 1]

# Drain and source bars of the main devices
foreach sw [list $swp $swn] {
    set bar [dict get $sw bar]
    set yd [dict get $sw yd]
    set ys [dict get $sw ys]
    rect metal2 [lindex [dict get $sw dcols] 0] [expr {$yd - $bar / 2.0}] $tb2 [expr {$yd + $bar / 2.0}]
    via2_area $tb1 [expr {$yd - $bar / 2.0}] $tb2 [expr {$yd + $bar / 2.0}]
    rect metal2 $lb1 [expr {$ys - $bar / 2.0}] [lindex [dict get $sw scols] end] [expr {$ys + $bar / 2.0}]
    via2_area $lb1 [expr {$ys - $bar / 2.0}] $lb2 [expr {$ys + $bar / 2.0}]
}
set ltop_strap_y [expr {$arr_y + $head_y}]
rect metal3 $lb1 [expr {min([dict get $swn ys], $ltop_strap_y) - 1.0}] $lb2 [expr {[dict get $swp ys] + 1.0}]
rect metal3 $tb1 [expr {[dict get $swn yd] - 1.0}] $tb2 [expr {[dict get $swp yd] + 1.0}]

# Body-switch devices: source on the ltop bus, drain on the well line
set bs_drain [expr {$bs_x + [colx $gpbs 0] - 1.0}]
foreach sw [list $swpbs $swnbs] line [list $nw_line $pw_line] {
    set y [dict get $sw yd]
    set xd $bs_drain
    set xs [expr {$lb1 + 0.4}]
    hwire metal2 $y [expr {$xd - 0.25}] [lindex [dict get $sw dcols] 0]
    hwire metal2 $y [lindex [dict get $sw scols] 0] [expr {$xs + 0.25}]
    via2 $xs $y
    via2 $xd $y
    vwire metal3 $xd $y $line
    via2 $xd $line
}

# ltop from the top of the ladder to the bus, on metal4 over the dummy
set x67 [ux [expr {$unit_count - 2}]]
if {$head([expr {$unit_count - 2}],top) ne "ltop"} { error "ltop is not on the last unit" }
set hy $ltop_strap_y
via1_area [expr {$x67 - 2.3}] [expr {$hy - 0.8}] [expr {$x67 + 2.3}] [expr {$hy + 0.8}]
via2_area [expr {$x67 - 2.3}] [expr {$hy - 0.8}] [expr {$x67 + 2.3}] [expr {$hy + 0.8}]
via3_area [expr {$x67 - 2.3}] [expr {$hy - 0.8}] [expr {$x67 + 2.3}] [expr {$hy + 0.8}]
rect metal4 [expr {$x67 - 2.3}] [expr {$hy - 0.8}] $lb2 [expr {$hy + 0.8}]
via3_area $lb1 [expr {$hy - 0.8}] $lb2 [expr {$hy + 0.8}]

# Gate lines, body lines and risers
foreach sw [list $swp $swpbs] {
    vwire metal1 [dict get $sw gx] [dict get $sw gate_y] $pgab_line 0.26
    via1 [dict get $sw gx] $pgab_line
    vwire metal1 [dict get $sw gx] [dict get $sw ring_bar] $nw_line 0.8
    via1 [dict get $sw gx] $nw_line
}
foreach sw [list $swn $swnbs] {
    vwire metal1 [dict get $sw gx] [dict get $sw gate_y] $pga_line 0.26
    via1 [dict get $sw gx] $pga_line
    vwire metal1 [dict get $sw gx] [dict get $sw ring_bar] $pw_line 0.8
    via1 [dict get $sw gx] $pw_line
}
foreach {net line} [list pgab $pgab_line top_nw $nw_line pga $pga_line top_pw $pw_line] {
    set xs [list $bs_drain [dict get $swpbs gx] $riser($net)]
    if {$net in {pgab top_nw}} { lappend xs [dict get $swp gx] } else { lappend xs [dict get $swn gx] }
    hwire metal2 $line [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    stack24 $riser($net) $line
    vwire metal4 $riser($net) $line [band_y $net] 0.6
    stack24 $riser($net) [band_y $net]
}

# Deep n-well, its ring tap on VDDA
box values [q $dnw_x0]um [q $dnw_y0]um [q $dnw_x1]um [q $dnw_y1]um
sky130::mvdeep_nwell_draw
set ring_y [expr {$dnw_y0 - 0.03}]
set xv $riser(VDDA)
rect mcon [expr {$xv - 1.0}] [expr {$ring_y - 0.085}] [expr {$xv + 1.0}] [expr {$ring_y + 0.085}]
rect metal1 [expr {$xv - 1.06}] [expr {$ring_y - 0.115}] [expr {$xv + 1.06}] [expr {$ring_y + 0.115}]
via1 $xv $ring_y
stack24 $xv $ring_y
set vdda_mid [expr {([lindex $vdda_strap 0] + [lindex $vdda_strap 1]) / 2.0}]
vwire metal4 $xv $ring_y $vdda_mid 0.6
stack24 $xv $vdda_mid

# PORTS
pin VSS metal1 0 [lindex $vss_strap 0] 2.0 [lindex $vss_strap 1]
pin VDDA metal1 0 [lindex $vdda_strap 0] 2.0 [lindex $vdda_strap 1]
foreach net $ports {
    set y [band_y $net]
    pin $net metal2 0.5 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
}
pin TOP metal3 $tb1 [dict get $swp yd] $tb2 [expr {[dict get $swp yd] + 1.0}]
pin PGA_REF metal1 $ref_x1 0 $ref_x2 1.0

# OUTPUT
select top cell
set out build/layout
file mkdir $out
gds write $out/gastrimamp_pga.gds
set here [pwd]
cd $out
writeall force gastrimamp_pga
cd $here
lassign [box values] x1 y1 x2 y2
puts [format "gastrimamp_pga: %.2f um x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
