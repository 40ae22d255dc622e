# DEVICE SIZES
# Finger width w and length l in um, nf fingers an instance. Every finger has the
# width of its schematic device, because the kit's models are binned in W, and a
# schematic device repeated k times is drawn as k fingers.
array set size {
    tail    {p 20   2   1}
    pair    {p 20   1   1}
    load    {n 8    2   1}
    in2     {n 4    2   1}
    sink2   {n 2.5  2   1}
    csink   {n 1    10  1}
    mf      {n 80   1   1}
    ma      {n 12   1   8}
    mc2     {n 22   8   8}
    swc     {n 10   2   1}
    swdummy {n 5    2   1}
    hold    {n 4    0.5 1}
    gsw_n   {n 2    0.5 1}
    gdum_n  {n 1    0.5 1}
    diode2  {p 10   2   1}
    mirror2 {p 10   2   1}
    out     {p 100  0.5 1}
    cref1   {p 100  0.5 1}
    cref2   {p 10   0.5 1}
    clamp   {p 10   0.5 1}
    mc1     {p 40   8   2}
    gsw_p   {p 4    0.5 1}
    gdum_p  {p 2    0.5 1}
    dac_src {p 0.5  20  1}
    dac_sw  {p 0.42 0.5 2}
}

# Capacitor units: side in um and count. Ca and Cm are split because the
# generator draws no unit above 30 um.
array set caps {
    ca {27.5 4}
    cm {15.5 4}
    c1 {18   1}
}

# GRID AND LAYERS
drc off
load gastrimamp_core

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

# DEVICE PLACEMENT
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
# Offsets of the g5v0d10v5 generator from the device centre, for topc 1 botc 1.
proc geom {kind w l nf} {
    set pitch [expr {$l + 0.29}]
    set gpad [expr {$kind eq "n" ? 0.275 : 0.32}]
    set ring [expr {$kind eq "n" ? 0.965 : 1.01}]
    set ringx [expr {$nf * $pitch / 2.0 + 0.67}]
    set outer [expr {$kind eq "n" ? 0.33 : 0.475}]
    return [dict create kind $kind w $w l $l nf $nf pitch $pitch \
        gate_y [expr {$w / 2.0 + $gpad}] ring_y [expr {$w / 2.0 + $ring}] \
        ringx $ringx halfx [expr {$ringx + $outer}] halfy [expr {$w / 2.0 + $ring + $outer}]]
}

proc colx {g k} {
    return [expr {($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc gatex {g i} {
    return [expr {($i + 0.5 - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc mosdef {g gt gb} {
    set gen sky130_fd_pr__[dict get $g kind]fet_g5v0d10v5
    return [devdef $gen [list w [dict get $g w] l [dict get $g l] nf [dict get $g nf] m 1 \
        topc 1 botc 1 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        viagt $gt viagb $gb viagl 0 viagr 0]]
}

# FLOORPLAN
# From the bottom: VSS strap, nMOS row, nMOS channel, pMOS channel, pMOS row, VDDA
# strap, trim DAC, DAC bus. Vertical jumpers run on metal3 (drain and source) and
# metal1 (gate), channel tracks on metal2.
set nch_nets {mirror V1 drive v2 nbias cref2 OUT FBS vga va gsw dec gdum plate varep}
set pch_nets {tail pbias inp_i inn_i V1 mirror drive v2 OUT cref1 cref2 VSS FBS gsw dec gdum}
set dac_nets {VSS mirror V1 half halfb t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b}
set link_nets {VSS mirror V1 drive v2 cref2 OUT FBS gsw dec gdum}
set track_pitch 1.0

# Row heights follow the widest finger of each kind.
set wmax(n) 0
set wmax(p) 0
foreach key [array names size] {
    lassign $size($key) kind w
    if {![string match dac_* $key] && $w > $wmax($kind)} { set wmax($kind) $w }
}
set vss_strap {0 2.8}
set vss_band {0.4 1.0}
set vss_land 2.2
set nrow_ring 4.2
set nch_base [expr {$nrow_ring + $wmax(n) + 2 * 0.965 + 0.33 + 1.5}]
set pch_base [expr {$nch_base + [llength $nch_nets] * $track_pitch + 1.0}]
set pch_top [expr {$pch_base + ([llength $pch_nets] - 1) * $track_pitch}]
set prow_ring [expr {$pch_top + 1.5 + 0.475 + $wmax(p) + 2 * 1.01}]
set vdda_strap [list [expr {$prow_ring + 0.8}] [expr {$prow_ring + 3.6}]]
set vdda_band [list [expr {$prow_ring + 2.7}] [expr {$prow_ring + 3.3}]]
set vdda_land [expr {$prow_ring + 1.4}]
set x_start 18.0
set link_x0 2.0
set link_pitch 1.2


array set track_y {}
set i 0
foreach net $nch_nets {
    set track_y(n,$net) [expr {$nch_base + $i * $track_pitch}]
    incr i
}
set i 0
foreach net $pch_nets {
    set track_y(p,$net) [expr {$pch_base + $i * $track_pitch}]
    incr i
}

# Rightmost point reached on each track
array set track_end {}
proc reach {chan net x} {
    global track_end
    if {![info exists track_end($chan,$net)] || $track_end($chan,$net) < $x} {
        set track_end($chan,$net) $x
    }
}

# MOS IN A ROW
# nMOS: gates up to the nMOS channel, body ring bar down to the VSS strap.
# pMOS: gates down to the pMOS channel, body ring bar up to the VDDA strap.
# Drains leave on the left, sources on the right.
proc row_mos {name key nets {mode normal}} {
    global size cursor nrow_ring prow_ring vss_strap vdda_strap vss_land vdda_land track_y
    lassign $size($key) kind w l nf
    lassign $nets dnet gnet snet
    set g [geom $kind $w $l $nf]
    set ringx [dict get $g ringx]
    set x [expr {$cursor + $ringx + 1.6}]
    set cursor [expr {$x + $ringx + 1.6}]
    if {$kind eq "n"} {
        set y [expr {$nrow_ring + [dict get $g ring_y]}]
        set dir 1
        set supply VSS
        set chan n
        set def [mosdef $g 0 100]
    } else {
        set y [expr {$prow_ring - [dict get $g ring_y]}]
        set dir -1
        set supply VDDA
        set chan p
        set tied [expr {$mode eq "floatbody" ? 0 : 100}]
        if {$mode eq "dummy"} { set tied 100 }
        set def [mosdef $g $tied 0]
    }
    place $def $name $x $y
    set ring_bar [expr {$y - $dir * [dict get $g ring_y]}]
    set gate_y [expr {$y + $dir * [dict get $g gate_y]}]
    set edge [expr {$nf * [dict get $g pitch] / 2.0 + 0.115}]

    # Body to the strap
    if {$mode ne "floatbody"} {
        # Narrow, so that strap and bar never form metal1 over 3 um wide (met1.3a)
        set bx 0.4
        if {$mode ne "dummy" || $kind eq "n"} {
            if {$kind eq "n"} {
                rect metal1 [expr {$x - $bx}] [expr {[lindex $vss_strap 1] - 0.1}] [expr {$x + $bx}] [expr {$ring_bar + 0.115}]
            } else {
                rect metal1 [expr {$x - $bx}] [expr {$ring_bar - 0.115}] [expr {$x + $bx}] [expr {[lindex $vdda_strap 0] + 0.1}]
            }
        }
    }

    # Dummy: every terminal shorted to the ring
    if {$mode eq "dummy"} {
        rect metal1 [expr {$x - $edge}] [expr {$ring_bar}] [expr {$x + $edge}] [expr {$y + $dir * ([dict get $g gate_y] + 0.115)}]
        if {$snet eq ""} { return $g }
    }

    # Drain and source bars
    if {$nf == 1} {
        set yd $y
        set ys $y
    } else {
        set yd [expr {$y + $w / 4.0}]
        set ys [expr {$y - $w / 4.0}]
    }
    set xdj [expr {$x - $ringx - 0.8}]
    set xsj [expr {$x + $ringx + 0.8}]
    set dcols {}
    set scols {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend dcols [expr {$x + [colx $g $k]}] } else { lappend scols [expr {$x + [colx $g $k]}] }
    }
    if {$mode ne "dummy"} {
        foreach cx $dcols { via1 $cx $yd }
        hwire metal2 $yd [expr {$xdj - 0.25}] [lindex $dcols end]
    }
    foreach cx $scols { via1 $cx $ys }
    hwire metal2 $ys [lindex $scols 0] [expr {$xsj + 0.25}]

    # Jumpers
    set ends {}
    if {$mode ne "dummy"} { lappend ends $xdj $yd $dnet }
    lappend ends $xsj $ys $snet
    foreach {jx jy net} $ends {
        via2 $jx $jy
        if {$net eq $supply} {
            set ty [expr {$kind eq "n" ? $vss_land : $vdda_land}]
        } else {
            set ty $track_y($chan,$net)
            reach $chan $net $jx
        }
        vwire metal3 $jx $jy $ty
        via2 $jx $ty
    }
    if {$mode eq "dummy"} { return $g }

    # Gate bar and jumper
    set x0 [expr {$x + [gatex $g 0] - $l / 2.0 + 0.02}]
    set x1 [expr {$x + [gatex $g [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    rect metal1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]
    set ty $track_y($chan,$gnet)
    set gx [expr {$x + [gatex $g 0]}]
    vwire metal1 $gx $gate_y $ty 0.26
    via1 $gx $ty
    reach $chan $gnet $gx
    return $g
}

proc gap {um} {
    global cursor
    set cursor [expr {$cursor + $um}]
}

# NMOS ROW
set cursor $x_start
row_mos load_dummy_l load {VSS VSS VSS} dummy
row_mos load load {mirror mirror VSS}
row_mos loadout load {V1 mirror VSS}
row_mos load_dummy_r load {VSS VSS VSS} dummy
row_mos in2 in2 {drive V1 VSS}
row_mos sink2 sink2 {v2 nbias VSS}
row_mos csink csink {cref2 nbias VSS}
row_mos mf mf {OUT V1 VSS}
row_mos ma ma {FBS vga va}
row_mos mc2 mc2 {va nbias VSS}
row_mos swc swc {va gsw plate}
row_mos swdummy swdummy {va gdum va}
row_mos hold hold {plate gdum varep}
row_mos gsw_n gsw_n {gsw dec VSS}
row_mos gdum_n gdum_n {gdum gsw VSS}
set nrow_end $cursor

# PMOS ROW
set cursor $x_start
row_mos tail tail {tail pbias VDDA}
gap 2.0

# Input pair, ABBAABBA between dummies, in one well on tail
set pair_left $cursor
set g [row_mos pair_dummy_l pair {tail tail tail} dummy]
set i 0
foreach side {a b b a a b b a} {
    incr i
    if {$side eq "a"} {
        row_mos pair_$i pair {V1 inp_i tail} floatbody
    } else {
        row_mos pair_$i pair {mirror inn_i tail} floatbody
    }
}
row_mos pair_dummy_r pair {tail tail tail} dummy
set pair_right $cursor
set pw_inset [expr {1.6 + [dict get $g ringx] - [dict get $g halfx]}]
rect nwell [expr {$pair_left + $pw_inset}] [expr {$prow_ring - 2 * [dict get $g ring_y] + [dict get $g ring_y] - [dict get $g halfy]}] \
    [expr {$pair_right - $pw_inset}] [expr {$prow_ring + 0.475}]
gap 2.0

row_mos diode2 diode2 {drive drive VDDA}
row_mos mirror2 mirror2 {v2 drive VDDA}
row_mos out out {OUT v2 VDDA}
row_mos cref1 cref1 {cref1 cref1 VDDA}
row_mos cref2 cref2 {cref2 cref2 cref1}
row_mos clamp clamp {VSS cref2 v2}
# Mc1 in four wells of two fingers, so that no p-diffusion lies 15 um from a tap (LU.3)
foreach i {1 2 3 4} {
    row_mos mc1_$i mc1 {FBS pbias VDDA}
}
row_mos gsw_p gsw_p {gsw dec VDDA}
row_mos gdum_p gdum_p {gdum gsw VDDA}
set prow_end $cursor

# TRIM DAC
# One column a unit: the long source device turned upright on the VDDA strap, its two
# switches above it as one two-finger device sharing the node, then the DAC bus.
lassign $size(dac_src) kind w l nf
set gsrc [geom p $w $l $nf]
set src_def [mosdef $gsrc 100 100]
lassign $size(dac_sw) kind w l nf
set gsw [geom p $w $l $nf]
set sw_def [mosdef $gsw 0 0]
set sw_dummy_def [mosdef $gsw 100 0]

set src_half [dict get $gsrc ringx]
set src_y [expr {[lindex $vdda_strap 1] + 1.0 + [dict get $gsrc halfx]}]
set src_end [expr {[colx $gsrc 1]}]
set sw_y [expr {$src_y + [dict get $gsrc halfx] + [dict get $gsw halfy] + 0.3}]
set sw_col [dict get $gsw pitch]
set sw_gate_y [expr {$sw_y + [dict get $gsw gate_y]}]
set sw_stub_y [expr {$sw_y + [dict get $gsw halfy] + 0.6}]
set bus_base [expr {$sw_stub_y + 1.5}]
set ubias_y $src_y
set dac_pitch [expr {2 * [dict get $gsw halfx]}]
set dac_x0 [expr {$x_start + [dict get $gsw halfx]}]
set i 0
foreach net $dac_nets {
    set track_y(d,$net) [expr {$bus_base + $i * $track_pitch}]
    incr i
}

# Unit order: bit 5 on every other column, bit 4 on every fourth, and so on, so that
# each bit's units spread over the whole row.
proc dac_unit_of {p} {
    set ones 0
    while {$p & 1} { incr ones; set p [expr {$p >> 1}] }
    if {$ones == 6} { return half }
    return [expr {5 - $ones}]
}

set vdda_top [lindex $vdda_strap 1]
for {set c 0} {$c < 66} {incr c} {
    set x [expr {$dac_x0 + $c * $dac_pitch}]
    set dummy [expr {$c == 0 || $c == 65}]
    place $src_def dac_src_$c $x $src_y 90

    # Source and ring bars to VDDA
    rect metal1 [expr {$x - 0.25}] [expr {$vdda_top - 0.1}] [expr {$x + 0.25}] [expr {$src_y - $src_end + 0.115}]
    foreach side {-1 1} {
        set bx [expr {$x + $side * ([dict get $gsrc ring_y])}]
        rect metal1 [expr {$bx - 0.115}] [expr {$vdda_top - 0.1}] [expr {$bx + 0.115}] [expr {$src_y + $src_half - 0.025}]
    }
    if {$dummy} {
        rect metal1 [expr {$x - [dict get $gsrc ring_y] - 0.115}] [expr {$src_y - $src_half + 0.025}] \
            [expr {$x + [dict get $gsrc ring_y] + 0.115}] [expr {$src_y + $src_half - 0.025}]
        place $sw_dummy_def dac_sw_$c $x $sw_y
        rect metal1 [expr {$x - $sw_col - 0.115}] [expr {$sw_y - [dict get $gsw gate_y] - 0.115}] \
            [expr {$x + $sw_col + 0.115}] [expr {$sw_y + [dict get $gsw ring_y]}]
        continue
    }
    place $sw_def dac_sw_$c $x $sw_y

    # Gate to ubias, drain up to the switch node
    via1 [expr {$x + [dict get $gsrc gate_y]}] $src_y
    via1 $x [expr {$src_y + $src_end}]
    vwire metal2 $x [expr {$src_y + $src_end}] $sw_y 0.4
    via1 $x $sw_y

    set unit [dac_unit_of [expr {$c - 1}]]
    if {$unit eq "half"} {
        set nets {VSS half halfb V1}
    } else {
        set nets [list mirror t${unit}b t$unit V1]
    }
    lassign $nets up_net selb_net sel_net down_net

    # Switch drains up to the bus
    foreach {cx net} [list [expr {$x - $sw_col}] $up_net [expr {$x + $sw_col}] $down_net] {
        via1 $cx $sw_y
        vwire metal2 $cx $sw_y $sw_stub_y 0.32
        via2 $cx $sw_stub_y
        vwire metal3 $cx $sw_stub_y $track_y(d,$net)
        via2 $cx $track_y(d,$net)
        reach d $net $cx
    }

    # Switch gates up to the bus
    foreach {gx net} [list [expr {$x + [gatex $gsw 0]}] $selb_net [expr {$x + [gatex $gsw 1]}] $sel_net] {
        vwire metal1 $gx $sw_gate_y $track_y(d,$net) 0.26
        via1 $gx $track_y(d,$net)
        reach d $net $gx
    }
}
set dac_end [expr {$dac_x0 + 65 * $dac_pitch + [dict get $gsw halfx]}]
rect nwell [expr {$dac_x0 - [dict get $gsw halfx]}] [expr {$src_y - [dict get $gsrc halfx]}] \
    $dac_end [expr {$sw_y + [dict get $gsw halfy]}]
hwire metal2 $ubias_y 0.5 [expr {$dac_end - 1.0}]
pin ubias metal2 0.5 [expr {$ubias_y - 0.2}] 1.5 [expr {$ubias_y + 0.2}]

# CAPACITORS
# Ca and C1 top plates leave on the left in metal4, their bottom plates on the right
# in metal3. Cm is mirrored so that it shares the OUT trunk with Ca.
set cap_x0 [expr {max($nrow_end, $prow_end, $dac_end) + 4.0}]
proc cap_geom {s} {
    return [dict create half_m3 [expr {$s / 2.0 + 0.93}] half_y [expr {$s / 2.0 + 0.2}] \
        top_out [expr {$s / 2.0 + 0.535}] pitch [expr {$s + 0.4 + 3.0}]]
}
proc cap_column {key x0 orient top_trunk bottom_trunk} {
    global caps
    lassign $caps($key) s count
    set g [cap_geom $s]
    set def [devdef sky130_fd_pr__cap_mim_m3_1 [list w $s l $s nx 1 ny 1]]
    set x [expr {$x0 + [dict get $g half_m3]}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {4.0 + [dict get $g half_y] + $i * [dict get $g pitch]}]
        lappend ys $y
        place $def ${key}_$i $x $y $orient
        set sign [expr {$orient eq "h" ? 1 : -1}]
        set top_edge [expr {$x + $sign * [dict get $g top_out]}]
        hwire metal4 $y [expr {$top_edge - $sign * 1.0}] $top_trunk 1.0
        via3 $top_trunk $y
        set bottom_edge [expr {$x - $sign * [dict get $g half_m3]}]
        hwire metal3 $y [expr {$bottom_edge + $sign * 1.0}] $bottom_trunk 2.0
    }
    return [list [expr {$x + [dict get $g half_m3]}] $ys]
}

set ga [cap_geom [lindex $caps(ca) 0]]
set gm [cap_geom [lindex $caps(cm) 0]]
set gc [cap_geom [lindex $caps(c1) 0]]
# Trunks keep 2 um from the bottom plates (capm.11 asks for 1.34 um).
set cap_gap 2.5
set trunk(plate) [expr {$cap_x0 + 0.5}]
set xa [expr {$trunk(plate) + $cap_gap}]
set trunk(OUT) [expr {$xa + 2 * [dict get $ga half_m3] + $cap_gap}]
set xm [expr {$trunk(OUT) + $cap_gap}]
set trunk(v2) [expr {$xm + 2 * [dict get $gm half_m3] + $cap_gap}]
set trunk(V1) [expr {$trunk(v2) + 2.0}]
set xc [expr {$trunk(V1) + $cap_gap}]
set trunk(VSS) [expr {$xc + 2 * [dict get $gc half_m3] + $cap_gap}]

set top_y {}
lappend top_y {*}[lindex [cap_column ca $xa 0 $trunk(plate) $trunk(OUT)] 1]
lappend top_y {*}[lindex [cap_column cm $xm h $trunk(v2) $trunk(OUT)] 1]
lappend top_y {*}[lindex [cap_column c1 $xc 0 $trunk(V1) $trunk(VSS)] 1]
set top_y [lsort -real $top_y]
set cap_top [lindex $top_y end]
set cap_bottom [lindex $top_y 0]

foreach net {plate OUT v2 V1} {
    vwire metal3 $trunk($net) [expr {min($track_y(n,$net), $cap_bottom)}] $cap_top 1.0
    via2 $trunk($net) $track_y(n,$net)
    reach n $net $trunk($net)
}
vwire metal3 $trunk(VSS) $vss_land $cap_top 1.0
via2 $trunk(VSS) $vss_land
set x_end [expr {$trunk(VSS) + 2.0}]

# CHANNEL AND BUS TRACKS
foreach key [array names track_y] {
    if {[info exists track_end($key)]} {
        hwire metal2 $track_y($key) 0.5 [expr {$track_end($key) + 0.3}]
    }
}

# LINKS
# Nets with tracks in more than one channel are joined left of the rows.
set i 0
foreach net $link_nets {
    set lx [expr {$link_x0 + $i * $link_pitch}]
    incr i
    set ys {}
    foreach chan {n p d} {
        if {[info exists track_y($chan,$net)] && [info exists track_end($chan,$net)]} {
            lappend ys $track_y($chan,$net)
        }
    }
    if {$net eq "VSS"} { lappend ys $vss_land }
    set ys [lsort -real $ys]
    vwire metal3 $lx [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via2 $lx $y }
}

# SUPPLY STRAPS
proc strap {y1 y2 band1 band2 x2} {
    rect metal1 0 $y1 $x2 $y2
    rect metal2 0 $y1 $x2 $y2
    rect via1 0.3 $band1 [expr {$x2 - 0.3}] $band2
}
strap {*}$vss_strap {*}$vss_band $x_end
strap {*}$vdda_strap {*}$vdda_band [expr {max($prow_end, $dac_end) + 1.0}]

# PORTS
pin VSS metal1 0 [lindex $vss_strap 0] 2.0 [lindex $vss_strap 1]
pin VDDA metal1 0 [lindex $vdda_strap 0] 2.0 [lindex $vdda_strap 1]
foreach net {inp_i inn_i V1 FBS OUT pbias nbias vga varep dec half halfb
             t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b} {
    foreach chan {n p d} {
        if {[info exists track_end($chan,$net)]} {
            set y $track_y($chan,$net)
            pin $net metal2 0.5 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
            break
        }
    }
}

# OUTPUT
select top cell
set out build/layout
file mkdir $out
gds write $out/gastrimamp_core.gds
set here [pwd]
cd $out
writeall force gastrimamp_core
cd $here
lassign [box values] x1 y1 x2 y2
puts [format "gastrimamp_core: %.2f um x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
