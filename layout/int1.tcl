# DEVICES
# One line per schematic device, with its total width and fingers. A device of
# more than one part is split into equal instances that a row can interleave.
#   name     kind  w      l    nf parts drain         gate        source
set device_table {
    MSNP     nmos  2      0.3  1  1  VINP          P1          BPP
    MRNP1    nmos  2      0.3  1  1  VREFP         P2P         BPP
    MRNP2    nmos  2      0.3  1  1  VREFN         P2N         BPP
    MTP1     nmos  2      0.2  1  1  TPP           P1E         VCMI
    MTP2     nmos  2      0.2  1  1  TPP           P2E         SUMP
    MSNN     nmos  2      0.3  1  1  VINN          P1          BPN
    MRNN1    nmos  2      0.3  1  1  VREFN         P2P         BPN
    MRNN2    nmos  2      0.3  1  1  VREFP         P2N         BPN
    MTN1     nmos  2      0.2  1  1  TPN           P1E         VCMI
    MTN2     nmos  2      0.2  1  1  TPN           P2E         SUMN
    MSPP     pmos  4      0.3  1  1  VINP          P1B         BPP
    MRPP1    pmos  4      0.3  1  1  VREFP         P2PB        BPP
    MRPP2    pmos  4      0.3  1  1  VREFN         P2NB        BPP
    MSPN     pmos  4      0.3  1  1  VINN          P1B         BPN
    MRPN1    pmos  4      0.3  1  1  VREFN         P2PB        BPN
    MRPN2    pmos  4      0.3  1  1  VREFP         P2NB        BPN
    MREF     pmos  8      2    4  1  IB            IB          VDD
    MTAIL    pmos  22     2    11 1  tail          IB          VDD
    MLEGN    pmos  2      2    1  1  vbn           IB          VDD
    MLEGC    pmos  1      2    1  1  vbnc          IB          VDD
    MDN      nmos  3      8    1  1  vbn           vbn         VSS
    MDNC     nmos  0.3    8    1  1  vbnc          vbnc        VSS
    MLEGP    nmos  1.5    8    1  1  vbpc          vbn         VSS
    MDPC     pmos  0.5    4    1  1  vbpc          vbpc        VDD
    MINP     pmos  48     1    8  2  foldn         SUMN        tail      # halves for ABBA
    MINN     pmos  48     1    8  2  foldp         SUMP        tail      # halves for ABBA
    MTOPP    pmos  12     1    6  1  topp          cmfb        VDD
    MTOPN    pmos  12     1    6  1  topn          cmfb        VDD
    MCASPP   pmos  16     1    2  1  OUTP          vbpc        topp
    MCASPN   pmos  16     1    2  1  OUTN          vbpc        topn
    MCASNP   nmos  36     3    6  1  OUTP          vbnc        foldp
    MCASNN   nmos  36     3    6  1  OUTN          vbnc        foldn
    MSINKP   nmos  33     8    11 1  foldp         vbn         VSS
    MSINKN   nmos  33     8    11 1  foldn         vbn         VSS
    MRTAIL   pmos  4      2    2  1  replica_tail  IB          VDD
    MRINP    pmos  8.7    1    2  1  replica_fold  SUMN        replica_tail
    MRINN    pmos  8.7    1    2  1  replica_fold  SUMP        replica_tail
    MRSINK   nmos  12     8    4  1  replica_fold  vbn         VSS
    MRCAS    nmos  13.1   3    2  1  cmfb          vbnc        replica_fold
    MDTOP    pmos  4.36   1    2  1  replica_top   cmfb        VDD
    MDTOPC   pmos  5.8    1    1  1  cmfb          vbpc        replica_top
    MDMIR    pmos  1      1    1  1  cm_mirror     cm_mirror   VDD
    MMIR     pmos  1      1    1  1  cmfb          cm_mirror   VDD
    MCMPS    nmos  0.3    6    1  1  cm_mirror     sensep      cmp_sense
    MCMPR    nmos  0.3    6    1  1  cmfb          VCMO        cmp_ref
    MCMPD    nmos  0.15   60   1  1  cmp_sense     VDD         cmp_ref
    MCMPT1   nmos  1.2    8    1  1  cmp_sense     vbn         VSS
    MCMPT2   nmos  1.2    8    1  1  cmp_ref       vbn         VSS
    MCMNS    nmos  0.3    6    1  1  cm_mirror     sensen      cmn_sense
    MCMNR    nmos  0.3    6    1  1  cmfb          VCMO        cmn_ref
    MCMND    nmos  0.15   60   1  1  cmn_sense     VDD         cmn_ref
    MCMNT1   nmos  1.2    8    1  1  cmn_sense     vbn         VSS
    MCMNT2   nmos  1.2    8    1  1  cmn_ref       vbn         VSS
    RSENSEP  rppd  0.5    10   1  1  OUTP          -           sensep    # upper head, lower head
    RSENSEN  rppd  0.5    10   1  1  OUTN          -           sensen
}

# ROWS, TOP TO BOTTOM
# The input pair's halves sit ABBA about their common centre. The sense
# resistors sit with the output cascodes and the sense pairs with their
# tails, so that no CMFB node runs the height of the block.
set rows {
    {nmos MSNP MRNP1 MRNP2 MTP1 MTP2 MTN2 MTN1 MRNN2 MRNN1 MSNN RSENSEP MCASNP MCASNN RSENSEN}
    {pmos MSPP MRPP1 MRPP2 MRPN2 MRPN1 MSPN MTOPP MCASPP MCASPN MTOPN MREF MTAIL MRTAIL MRINP
        MINP.1 MINN.1 MINN.2 MINP.2 MRINN MDTOPC MDTOP MDMIR MMIR MLEGN MLEGC MDPC}
    {nmos MRCAS MDN MDNC MLEGP}
    {nmos MSINKP MRSINK}
    {nmos MSINKN MCMPT1 MCMPS MCMPR MCMPT2 MCMNT2 MCMNR MCMNS MCMNT1}
    {nmos MCMPD MCMND}
}

# CAPACITOR ARRAY
# Each group's units are point-symmetric about the centre of the 3 x 4 core.
set cap_nets {
    A {TPP  BPP}
    B {TPN  BPN}
    C {SUMP OUTP}
    D {SUMN OUTN}
}
set cap_core {
    {C A B D}
    {D C C D}
    {D B A C}
}
set cap_size 15.76              ;# 375 fF unit, as in int1_sc

# PITCHES
set track_pitch 1.0             ;# metal3 tracks in a channel
set line_pitch 1.0              ;# metal4 risers
set gap_pitch 1.6               ;# metal4 lines between array columns
set bus_pitch 1.4               ;# metal3 bus under the array
set device_gap 1.0              ;# diffusion to diffusion in a row
set unit_row_gap 1.0            ;# metal5 plates of stacked units

# Tracks go in this order from the row down. The outputs, summing nodes and
# top plates sit nearest their row for short metal2 drops, with a supply
# between the outputs. Nets not named sit at 50.
set rank {OUTP 0 VSS 1 VDD 2 OUTN 3 SUMP 4 TPP 5 VCMI 6 TPN 7 SUMN 8 P2E 9 P1E 10 BPP 11
    VINP 12 VREFP 13 P1 14 P1B 15 P2P 16 P2PB 17 P2N 18 P2NB 19 BPN 20 VINN 21 VREFN 22
    IB 30}

# Nets whose risers keep a free line between them and any other of the set.
set quiet {OUTP OUTN SUMP SUMN TPP TPN BPP BPN}

set ports {VINP VINN VREFP VREFN VCMI OUTP OUTN SUMP SUMN P1 P1B P1E P2E P2P P2PB P2N P2NB
    IB VCMO VDD VSS}

# HELPERS

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc vertical {layer x y0 y1 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc horizontal {layer y x0 x1 {half 0.15}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

# Vias are drawn after every wire, so that no later paint covers a cut.
set vias {}

proc via {level x y} {
    lappend ::vias [list $level $x $y]
}

# The kit's via procedures read the box in internal units.
proc draw_vias {} {
    units internal
    foreach entry $::vias {
        lassign $entry level x y
        set half [expr {$level == 5 ? 0.31 : 0.1}]
        box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
            [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
        sg13g2::via${level}_draw
    }
    units microns
}

proc layer_box {cell layers} {
    load $cell
    select top cell
    select clear
    select area $layers
    set found [select bbox]
    load int1
    return $found
}

proc place {part fx fy x y} {
    set instance [dict get $::parts $part instance]
    lassign [dict get $::parts $part bbox] bx0 by0
    select cell $instance
    move to [snap [expr {$x - $fx + $bx0}]]um [snap [expr {$y - $fy + $by0}]]um
    select clear
}

# terminals bound for a channel
set drops {}

proc drop {channel net x y} {
    lappend ::drops [list $channel $net $x $y]
}

proc by_rank {a b} {
    set ra [expr {[dict exists $::rank $a] ? [dict get $::rank $a] : 50}]
    set rb [expr {[dict exists $::rank $b] ? [dict get $::rank $b] : 50}]
    if {$ra != $rb} {return [expr {$ra - $rb}]}
    return [string compare $a $b]
}

set track_span {}

proc reach {channel net x} {
    global track_span
    set span [list $x $x]
    if {[dict exists $track_span $channel $net]} {
        lassign [dict get $track_span $channel $net] x0 x1
        set span [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
    dict set track_span $channel $net $span
}

drc off
load int1

# DEVICE GENERATION
# Parts are drawn apart and measured in their own cells, because Magic refuses
# an identical cell placed on top of another.
set parts {}
set spare_x 0
foreach line [split $device_table "\n"] {
    set line [lindex [split $line "#"] 0]
    if {[llength $line] < 9} continue
    lassign $line name kind w l nf count drain gate source
    for {set i 1} {$i <= $count} {incr i} {
        set part [expr {$count > 1 ? "$name.$i" : $name}]
        set instance [string map {. _} $part]
        box values ${spare_x}um 500um ${spare_x}um 500um
        set spare_x [expr {$spare_x + 100}]
        set fingers [expr {$nf / $count}]
        if {$kind eq "rppd"} {
            magic::gencell sg13g2::rppd $instance w $w l $l guard 0 bar 0
            set contact_types pc
        } else {
            magic::gencell sg13g2::sg13_lv_$kind $instance w [expr {$w / $nf}] l $l \
                nf $fingers guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 \
                conn_gates [expr {$fingers > 1}] gate_ring 0 doports 0
            set contact_types [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
        }
        set cell [instance list celldef $instance]
        load $cell
        select top cell
        set bbox [box values]
        load int1
        dict set parts $part [dict create instance $instance kind $kind fingers $fingers \
            drain $drain gate $gate source $source bbox $bbox \
            contacts [layer_box $cell $contact_types] \
            gates [expr {$kind eq "rppd" ? {} : [layer_box $cell pc]}]]
    }
}

# DEVICE ROWS
# Contact columns rise to a via1 above the part and gates leave to a via1 at
# its left. Every terminal then runs down on metal2 to its net's metal3 track
# in the channel under the row.
set array_bottom 0.0
set bus_nets {TPP SUMP OUTP BPP VSS BPN OUTN SUMN TPN}
set bus_top [expr {$array_bottom - 1.0}]
set x_start 0.0
set cursor_y [expr {$bus_top - [llength $bus_nets] * $bus_pitch - 1.0}]
set row_nets {}
set channel_tops {}
set row_index 0

foreach row $rows {
    set row_kind [lindex $row 0]
    set members [lrange $row 1 end]

    set height 0.0
    foreach part $members {
        lassign [dict get $parts $part contacts] cx0 cy0 cx1 cy1
        lassign [dict get $parts $part bbox] bx0 by0 bx1 by1
        set height [expr {max($height, max($by1, $cy1 + 0.6) - $cy0)}]
    }
    set baseline [snap [expr {$cursor_y - $height}]]
    set x [expr {$x_start + 1.4}]
    set lowest $baseline
    set highest $baseline
    set nets {}

    foreach part $members {
        set info [dict get $parts $part]
        lassign [dict get $info contacts] cx0 cy0 cx1 cy1
        lassign [dict get $info bbox] bx0 by0 bx1 by1
        set left [expr {$x + $device_gap}]
        set shift_x [expr {$left + 0.07 - $cx0}]
        set shift_y [expr {$baseline - $cy0}]
        place $part $cx0 $cy0 [expr {$left + 0.07}] $baseline
        set highest [expr {max($highest, $by1 + $shift_y)}]
        dict with info {}

        # rppd heads carry via1 and metal2 from the kit's cell. The upper
        # head's drop steps right to clear the lower head.
        if {$kind eq "rppd"} {
            set xc [expr {($cx0 + $cx1) / 2 + $shift_x}]
            set y_low [expr {$cy0 + 0.08 + $shift_y}]
            set y_high [expr {$cy1 - 0.08 + $shift_y}]
            horizontal m2 $y_high $xc [expr {$xc + 0.8}]
            drop $row_index $source $xc $y_low
            drop $row_index $drain [expr {$xc + 0.8}] $y_high
            lappend nets $source $drain
            set x [expr {$xc + 1.1}]
            continue
        }

        # source and drain columns
        set pitch [expr {($cx1 - $cx0 - 0.16) / $fingers}]
        set y_via [expr {$cy1 + $shift_y + 0.4}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xk [expr {$cx0 + 0.08 + $k * $pitch + $shift_x}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            rect m1 [expr {$xk - 0.13}] [expr {$cy1 + $shift_y - 0.1}] [expr {$xk + 0.13}] $y_via
            rect m1 [expr {$xk - 0.15}] [expr {$y_via - 0.15}] [expr {$xk + 0.15}] \
                [expr {$y_via + 0.15}]
            via 1 $xk $y_via
            drop $row_index $net $xk $y_via
            lappend nets $net
        }

        # gate
        lassign $gates gx0 gy0 gx1 gy1
        set gx0 [expr {$gx0 + $shift_x}]
        set y_gate [expr {($gy0 + $gy1) / 2 + $shift_y}]
        set y_leave [expr {$y_gate - 0.4}]
        set x_gate [expr {$left - 0.6}]
        rect m1 $gx0 [expr {$y_leave - 0.08}] [expr {$gx0 + 0.16}] $y_gate
        rect m1 [expr {$x_gate - 0.15}] [expr {$y_leave - 0.08}] [expr {$gx0 + 0.16}] \
            [expr {$y_leave + 0.08}]
        rect m1 [expr {$x_gate - 0.15}] [expr {$y_leave - 0.15}] [expr {$x_gate + 0.15}] \
            [expr {$y_leave + 0.15}]
        via 1 $x_gate $y_leave
        drop $row_index $gate $x_gate $y_leave
        lappend nets $gate
        set lowest [expr {min($lowest, $y_leave)}]
        set x [expr {$cx1 + $shift_x + 0.07}]
    }
    set row_end [expr {$x + 0.6}]

    # body ties
    set y_tap [snap [expr {$lowest - 0.6}]]
    set x_tap [expr {$x_start + 0.5}]
    if {$row_kind eq "pmos"} {
        set body VDD
        rect nwell [expr {$x_tap - 0.6}] [expr {$y_tap - 0.5}] [expr {$row_end + 0.6}] $highest
        set tap nsd
    } else {
        set body VSS
        set tap psd
    }
    rect $tap [expr {$x_tap - 0.15}] [expr {$y_tap - 0.15}] $row_end [expr {$y_tap + 0.15}]
    rect [expr {$tap eq "nsd" ? "nsc" : "psc"}] [expr {$x_tap - 0.08}] [expr {$y_tap - 0.08}] \
        [expr {$row_end - 0.07}] [expr {$y_tap + 0.08}]
    rect m1 [expr {$x_tap - 0.15}] [expr {$y_tap - 0.15}] [expr {$row_end - 0.02}] \
        [expr {$y_tap + 0.15}]
    via 1 $x_tap $y_tap
    drop $row_index $body $x_tap $y_tap
    lappend nets $body

    set nets [lsort -unique $nets]
    dict set row_nets $row_index $nets
    dict set channel_tops $row_index [expr {$y_tap - 0.8}]
    set cursor_y [expr {$y_tap - 0.8 - [llength $nets] * $track_pitch - 1.0}]
    incr row_index
}

# CAPACITOR ARRAY
# Core columns 1 and 2 share the lines of the gap between them, as do columns 3
# and 4; the other gaps are bare. The lines run down to a metal3 bus under the
# array. Units left of a gap leave it higher than units right of it, so that
# their metal5 stubs never meet. Dummies have both plates on VSS, so that LVS
# drops them as shorted.
box values 0um 800um 0um 800um
magic::gencell sg13g2::cap_cmim CUNIT w $cap_size l $cap_size
set unit_cell [instance list celldef CUNIT]
select cell CUNIT
delete
load int1

# lines of each routing gap, left to right
set line_order {OUTP SUMP TPP BPP VSS BPN TPN SUMN OUTN}
set gap_lines {}
foreach {gap columns} {2 {1 2} 4 {3 4}} {
    set nets {}
    foreach core_row $cap_core {
        foreach c $columns {
            lappend nets {*}[dict get $cap_nets [lindex $core_row [expr {$c - 1}]]]
        }
    }
    set lines {}
    foreach line $line_order {
        if {$line in $nets || $line eq "VSS"} {lappend lines $line}
    }
    dict set gap_lines $gap $lines
}
set most_lines [tcl::mathfunc::max {*}[lmap {gap lines} $gap_lines {llength $lines}]]

# A routing gap holds its lines, with room for a TopVia1 pad and 0.6 um of
# metal5 space at each side.
set unit [expr {$cap_size + 1.2}]
set route_gap [expr {3.5 + ($most_lines - 1) * $gap_pitch}]
set unit_step_y [expr {$unit + $unit_row_gap}]
set column_x {}
set x [expr {$x_start + 2.0}]
for {set c 0} {$c <= 5} {incr c} {
    if {$c > 0} {
        set x [expr {$x + $unit + ([dict exists $gap_lines $c] ? $route_gap : $unit_row_gap)}]
    }
    dict set column_x $c $x
}

set line_x {}
set line_top {}
dict for {gap lines} $gap_lines {
    set k 0
    foreach line $lines {
        dict set line_x $gap $line [expr {[dict get $column_x $gap] - $route_gap + 1.75 + \
            $k * $gap_pitch}]
        incr k
    }
}

proc line_reach {gap line y} {
    global line_top
    if {![dict exists $line_top $gap $line] || [dict get $line_top $gap $line] < $y} {
        dict set line_top $gap $line $y
    }
}

for {set r 0} {$r <= 4} {incr r} {
    for {set c 0} {$c <= 5} {incr c} {
        set ux [dict get $column_x $c]
        set uy [expr {$array_bottom + (4 - $r) * $unit_step_y}]
        box values ${ux}um ${uy}um ${ux}um ${uy}um
        getcell $unit_cell

        # side of exit
        if {$c % 2} {
            set edge [expr {$ux + $unit}]
            set out 1
            set gap [expr {$c + 1}]
            set y_top [expr {$uy + 12.0}]
            set y_bottom [expr {$uy + 5.0}]
        } else {
            set edge $ux
            set out -1
            set gap $c
            set y_top [expr {$uy + 10.0}]
            set y_bottom [expr {$uy + 3.0}]
        }

        # top plate out through TopVia1
        set x_via [expr {$edge + $out * 0.91}]
        rect m6 [expr {$edge + $out * 1.54}] [expr {$y_top - 0.82}] [expr {$edge - $out * 1.4}] \
            [expr {$y_top + 0.82}]
        via 5 $x_via $y_top

        # dummy ring
        if {$r == 0 || $r == 4 || $c == 0 || $c == 5} {
            rect m5 [expr {$edge + $out * 1.22}] [expr {$y_top - 0.3}] \
                [expr {$edge - $out * 0.05}] [expr {$y_top + 0.3}]
            if {($r == 0 || $r == 4) && $c > 0} {
                rect m5 [expr {[dict get $column_x [expr {$c - 1}]] + $unit - 0.05}] \
                    [expr {$uy + 7.5}] [expr {$ux + 0.05}] [expr {$uy + 8.5}]
                if {[dict exists $gap_lines $c]} {
                    via 4 [dict get $line_x $c VSS] [expr {$uy + 8.0}]
                    line_reach $c VSS [expr {$uy + 8.0}]
                }
            }
            if {($c == 0 || $c == 5) && $r > 0} {
                rect m5 [expr {$ux + 8.0}] [expr {$uy + $unit - 0.05}] \
                    [expr {$ux + 9.0}] [expr {$uy + $unit_step_y + 0.05}]
            }
            continue
        }

        lassign [dict get $cap_nets [lindex $cap_core [expr {$r - 1}] [expr {$c - 1}]]] top bottom
        set x_top [dict get $line_x $gap $top]
        horizontal m5 $y_top $x_top $x_via 0.25
        via 4 $x_top $y_top
        line_reach $gap $top $y_top

        # bottom plate
        set x_bottom [dict get $line_x $gap $bottom]
        rect m5 [expr {$x_bottom + $out * 0.2}] [expr {$y_bottom - 0.25}] \
            [expr {$edge - $out * 0.05}] [expr {$y_bottom + 0.25}]
        via 4 $x_bottom $y_bottom
        line_reach $gap $bottom $y_bottom
    }
}

# CHANNELS AND RISERS
# Channel -1 is the bus under the array. A net in more than one channel gets a
# metal4 riser, placed below.
set track_y {}
set k 0
foreach net $bus_nets {
    dict set track_y -1 $net [expr {$bus_top - 0.15 - $k * $bus_pitch}]
    incr k
}
dict for {row nets} $row_nets {
    set k 0
    foreach net [lsort -command by_rank $nets] {
        dict set track_y $row $net [expr {[dict get $channel_tops $row] - 0.15 - $k * $track_pitch}]
        incr k
    }
}

foreach entry $drops {
    lassign $entry row net x y
    set y_track [dict get $track_y $row $net]
    vertical m2 $x $y $y_track
    via 2 $x $y_track
    reach $row $net $x
}

set taken {}
dict for {gap lines} $line_x {
    dict for {net x} $lines {
        set y_track [dict get $track_y -1 $net]
        vertical m4 $x [dict get $line_top $gap $net] $y_track
        via 3 $x $y_track
        reach -1 $net $x
        lappend taken [list $x $y_track [dict get $line_top $gap $net] $net]
    }
}

set channels_of {}
dict for {channel nets} $track_y {
    dict for {net y} $nets {dict lappend channels_of $net $channel}
}

# RISERS
# Each riser stands where it adds the least track to its channels, on a free
# line. Quiet nets go first and keep a spare line from each other.
proc riser_cost {net x} {
    set cost 0.0
    foreach channel [dict get $::channels_of $net] {
        lassign [dict get $::track_span $channel $net] x0 x1
        set cost [expr {$cost + max(0.0, $x0 - $x) + max(0.0, $x - $x1)}]
    }
    return $cost
}

proc riser_free {net x y0 y1} {
    foreach entry $::taken {
        lassign $entry xo yo0 yo1 other
        if {$yo1 < $y0 - 1.0 || $yo0 > $y1 + 1.0} continue
        set gap [expr {$net in $::quiet && $other in $::quiet ? 2 : 1}]
        if {abs($x - $xo) < $gap * $::line_pitch - 0.01} {return 0}
    }
    return 1
}

set riser_nets {}
foreach net [lsort -command by_rank [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] < 2} continue
    if {$net in $quiet} {set riser_nets [linsert $riser_nets 0 $net]} else {lappend riser_nets $net}
}
set riser_x {}
foreach net $riser_nets {
    set ys [lmap channel [dict get $channels_of $net] {dict get $track_y $channel $net}]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    set best {}
    for {set x [expr {$x_start - 20.0}]} {$x < $x_start + 200.0} \
        {set x [expr {$x + $line_pitch / 2}]} {
        if {![riser_free $net $x $y0 $y1]} continue
        set cost [riser_cost $net $x]
        if {$best eq {} || $cost < [lindex $best 1]} {set best [list $x $cost]}
    }
    set x [snap [lindex $best 0]]
    dict set riser_x $net $x
    lappend taken [list $x $y0 $y1 $net]
    foreach channel [dict get $channels_of $net] {
        via 3 $x [dict get $track_y $channel $net]
        reach $channel $net $x
    }
    vertical m4 $x $y0 $y1
}

dict for {channel nets} $track_span {
    dict for {net span} $nets {
        lassign $span x0 x1
        horizontal m3 [dict get $track_y $channel $net] $x0 [expr {max($x1, $x0 + 0.3)}]
    }
}

# PORTS
# top of the riser, or the net's one track
set index 1
foreach net $ports {
    set channels [dict get $channels_of $net]
    if {[dict exists $riser_x $net]} {
        set x [dict get $riser_x $net]
        set y [tcl::mathfunc::max {*}[lmap channel $channels {dict get $track_y $channel $net}]]
        set layer m4
    } else {
        set x [lindex [dict get $track_span $channels $net] 0]
        set y [dict get $track_y $channels $net]
        set layer m3
    }
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
draw_vias
select top cell
puts "int1: [box values]"
gds write int1.gds
quit -noprompt
