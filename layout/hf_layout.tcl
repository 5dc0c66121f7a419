# hurdleflash layout: the tile (hf_tile: four hf_slice of hf_clkgate, hf_tailbuf, hf_srlatch,
# hf_strongarm and the sampling gates hf_tgmux, hf_tgtap of hf_bootsw) and the ladder segment
# (hf_ladder_seg), drawn with the kit's device procedures and plain paint.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hf_layout.tcl
# Writes build/layout/CELL.gds and CELL.mag (HF_LAYOUT_OUT overrides the folder).
#
# Style shared by every block, and kept by the slice:
#   VSS rail on met1 at the bottom (ptap under it), VDD rail on met1 at the top (ntap, nwell).
#   Devices in rows, one device a column; source/drain strips and the offset gate pad drop a
#   met2 stub to a met3 track in the channel between rows; met2 jumpers join a net's tracks.
#   The right half of a mirrored block is drawn flipped (drain east, gate pad east).
#   Logic cells share one row: 12.1 um, VSS 0-0.6, nfets at 2.1, tracks 3.6-7.1, pfets at 9.4,
#   nwell from 7.6, so hf_clkgate, hf_tailbuf and hf_srlatch abut on their rails.
#   Between blocks: met4 verticals and met3 runs; met4 is free of the blocks but for the MIMs.
#
# Slice floorplan (108.0 x 26.0 um, a 6.2 um bus margin west and 2.0 east; tile = four slices
# stacked, with its tap resistors in a 6.0 um east margin, 120.2 x 104.0 um, ladder segment
# east of it):
#   y 12.1-26.0  [hf_tgmux 47.4 | hf_strongarm 13.2 | hf_tgtap 47.4, mirrored], upside down
#   y 0-12.1     [hf_clkgate 16.0 | hf_tailbuf 8.6 | fill | hf_srlatch 8.4 under the strongarm]
#   VDD shared at 12.1, VSS at 0 and 26.0.  Each gate cell holds its 7.4 x 7.4 hold MIM next
#   to the strongarm; HP enters the strongarm's INP track from the west, HN its INN track from
#   the east, with equal wire.  The three bootstrapped gates of a slice are one cell,
#   hf_bootsw; the VDD n-well is kept 1.27 um from its wells W and T.

set out [expr {[info exists env(HF_LAYOUT_OUT)] ? $env(HF_LAYOUT_OUT) : "build/layout"}]
file mkdir $out
snap internal

# ---- primitives -------------------------------------------------------------------------

proc q {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# via1 pads: tall on a source/drain strip, wide on a gate pad
proc v1 {x y {wide 0}} {
    if {$wide} { set hx 0.16; set hy 0.13 } else { set hx 0.13; set hy 0.16 }
    rect m1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect m2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc v2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc m2v {x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect m2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
}

# ---- tracks: a net's met3 run at a hand-picked height, from its leftmost to rightmost drop --

# widen the run of net at height y in the global array tracks to reach x
proc track_extend {tracks net y x} {
    upvar #0 $tracks TA
    set k "$net,[q $y]"
    if {[info exists TA($k)]} {
        lassign $TA($k) a b
        set TA($k) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set TA($k) [list $x $x]
    }
}
proc track_add {net y x} { track_extend TR $net $y $x }

proc tracks_draw {} {
    global TR
    foreach k [array names TR] {
        lassign [split $k ,] net y
        lassign $TR($k) a b
        # met3 minimum area
        if {$b - $a < 0.4} { set m [expr {($a + $b) / 2.0}]; set a [expr {$m-0.2}]; set b [expr {$m+0.2}] }
        rect m3 [expr {$a-0.17}] [expr {$y-0.17}] [expr {$b+0.17}] [expr {$y+0.17}]
    }
    array unset TR
}

# Terminal T (D, S or G) of a device carried on met2 to height Y; returns the drop's x.
proc drop {dev t y} {
    global DV
    set d $DV($dev)
    set x0 [dict get $d x]; set y0 [dict get $d y]
    if {$t eq "G"} {
        set xg [dict get $d G]
        set yp [expr {$y > $y0 ? $y0 + [dict get $d gy] : $y0 - [dict get $d gy]}]
        rect m1 [expr {min($x0,$xg)-0.145}] [expr {$yp-0.115}] [expr {max($x0,$xg)+0.145}] [expr {$yp+0.115}]
        v1 $xg $yp 1
        set x $xg; set ys $yp
    } else {
        set x [dict get $d $t]; set ys $y0
        v1 $x $ys
    }
    m2v $x $ys $y
    return $x
}

# met1 tracks (hf_bootsw: its MIM covers the track band, so met3 stays out of it)
proc con1 {dev t net y {rail 0}} {
    set x [drop $dev $t $y]
    v1 $x $y
    if {!$rail} { track1_add $net $y $x }
}
proc track1_add {net y x} { track_extend TR1 $net $y $x }
proc tracks1_draw {} {
    global TR1
    foreach k [array names TR1] {
        lassign [split $k ,] net y
        lassign $TR1($k) a b
        rect m1 [expr {$a-0.17}] [expr {$y-0.14}] [expr {$b+0.17}] [expr {$y+0.14}]
    }
    array unset TR1
}

# ---- devices ----------------------------------------------------------------------------

# One cell for each device size, drawn once by the kit's procedure, centred on its origin.
proc devcell {type w l} {
    global CUR
    set name [string map {. p} "hf_${type}_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 1]]
        sky130::sky130_fd_pr__${type}_draw $p
        # poly contact pads grown to the met1 minimum area
        set gy [expr {$w / 2.0 + ([string match pfet* $type] ? 0.32 : 0.275)}]
        rect m1 -0.185 [expr {$gy-0.115}] 0.185 [expr {$gy+0.115}]
        rect m1 -0.185 [expr {-$gy-0.115}] 0.185 [expr {-$gy+0.115}]
        load $CUR
    }
    return $name
}

# One nf = 1 device at (x, y), both poly contacts drawn; records its terminals.
# The gate drop sits beside the drain, or beside the source with gs = 1: a gate drop beside
# its own drain runs the column's height 0.2 um from it and doubles that coupling as Miller
# charge at every edge, so the clocked cells put it beside the source, where the next
# column's drain is in phase with it (a chain) or quiet.
proc mos {name type x y w l {flip 0} {gs 0}} {
    global DV
    set c [devcell $type $w $l]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $c child 0 0
    set dx [expr {$l / 2.0 + 0.145}]
    set gpc [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set s [expr {$flip ? 1 : -1}]
    set sg [expr {$gs ? -$s : $s}]
    set DV($name) [dict create x $x y $y \
        D [expr {$x + $s * $dx}] S [expr {$x - $s * $dx}] \
        G [expr {$x + $sg * ($dx + 0.48)}] gy [expr {$w / 2.0 + $gpc}]]
}

# Drop terminal T (D, S or G) of a device onto the met3 track of NET at height Y,
# or onto a met1 rail (rail 1).
proc con {dev t net y {rail 0}} {
    set x [drop $dev $t $y]
    if {$rail} {
        v1 $x $y
    } else {
        v2 $x $y
        track_add $net $y $x
    }
}

# met2 jumper between two tracks of one net
proc jump {net x y1 y2} {
    m2v $x $y1 $y2
    v2 $x $y1; v2 $x $y2
    track_add $net $y1 $x; track_add $net $y2 $x
}

# ---- rails and pins ---------------------------------------------------------------------

# VSS rail [0, 0.6] over a ptap; VDD rail [h-0.6, h] over an ntap in an nwell from ynw up.
proc rails {x1 x2 h ynw} {
    rect m1 $x1 0 $x2 0.6
    rect psd [expr {$x1+0.1}] 0.07 [expr {$x2-0.1}] 0.53
    rect psc [expr {$x1+0.25}] 0.215 [expr {$x2-0.25}] 0.385
    rect li [expr {$x1+0.17}] 0.13 [expr {$x2-0.17}] 0.47
    rect mcon [expr {$x1+0.25}] 0.215 [expr {$x2-0.25}] 0.385
    set yc [expr {$h - 0.3}]
    rect nwell $x1 $ynw $x2 [expr {$h + 0.12}]
    rect m1 $x1 [expr {$h-0.6}] $x2 $h
    rect nsd [expr {$x1+0.2}] [expr {$yc-0.23}] [expr {$x2-0.2}] [expr {$yc+0.23}]
    rect nsc [expr {$x1+0.25}] [expr {$yc-0.085}] [expr {$x2-0.25}] [expr {$yc+0.085}]
    rect li [expr {$x1+0.17}] [expr {$yc-0.17}] [expr {$x2-0.17}] [expr {$yc+0.17}]
    rect mcon [expr {$x1+0.25}] [expr {$yc-0.085}] [expr {$x2-0.25}] [expr {$yc+0.085}]
}

set PORTIDX 0
proc pin {name layer x y} {
    global PORTIDX
    box values [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
    label $name c $layer
    port make [incr PORTIDX]
}

proc newcell {name} {
    global PORTIDX DV CUR
    set PORTIDX 0
    set CUR $name
    array unset DV
    array unset TR1
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
}

proc savecell {name} {
    global out
    tracks_draw
    tracks1_draw
    select top cell
    set here [pwd]
    cd $out
    writeall force
    gds write $name
    cd $here
}

# ---- logic row: VSS 0..0.6, nfets at 2.1, six tracks 3.6..7.1, pfets at 9.4, VDD to 12.1 -----

set LH 12.1
set YN 2.1
set YP 9.4
proc t {k} { return [expr {3.6 + 0.7 * $k}] }

# inverter column: pfet over nfet, shared gate column, shared drain column
proc inv {tag x wp wn in outn tin tout {flip 0} {gs 0} {l 0.15}} {
    global YN YP LH
    mos p$tag pfet_01v8 $x $YP $wp $l $flip $gs
    mos n$tag nfet_01v8 $x $YN $wn $l $flip $gs
    con p$tag S VDD [expr {$LH-0.3}] 1
    con n$tag S VSS 0.3 1
    con p$tag G $in [t $tin]
    con n$tag G $in [t $tin]
    con p$tag D $outn [t $tout]
    con n$tag D $outn [t $tout]
}

# ---- hf_tailbuf: CLKS -> C1 -> C2 -> C3 -> CLKD ---------------------------------------

newcell hf_tailbuf
# sizes as in hf_slice.spice; the last inverter in two columns of 3.0/1.5, the second stage's
# l = 0.3 in a column 1.9 um from its neighbours
# Gate drops beside the sources: each stage's input runs beside the next stage's output, in
# phase, and the last two columns share one C3 drop between their sources; no two tracks of
# one stage's input and output are adjacent. With each gate beside its own drain and the
# tracks alternating at 2 and 3, CLKS, C1, C2, C3 and CLKD carried 4.8 fF between
# complements (tile_power bench, extracted).
inv 1 1.5 0.84 0.42 CLKS C1 3 1 0 1
inv 2 3.4 1.26 0.63 C1 C2 1 5 0 1 0.3
inv 3 5.3 2.0 1.0 C2 C3 5 0 0 1
inv 4 6.7 3.0 1.5 C3 CLKD 0 3 0 1
inv 5 8.1 3.0 1.5 C3 CLKD 0 3 1 1
track_add CLKS [t 3] 0.3
track_add CLKD [t 3] 9.3
rails 0 9.6 $LH 7.6
# the 3.0 um pfets' wells reach below the row's: one well under both
rect nwell 0 7.3 9.6 7.6
pin VDD m1 5.3 [expr {$LH-0.3}]
pin VSS m1 5.3 0.3
pin CLKS m3 0.3 [t 3]
pin CLKD m3 9.3 [t 3]
savecell hf_tailbuf

# ---- hf_srlatch: NAND pair and output inverter ------------------------------------------
# tracks: 0 N1 N2, 1 QI (west) and Q (east), 3 QB, 5 SN RN (on top, so the outputs'
# verticals from the strongarm stop there and cross no latch track); QI and QB one track
# apart: side by side their 2.3 fF slowed the flip by 0.18 ns (decision bench, extracted)

newcell hf_srlatch
set x {1.5 2.9 4.3 5.7 7.1}
proc col {i} { global x; return [lindex $x $i] }
foreach {tag i wp wn} {P1 0 0.84 0.84 P2 1 0.42 0.84 P4 2 0.42 0.84 P3 3 0.84 0.84 PO 4 2.0 1.0} {
    mos M$tag pfet_01v8 [col $i] $YP $wp 0.15
    mos MN[string range $tag 1 end] nfet_01v8 [col $i] $YN $wn 0.15
    con M$tag S VDD [expr {$LH-0.3}] 1
}
con MP1 G SN [t 5];  con MN1 G SN [t 5];  con MP1 D QI [t 1];  con MN1 D N1 [t 0]
con MN1 S VSS 0.3 1
con MP2 G QB [t 3];  con MN2 G QB [t 3];  con MP2 D QI [t 1];  con MN2 D QI [t 1]
con MN2 S N1 [t 0]
con MP4 G QI [t 1];  con MN4 G QI [t 1];  con MP4 D QB [t 3];  con MN4 D QB [t 3]
con MN4 S N2 [t 0]
con MP3 G RN [t 5];  con MN3 G RN [t 5];  con MP3 D QB [t 3];  con MN3 D N2 [t 0]
con MN3 S VSS 0.3 1
con MPO G QB [t 3];  con MNO G QB [t 3];  con MPO D Q [t 1];   con MNO D Q [t 1]
con MNO S VSS 0.3 1
track_add Q [t 1] 8.0
# SN and RN reach the strongarm outputs' verticals (x 1.3 and 4.5): 0.5 um each
track_add SN [t 5] 1.3;  track_add RN [t 5] 4.5
rails 0 8.4 $LH 7.6
pin VDD m1 4.2 [expr {$LH-0.3}]
pin VSS m1 4.2 0.3
pin SN m3 1.3 [t 5]
pin RN m3 4.5 [t 5]
pin Q m3 7.6 [t 1]
savecell hf_srlatch

# ---- hf_clkgate: enable latch and AND ---------------------------------------------------
# tracks: 0 N1 N2 N3, 1 CLKN, 2 CLK, 3 EN ENL CLKS, 4 ENB, 5 P1 P2 GN

newcell hf_clkgate
set x {1.5 2.9 4.3 5.7 7.1 8.5 10.5 11.9 13.3 14.7}
# Columns 0, 8 and 9 have their gate drops beside the sources: CLK at 0.8 between the pin
# and column 0's source (1.65 fF of CLK on CLKN beside its drain, in all four slices of a
# tile), and one GN drop between the sources of the two output columns (2.6 fF on CLKS
# beside the drains; tile_power bench, extracted).
foreach {i wp wn} {0 0.84 0.42 1 0.42 0.42 2 0.42 0.42 3 0.42 0.42 4 0.42 0.42 5 0.42 0.42
                   6 0.84 0.84 7 0.84 0.84 8 2.0 1.0 9 2.0 1.0} {
    set gs [expr {$i == 0 || $i >= 8}]
    mos P$i pfet_01v8 [col $i] $YP $wp 0.15 [expr {$i == 0 || $i == 9}] $gs
    mos N$i nfet_01v8 [col $i] $YN $wn 0.15 [expr {$i == 0 || $i == 5 || $i == 9}] $gs
}
# clock phases
con P0 G CLK [t 2];  con N0 G CLK [t 2];  con P0 D CLKN [t 1]; con N0 D CLKN [t 1]
con P0 S VDD [expr {$LH-0.3}] 1;  con N0 S VSS 0.3 1
# clocked input inverter
con P1 G EN [t 3];   con N1 G EN [t 3];   con P1 D P1 [t 5];   con N1 D N1 [t 0]
con P1 S VDD [expr {$LH-0.3}] 1;  con N1 S VSS 0.3 1
con P2 G CLK [t 2];  con N2 G CLKN [t 1]; con P2 D ENB [t 4];  con N2 D ENB [t 4]
con P2 S P1 [t 5];   con N2 S N1 [t 0]
# latch output and keeper
con P3 G ENB [t 4];  con N3 G ENB [t 4];  con P3 D ENL [t 3];  con N3 D ENL [t 3]
con P3 S VDD [expr {$LH-0.3}] 1;  con N3 S VSS 0.3 1
con P4 G ENL [t 3];  con N4 G ENL [t 3];  con P4 D P2 [t 5];   con N4 D N2 [t 0]
con P4 S VDD [expr {$LH-0.3}] 1;  con N4 S VSS 0.3 1
con P5 G CLKN [t 1]; con N5 G CLK [t 2];  con P5 D ENB [t 4];  con N5 D ENB [t 4]
con P5 S P2 [t 5];   con N5 S N2 [t 0]
# AND: NAND and output inverter
con P6 G CLK [t 2];  con N6 G CLK [t 2];  con P6 D GN [t 5];   con N6 D GN [t 5]
con P6 S VDD [expr {$LH-0.3}] 1;  con N6 S N3 [t 0]
con P7 G ENL [t 3];  con N7 G ENL [t 3];  con P7 D GN [t 5];   con N7 D N3 [t 0]
con P7 S VDD [expr {$LH-0.3}] 1;  con N7 S VSS 0.3 1
con P8 G GN [t 5];   con N8 G GN [t 5];   con P8 D CLKS [t 3]; con N8 D CLKS [t 3]
con P8 S VDD [expr {$LH-0.3}] 1;  con N8 S VSS 0.3 1
# output 4/2 in two columns
con P9 G GN [t 5];   con N9 G GN [t 5];   con P9 D CLKS [t 3]; con N9 D CLKS [t 3]
con P9 S VDD [expr {$LH-0.3}] 1;  con N9 S VSS 0.3 1
track_add CLKS [t 3] 15.2
rails 0 16.0 $LH 7.6
pin VDD m1 8.0 [expr {$LH-0.3}]
pin VSS m1 8.0 0.3
pin CLK m3 0.8 [t 2]
pin EN m3 2.2 [t 3]
pin CLKS m3 15.2 [t 3]
savecell hf_clkgate

# ---- hf_strongarm: mirrored about x = 0 -------------------------------------------------
# row A (y 3.9): dummy, M1a, M2a, M0, M2b, M1b, dummy; input pair split ABBA
# row B (y 7.6): M3, M4 cross-coupled nfets; row C (y 12.1): M9 M7 M5 | M6 M8 M10
# tracks: below A 1.0 INN, 1.7 TAIL, 2.4 INP; A-B 5.4 DP, 6.1 CLK, 6.8 DN;
#         B-C 8.8 OUTN, 9.5 OUTP, 10.2 DP DN, 10.9 CLK
# OUTN and OUTP side by side carry 2.3 fF between them, mostly the cross-coupled devices'
# gate drops beside their drains.  Two other routes were worse (decision bench, extracted
# tile, ss_1v7_m40): CLK between the outputs put 0.5 fF more clock on OUTN than on OUTP and
# flipped 6 mV decisions; gate drops beside the sources cut the coupling to 1.4 fF but left
# 0.16 fF more clock on OUTN, and one slice's rising decision took 4.27 ns.
# The 10.9 CLK track in two halves, none of it over the outputs, gave 3.59 ns but 0.40 fF of
# clock on OUTN against 0.25 on OUTP (falls 0.25 ns slower than rises); a CLK stub over OUTP
# that matched them (0.43, 0.49) gave 3.66 ns.  The full track matches them (0.64, 0.66).
# TAIL between the inputs, CLK between DP and DN (both spanning the pair) and away from
# OUTP: each couples to both sides alike.  CLK beside DP and OUTP alone flipped the 6 mV
# decisions (decision bench, extracted tile, ss_1v7_m40).

newcell hf_strongarm
set SH 13.9
set yA 3.9; set yB 7.6; set yC 12.1
foreach {n xx f} {DL -5.1 0 M1a -3.325 0 M2a -1.6 0 M2b 1.6 1 M1b 3.325 1 DR 5.1 1} {
    mos $n nfet_01v8_lvt $xx $yA 2.1 0.25 $f
}
mos M0 nfet_01v8 0 $yA 4.0 0.15 1
mos M3 nfet_01v8 -0.675 $yB 1.0 0.2
mos M4 nfet_01v8 0.675 $yB 1.0 0.2 1
foreach {n xx w l f} {M9 -3.5 0.6 0.15 0 M7 -2.1 0.6 0.15 0 M5 -0.675 1.0 0.2 0
                      M6 0.675 1.0 0.2 1 M8 2.1 0.6 0.15 1 M10 3.5 0.6 0.15 1} {
    mos $n pfet_01v8 $xx $yC $w $l $f
    con $n S VDD [expr {$SH-0.3}] 1
}
# dummies: every terminal to VSS
foreach n {DL DR} { foreach tt {D S G} { con $n $tt VSS 0.3 1 } }
con M1a G INP 2.4;  con M1b G INP 2.4;  con M2a G INN 1.0;  con M2b G INN 1.0
# inputs reach the cell's sides, HP from the left and HN from the right; both tracks span
# 10.8 um, mirror images of each other, so the two inputs carry equal wire
track_add INP 2.4 -6.43;  track_add INN 1.0 -4.2;  track_add INN 1.0 6.43
foreach n {M1a M2a M1b M2b} { con $n S TAIL 1.7 }
con M1a D DP 5.4;   con M1b D DP 5.4;   con M2a D DN 6.8;   con M2b D DN 6.8
con M0 D TAIL 1.7;  con M0 S VSS 0.3 1;  con M0 G CLK 6.1
con M3 S DP 5.4;    con M4 S DN 6.8
con M3 D OUTN 8.8;  con M3 G OUTP 9.5;  con M4 D OUTP 9.5;  con M4 G OUTN 8.8
con M5 D OUTN 8.8;  con M5 G OUTP 9.5;  con M6 D OUTP 9.5;  con M6 G OUTN 8.8
con M7 D OUTN 8.8;  con M8 D OUTP 9.5
foreach n {M7 M8 M9 M10} { con $n G CLK 10.9 }
con M9 D DP 10.2;   con M10 D DN 10.2
jump DP -3.72 5.4 10.2;  jump DN 3.72 6.8 10.2
jump CLK -5.0 6.1 10.9;  jump CLK 5.0 6.1 10.9
track_add DN 6.8 -3.72
rails -6.6 6.6 $SH 11.0
pin VDD m1 0 [expr {$SH-0.3}]
pin VSS m1 0 0.3
pin CLK m3 -5.0 10.9
pin INP m3 -6.4 2.4
pin INN m3 6.4 1.0
pin OUTP m3 0.92 9.5
pin OUTN m3 -0.92 8.8
savecell hf_strongarm

# ---- hf_ladder_seg: two matched half-LSB resistors between dummies, two tap MIMs --------
# res_high_po bars, w = 40 um, pitch 40.48 um: dummy, R1 (TAPL-TAPM), R2 (TAPM-TAPH), dummy;
# the dummies are shorted to VSS.  C1 (TAPM) above, C2 (TAPH) below, bottom plates to VSS.

proc v3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# vertical VSS rail over a ptap
proc vssrail {x1 y1 y2} {
    set x2 [expr {$x1 + 0.6}]
    rect m1 $x1 $y1 $x2 $y2
    rect psd [expr {$x1+0.07}] [expr {$y1+0.1}] [expr {$x2-0.07}] [expr {$y2-0.1}]
    rect psc [expr {$x1+0.215}] [expr {$y1+0.25}] [expr {$x2-0.215}] [expr {$y2-0.25}]
    rect li [expr {$x1+0.13}] [expr {$y1+0.17}] [expr {$x2-0.13}] [expr {$y2-0.17}]
    rect mcon [expr {$x1+0.215}] [expr {$y1+0.25}] [expr {$x2-0.215}] [expr {$y2-0.25}]
}

newcell hf_ladder_seg
load hf_res_high_po_w40_l1p94 -silent
set p [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    {w 40 l 1.94 nx 4 guard 0 wmax 40 snake 0}]
sky130::sky130_fd_pr__res_high_po_5p73_draw $p
load hf_cap_mim_m3_1_w34_l34 -silent
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 34 l 34 wmax 34 lmax 34}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
load hf_ladder_seg
box values 0 0 0 0
getcell hf_res_high_po_w40_l1p94 child 0 0
set yc 22.2
box values 0 [q $yc]um 0 [q $yc]um
getcell hf_cap_mim_m3_1_w34_l34 child 0 0
box values 0 [q -$yc]um 0 [q -$yc]um
getcell hf_cap_mim_m3_1_w34_l34 child 0 0
# bar contacts: centres x = -60.72 -20.24 20.24 60.72, ends at y = +-2.0 on met1
# TAPM: R1 and R2 joined at the top
rect m1 -20.24 1.6 20.24 2.4
# dummies: both ends tied, and to the VSS rails
foreach {xa xb xr} {-80.6 -79.8 -83.3 79.8 80.6 82.7} {
    rect m1 $xa -2.5 $xb 2.5
    rect m1 [expr {min($xa,$xr)}] -0.4 [expr {max($xb,$xr+0.6)}] 0.4
}
vssrail -83.3 -23.0 23.0
vssrail 82.7 -23.0 23.0
# MIM bottom plates to the rails
foreach y [list $yc -$yc] {
    rect m3 -83.2 [expr {$y-0.5}] -17.5 [expr {$y+0.5}]
    rect m3 17.5 [expr {$y-0.5}] 83.2 [expr {$y+0.5}]
    foreach xx {-83.0 83.0} { v2 $xx $y; v1 $xx $y }
}
# top plates: C1 to TAPM (top of R1), C2 to TAPH (bottom of R2), met4 strap and a via stack
rect m4 -5.6 2.0 -4.9 [expr {$yc-10}]
v3 -5.24 2.0; v2 -5.24 2.0; v1 -5.24 2.0
rect m4 4.9 [expr {-$yc+10}] 5.6 -2.0
v3 5.24 -2.0; v2 5.24 -2.0; v1 5.24 -2.0
# taps to the west edge, facing the tile, on met2, in the tile's order: TAPL -2, TAPM 2, TAPH 3
v1 -5.24 -2.0
rect m2 -83.3 -2.14 0.14 -1.86
rect m2 -83.3 1.86 -5.1 2.14
m2v 5.24 -2.0 3.0
rect m2 -83.3 2.86 5.38 3.14
# string through x = 0: TAPL to the south edge, TAPH to the north, so segments stack
m2v 0 -2.0 -39.4
m2v 0 3.0 39.4
pin TAPL m2 -83.1 -2.0
pin TAPM m2 -83.1 2.0
pin TAPH m2 -83.1 3.0
pin VSS m1 -83.0 0
savecell hf_ladder_seg

# ---- sampling gates: hf_bootsw, hf_tgmux (signal side) and hf_tgtap (tap side) ----------
# Row as the logic's, 13.9 um to match hf_strongarm: VSS 0-0.6, nfets at 2.1, tracks 3.6-8.5,
# VDD to 13.9.  The strongarm side is east (x = GW); the slice places hf_tgmux upside down
# west of the strongarm and hf_tgtap upside down and mirrored east of it.
# Gate cell: logic c0-c6 (pfets at 11.0), a margin of risers and feeds, hf_bootsw (VCAL,
# or the tap side's off gate), feeds, hf_bootsw (VIN or TAP), then the 7.4 um hold MIM over
# the second one's east columns.  OUT runs on met3 under the MIMs to the east edge at the
# height of the strongarm input it feeds (INP 2.4, INN 1.0); the hold MIM sits 1.4 lower on
# the tap side, so both sides carry the same wire.
# Every MIM's bottom plate keeps 1.2 um from other met3 (capm.2b) and its capm 1.34 (capm.11).
# Gate-cell tracks: 0 SEL CLKS, 1 GIN/ON, 2 GCAL, 3 SELB, 4 P1 P4 GCALB, 5 GINB/OFF,
# 6 free, 7 VCAL; above the rows, 10.9 GIN/ON and 11.6 GINB/OFF carry the second gate's
# switch inputs over the first, 12.3 is a VDD shield, and VIN/TAP runs alone at 13.0 from
# the west pin to its own feed, west of the other two.  With VIN beside GINB (k5-k6, the
# risers, the lines at 11.6-12.3 and the feeds) the VIN gate's OFF net carried 3.7 fF onto
# VIN in every slice (TAP likewise) and kicked VIN as the gates open; now 0.38 fF, with
# hf_bootsw's IN track (hf_tile extraction).

set GH 13.9
set GYN 2.1
set GYP 11.0
proc k {i} { return [expr {3.6 + 0.7 * $i}] }
proc gc {i} { return [expr {1.5 + 1.4 * $i}] }

proc v3s {x y} {
    rect m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# n-well tap on met1 at (x, y), for a well of its own
proc ntap {x y} {
    rect nsd [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect nsc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li [expr {$x-0.1}] [expr {$y-0.2}] [expr {$x+0.1}] [expr {$y+0.2}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
}

load hf_cap_mim_m3_1_w7p4_l7p4 -silent
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.4 l 7.4 wmax 7.4 lmax 7.4}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
load hf_cap_mim_m3_1_w4_l4 -silent
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4 wmax 4 lmax 4}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# ---- hf_bootsw: 13.0 x 13.9 um, one cell for all three gates (injection matching) -------
# nfets at 2.1: MY MB MS MK MG MD; pfets at 10.2: MP (VDD well, grown up to the rail's
# strip), MC WA WB in the well W with its tap, MT in the well T with its tap; the wells 1.27
# apart (nwell.2a) and 2.0 below the VDD strip.  Tracks on met1, the 4 x 4 MIM over them
# (met3 x 1.0-6.86, y 3.9-8.3): 3.6 IN (x 0.1-4.5) and K (x 5.9-10.8), 4.3 VSS (x 0.4-5.2),
# 5.0 OFF, 5.7 B, 6.4 G, 7.1 ON W, 7.8 T, 8.5 X.  IN sits under VSS, away from OFF and mostly
# outside the plate.  The VIN gate's OFF net on VIN, a slice (hf_tile extraction): 0.84 fF
# with IN at 5.7 beside OFF, 0.52 at 3.6, 0.38 with the VSS run.  K at 4.3, beside OFF, cost
# 2.1 fC of VDD a cycle (tile_power bench, tt, extracted).
# Ports: IN, ON, OFF on met1 at the west edge; OUT on the switch's drain; rails.
set BYP 10.2
newcell hf_bootsw
# ON's drop (MP, MY) at 0.2 and MD's OFF drop, shared with MG's at 11.3, sit beside sources:
# beside their drains ON carried 1.1 fF of X and OFF 1.4 fF of B, each a complement of it at
# the gate's edges (tile_power bench, extracted)
foreach {n tp xx w} {MY nfet_01v8 0.9 0.42  MB nfet_01v8_lvt 3.3 0.42  MS nfet_01v8 4.7 0.7
                     MK nfet_01v8 6.1 0.84  MG nfet_01v8 10.6 0.84  MD nfet_01v8 12.0 0.42} {
    mos $n $tp $xx $GYN $w 0.15 1 [expr {$n eq "MY" || $n eq "MD"}]
}
foreach {n xx} {MP 0.9  MC 3.3  WA 4.7  WB 6.1  MT 10.6} {
    mos $n pfet_01v8 $xx $BYP 0.42 0.15 1 [expr {$n eq "MP"}]
}
set VD [expr {$GH-0.3}]
# column 0.9: MP over MY
con1 MP S VDD $VD 1;  con1 MP D X 8.5;   con1 MP G ON 7.1
con1 MY S B 5.7;      con1 MY D X 8.5;   con1 MY G ON 7.1
# 3.3: MC over MB (lvt)
con1 MC S VDD $VD 1;  con1 MC D T 7.8;   con1 MC G G 6.4
con1 MB S IN 3.6;     con1 MB D B 5.7;   con1 MB G G 6.4
# 4.7: WA over the switch MS, whose drain is OUT
con1 WA S VDD $VD 1;  con1 WA D W 7.1;   con1 WA G T 7.8
con1 MS S IN 3.6;     con1 MS G G 6.4
v1 [dict get $DV(MS) D] $GYN
# 6.1: WB over MK; both gates on one riser to VDD
con1 WB S T 7.8;      con1 WB D W 7.1;   con1 WB G VDD $VD 1
con1 MK S K 3.6;      con1 MK D G 6.4;   con1 MK G VDD $VD 1
# well taps
ntap 7.4 $BYP;  v1 7.4 $BYP;  m2v 7.4 $BYP 7.1;  v1 7.4 7.1;  track1_add W 7.1 7.4
ntap 9.65 $BYP; v1 9.65 $BYP; m2v 9.65 $BYP 7.8; v1 9.65 7.8; track1_add T 7.8 9.65
# 10.6: MT over MG
con1 MT S T 7.8;      con1 MT D G 6.4;   con1 MT G X 8.5
con1 MG S VSS 0.3 1;  con1 MG D K 3.6;   con1 MG G OFF 5.0
# 12.0: MD
con1 MD S VSS 0.3 1;  con1 MD D B 5.7;   con1 MD G OFF 5.0
# ports reach the west edge
track1_add IN 3.6 0.1;  track1_add ON 7.1 0.1;  track1_add OFF 5.0 0.1
# VSS on 4.3 between IN and OFF, west of K, down to the rail at 2.0
track1_add VSS 4.3 0.4;  track1_add VSS 4.3 5.2
v1 2.0 4.3;  m2v 2.0 4.3 0.3;  v1 2.0 0.3
# wells: MP's up to the VDD strip; W (MC WA WB, tap); T (tap, MT)
rect nwell 0.355 [expr {$BYP-0.71}] 1.445 12.95
rect nwell 2.755 [expr {$BYP-0.71}] 7.83 [expr {$BYP+0.71}]
rect nwell 9.22 [expr {$BYP-0.71}] 11.145 [expr {$BYP+0.71}]
# bootstrap MIM: met3 x 1.0-6.86, y 3.9-8.3
# (the kit's cell: met3 -2.93..2.93 x -2.2..2.2, capm -2.73..1.27 x -2.0..2.0)
box values 3.93um 6.1um 3.93um 6.1um
getcell hf_cap_mim_m3_1_w4_l4 child 0 0
# bottom plate (B): via stack onto the B track, 0.54 clear of the capm, above K's drop
# (MK's source, on the same column)
v1 5.88 5.7; v2 5.88 5.7
# top plate (T): met4 up out of the plate, stack down onto the T track at 7.8
rect m4 2.0 7.8 2.6 9.965
v3s 2.3 9.8; v2 2.3 9.8; rect m3 2.05 9.55 2.55 10.05; m2v 2.3 9.8 7.8; v1 2.3 7.8; track1_add T 7.8 2.3
# rails: met1 only, the gate cell draws their taps
rect m1 0 0 13.0 0.6
rect m1 0 [expr {$GH-0.6}] 13.0 $GH
pin VDD m1 6.5 $VD
pin VSS m1 6.5 0.3
pin IN m1 0.1 3.6
pin ON m1 0.1 7.1
pin OFF m1 0.1 5.0
pin OUT m2 4.92 $GYN
savecell hf_bootsw

# ---- gate cells ---------------------------------------------------------------------------
# x: logic to 10.9, risers 11.3 11.9 12.5, feeds 13.1 13.7 14.3, first hf_bootsw at 14.8,
# feeds 27.5 28.7 29.3, second hf_bootsw at 29.7, hold MIM centred 13.0 into it
set XB1 14.8
set XB2 29.7
# the signal gate's input line, above the shield at 12.3 and over the VDD rail's edge
set YIN 13.0
set GW [expr {$XB2 + 17.7}]

# hold MIM, centre (xm, yc); top plate (OUT) down to the OUT line at yout, bottom plate to VSS
proc holdcap {xm yc yout} {
    global GW
    box values [q $xm]um [q $yc]um [q $xm]um [q $yc]um
    getcell hf_cap_mim_m3_1_w7p4_l7p4 child 0 0
    rect m4 [expr {$xm-0.3}] [expr {$yout-0.165}] [expr {$xm+0.3}] [expr {$yc-3.5}]
    v3s $xm $yout
    rect m3 [expr {$xm-0.5}] [expr {$yout-0.17}] $GW [expr {$yout+0.17}]
    track_add OUT $yout [expr {$xm-0.5}]
    v2 [expr {$xm+3.95}] [expr {$yc-3.5}]
    m2v [expr {$xm+3.95}] [expr {$yc-3.5}] 0.3
    v1 [expr {$xm+3.95}] 0.3
}

proc bootsw {x0 yout} {
    global GYN
    box values [q $x0]um 0 [q $x0]um 0
    getcell hf_bootsw child 0 0
    # OUT: the switch's drain down or up to the OUT line
    set xo [expr {$x0 + 4.92}]
    m2v $xo $GYN $yout
    v2 $xo $yout
    track_add OUT $yout $xo
}
# gate-cell net on met3 at ysrc, down or up at x to a port's met1 at ydst, east to x0
proc feed {net x ysrc ydst x0} {
    v2 $x $ysrc
    track_add $net $ysrc $x
    m2v $x $ysrc $ydst
    v1 $x $ydst
    rect m1 [expr {$x-0.13}] [expr {$ydst-0.14}] [expr {$x0+0.2}] [expr {$ydst+0.14}]
}
proc riser {net x y1 y2} { jump $net $x $y1 $y2 }

# second gate's inputs: ON and OFF on risers to the lines above the rows; the input on its
# own line at YIN (drawn by the cell from its pin) with a VDD shield at 12.3 between it and
# OFF, tied to the VDD rail at x = XB1 + 3.08 (hf_bootsw's MC source drop in hf_tgmux), and
# a second one on track 6 over OFF's run on track 5 (VCAL on track 7 beside it otherwise);
# feeds down into the second gate, the input's 1.2 um west of OFF's and ON's
proc gate2 {on off in} {
    global XB1 XB2 YIN GH
    riser $on 11.3 [k 1] 10.9
    riser $off 11.9 [k 5] 11.6
    jump VDD 12.5 [k 6] 12.3; track_add VDD [k 6] 5.3
    feed $in [expr {$XB2-2.2}] $YIN 3.6 $XB2
    feed $off [expr {$XB2-1.0}] 11.6 5.0 $XB2
    feed $on [expr {$XB2-0.4}] 10.9 7.1 $XB2
    set xs [expr {$XB1 + 3.08}]
    v1 $xs [expr {$GH-0.3}]; m2v $xs [expr {$GH-0.3}] 12.3; v2 $xs 12.3
    track_add VDD 12.3 11.6; track_add VDD 12.3 [expr {$XB2-1.9}]
}

newcell hf_tgmux
# sizes as in hf_tgmux.spice
# gate drops beside the sources: each column's gate runs beside the next column's drain,
# quiet or in phase (CLKS beside GINB), never beside its own complement; beside their own
# drains CLKS-GIN and GIN-GINB carried 1.9 and 1.4 fF (tile_power bench, extracted)
foreach {i pn nn wp wn} {0 MPS MNS 0.42 0.42  1 MP1 MN2 0.84 0.42  2 MP2 MN1 0.84 1.26
                         3 MP3 MN3 2.0 0.84  4 MP4 MN5 0.84 0.42  5 MP5 MN4 0.84 1.26
                         6 MP6 MN6 2.0 0.84} {
    mos $pn pfet_01v8 [gc $i] $GYP $wp 0.15 0 1
    mos $nn nfet_01v8 [gc $i] $GYN $wn 0.15 0 1
}
set VD [expr {$GH-0.3}]
# select decode
con MPS G SEL [k 0];   con MNS G SEL [k 0];   con MPS D SELB [k 3];  con MNS D SELB [k 3]
con MPS S VDD $VD 1;   con MNS S VSS 0.3 1
# GIN = NOR(CLKS, SEL), GINB
con MP1 G SEL [k 0];   con MN2 G SEL [k 0];   con MP1 D P1 [k 4];    con MN2 D GIN [k 1]
con MP1 S VDD $VD 1;   con MN2 S VSS 0.3 1
con MP2 G CLKS [k 0];  con MN1 G CLKS [k 0];  con MP2 D GIN [k 1];   con MN1 D GIN [k 1]
con MP2 S P1 [k 4];    con MN1 S VSS 0.3 1
con MP3 G GIN [k 1];   con MN3 G GIN [k 1];   con MP3 D GINB [k 5];  con MN3 D GINB [k 5]
con MP3 S VDD $VD 1;   con MN3 S VSS 0.3 1
# GCAL = NOR(CLKS, SELB), GCALB
con MP4 G SELB [k 3];  con MN5 G SELB [k 3];  con MP4 D P4 [k 4];    con MN5 D GCAL [k 2]
con MP4 S VDD $VD 1;   con MN5 S VSS 0.3 1
con MP5 G CLKS [k 0];  con MN4 G CLKS [k 0];  con MP5 D GCAL [k 2];  con MN4 D GCAL [k 2]
con MP5 S P4 [k 4];    con MN4 S VSS 0.3 1
con MP6 G GCAL [k 2];  con MN6 G GCAL [k 2];  con MP6 D GCALB [k 4]; con MN6 D GCALB [k 4]
con MP6 S VDD $VD 1;   con MN6 S VSS 0.3 1
# bootstrapped gates: VCAL first, VIN second
feed GCAL [expr {$XB1-1.7}] [k 2] 7.1 $XB1
feed GCALB [expr {$XB1-1.1}] [k 4] 5.0 $XB1
feed VCAL [expr {$XB1-0.5}] [k 7] 3.6 $XB1
bootsw $XB1 2.4
gate2 GIN GINB VIN
bootsw $XB2 2.4
track_add SEL [k 0] 0.3;  track_add VIN $YIN 0.3;  track_add VCAL [k 7] 0.3
holdcap [expr {$XB2 + 13.0}] 7.7 2.4
# OUT runs on under the whole of the VCAL gate's bootstrap plate, as it runs under the VIN
# gate's: the plate falls from the input to VSS after its gate opens, and with OUT stopping at
# the VCAL gate's drop it took 0.16 fF of that edge against the VIN gate's 0.57, so the VCAL path
# read 2.5 mV (level 1) to 3.9 mV (level 15) below the VIN path (path_lone, tt, extracted); now
# 0.38 against 0.57 fF (Magic, hf_tgmux alone), the rest of the VIN gate's from the hold MIM
track_add OUT 2.4 [expr {$XB1 + 0.8}]
rails 0 $GW $GH 12.9
rect nwell 0 9.4 10.9 12.95
pin VDD m1 6.0 $VD
pin VSS m1 6.0 0.3
pin SEL m3 0.3 [k 0]
pin CLKS m3 5.0 [k 0]
pin VIN m3 0.3 $YIN
pin VCAL m3 0.3 [k 7]
pin OUT m3 [expr {$GW-0.3}] 2.4
savecell hf_tgmux

newcell hf_tgtap
# sizes as in hf_tgtap.spice; columns c0 and c4-c6 stay empty, so the gate, OUT and the
# MIM sit where hf_tgmux has them
# gate drops beside the sources, as in hf_tgmux; CLKS reaches its pin at 3.6 on its track
foreach {i pn nn wp wn} {1 MP1 MN2 0.84 0.42  2 MP2 MN1 0.84 1.26  3 MP3 MN3 2.0 0.84} {
    mos $pn pfet_01v8 [gc $i] $GYP $wp 0.15 0 1
    mos $nn nfet_01v8 [gc $i] $GYN $wn 0.15 0 1
}
track_add CLKS [k 0] 3.6
# ON = NOR(CLKS, VSS), OFF
con MP1 G VSS 0.3 1;   con MN2 G VSS 0.3 1;   con MP1 D P1 [k 4];    con MN2 D ON [k 1]
con MP1 S VDD $VD 1;   con MN2 S VSS 0.3 1
con MP2 G CLKS [k 0];  con MN1 G CLKS [k 0];  con MP2 D ON [k 1];    con MN1 D ON [k 1]
con MP2 S P1 [k 4];    con MN1 S VSS 0.3 1
con MP3 G ON [k 1];    con MN3 G ON [k 1];    con MP3 D OFF [k 5];   con MN3 D OFF [k 5]
con MP3 S VDD $VD 1;   con MN3 S VSS 0.3 1
# off gate XMO in the place of hf_tgmux's VCAL switch: drain on OUT, gate to VSS, source
# straight up to the TAP line
mos MO nfet_01v8 [expr {$XB1 + 4.7}] $GYN 0.7 0.15 1
con MO S TAP $YIN;     con MO G VSS 0.3 1
set xo [expr {$XB1 + 4.92}]
v1 $xo $GYN; m2v $xo $GYN 1.0; v2 $xo 1.0; track_add OUT 1.0 $xo
gate2 ON OFF TAP
bootsw $XB2 1.0
track_add TAP $YIN 0.3
holdcap [expr {$XB2 + 13.0}] 6.3 1.0
rails 0 $GW $GH 12.9
rect nwell 0 9.4 10.9 12.95
pin VDD m1 6.0 $VD
pin VSS m1 6.0 0.3
pin CLKS m3 3.6 [k 0]
pin TAP m3 0.3 $YIN
pin OUT m3 [expr {$GW-0.3}] 1.0
savecell hf_tgtap

# ---- hf_slice: 108.0 x 26.0 um ---------------------------------------------------------
# y 0-12.1 the logic row (hf_clkgate, hf_tailbuf, hf_srlatch), y 12.1-26.0 upside down
# [hf_tgmux | hf_strongarm | hf_tgtap mirrored]; VDD at 12.1, VSS at 0 and 26.0.
# Slice wires: met4 verticals, met3 runs in the free band y 7.9-11.4 (above the logic row's
# tracks, below the upper row's), one net a height.  West margin x -6.2..0 holds the tile's
# met4 buses VIN -5.5, VSS -4.5, VCAL -3.5, VDD -2.5, CLK -1.5: VCAL between the supplies,
# VIN and CLK each beside one.  In the order VSS VDD VIN VCAL CLK, VCAL carried 8.2 fF of
# CLK a tile and VIN 14.4 fF of VCAL; now 0.30 and 1.2 fF (hf_tile extraction).

set SW [expr {2 * $GW + 13.2}]
set SXA [expr {$GW + 6.6}]
set SH [expr {$LH + $GH}]

proc m4v {x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect m4 [expr {$x-0.165}] [expr {$y1-0.165}] [expr {$x+0.165}] [expr {$y2+0.165}]
}
proc m3h {y x1 x2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect m3 [expr {$x1-0.19}] [expr {$y-0.17}] [expr {$x2+0.19}] [expr {$y+0.17}]
}
# (x1, y1) up or down on met4 to a met3 run at ych, along to x2, and on met4 to (x2, y2)
proc hop {x1 y1 ych x2 y2} {
    v3s $x1 $y1; m4v $x1 $y1 $ych; v3s $x1 $ych
    m3h $ych $x1 $x2
    v3s $x2 $ych; m4v $x2 $ych $y2; v3s $x2 $y2
}
proc place {cell x y {orient ""} {cx 0} {cy 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child [q $cx]um [q $cy]um
    }
}
proc vstack {x y} {
    v1 $x $y; v2 $x $y; v3s $x $y
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}

newcell hf_slice
place hf_clkgate 0 0
place hf_tailbuf 16.0 0
# the latch centred under the strongarm, so OUTN and OUTP reach SN and RN as mirror images
set XSR [expr {$SXA - 2.9}]
place hf_srlatch $XSR 0
rails 25.6 $XSR $LH 7.6
place hf_tgmux 0 $LH v 0 $GH
place hf_strongarm $SXA $LH v 0 $GH
place hf_tgtap $SW $LH 180 0 $GH
# upper row in slice heights: y -> SH - y
proc U {y} { global SH; return [expr {$SH - $y}] }
# CLKS: clkgate to tailbuf, and up to both sampling gates
m3h [t 3] 15.2 16.3
hop 15.6 [t 3] 7.9 5.0 [U [k 0]]
m3h 7.9 5.0 [expr {$SW - 3.6}]
v3s [expr {$SW - 3.6}] 7.9; m4v [expr {$SW - 3.6}] 7.9 [U [k 0]]; v3s [expr {$SW - 3.6}] [U [k 0]]
# CLKD: tailbuf to the strongarm's clock, 1.4 um above OUTN and OUTP's run and clear of
# their verticals: their clock coupling sets an offset (a first route beside OUTN put 0.6 fF
# more clock on it than on OUTP and flipped 6 mV decisions; decision bench, extracted)
hop 24.1 [t 3] 11.4 [expr {$SXA - 4.8}] [U 10.9]
# OUTN to SN, OUTP to RN: mirror images about the strongarm's axis, straight down on met4
# onto the latch's top track, crossing none of the latch's tracks
foreach {xo yo} [list [expr {$SXA - 1.6}] [U 8.8] [expr {$SXA + 1.6}] [U 9.5]] {
    v3s $xo $yo; m4v $xo $yo [t 5]; v3s $xo [t 5]
}
# Q: to the west edge at 9.65, midway between CLKS (7.9) and CLKD (11.4); at 8.6, beside the
# CLKS run for 65 um, it carried 5.7 fF of CLKS (tile_power bench, extracted)
set YQ 9.65
set xq [expr {$XSR + 7.9}]
v3s $xq [t 1]; m4v $xq [t 1] $YQ; v3s $xq $YQ
m3h $YQ -6.0 $xq
# EN and SEL to the west edge; CLK, VIN, VCAL to their buses
m3h [t 3] -6.0 2.2
m3h [U [k 0]] -6.0 0.3
m3h [t 2] -1.5 0.8;         v3s -1.5 [t 2]
m3h [U $YIN] -5.5 0.3;      v3s -5.5 [U $YIN]
m3h [U [k 7]] -3.5 0.3;     v3s -3.5 [U [k 7]]
# TAP to the east edge
m3h [U $YIN] [expr {$SW - 0.3}] [expr {$SW + 1.8}]
# rails into the west margin, with stacks to the VSS and VDD buses
# (the two VSS rails joined by a met1 strip at the west edge)
rect m1 -6.2 0 0 0.6
rect m1 -5.6 [expr {$LH - 0.6}] 0 [expr {$LH + 0.6}]
rect m1 -6.2 [expr {$SH - 0.6}] 0 $SH
rect m1 -6.2 0 -5.85 $SH
vstack -4.5 0.3; vstack -2.5 $LH
# taps of abutting rows merged into one (difftap.3): the gaps between cells and between
# the two rows' strips filled with the same implant
rect nsd 0.2 [expr {$LH - 0.07}] [expr {$XSR + 8.2}] [expr {$LH + 0.07}]
rect psd 0.1 [expr {$SH - 0.07}] [expr {$XSR + 8.3}] [expr {$SH + 0.07}]
foreach b [list 16.0 25.6 $XSR] {
    rect nsd [expr {$b-0.25}] [expr {$LH - 0.53}] [expr {$b+0.25}] [expr {$LH - 0.07}]
    rect psd [expr {$b-0.2}] 0.07 [expr {$b+0.2}] 0.53
}
foreach b [list $GW [expr {$GW + 13.2}]] {
    rect nsd [expr {$b-0.25}] [expr {$LH + 0.07}] [expr {$b+0.25}] [expr {$LH + 0.53}]
    rect psd [expr {$b-0.2}] [expr {$SH - 0.53}] [expr {$b+0.2}] [expr {$SH - 0.07}]
}
savecell hf_slice

# ---- hf_tile: slices L, A, B, H stacked, 120.2 x 104.0 um ------------------------------
# The buses run the tile's height on met4 in the west margin; EN, SEL and Q of each slice
# leave at the west edge on met3; TAPL, TAPM (A and B joined on met4) and TAPH at the east
# edge, facing the ladder segment, each through its tap resistor.
# Tap resistors: res_high_po, w 2.85, l 0.55, 206 Ohm (115 of heads, 91 of body; the kit's
# cell at l 0.5 fails its own P+poly.1a), one a tap input, in the east margin below the
# slice's TAP stub (rows L, A and H): the tap gates see about the source resistance that
# VIN's gates see, so their opening kick splits alike.  The kit's cell is centred on its
# body: rpm 3.25 um wide, its met1 ends about 0.25 to 2.3 um above and below the centre.
load hf_res_high_po_w2p85_l0p55 -silent
set p [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    {w 2.85 l 0.55 nx 1 guard 0 snake 0}]
sky130::sky130_fd_pr__res_high_po_2p85_draw $p
newcell hf_tile
set TH [expr {4 * $SH}]
foreach {i s} {0 L 1 A 2 B 3 H} {
    place hf_slice 0 [expr {$i * $SH}]
}
foreach x {-5.5 -4.5 -3.5 -2.5 -1.5} { m4v $x 0.2 [expr {$TH - 0.2}] }
set ytap [U $YIN]
set xt [expr {$SW + 1.2}]
v3s $xt [expr {$SH + $ytap}]; v3s $xt [expr {2 * $SH + $ytap}]
m4v $xt [expr {$SH + $ytap}] [expr {2 * $SH + $ytap}]
pin VIN m4 -5.5 [expr {$TH / 2}]
pin VSS m4 -4.5 [expr {$TH / 2}]
pin VCAL m4 -3.5 [expr {$TH / 2}]
pin VDD m4 -2.5 [expr {$TH / 2}]
pin CLK m4 -1.5 [expr {$TH / 2}]
# tap resistors: the row's TAP stub east on met3 to the resistor's upper end, its lower end
# up to a met3 stub and the pin; the rpm starts 2.0 um east of the slices' devices (x 108.0)
set XR [expr {$SW + 3.6}]
foreach {row name} {0 TAPL 1 TAPM 3 TAPH} {
    set yr [expr {$row * $SH + $ytap}]
    box values [q $XR]um [q [expr {$yr - 1.25}]]um [q $XR]um [q [expr {$yr - 1.25}]]um
    getcell hf_res_high_po_w2p85_l0p55 child 0 0
    m3h $yr [expr {$SW + 1.8}] $XR
    v2 $XR $yr; v1 $XR $yr
    set yp [expr {$yr - 2.5}]
    v1 $XR $yp; v2 $XR $yp
    m3h $yp $XR [expr {$XR + 2.2}]
    pin $name m3 [expr {$XR + 2.2}] $yp
}
foreach i {0 1 2 3} {
    pin EN$i m3 -5.9 [expr {$i * $SH + [t 3]}]
}
foreach i {0 1 2 3} {
    pin SEL$i m3 -5.9 [expr {$i * $SH + [U [k 0]]}]
}
foreach i {0 1 2 3} {
    pin Q$i m3 -5.9 [expr {$i * $SH + $YQ}]
}
savecell hf_tile
quit -noprompt
