# SETUP
set build [file normalize build/layout]
load ddcc_draw
box 0 0 1um 1um
set scale [expr {1.0 / [lindex [box values] 2]}]
set pins {}
set gap 1.4

# Channel tracks, the lower half for the NMOS row and the upper half for the PMOS row.
# Nets that share a track hold separate stretches of it.
set lower {
    {ZREF rq1 Y3 VBNC} {PD p1 dx} {pdl tail1 rq2 sdx} {PDB VBN dz} {pdh p2 sdz} {pref Y1} {pc1 Y2}
    pc2 mir out X Z VSS p3 tail2 p4
}
set upper {
    pc2 pc1 pref pdh {PDB sm1} {pdl srp sm2} {PD ssx m2} {ZREF VBP ssz m1} {Z VBPC}
    VDD vddg X mir out
}

# PROCS
proc q {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y} {
    square m1 $x $y 0.16
    square via1 $x $y 0.13
    square m2 $x $y 0.19
    square via2 $x $y 0.14
    square m3 $x $y 0.17
}

proc pin {net x y side {draw 1}} {
    global pins
    if {$draw} {stack $x $y}
    lappend pins [list $net [q $x] [q $y] [expr {$side > 0 ? "lower" : "upper"}]]
}

proc shift {dx dy} {
    if {$dx > 0} {move e [q $dx]um} elseif {$dx < 0} {move w [q [expr {-$dx}]]um}
    if {$dy > 0} {move n [q $dy]um} elseif {$dy < 0} {move s [q [expr {-$dy}]]um}
}

# Places a generated cell with its left edge at x and its channel-side edge at 0 or at
# the top row's base, and returns its centre and half sizes
proc place {name model params x side {flip 0}} {
    global scale top_base row_top
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    if {$flip} {upsidedown}
    lassign [instance list abutment $name] x1 y1 x2 y2
    set x1 [expr {$x1 * $scale}]; set x2 [expr {$x2 * $scale}]
    set y1 [expr {$y1 * $scale}]; set y2 [expr {$y2 * $scale}]
    if {$side > 0} {set dy [expr {-$y2}]} else {set dy [expr {$top_base - $y1}]}
    shift [expr {$x - $x1}] $dy
    select clear
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    if {$side < 0} {set row_top [expr {max($row_top, $top_base + 2 * $hh)}]}
    return [list [expr {$x + $hw}] [expr {$y1 + $dy + $hh}] $hw $hh]
}

proc mos_params {model w l nf side} {
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params [expr {$side > 0 ? "viagt" : "viagb"}] 100
    return $params
}

proc gate_offset {model} {
    expr {[string match *pfet* $model] ? 0.32 : 0.275}
}

proc body {model} {
    expr {[string match *pfet* $model] ? "VDD" : "VSS"}
}

proc side_of {model} {
    expr {[string match *pfet* $model] ? -1 : 1}
}

# Gate bar on the channel side, gate pin and body tie left of the first column
proc left_pins {model x0 x1 gy ringy left gate side} {
    rect m1 [expr {$x0 - 0.86}] [expr {$gy - 0.115}] $x1 [expr {$gy + 0.115}]
    pin $gate [expr {$x0 - 0.7}] $gy $side
    rect m1 [expr {$x0 - 1.56}] [expr {$ringy - 0.115}] [expr {$left + 0.2}] [expr {$ringy + 0.115}]
    pin [body $model] [expr {$x0 - 1.4}] $ringy $side
}

proc mos {name model x w l nf drain gate source} {
    global gap
    set side [side_of $model]
    set x [expr {$x + 1.0}]  ;# room for the left pins
    lassign [place $name $model [mos_params $model $w $l $nf $side] $x $side] cx cy hw hh
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set py [expr {$cy + $side * ($w / 2.0 - 0.19)}]
    for {set k 0} {$k <= $nf} {incr k} {
        pin [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $pitch}] $py $side
    }
    set gy [expr {$cy + $side * ($w / 2.0 + [gate_offset $model])}]
    left_pins $model $x0 [expr {$x0 + $nf * $pitch - 0.165}] $gy [expr {$cy + $side * $hh}] \
        [expr {$cx - $hw}] $gate $side
    return [expr {$cx + $hw + $gap}]
}

# Single-finger cells abutted on shared guard rings, one {drain gate source} per cell
proc fingers {name model x w l cells} {
    global gap
    set side [side_of $model]
    set x [expr {$x + 1.0}]
    set params [mos_params $model $w $l 1 $side]
    set pitch [expr {$l + 0.29}]
    set gates [lsort -unique [lmap cell $cells {lindex $cell 1}]]
    set index 0
    foreach cell $cells {
        lassign $cell drain gate source
        lassign [place $name$index $model $params $x $side] cx cy hw hh
        if {$index == 0} {
            set first [list $cx $cy $hw $hh]
            # Ring contacts of abutted cells land off grid with each other, so only the first cell ties its ring
            dict set params viagt 0
            dict set params viagb 0
        }
        set xd [expr {$cx - $pitch / 2.0}]
        set py [expr {$cy + $side * ($w / 2.0 - 0.19)}]
        pin $drain $xd $py $side
        pin $source [expr {$xd + $pitch}] $py $side
        set gy [expr {$cy + $side * ($w / 2.0 + [gate_offset $model])}]
        if {[llength $gates] > 1} {pin $gate $cx $gy $side}
        set x [expr {$cx + $hw}]
        incr index
    }
    lassign $first cx cy hw hh
    set x0 [expr {$cx - $pitch / 2.0}]
    set x1 [expr {$x0 + $pitch - 0.165}]
    if {[llength $gates] == 1} {set x1 [expr {$xd + $pitch - 0.165}]}
    left_pins $model $x0 $x1 $gy [expr {$cy + $side * $hh}] [expr {$cx - $hw}] [lindex $cells 0 1] $side
    return [expr {$x + $gap}]
}

# Snake resistor with both ends facing the channel. Each bend changes the extracted
# length, so every l below is chosen for Magic to extract the schematic's L.
proc res {name size x l nx a b {side 1}} {
    global gap
    set w [string map {p .} $size]
    set params [sky130::sky130_fd_pr__res_high_po_${size}_defaults]
    dict set params l $l
    dict set params nx $nx
    dict set params snake 1
    lassign [place $name sky130_fd_pr__res_high_po_$size $params $x $side [expr {$side > 0}]] cx cy hw hh
    set ey [expr {$cy + $side * ($hh - 1.645)}]
    set ex [expr {($nx - 1) * ($w + 0.48) / 2.0}]
    set ends {}
    foreach net [list $a $b] xe [list [expr {$cx - $ex}] [expr {$cx + $ex}]] {
        set half [expr {max($w / 2.0 - 0.15, 0.085)}]  ;# one column of cuts on a 0.35 um head
        rect mcon [expr {$xe - $half}] [expr {$ey - 0.6}] [expr {$xe + $half}] [expr {$ey + 0.6}]
        rect m1 [expr {$xe - $half - 0.06}] [expr {$ey - 0.66}] [expr {$xe + $half + 0.06}] [expr {$ey + 0.66}]
        if {$net ne ""} {pin $net $xe $ey $side}
        lappend ends $xe
    }
    return [list [expr {$cx + $hw + $gap}] $ends $ey]
}

# CHANNEL
proc nets {tracks} {concat {*}$tracks}
set cross [lmap net [nets $lower] {expr {$net in [nets $upper] ? $net : [continue]}}]
set track_base 1.2
set top_base [expr {$track_base + ([llength $lower] + [llength $upper]) * 0.64 + 1.0}]
proc track_y {net half} {
    global lower upper track_base
    set index 0
    if {$half eq "upper"} {set index [llength $lower]}
    foreach track [set $half] {
        if {$net in $track} {return [q [expr {$track_base + $index * 0.64}]]}
        incr index
    }
    error "$net has no $half track"
}
set row_top 0
set start [expr {2.0 + [llength $cross] * 0.8}]

# NMOS ROW
set x $start
set x [mos xmni sky130_fd_pr__nfet_01v8 $x 0.5 0.5 1 pdl PD VSS]
set x [mos xmnh sky130_fd_pr__nfet_01v8 $x 0.5 0.5 1 pdh PDB VSS]
set x [mos xmko sky130_fd_pr__nfet_01v8 $x 1 0.5 1 out PD VSS]
set x [mos xmzn sky130_fd_pr__nfet_01v8 $x 4 0.5 2 Z pdh ZREF]
set x [mos xmrn sky130_fd_pr__nfet_01v8 $x 2 0.9 4 pref VBN VSS]
set x [mos xmt1 sky130_fd_pr__nfet_01v8 $x 2 0.9 20 tail1 VBN VSS]
set x [mos xmq1 sky130_fd_pr__nfet_01v8_lvt $x 2.5 5 2 pc1 pc1 rq1]
set x [lindex [res xrq1 0p35 $x 7.62 2 rq1 tail1] 0]
set x [mos xq1 sky130_fd_pr__nfet_01v8_lvt $x 10 0.5 4 out pc1 p1]
set x [mos xq2 sky130_fd_pr__nfet_01v8_lvt $x 10 0.5 4 mir pc1 p2]

# Input quad, dummy A B C D D C B A dummy
set dummy {VSS VSS VSS}
set a {p1 Y1 tail1}
set b {p2 Y2 tail1}
set c {p3 Y3 tail2}
set d {p4 X tail2}
set x [fingers xin sky130_fd_pr__nfet_01v8_lvt $x 5 5 [list $dummy $a $b $c $d $d $c $b $a $dummy]]

set x [mos xq3 sky130_fd_pr__nfet_01v8_lvt $x 10 0.5 4 out pc2 p3]
set x [mos xq4 sky130_fd_pr__nfet_01v8_lvt $x 10 0.5 4 mir pc2 p4]
set x [lindex [res xrq2 0p35 $x 7.62 2 rq2 tail2] 0]
set x [mos xmq2 sky130_fd_pr__nfet_01v8_lvt $x 2.5 5 2 pc2 pc2 rq2]
set x [mos xmt2 sky130_fd_pr__nfet_01v8 $x 2 0.9 20 tail2 VBN VSS]

# X and Z drivers
set x [mos xmkx sky130_fd_pr__nfet_01v8 $x 2 0.5 5 X VBNC dx]
set dx_cell {dx out sdx}
set dz_cell {dz out sdz}
set x [fingers xmd sky130_fd_pr__nfet_01v8 $x 6 2 [list $dx_cell $dz_cell $dz_cell $dx_cell $dx_cell $dz_cell $dz_cell $dx_cell]]
set x [mos xmkz sky130_fd_pr__nfet_01v8 $x 2 0.5 5 Z VBNC dz]
set x [lindex [res xrdx 2p85 $x 10.94 2 sdx VSS] 0]
set x [lindex [res xrdz 2p85 $x 10.94 2 sdz VSS] 0]

# PMOS ROW
set x $start
set well_left [expr {$x + 0.5}]
set x [mos xmh sky130_fd_pr__pfet_01v8 $x 10 0.5 16 vddg PD VDD]
set x [mos xmpi sky130_fd_pr__pfet_01v8 $x 1 0.5 1 pdl PD VDD]
set x [mos xmkm sky130_fd_pr__pfet_01v8 $x 1 0.5 1 mir pdl vddg]
set x [mos xmkr sky130_fd_pr__pfet_01v8 $x 1 0.5 1 pref pdl vddg]
set x [mos xmph sky130_fd_pr__pfet_01v8 $x 1 0.5 1 pdh PDB VDD]
set x [mos xmzp sky130_fd_pr__pfet_01v8_lvt $x 8 0.5 2 Z PDB ZREF]
set x [mos xmb1 sky130_fd_pr__pfet_01v8_lvt $x 6 1.5 1 pc1 VBP vddg]
set x [mos xmb2 sky130_fd_pr__pfet_01v8_lvt $x 6 1.5 1 pc2 VBP vddg]
set x [mos xmrp sky130_fd_pr__pfet_01v8 $x 16 2 1 pref pref srp]

# X and Z standing sources
set sx {X pref ssx}
set sz {Z pref ssz}
set x [fingers xms sky130_fd_pr__pfet_01v8 $x 20 2 [list $sx $sz $sz $sx $sx $sz $sz $sx]]
lappend wells [list $well_left $x]
set x [expr {$x + 1.5}]
set x [lindex [res xrsx 2p85 $x 17.54 2 vddg ssx -1] 0]
set x [lindex [res xrsz 2p85 $x 17.54 2 vddg ssz -1] 0]
set x [lindex [res xrrp 2p85 $x 23.11 8 vddg srp -1] 0]

# Mirror load, A B B A A B B A between its cascodes
set x [expr {$x + 1.5}]
set well_left [expr {$x + 0.5}]
set x [mos xmc1 sky130_fd_pr__pfet_01v8_lvt $x 12 0.5 4 mir VBPC m1]
set pa {m1 mir sm1}
set pb {m2 mir sm2}
set x [fingers xmp sky130_fd_pr__pfet_01v8_lvt $x 12 1 [list $pa $pb $pb $pa $pa $pb $pb $pa]]
set x [mos xmc2 sky130_fd_pr__pfet_01v8_lvt $x 12 0.5 4 out VBPC m2]
lappend wells [list $well_left $x]
set x [expr {$x + 1.5}]
set x [lindex [res xrm1 5p73 $x 19.89 4 vddg sm1 -1] 0]
set x [lindex [res xrm2 5p73 $x 19.89 4 vddg sm2 -1] 0]

# Compensation, cc runs on metal4 from Rc to the top plate
lassign [res xrc 1p41 $x 20.86 2 out "" -1] x ends ey
set cc_x [lindex $ends 1]
stack $cc_x $ey
square m3 $cc_x $ey 0.3
square via3 $cc_x $ey 0.16
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 24
dict set params l 24
place xcc sky130_fd_pr__cap_mim_m3_1 $params $x -1
rect m4 [expr {$cc_x - 0.3}] [expr {$ey - 0.3}] [expr {$x + 1.0}] [expr {$ey + 0.3}]
pin X [expr {$x + 5.0}] [expr {$top_base + 0.4}] -1 0

# Wells
foreach well $wells {
    rect nwell [expr {[lindex $well 0] - 1.5}] [expr {$top_base - 0.6}] [expr {[lindex $well 1] - 0.9}] [expr {$row_top + 0.6}]
}

# WIRING
foreach item $pins {
    lassign $item net x y half
    set ty [track_y $net $half]
    if {$ty > $y} {
        rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$ty + 0.19}]
    } else {
        rect m3 [expr {$x - 0.17}] [expr {$ty - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    square via3 $x $ty 0.16
    set key "$half $net"
    if {![info exists span($key)]} {set span($key) [list $x $x]}
    lassign $span($key) x1 x2
    set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}
set index 0
foreach net $cross {
    set x [expr {1.0 + $index * 0.8}]
    set y1 [track_y $net lower]
    set y2 [track_y $net upper]
    rect m3 [expr {$x - 0.17}] [expr {$y1 - 0.19}] [expr {$x + 0.17}] [expr {$y2 + 0.19}]
    square via3 $x $y1 0.16
    square via3 $x $y2 0.16
    foreach half {lower upper} {
        lassign $span($half\ $net) x1 x2
        set span($half\ $net) [list $x $x2]
    }
    incr index
}
foreach key [array names span] {
    lassign $key half net
    lassign $span($key) x1 x2
    set ty [track_y $net $half]
    rect m4 [expr {$x1 - 0.8}] [expr {$ty - 0.17}] [expr {$x2 + 0.2}] [expr {$ty + 0.17}]
    set label_at($net) [list [expr {$x1 - 0.5}] $ty]
}

# OUTPUT
select top cell
flatten ddcc
load ddcc
foreach net {VDD VSS PD PDB Y1 Y2 Y3 X Z ZREF VBN VBNC VBP VBPC} {
    lassign $label_at($net) lx ly
    box [q $lx]um [q $ly]um [q $lx]um [q $ly]um
    label $net c metal4
    port make
}
foreach net {p1 p2 p3 p4 tail1 tail2 out mir sm1 sm2 m1 m2 pc1 pc2} {
    lassign $label_at($net) lx ly
    box [q $lx]um [q $ly]um [q $lx]um [q $ly]um
    label $net c metal4
}
cd $build
save ddcc
gds write ddcc.gds
quit -noprompt
