# DEVICE SIZES
# Finger width w and length l in um, nf fingers an instance. Every finger has the
# width of its schematic device, because the kit's models are binned in W, and a
# schematic device repeated k times is drawn as k fingers.
array set size {
    tail    {p 20   2   1}
    pair    {p 20   2   1}
    pair2   {p 20   2   2}
    load    {n 32   8   1}
    in2     {n 4    2   1}
    sink2   {n 2.5  2   1}
    csink   {n 1    10  1}
    mf      {n 80   1   1}
    ma      {n 24   2   8}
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
    mc1     {p 40   12  3}
    gsw_p   {p 4    0.5 1}
    gdum_p  {p 2    0.5 1}
    dac_src {p 0.5  20  1}
    dac_cas {p 1    1   1}
    dac_sw  {p 0.42 0.5 2}
}
set mc1_wells 4

# res_high_po: width and length in um
array set res {
    rload {1.41 30}
    rc1   {1.41 80}
    rc2   {1.41 70}
}

# Capacitor units: side in um and count. Ca and Cm are split because the
# generator draws no unit above 30 um.
array set caps {
    ca {28   4}
    cm {22.4 2}
    c1 {12.3 1}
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

proc mosdef {g gt gb {guard 1}} {
    set gen sky130_fd_pr__[dict get $g kind]fet_g5v0d10v5
    return [devdef $gen [list w [dict get $g w] l [dict get $g l] nf [dict get $g nf] m 1 \
        topc 1 botc 1 guard $guard full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        viagt $gt viagb $gb viagl 0 viagr 0]]
}

# RESISTOR GEOMETRY
# Offsets of the res_high_po generator from its centre: outer half sizes and the
# middle of the end contacts.
proc rgeom {w l} {
    return [dict create w $w l $l halfx [expr {$w / 2.0 + 0.83}] \
        halfy [expr {$l / 2.0 + 2.91}] pad_y [expr {$l / 2.0 + 1.0}]]
}

proc resdef {w l} {
    return [devdef sky130_fd_pr__res_high_po_1p41 [list w $w l $l m 1 nx 1 guard 1]]
}

# FLOORPLAN
# From the bottom: VSS strap, nMOS row, nMOS channel, pMOS channel, pMOS row, VDDA
# strap, trim DAC, DAC bus. Vertical jumpers run on metal3 (drain and source) and
# metal1 (gate), channel tracks on metal2. Each list runs upwards, and "-" leaves a
# track empty.
# V1 is the top track of the nMOS channel and the bottom one of the pMOS channel, so
# both rows reach it with no link. No other jumper reaches its height, and the empty
# tracks beside V1 and FBS keep their wiring capacitance low.
# gsw, gdum and dec swing the full supply at every decide phase, so they keep a
# quiet track or a gap between them and c1, va, plate and varep.
set nch_nets {sload sloadout c1 va vga plate varep nbias - gsw gdum dec - cref2 drive v2 OUT mirror - FBS V1}
set pch_nets {V1 - pbias tail inp_i inn_i mirror drive v2 OUT cref1 cref2 c1 - VSS gsw dec gdum}
set dac_nets {mirror VSS half halfb t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b}
set track_pitch 1.0

# Row heights follow the tallest device of each row.
set wmax(n) 0
set wmax(p) 0
foreach key [array names size] {
    lassign $size($key) kind w
    if {![string match dac_* $key] && $w > $wmax($kind)} { set wmax($kind) $w }
}
set nrow_high [dict get [geom n $wmax(n) 1 1] halfy]
foreach key [array names res] {
    set h [dict get [rgeom {*}$res($key)] halfy]
    if {$h > $nrow_high} { set nrow_high $h }
}
set prow_high [dict get [geom p $wmax(p) 1 1] halfy]

set vss_strap {0 2.8}
set vss_band {0.4 1.0}
set vss_land 2.2
set nrow_floor 3.87
set nrow_top [expr {$nrow_floor + 2 * $nrow_high}]
set nch_base [expr {$nrow_top + 1.5}]
set pch_base [expr {$nch_base + ([llength $nch_nets] - 1) * $track_pitch}]
set pch_top [expr {$pch_base + ([llength $pch_nets] - 1) * $track_pitch}]
set prow_floor [expr {$pch_top + 1.5}]
set prow_ring [expr {$prow_floor + 2 * $prow_high - 0.475}]
set vdda_strap [list [expr {$prow_ring + 0.8}] [expr {$prow_ring + 3.6}]]
set vdda_band [list [expr {$prow_ring + 2.7}] [expr {$prow_ring + 3.3}]]
set vdda_land [expr {$prow_ring + 1.4}]
set x_start 18.0
set link_x0 2.0
set link_pitch 1.2

array set track_y {}
foreach {chan nets base} [list n $nch_nets $nch_base p $pch_nets $pch_base] {
    set i 0
    foreach net $nets {
        if {$net ne "-"} { set track_y($chan,$net) [expr {$base + $i * $track_pitch}] }
        incr i
    }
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
# nMOS hang from the top of their row, gates up to the nMOS channel, body ring bar
# down to the VSS strap. pMOS stand on the floor of theirs, gates down to the pMOS
# channel, body ring bar up to the VDDA strap. Every signal jumper is then only as
# long as the device's own half width, and the long runs carry the supplies.
# Drains leave on the left, sources on the right. The mode may list dummy, floatbody
# (no tie to the supply) and inner (drains on the inner columns, which gives them the
# least diffusion).
proc row_mos {name key nets {mode {}}} {
    global size cursor nrow_top prow_floor vss_strap vdda_strap vss_land vdda_land track_y
    lassign $size($key) kind w l nf
    lassign $nets dnet gnet snet
    set g [geom $kind $w $l $nf]
    set ringx [dict get $g ringx]
    set x [expr {$cursor + $ringx + 1.6}]
    set cursor [expr {$x + $ringx + 1.6}]
    if {$kind eq "n"} {
        set y [expr {$nrow_top - [dict get $g halfy]}]
        set dir 1
        set supply VSS
        set chan n
        set def [mosdef $g 0 100]
    } else {
        set y [expr {$prow_floor + [dict get $g halfy]}]
        set dir -1
        set supply VDDA
        set chan p
        set tied [expr {"floatbody" in $mode ? 0 : 100}]
        set def [mosdef $g $tied 0]
    }
    place $def $name $x $y
    set ring_bar [expr {$y - $dir * [dict get $g ring_y]}]
    set gate_y [expr {$y + $dir * [dict get $g gate_y]}]
    set edge [expr {$nf * [dict get $g pitch] / 2.0 + 0.115}]

    # Body to the strap
    if {"floatbody" ni $mode} {
        # Narrow, so that strap and bar never form metal1 over 3 um wide (met1.3a)
        set bx 0.4
        if {"dummy" ni $mode || $kind eq "n"} {
            if {$kind eq "n"} {
                rect metal1 [expr {$x - $bx}] [expr {[lindex $vss_strap 1] - 0.1}] [expr {$x + $bx}] [expr {$ring_bar + 0.115}]
            } else {
                rect metal1 [expr {$x - $bx}] [expr {$ring_bar - 0.115}] [expr {$x + $bx}] [expr {[lindex $vdda_strap 0] + 0.1}]
            }
        }
    }

    # Dummy: every terminal shorted to the ring
    if {"dummy" in $mode} {
        rect metal1 [expr {$x - $edge}] [expr {$ring_bar}] [expr {$x + $edge}] [expr {$y + $dir * ([dict get $g gate_y] + 0.115)}]
        if {$snet eq ""} { return [dict set g x $x] }
    }

    # Drain and source bars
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
    set outer [expr {"inner" in $mode && $nf > 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == $outer} { lappend dcols [expr {$x + [colx $g $k]}] } else { lappend scols [expr {$x + [colx $g $k]}] }
    }
    if {"dummy" ni $mode} {
        foreach cx $dcols { via1 $cx $yd }
        hwire metal2 $yd [expr {$xdj - 0.25}] [lindex $dcols end]
    }
    foreach cx $scols { via1 $cx $ys }
    hwire metal2 $ys [lindex $scols 0] [expr {$xsj + 0.25}]

    # Jumpers
    set ends {}
    if {"dummy" ni $mode} { lappend ends $xdj $yd $dnet }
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
    if {"dummy" in $mode} { return [dict set g x $x] }

    # Gate bar and jumper
    set x0 [expr {$x + [gatex $g 0] - $l / 2.0 + 0.02}]
    set x1 [expr {$x + [gatex $g [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
    rect metal1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.115}]
    set ty $track_y($chan,$gnet)
    set gx [expr {$x + [gatex $g 0]}]
    vwire metal1 $gx $gate_y $ty 0.26
    via1 $gx $ty
    reach $chan $gnet $gx
    return [dict replace $g x $x yd $yd]
}

# RESISTOR IN THE NMOS ROW
# Upright, top contact up to its track on metal1, bottom contact down to the VSS
# strap or, for another net, out to a metal3 jumper on the right.
proc row_res {name key top bottom} {
    global res cursor nrow_top vss_strap track_y
    set g [rgeom {*}$res($key)]
    set x [expr {$cursor + [dict get $g halfx] + 1.6}]
    set cursor [expr {$x + [dict get $g halfx] + 1.6}]
    set y [expr {$nrow_top - [dict get $g halfy]}]
    place [resdef {*}$res($key)] $name $x $y
    set top_y [expr {$y + [dict get $g pad_y]}]
    set bottom_y [expr {$y - [dict get $g pad_y]}]

    vwire metal1 $x $top_y $track_y(n,$top) 0.26
    via1 $x $track_y(n,$top)
    reach n $top $x

    if {$bottom eq "VSS"} {
        rect metal1 [expr {$x - 0.4}] [expr {[lindex $vss_strap 1] - 0.1}] [expr {$x + 0.4}] $bottom_y
    } else {
        set jx [expr {$x + [dict get $g halfx] + 0.8}]
        via1 $x $bottom_y
        hwire metal2 $bottom_y $x [expr {$jx + 0.25}]
        via2 $jx $bottom_y
        vwire metal3 $jx $bottom_y $track_y(n,$bottom)
        via2 $jx $track_y(n,$bottom)
        reach n $bottom $jx
    }
}

# CAPACITOR GEOMETRY
# Offsets of a cap_mim_m3_1 unit of side s from its origin: bottom plate (metal3)
# half sizes, left edge of the top plate (metal4) and the unit pitch in a column.
proc cap_geom {s} {
    return [dict create half_m3 [expr {$s / 2.0 + 0.93}] half_y [expr {$s / 2.0 + 0.2}] \
        top_out [expr {$s / 2.0 + 0.535}] top_y [expr {$s / 2.0 - 0.195}] pitch [expr {$s + 0.4 + 3.0}]]
}

proc capdef {s} {
    return [devdef sky130_fd_pr__cap_mim_m3_1 [list w $s l $s nx 1 ny 1]]
}

# C1 IN THE NMOS ROW
# Beside the V1 devices, so that its top plate rises straight to the V1 track. The
# top plate rises on metal4 and drops to metal3 2 um clear of the bottom plate (capm.11),
# and the bottom plate runs down to the VSS strap on metal3.
proc row_cap {name key top} {
    global caps cursor nrow_top vss_land track_y
    lassign $caps($key) s
    set g [cap_geom $s]
    set x [expr {$cursor + [dict get $g half_m3] + 2.5}]
    set cursor [expr {$x + [dict get $g half_m3] + 2.5}]
    set y [expr {$nrow_top - [dict get $g half_y] - 0.3}]
    place [capdef $s] $name $x $y

    set tx [expr {$x - 1.0}]
    set plate_top [expr {$y + [dict get $g top_y]}]
    set drop [expr {$y + [dict get $g half_y] + 2.0}]
    vwire metal4 $tx [expr {$plate_top - 1.0}] [expr {$drop + 0.3}] 1.0
    via3 $tx $drop
    vwire metal3 $tx $drop $track_y(n,$top)
    via2 $tx $track_y(n,$top)
    reach n $top $tx

    vwire metal3 $x [expr {$vss_land - 0.25}] [expr {$y - [dict get $g half_y] + 1.0}] 1.0
    via2 $x $vss_land
}

proc gap {um} {
    global cursor
    set cursor [expr {$cursor + $um}]
}

# NMOS ROW
# The FBS devices come first and the V1 devices next, so that both tracks end early.
set cursor $x_start
row_mos ma ma {FBS vga va} inner
row_res rc1 rc1 FBS c1
row_mos load_dummy_l load {VSS VSS VSS} dummy
row_mos load load {mirror mirror sload}
row_mos loadout load {V1 mirror sloadout}
row_mos load_dummy_r load {VSS VSS VSS} dummy
row_mos in2 in2 {drive V1 VSS}
row_mos mf mf {OUT V1 VSS}
row_cap c1 c1 V1
row_res rload rload sload VSS
row_res rloadout rload sloadout VSS
row_res rc2 rc2 va VSS
row_mos swc swc {va gsw plate}
row_mos swdummy swdummy {va gdum va}
row_mos hold hold {plate gdum varep}
row_mos sink2 sink2 {v2 nbias VSS}
row_mos csink csink {cref2 nbias VSS}
row_mos gsw_n gsw_n {gsw dec VSS}
row_mos gdum_n gdum_n {gdum gsw VSS}

# CAPACITORS
# Ca and Cm stand in three columns of units at the end of the nMOS row, hanging from
# its top like the devices. Top plates leave on metal4 and bottom plates on metal3 to
# trunks between the columns, which rise to the channel. The columns alternate in
# direction, so that Ca's two columns share the plate trunk and the second one shares
# the OUT trunk with Cm. Every trunk reaches down to the lowest unit drawn so far.
proc cap_column {key first count x0 orient top_trunk bottom_trunk} {
    global caps nrow_top nrow_floor
    lassign $caps($key) s
    set g [cap_geom $s]
    set def [capdef $s]
    set x [expr {$x0 + [dict get $g half_m3]}]
    set sign [expr {$orient eq "h" ? 1 : -1}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$nrow_top - [dict get $g half_y] - 0.3 - $i * [dict get $g pitch]}]
        if {$y - [dict get $g half_y] < $nrow_floor} { error "$key does not fit in the nMOS row" }
        place $def ${key}_[expr {$first + $i}] $x $y $orient
        set top_edge [expr {$x + $sign * [dict get $g top_out]}]
        hwire metal4 $y [expr {$top_edge - $sign * 1.0}] $top_trunk 1.0
        via3 $top_trunk $y
        set bottom_edge [expr {$x - $sign * [dict get $g half_m3]}]
        hwire metal3 $y [expr {$bottom_edge + $sign * 1.0}] $bottom_trunk 2.0
    }
    return $y
}

lassign $caps(ca) ca_side ca_count
lassign $caps(cm) cm_side cm_count
set ga [cap_geom $ca_side]
set gm [cap_geom $cm_side]
set ca_half [expr {$ca_count / 2}]
# Trunks keep 2 um from the bottom plates (capm.11 asks for 1.34 um).
set cap_gap 2.5
set trunk(OUT_b) [expr {$cursor + 2.0}]
set xb [expr {$trunk(OUT_b) + $cap_gap}]
set trunk(plate) [expr {$xb + 2 * [dict get $ga half_m3] + $cap_gap}]
set xa [expr {$trunk(plate) + $cap_gap}]
set trunk(OUT) [expr {$xa + 2 * [dict get $ga half_m3] + $cap_gap}]
set xm [expr {$trunk(OUT) + $cap_gap}]
set trunk(v2) [expr {$xm + 2 * [dict get $gm half_m3] + $cap_gap}]
set cursor [expr {$trunk(v2) + 2.0}]

set low(OUT_b) [cap_column ca 0 $ca_half $xb h $trunk(plate) $trunk(OUT_b)]
set low(plate) [expr {min($low(OUT_b), [cap_column ca $ca_half [expr {$ca_count - $ca_half}] $xa 0 $trunk(plate) $trunk(OUT)])}]
set low(OUT) [expr {min($low(plate), [cap_column cm 0 $cm_count $xm h $trunk(v2) $trunk(OUT)])}]
set low(v2) $low(OUT)
foreach key {OUT_b plate OUT v2} {
    set net [lindex [split $key _] 0]
    vwire metal3 $trunk($key) [expr {$low($key) - 1.0}] $track_y(n,$net) 1.0
    via2 $trunk($key) $track_y(n,$net)
    reach n $net $trunk($key)
}
set nrow_end $cursor

# PMOS ROW
# Input pair, BAAB four times between dummies, in one well on tail. Neighbouring
# fingers of a side are one two-finger device with the drain shared in the middle, so
# V1 carries four drain columns for eight fingers.
set cursor $x_start
set pair_left $cursor
set g [row_mos pair_dummy_l pair {tail tail tail} dummy]
set i 0
foreach group {b aa bb aa bb aa bb aa b} {
    incr i
    set key [expr {[string length $group] == 2 ? "pair2" : "pair"}]
    if {[string index $group 0] eq "a"} {
        set device [row_mos pair_$i $key {V1 inp_i tail} {floatbody inner}]
        if {![info exists drop_x]} {
            set drop_x [expr {[dict get $device x] - [dict get $device ringx] - 0.8}]
            set drop_y [dict get $device yd]
        }
    } else {
        row_mos pair_$i $key {mirror inn_i tail} {floatbody inner}
    }
}
row_mos pair_dummy_r pair {tail tail tail} dummy
set pair_right $cursor
set pw_inset [expr {1.6 + [dict get $g ringx] - [dict get $g halfx]}]
set pair_y [expr {$prow_floor + [dict get $g halfy]}]
rect nwell [expr {$pair_left + $pw_inset}] [expr {$pair_y - [dict get $g halfy]}] \
    [expr {$pair_right - $pw_inset}] [expr {$pair_y + [dict get $g halfy]}]
gap 2.0

row_mos tail tail {tail pbias VDDA}
row_mos diode2 diode2 {drive drive VDDA}
row_mos mirror2 mirror2 {v2 drive VDDA}
row_mos cref2 cref2 {cref2 cref2 cref1}
row_mos clamp clamp {VSS cref2 v2}
row_mos gsw_p gsw_p {gsw dec VDDA}
row_mos gdum_p gdum_p {gdum gsw VDDA}
row_mos out out {OUT v2 VDDA}
row_mos cref1 cref1 {cref1 cref1 VDDA}
# Mc1 in wells of three fingers, so that no p-diffusion lies 15 um from a tap (LU.3)
for {set i 1} {$i <= $mc1_wells} {incr i} {
    row_mos mc1_$i mc1 {c1 pbias VDDA}
}
set prow_end $cursor

# TRIM DAC
# One column a unit, upwards from the VDDA strap: the long source device turned
# upright, its cascode turned the same way, both switches as one two-finger device
# sharing the steered node, then the DAC bus. ubias and pbias cross the columns on
# metal2 at the source and cascode gates, and V1 on metal3 under the switches.
lassign $size(dac_src) kind w l nf
set gsrc [geom p $w $l $nf]
set src_def [mosdef $gsrc 100 100]
lassign $size(dac_cas) kind w l nf
set gcas [geom p $w $l $nf]
set cas_def [mosdef $gcas 0 0 0]
lassign $size(dac_sw) kind w l nf
set gsw [geom p $w $l $nf]
set sw_def [mosdef $gsw 0 0]
set sw_dummy_def [mosdef $gsw 100 0]

set src_half [dict get $gsrc ringx]
set src_y [expr {[lindex $vdda_strap 1] + 1.0 + [dict get $gsrc halfx]}]
set src_end [expr {[colx $gsrc 1]}]
set cas_end [expr {[colx $gcas 1]}]
set cas_gate [dict get $gcas gate_y]
set cas_y [expr {$src_y + [dict get $gsrc halfx] + 1.5}]
set sw_y [expr {$cas_y + [dict get $gcas w] / 2.0 + 0.29 + 1.0 + [dict get $gsw halfy]}]
set sw_col [dict get $gsw pitch]
set sw_gate_y [expr {$sw_y + [dict get $gsw gate_y]}]
set sw_stub_y [expr {$sw_y + [dict get $gsw halfy] + 0.6}]
set bus_base [expr {$sw_stub_y + 1.5}]
set v1_line_y [expr {$sw_y - 0.9}]
set ubias_y $src_y
set dac_pitch [expr {2 * [dict get $gsw halfx]}]
set dac_x0 [expr {$drop_x - 1.5 * $dac_pitch}]
if {$dac_x0 - [dict get $gsw halfx] < $x_start - 1.0} { error "the DAC runs into the links" }
set i 0
foreach net $dac_nets {
    if {$net ne "-"} { set track_y(d,$net) [expr {$bus_base + $i * $track_pitch}] }
    incr i
}
set track_y(d,pbias) $cas_y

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
    place $cas_def dac_cas_$c $x $cas_y 90

    # Source and ring bars to VDDA
    rect metal1 [expr {$x - 0.25}] [expr {$vdda_top - 0.1}] [expr {$x + 0.25}] [expr {$src_y - $src_end + 0.115}]
    foreach side {-1 1} {
        set bx [expr {$x + $side * ([dict get $gsrc ring_y])}]
        rect metal1 [expr {$bx - 0.115}] [expr {$vdda_top - 0.1}] [expr {$bx + 0.115}] [expr {$src_y + $src_half - 0.025}]
    }
    if {$dummy} {
        # Source and cascode shorted to the source ring, switches to their own ring
        rect metal1 [expr {$x - [dict get $gsrc ring_y] - 0.115}] [expr {$src_y - $src_half + 0.025}] \
            [expr {$x + [dict get $gsrc ring_y] + 0.115}] [expr {$src_y + $src_half - 0.025}]
        rect metal1 [expr {$x - $cas_gate - 0.115}] [expr {$src_y + $src_half - 0.1}] \
            [expr {$x + $cas_gate + 0.115}] [expr {$cas_y + $cas_end + 0.2}]
        place $sw_dummy_def dac_sw_$c $x $sw_y
        rect metal1 [expr {$x - $sw_col - 0.115}] [expr {$sw_y - [dict get $gsw gate_y] - 0.115}] \
            [expr {$x + $sw_col + 0.115}] [expr {$sw_y + [dict get $gsw ring_y]}]
        continue
    }
    place $sw_def dac_sw_$c $x $sw_y

    # Gates to ubias and pbias, source drain up through the cascode to the switch node
    via1 [expr {$x + [dict get $gsrc gate_y]}] $src_y
    via1 [expr {$x + $cas_gate}] $cas_y
    via1 $x [expr {$src_y + $src_end}]
    vwire metal2 $x [expr {$src_y + $src_end}] [expr {$cas_y - $cas_end}] 0.4
    via1 $x [expr {$cas_y - $cas_end}]
    via1 $x [expr {$cas_y + $cas_end}]
    vwire metal2 $x [expr {$cas_y + $cas_end}] $sw_y 0.4
    via1 $x $sw_y
    reach d pbias [expr {$x + $cas_gate}]

    set unit [dac_unit_of [expr {$c - 1}]]
    if {$unit eq "half"} {
        set nets {VSS half halfb V1}
    } else {
        set nets [list mirror t${unit}b t$unit V1]
    }
    lassign $nets up_net selb_net sel_net down_net

    # Up switch drain to the bus, down switch drain to the V1 line below the switches
    set cx [expr {$x - $sw_col}]
    via1 $cx $sw_y
    vwire metal2 $cx $sw_y $sw_stub_y 0.32
    via2 $cx $sw_stub_y
    vwire metal3 $cx $sw_stub_y $track_y(d,$up_net)
    via2 $cx $track_y(d,$up_net)
    reach d $up_net $cx
    set cx [expr {$x + $sw_col}]
    via1 $cx $sw_y
    vwire metal2 $cx $v1_line_y $sw_y 0.32
    via2 $cx $v1_line_y
    if {![info exists v1_line_start]} { set v1_line_start $cx }
    set v1_line_end $cx

    # Switch gates up to the bus
    foreach {gx net} [list [expr {$x + [gatex $gsw 0]}] $selb_net [expr {$x + [gatex $gsw 1]}] $sel_net] {
        vwire metal1 $gx $sw_gate_y $track_y(d,$net) 0.26
        via1 $gx $track_y(d,$net)
        reach d $net $gx
    }
}
set dac_end [expr {$dac_x0 + 65 * $dac_pitch + [dict get $gsw halfx]}]

# V1 IN THE DAC
# V1 takes its own metal3 line under the switches, which no other jumper crosses, and
# the first V1 finger of the pair rises straight to it on metal3, between DAC columns
# 1 and 2 and over the empty part of the pMOS row. V1 then needs no link.
hwire metal3 $v1_line_y [expr {$v1_line_start - 0.25}] [expr {$v1_line_end + 0.25}] 0.3
via2 $drop_x $drop_y
vwire metal3 $drop_x $drop_y [expr {$v1_line_y + 0.15}]
rect nwell [expr {$dac_x0 - [dict get $gsw halfx]}] [expr {$src_y - [dict get $gsrc halfx]}] \
    $dac_end [expr {$sw_y + [dict get $gsw halfy]}]
hwire metal2 $ubias_y 0.5 [expr {$dac_end - 1.0}]
pin ubias metal2 0.5 [expr {$ubias_y - 0.2}] 1.5 [expr {$ubias_y + 0.2}]

set x_end [expr {max($nrow_end, $prow_end, $dac_end + 1.0)}]

# CHANNEL AND BUS TRACKS
foreach key [array names track_y] {
    if {[info exists track_end($key)]} {
        hwire metal2 $track_y($key) 0.5 [expr {$track_end($key) + 0.3}]
    }
}

# LINKS
# Nets with tracks at more than one height are joined left of the rows.
set link_nets {}
foreach key [lsort [array names track_end]] {
    set net [lindex [split $key ,] 1]
    if {[lsearch $link_nets $net] < 0} { lappend link_nets $net }
}
set i 0
foreach net $link_nets {
    set ys {}
    foreach chan {n p d} {
        if {[info exists track_end($chan,$net)]} { lappend ys $track_y($chan,$net) }
    }
    if {$net eq "VSS"} { lappend ys $vss_land }
    set ys [lsort -real -unique $ys]
    if {[llength $ys] < 2 || $net eq "V1"} { continue }
    set lx [expr {$link_x0 + $i * $link_pitch}]
    incr i
    vwire metal3 $lx [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via2 $lx $y }
}
if {$link_x0 + $i * $link_pitch > $x_start - 1.0} { error "links run into the rows" }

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
