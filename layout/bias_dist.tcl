load bias_dist
units internal
snap internal
box 0 0 0 0

# GEOMETRY HELPERS
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal pads are drawn wider than the cut tiles, so the enclosure and
# minimum area rules of both decks hold.
proc via {type x y} {
    switch $type {
        mcon {square m1 $x $y 0.32; square mcon $x $y 0.17}
        via1 {square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26}
        via2 {square m2 $x $y 0.6; square m3 $x $y 0.6; square via2 $x $y 0.4}
        via3 {square m3 $x $y 0.6; square m4 $x $y 0.6; square via3 $x $y 0.4}
    }
}

# PLACEMENT
set gap 1.0
set pins {}

proc begin_row {y} {
    global row_x row_y row_top pins
    set row_x 0.0
    set row_y $y
    set row_top $y
    set pins {}
}

proc place {name generator parameters} {
    global row_x row_y row_top gap
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator $name {*}[dict merge $defaults $parameters]
    select cell $name
    move to [um $row_x]i [um $row_y]i
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set cx [expr {($llx + $urx) / 400.0}]
    set cy [expr {($lly + $ury) / 400.0}]
    set row_x [expr {$urx / 200.0 + $gap}]
    set row_top [expr {max($row_top, $ury / 200.0)}]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    lassign $fixed fllx flly furx fury
    return [list $cx $cy [expr {$cx + $fllx / 200.0}] [expr {$cy + $flly / 200.0}] \
        [expr {$cx + $furx / 200.0}] [expr {$cy + $fury / 200.0}]]
}

proc nwell_row {} {
    global row_x row_y row_top
    rect nwell -0.5 $row_y [expr {$row_x - 0.5}] $row_top
}

proc pin {net x y kind} {
    global pins
    lappend pins [list $net $x $y $kind]
}

# Stripe and gate offsets are those the generator draws with the top gate
# contact only. The gate via sits 0.6 um left of the first stripe and the
# body via 0.6 um right of the last, so their risers clear the stripe
# risers of L = 0.5 fingers.
proc mos {name type w l nf stripes gate body} {
    lassign [place $name sky130_fd_pr__$type \
        [list w $w l $l nf $nf topc 1 botc 0 viagt 100]] cx cy gx0 gy0 gx1 gy1
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$gy0 + 0.475}]
    set top [expr {$bottom + $w}]
    set gate_y [expr {$top + ([string match p* $type] ? 0.32 : 0.275)}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        pin [lindex $stripes [expr {$i % [llength $stripes]}]] \
            [expr {$first + $i * $pitch}] [expr {$top - 0.16}] m1
    }
    set last [expr {$first + $nf * $pitch}]
    rect m1 [expr {$first - 0.6}] [expr {$gate_y - 0.115}] \
        [expr {$last - $pitch / 2.0}] [expr {$gate_y + 0.115}]
    pin $gate [expr {$first - 0.6}] $gate_y m1
    pin $body [expr {$last + 0.6}] $gy1 m1
}

# Snakes with an even segment count keep both ends at the bottom.
proc res {name width l nx ends} {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    lassign [place $name $generator \
        [list w $width l $l nx $nx snake 1 viagt 100]] cx cy gx0 gy0 gx1 gy1
    set pitch [expr {$width + 0.48}]
    set first [expr {$cx - ($nx - 1) * $pitch / 2.0}]
    set last [expr {$first + ($nx - 1) * $pitch}]
    set y [expr {$gy0 + 0.865}]
    via mcon $first $y
    via mcon $last $y
    pin [lindex $ends 0] $first $y m1
    pin [lindex $ends 1] $last $y m1
    pin VSS [expr {$first - 0.6}] $gy1 m1
}

proc mim {name top bottom} {
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 {w 22.4 l 22.4}] cx cy
    pin $top [expr {$cx - 4.0}] [expr {$cy + 10.6}] m4
    rect m3 [expr {$cx + 3.7}] [expr {$cy + 11.0}] [expr {$cx + 4.3}] [expr {$cy + 12.2}]
    via via2 [expr {$cx + 4.0}] [expr {$cy + 11.9}]
    pin $bottom [expr {$cx + 4.0}] [expr {$cy + 11.9}] m2
}

# CHANNELS
# Each net gets its own m3 track in the channel over the row, in order of
# first use. Pins reach their track on m2 (m4 for a MIM top plate).
set tracks {}

proc channel {} {
    global pins row_top tracks
    set base [expr {$row_top + 1.5}]
    set nets {}
    foreach p $pins {
        set net [lindex $p 0]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach net $nets {
        set y($net) [expr {$base + 0.45 + [lsearch $nets $net] * 0.9}]
        set xmin($net) 1e9
        set xmax($net) -1e9
    }
    foreach p $pins {
        lassign $p net x py kind
        set ty $y($net)
        switch $kind {
            m1 {
                via via1 $x $py
                rect m2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] $ty
                via via2 $x $ty
            }
            m2 {
                rect m2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] $ty
                via via2 $x $ty
            }
            m4 {
                rect m4 [expr {$x - 0.3}] $py [expr {$x + 0.3}] $ty
                via via3 $x $ty
            }
        }
        set xmin($net) [expr {min($xmin($net), $x)}]
        set xmax($net) [expr {max($xmax($net), $x)}]
    }
    foreach net $nets {
        lappend tracks [list $net $y($net) $xmin($net) $xmax($net)]
    }
    return [expr {$base + [llength $nets] * 0.9 + 1.5}]
}

# RESISTORS AND MIMS
# Segment lengths are not the schematic's L over nx. Magic extracts a 0.35 um
# snake 4.16 um short plus 0.13 um per bend, and a 1.41 um one 0.27 um long
# per bend, so each l is set for the extracted length to match.
begin_row 0.0
set gap 2.0
mim XCW CAPN VSS
mim XCR RG VSS
mim XCH CAPH VSS
res XRW 0.35 30.3 10 {PDBI CAPN}
res XRH 0.35 30.08 20 {PDBI CAPH}
res XRR 0.35 20.41 8 {VBN RG}
res XRNC 1.41 26.42 2 {SNU VSS}
res XRPQ 1.41 31.86 2 {VDDG SQU}
res XRNCB 1.41 19.66 2 {SNCR SNC}
res XRPQB 1.41 7.42 2 {SPQ SPQR}
set gap 1.0
set next [channel]

# NMOS
begin_row $next
mos XMSNN nfet_01v8 4 0.5 2 {VSS SNN} BST VSS
mos XMNNB nfet_01v8 2 0.9 16 {SNN VBN} VBN VSS
mos XMNN nfet_01v8 2 0.9 4 {VSS VBN} VBN VSS
mos XMKN nfet_01v8 2 0.5 1 {VSS VBN} PDI VSS
mos XMNP nfet_01v8 2 0.9 4 {VSS VBP} VBN VSS
mos XMNPB nfet_01v8 2 0.9 16 {SNP VBP} VBN VSS
mos XMSNP nfet_01v8 4 0.5 2 {VSS SNP} BST VSS
mos XMSNQ nfet_01v8 4 0.5 2 {VSS SNQ} BST VSS
mos XMNQB nfet_01v8 2 0.9 16 {SNQ VBPC} VBN VSS
mos XMNQ nfet_01v8 2 0.9 4 {VSS VBPC} VBN VSS
mos XMNR nfet_01v8 2.1 0.9 4 {VSS IRPL} RG VSS
mos XMKR nfet_01v8 1 0.5 1 {VSS RG} PDI VSS
mos XMNCT nfet_01v8 2 0.5 1 {NCS VBNC} VBNC VSS
mos XMNCB nfet_01v8 1 4 1 {SNU NCS} VBNC VSS
mos XMNCTB nfet_01v8 2 0.5 4 {NCSB VBNC} VBNC VSS
mos XMNCBB nfet_01v8 1 4 4 {SNCR NCSB} VBNC VSS
mos XMSNC nfet_01v8 4 0.5 2 {VSS SNC} BST VSS
mos XMKNC nfet_01v8 1 0.5 1 {VSS VBNC} PDI VSS
mos XMND1 nfet_01v8 1 0.5 1 {VSS PDX} PD VSS
mos XMND2 nfet_01v8 2 0.5 1 {VSS PDI} PDX VSS
mos XMND3 nfet_01v8 1 0.5 1 {VSS PDBI} PDI VSS
mos XMDW nfet_01v8 2 0.5 1 {VSS CAPN} PDI VSS
mos XMNW1 nfet_01v8 1 0.5 1 {VSS BSTX} PDI VSS
mos XMNW2 nfet_01v8 1 0.5 1 {VSS BSTX} CAPN VSS
mos XMNW3 nfet_01v8 1 0.5 1 {VSS BSTB} BSTX VSS
mos XMNW4 nfet_01v8 2 0.5 1 {VSS BST} BSTB VSS
mos XMDH nfet_01v8 2 0.5 1 {VSS CAPH} PDI VSS
mos XMNH1 nfet_01v8 1 0.5 1 {VSS HOLD} CAPH VSS
mos XMNR1 nfet_01v8 4 0.5 1 {VSS PDB} PDI VSS
mos XMNR2 nfet_01v8 4 0.5 1 {VSS PDB} HOLD VSS
set next [channel]

# PMOS
begin_row $next
mos XMH pfet_01v8 10 0.5 4 {VDD VDDG} PDI VDD
mos XMPD1 pfet_01v8 2 0.5 1 {VDD PDX} PD VDD
mos XMPD2 pfet_01v8 4 0.5 1 {VDD PDI} PDX VDD
mos XMPD3 pfet_01v8 2 0.5 1 {VDD PDBI} PDI VDD
mos XMPW1 pfet_01v8 4 0.5 1 {VDD NORM} PDI VDD
mos XMPW2 pfet_01v8 4 0.5 1 {NORM BSTX} CAPN VDD
mos XMPW3 pfet_01v8 2 0.5 1 {VDD BSTB} BSTX VDD
mos XMPW4 pfet_01v8 4 0.5 1 {VDD BST} BSTB VDD
mos XMPH1 pfet_01v8 2 0.5 1 {VDD HOLD} CAPH VDD
mos XMPR1 pfet_01v8 8 0.5 2 {VDD PRN} PDI VDD
mos XMPR2 pfet_01v8 8 0.5 2 {PRN PDB} HOLD VDD
mos XMKI pfet_01v8 1 0.5 1 {VDD IREF} PDBI VDD
mos XMKP pfet_01v8 1 0.5 1 {VDD VBP} PDBI VDD
mos XMKPC pfet_01v8 1 0.5 1 {VDD VBPC} PDBI VDD
mos XMSPN pfet_01v8 8 0.5 2 {VDDG SPN} BSTB VDD
mos XMSPC pfet_01v8 8 0.5 2 {VDDG SPC} BSTB VDD
mos XMSPP pfet_01v8 8 0.5 2 {VDDG SPP} BSTB VDD
mos XMPPB pfet_01v8_lvt 6 1.5 4 {SPP VBP} VBP VDD
mos XMPP pfet_01v8_lvt 6 1.5 1 {VDDG VBP} VBP VDD
mos XMPQT pfet_01v8_lvt 6 0.5 2 {PQS VBPC} VBPC VDD
mos XMPQB pfet_01v8_lvt 5 1 1 {SQU PQS} VBPC VDD
mos XMPQTB pfet_01v8_lvt 6 0.5 8 {PQSB VBPC} VBPC VDD
mos XMPQBB pfet_01v8_lvt 5 1 4 {SPQR PQSB} VBPC VDD
mos XMSPQ pfet_01v8 8 0.5 2 {VDDG SPQ} BSTB VDD
nwell_row
set next [channel]

# IREF COPIES
# Two-finger units in one row, with the four units of each boost copy
# (XMPNB, XMPCB) split about the diode XMPI and a dummy at each end.
begin_row $next
set unit 0
foreach {name drain source} {
    DUMMY VDD VDD
    XMPNB VBN SPN  XMPCB VBNC SPC  XMPNB VBN SPN  XMPCB VBNC SPC
    XMPN VBN VDDG  XMPI IREF VDDG  XMPC VBNC VDDG
    XMPCB VBNC SPC  XMPNB VBN SPN  XMPCB VBNC SPC  XMPNB VBN SPN
    DUMMY VDD VDD
} {
    set gate [expr {$name eq "DUMMY" ? "VDD" : "IREF"}]
    mos ${name}_$unit pfet_01v8_lvt 8 4 2 [list $source $drain] $gate VDD
    incr unit
}
nwell_row
channel

# SPINES
# Nets that reach more than one channel get an m4 spine left of the rows.
set spine_x -1.5
foreach entry $tracks {
    set net [lindex $entry 0]
    lappend net_tracks($net) $entry
}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] < 2} continue
    set ys {}
    foreach entry $net_tracks($net) {lappend ys [lindex $entry 1]}
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$spine_x - 0.3}] [expr {$ymin - 0.3}] [expr {$spine_x + 0.3}] [expr {$ymax + 0.3}]
    set spine($net) $spine_x
    foreach entry $net_tracks($net) {via via3 $spine_x [lindex $entry 1]}
    set spine_x [expr {$spine_x - 1.0}]
}
foreach entry $tracks {
    lassign $entry net y xmin xmax
    if {[info exists spine($net)]} {set xmin $spine($net)}
    if {$xmax - $xmin < 1.0} {set xmax [expr {$xmin + 1.0}]}
    rect m3 [expr {$xmin - 0.3}] [expr {$y - 0.2}] [expr {$xmax + 0.3}] [expr {$y + 0.2}]
}

# LABELS
foreach net {VDD VSS PD IREF PDB VBN VBNC VBP VBPC IRPL BST} {
    set entry [lindex $net_tracks($net) end]
    if {[info exists spine($net)]} {
        set x $spine($net)
        set y [lindex $entry 1]
        set layer m4
    } else {
        lassign $entry - y x
        set layer m3
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# OUTPUT
file mkdir build/layout
cd build/layout
select top cell
writeall force
gds write bias_dist.gds
cd ../..
quit -noprompt
