# ----------------------------------------------------------------------------
# amp.tcl  layout of the OTA with its switched-capacitor CMFB
# ----------------------------------------------------------------------------

# Run from build/layout with the kit's Magic rc file. Writes amp.gds there.

# ============================================================================
# Drawing helpers shared by every cell (all coordinates in um)
# ============================================================================
# Every value carries a um suffix, because Magic's box reads lambda
# otherwise.

proc um_box {x1 y1 x2 y2} {
    set xl [expr {min($x1, $x2)}]
    set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}]
    set yh [expr {max($y1, $y2)}]
    box [format %.3fum $xl] [format %.3fum $yl] [format %.3fum $xh] [format %.3fum $yh]
}

proc um_paint {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

proc um_square {layer x y size} {
    set half [expr {$size / 2.0}]
    um_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port label on a box of the top cell of the edit
proc um_pin {name layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ============================================================================
# OTA
# ============================================================================
# ----------------------------------------------------------------------------
# Drawing helpers (all coordinates in um)
# ----------------------------------------------------------------------------

proc ota_via1 {x y} {
    um_square metal1 $x $y 0.32
    um_square metal2 $x $y 0.32
    um_square via1   $x $y 0.26
}

proc ota_via2 {x y} {
    um_square metal2 $x $y 0.40
    um_square metal3 $x $y 0.50
    um_square via2   $x $y 0.28
}

proc ota_via3 {x y} {
    um_square metal3 $x $y 0.50
    um_square metal4 $x $y 0.50
    um_square via3   $x $y 0.32
}

# horizontal metal2 track
proc ota_track {y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    um_paint metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# vertical metal1 wire
proc ota_column {x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    um_paint metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal1 drop from a device terminal at yfrom to a track at ytrack
proc ota_drop {x yfrom ytrack {width 0.3}} {
    if {$yfrom < $ytrack} {
        ota_column $x $yfrom [expr {$ytrack + 0.16}] $width
    } else {
        ota_column $x [expr {$ytrack - 0.16}] $yfrom $width
    }
    ota_via1 $x $ytrack
}

# Tap strip: diffusion, licon, li, mcon and metal1 in one go
proc ota_tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff; set cont psc
    } else {
        set diff nsubdiff; set cont nsc
    }
    um_paint $diff   $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    um_paint $cont   [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    um_paint locali  $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    um_paint mcon    [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# Kit device with its origin at (x, y), optionally flipped left to right
proc ota_place {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
    identify $name
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw_ota {} {
    load ota
    edit

    # outline and mirror axis
    set width  61.0
    set height 55.0
    set axis   [expr {$width / 2.0}]

    # rows
    set y_load   2.6
    set y_drv    4.6
    set y_switch 8.1
    set y_src    13.95
    set y_off    13.65
    set y_bias   17.1
    set y_pair   24.0
    set y_rz     30.1
    set y_cap    41.65

    # metal2 tracks
    set t_loadbias 3.75
    set t_nbias    4.45
    set t_vbref    5.15
    set t_enb      5.85
    set t_rst      6.55
    set t_mid      7.25
    set c_ibias    10.0
    set c_loadbias 10.7
    set c_vbref    11.4
    set c_en       12.1
    set c_cmc      12.8
    set t_out      14.13
    set t_vdd      15.3
    set b_ibias    18.75
    set b_nbias    19.45
    set b_tail     20.15
    set b_midn     20.85
    set b_midp     21.55
    set t_outn     24.0
    set g_inn      26.5
    set g_inp      27.2
    set t_outp     28.2
    set t_plate    29.3

    # side columns, mirrored on the n side
    set x_rz   2.0
    set x_mid  3.0
    set x_out  3.8
    set x_vdd  4.6

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    # first-stage loads, replica mirror and drivers
    foreach {name x} {
        xloadp1 14.96  xloadp2 20.14  xrepdio 25.32  xlddio 30.50
        xrepsnk 35.68  xloadn2 40.86  xloadn1 46.04
    } {
        ota_place $name nfet_01v8 $x $y_load 0 w 1 l 4 nf 1 guard 0 topc 1 botc 0
    }
    ota_place xdrvp nfet_01v8 9.345  $y_drv 0 w 5 l 1 nf 4 guard 0 topc 1 botc 0
    ota_place xdrvn nfet_01v8 51.655 $y_drv 0 w 5 l 1 nf 4 guard 0 topc 1 botc 0

    # power-down and reset switches, gate contact at the bottom
    foreach {name x} {xoffnb 24.3 xoffmp 27.4 xrstmid 30.5 xoffmn 33.6 xoffld 36.7} {
        ota_place $name nfet_01v8 $x $y_switch 0 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
    }

    # second-stage sources and the pfet side of the bias
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {16.5 + 2.0 * ($k - 1)}]
        ota_place xsrcp$k pfet_01v8 $x $y_src 0 w 1 l 1 nf 1 guard 0 topc 0 botc 1
        ota_place xsrcn$k pfet_01v8 [expr {$width - $x}] $y_src 0 w 1 l 1 nf 1 guard 0 topc 0 botc 1
    }
    ota_place xrefdio pfet_01v8 26.5 $y_src 0 w 1 l 1 nf 1 guard 0 topc 0 botc 1
    ota_place xldsrc  pfet_01v8 30.5 $y_src 0 w 1 l 1 nf 1 guard 0 topc 0 botc 1
    foreach {name x} {xoffrf 28.5 xoffcm 32.5 xoffib 34.5} {
        ota_place $name pfet_01v8 $x $y_off 0 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
    }

    # lvt bias row
    set unit {w 2 l 2 nf 1 guard 0 topc 1 botc 0}
    foreach {name x} {xtail1 21.5 xtail2 24.5 xbias1 27.5 xrepsrc 30.5 xbias2 33.5 xtail3 36.5 xtail4 39.5} {
        ota_place $name pfet_01v8_lvt $x $y_bias 0 {*}$unit
    }

    # input pair, A B B A between dummies
    foreach {name x} {xdummyl 23.0 xinp1 26.0 xinn1 29.0 xinn2 32.0 xinp2 35.0 xdummyr 38.0} {
        ota_place $name pfet_01v8_lvt $x $y_pair 0 {*}$unit
    }

    # compensation
    ota_place xccp cap_mim_m3_1 17.12 $y_cap 0 w 23.9 l 23.9
    ota_place xccn cap_mim_m3_1 43.88 $y_cap 1 w 23.9 l 23.9
    ota_place xrzp res_high_po_0p35 $x_rz $y_rz 0 l 40 guard 0
    ota_place xrzn res_high_po_0p35 [expr {$width - $x_rz}] $y_rz 0 l 40 guard 0

    # ------------------------------------------------------------------------
    # Supplies and taps
    # ------------------------------------------------------------------------

    # rails
    um_paint metal1 0 0 $width 1.0
    um_paint metal1 0 [expr {$height - 1.0}] $width $height
    ota_tap p 1.3 [expr {$width - 1.3}] 0.5

    # vss rail over the switch row
    um_paint metal1 22.45 8.8 37.6 9.4
    ota_tap p 22.6 37.4 9.1
    um_paint metal1 22.17 1.0 23.29 2.945
    um_paint metal1 22.45 1.0 23.0 9.4

    # vdd rail between the pfet rows, strapped to the side columns
    um_paint nwell 14.8 12.95 46.2 18.7
    um_paint metal1 15.0 15.0 45.5 15.6
    ota_tap n 15.2 45.3 $t_vdd
    ota_track $t_vdd $x_vdd 15.3
    ota_track $t_vdd 45.2 [expr {$width - $x_vdd}]
    foreach x [list $x_vdd [expr {$width - $x_vdd}]] {
        ota_column $x 15.14 [expr {$height - 0.5}]
        ota_via1 $x $t_vdd
    }
    ota_via1 15.3 $t_vdd
    ota_via1 45.2 $t_vdd

    # tail well and its guard ring
    um_paint nwell 20.7 21.8 40.3 26.3
    um_paint nsubdiff 20.9 22.0 40.1 22.4
    um_paint nsubdiff 20.9 25.6 40.1 26.0
    um_paint nsubdiff 20.9 22.0 21.3 26.0
    um_paint nsubdiff 39.7 22.0 40.1 26.0
    um_paint locali 20.9 22.0 40.1 22.4
    um_paint locali 20.9 25.6 40.1 26.0
    um_paint locali 20.9 22.0 21.3 26.0
    um_paint locali 39.7 22.0 40.1 26.0
    um_paint nsc 21.1 22.115 39.9 22.285
    um_paint nsc 21.1 25.715 39.9 25.885

    # ------------------------------------------------------------------------
    # Drivers and first-stage loads
    # ------------------------------------------------------------------------

    foreach {xc sign} [list 9.345 1 51.655 -1] {
        # sources down to vss
        foreach dx {-2.58 0 2.58} {
            um_paint metal1 [expr {$xc + $dx - 0.115}] 0.9 [expr {$xc + $dx + 0.115}] 2.1
        }
        # drains across the device on metal2
        set x_col [expr {$sign > 0 ? $x_out : $width - $x_out}]
        set x_far [expr {$xc + 1.29 * $sign}]
        ota_track 2.3 [expr {min($x_col, $x_far) - 0.15}] [expr {max($x_col, $x_far) + 0.15}]
        foreach dx {-1.29 1.29} { ota_via1 [expr {$xc + $dx}] 2.3 }
        ota_via1 $x_col 2.3
        # gate fingers joined, up to the mid track
        um_paint metal1 [expr {$xc - 2.415}] 7.105 [expr {$xc + 2.415}] 7.335
        ota_via1 $xc $t_mid
    }

    # load and replica sources down to vss
    foreach x {12.815 22.285 23.175 28.355 33.535 38.715 48.185} {
        um_paint metal1 [expr {$x - 0.115}] 0.9 [expr {$x + 0.115}] 2.1
    }

    # load gates on loadbias, replica gates on nbias
    foreach x {14.96 20.14 30.5 40.86 46.04} { ota_drop $x 3.2 $t_loadbias }
    foreach x {25.32 35.68} { ota_drop $x 3.2 $t_nbias }

    # diode-connected replica and loadbias devices
    um_paint metal1 27.10 2.80 27.58 3.335
    um_paint metal1 32.28 2.80 32.76 3.335

    # load drains up to the mid track
    um_paint metal1 16.99 1.945 18.11 2.945
    ota_column 17.55 2.5 7.41 0.5
    ota_via1 17.55 $t_mid
    um_paint metal1 42.89 1.945 44.01 2.945
    ota_column 43.45 2.5 7.41 0.5
    ota_via1 43.45 $t_mid

    # replica sink drain to vbref
    um_paint metal1 37.71 2.3 38.27 2.945
    ota_drop 38.12 2.3 $t_vbref

    # ------------------------------------------------------------------------
    # Switch row
    # ------------------------------------------------------------------------

    # sources up to the local vss rail
    foreach x {24.695 27.795 33.205 36.305} {
        um_paint metal1 [expr {$x - 0.115}] 8.3 [expr {$x + 0.115}] 8.9
    }

    # gates
    foreach x {24.3 27.4 33.6 36.7} { ota_drop $x 7.7 $t_enb }
    ota_drop 30.5 7.7 $t_rst

    # drains, stepped out past the gate contact
    foreach {x_strip x_drop track} [list \
        23.905 23.64 $t_nbias \
        27.005 26.74 $t_mid \
        30.105 29.84 $t_mid \
        30.895 31.16 $t_mid \
        33.995 34.26 $t_mid \
        37.095 37.36 $t_loadbias] {
        um_paint metal1 [expr {min($x_strip - 0.115, $x_drop - 0.15)}] 8.1 \
            [expr {max($x_strip + 0.115, $x_drop + 0.15)}] 8.465
        ota_drop $x_drop 8.3 $track
    }

    # ------------------------------------------------------------------------
    # First-channel tracks
    # ------------------------------------------------------------------------

    ota_track $t_loadbias 14.8 46.19
    ota_track $t_nbias 23.48 47.06
    ota_track $t_vbref 37.96 $width
    ota_track $t_enb 0 36.86
    ota_track $t_rst 0 30.66
    ota_track $t_mid $x_mid 30.0
    ota_track $t_mid 31.0 [expr {$width - $x_mid}]

    # bias columns on the n side
    ota_column 46.04 3.75 [expr {$c_loadbias + 0.16}]
    ota_via1 46.04 $c_loadbias
    ota_column 46.9 [expr {$t_nbias - 0.16}] [expr {$b_nbias + 0.16}]
    ota_via1 46.9 $t_nbias
    ota_via1 46.9 $b_nbias
    ota_column 47.6 [expr {$t_vbref - 0.16}] [expr {$c_vbref + 0.16}]
    ota_via1 47.6 $t_vbref
    ota_via1 47.6 $c_vbref

    # ibias column on the p side
    ota_column 14.5 [expr {$c_ibias - 0.16}] [expr {$b_ibias + 0.16}]
    ota_via1 14.5 $c_ibias
    ota_via1 14.5 $b_ibias

    # ------------------------------------------------------------------------
    # Source row
    # ------------------------------------------------------------------------

    # second-stage sources: gates on cmc, drains on the output tracks
    for {set k 1} {$k <= 5} {incr k} {
        foreach {x sign} [list [expr {16.5 + 2.0 * ($k - 1)}] 1 [expr {44.5 - 2.0 * ($k - 1)}] -1] {
            ota_drop $x 13.3 $c_cmc
            ota_via1 [expr {$x + 0.645 * $sign}] $t_out
            set x_source [expr {$x - 0.645 * $sign}]
            um_paint metal1 [expr {$x_source - 0.115}] 14.5 [expr {$x_source + 0.115}] 15.1
        }
    }
    ota_track $t_out $x_out 25.3
    ota_track $t_out 35.7 [expr {$width - $x_out}]
    ota_via1 $x_out $t_out
    ota_via1 [expr {$width - $x_out}] $t_out

    # vbref diode
    um_paint metal1 26.80 13.195 27.26 13.9
    ota_drop 26.5 13.3 $c_vbref

    # cmc to loadbias branch
    ota_drop 30.5 13.3 $c_cmc
    um_paint metal1 31.03 13.7 31.56 14.63
    ota_drop 31.41 13.8 $c_loadbias

    # power-down pfets
    foreach x {28.5 32.5 34.5} { ota_drop $x 13.3 $c_en }
    um_paint metal1 27.69 13.62 28.22 14.04
    ota_drop 27.84 13.8 $c_vbref
    um_paint metal1 32.78 13.62 33.31 14.04
    ota_drop 33.16 13.8 $c_cmc
    um_paint metal1 34.78 13.62 35.31 14.04
    ota_drop 35.16 13.8 $c_ibias

    # sources up to vdd
    foreach x {25.855 28.895 29.855 32.105 34.105} {
        um_paint metal1 [expr {$x - 0.115}] 13.9 [expr {$x + 0.115}] 15.1
    }

    ota_track $c_ibias 14.35 35.32
    ota_track $c_loadbias 31.25 46.2
    ota_track $c_vbref 26.34 47.76
    ota_track $c_en 0 34.66
    ota_track $c_cmc 16.34 $width

    # ------------------------------------------------------------------------
    # Bias row
    # ------------------------------------------------------------------------

    foreach {x source drain} {
        21.5 -1 1   24.5 -1 1   27.5 -1 1   30.5 -1 1
        33.5 1 -1   36.5 1 -1   39.5 1 -1
    } {
        set x_source [expr {$x + 1.145 * $source}]
        um_paint metal1 [expr {$x_source - 0.115}] 15.5 [expr {$x_source + 0.115}] 16.0
        ota_drop $x 18.2 $b_ibias
    }

    # tail and replica drains stepped out and up
    foreach {x sign track} [list 21.5 1 $b_tail 24.5 1 $b_tail 30.5 1 $b_nbias \
                                 36.5 -1 $b_tail 39.5 -1 $b_tail] {
        set x_drop [expr {$x + 1.41 * $sign}]
        um_paint metal1 [expr {min($x + 1.03 * $sign, $x + 1.56 * $sign)}] 17.4 \
            [expr {max($x + 1.03 * $sign, $x + 1.56 * $sign)}] 17.92
        ota_drop $x_drop 17.4 $track
    }

    # bias diodes
    um_paint metal1 28.30 17.7 28.76 18.355
    um_paint metal1 32.24 17.7 32.70 18.355

    ota_track $b_ibias 0 39.66
    ota_track $b_nbias 31.75 47.06
    ota_track $b_tail 21.69 39.31
    ota_track $b_midn 29.98 [expr {$width - $x_mid + 0.15}]
    ota_track $b_midp [expr {$x_mid - 0.15}] 34.02

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------

    # strips down to the tail and mid tracks
    foreach {x track} [list \
        21.855 $b_tail 24.145 $b_tail 24.855 $b_tail 27.145 $b_midp \
        27.855 $b_tail 30.145 $b_midn 30.855 $b_midn 33.145 $b_tail \
        33.855 $b_midp 36.145 $b_tail 36.855 $b_tail 39.145 $b_tail] {
        ota_drop $x 22.9 $track 0.23
    }

    # dummies fully on tail, guard ring tied where their strips cross it
    foreach x {23.0 38.0} {
        um_paint metal1 [expr {$x - 1.26}] 24.6 [expr {$x - 0.8}] 25.255
        um_paint metal1 [expr {$x + 0.8}] 24.6 [expr {$x + 1.26}] 25.255
    }
    foreach x {21.855 39.145} {
        um_square metal1 $x 22.2 0.29
        um_square mcon $x 22.2 0.17
    }

    # gates up to the input tracks
    ota_drop 26.0 25.1 $g_inp
    ota_drop 35.0 25.1 $g_inp
    ota_drop 29.0 25.1 $g_inn
    ota_drop 32.0 25.1 $g_inn
    ota_track $g_inn 0 32.16
    ota_track $g_inp 0 35.16

    # ------------------------------------------------------------------------
    # Side columns, resistors and capacitors
    # ------------------------------------------------------------------------

    foreach {side sign} {p 1 n -1} {
        set base [expr {$sign > 0 ? 0.0 : $width}]
        set xm [expr {$base + $x_mid * $sign}]
        set xo [expr {$base + $x_out * $sign}]
        set xr [expr {$base + $x_rz * $sign}]

        # first-stage output: tracks, resistor foot
        set b_mid [expr {$sign > 0 ? $b_midp : $b_midn}]
        ota_column $xm [expr {$t_mid - 0.16}] [expr {$b_mid + 0.16}]
        ota_via1 $xm $t_mid
        ota_via1 $xm $b_mid
        um_paint metal1 [expr {min($xr, $xm) - 0.125}] 8.9 [expr {max($xr, $xm) + 0.15}] 9.3

        # second-stage output up to the capacitor bottom plate
        ota_column $xo 2.14 [expr {$t_plate + 0.16}]
        ota_via1 $xo $t_plate
        um_paint metal2 [expr {min($xo, $xo + 0.3 * $sign) - 0.15}] [expr {$t_plate - 0.16}] \
            [expr {max($xo, $xo + 0.3 * $sign) + 0.2}] 30.15
        ota_via2 [expr {$xo + 0.1 * $sign}] 29.9
        um_paint metal3 [expr {min($xo - 0.3 * $sign, $xo + 0.9 * $sign)}] 29.5 \
            [expr {max($xo - 0.3 * $sign, $xo + 0.9 * $sign)}] 30.3

        # resistor head up to the capacitor top plate
        ota_via1 $xr 51.85
        um_paint metal2 [expr {$xr - 0.2}] 51.0 [expr {$xr + 0.2}] 52.05
        ota_via2 $xr 51.2
        um_paint metal3 [expr {$xr - 0.25}] 50.3 [expr {$xr + 0.25}] 51.5
        ota_via3 $xr 50.6
        um_paint metal4 [expr {min($xr - 0.25, $base + 5.0 * $sign)}] 50.3 \
            [expr {max($xr + 0.25, $base + 5.0 * $sign)}] 50.9
    }

    # outputs across to the cmfb side
    ota_via1 $x_out $t_outp
    ota_track $t_outp $x_out $width
    ota_via1 [expr {$width - $x_out}] $t_outn
    ota_track $t_outn [expr {$width - $x_out - 0.15}] $width

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    # edge stubs widened to 0.5 um
    foreach y [list $t_enb $t_rst $c_en $b_ibias $g_inn $g_inp] {
        ota_track $y 0 2.0 0.5
    }
    foreach y [list $t_vbref $c_cmc $t_outn $t_outp] {
        ota_track $y [expr {$width - 2.0}] $width 0.5
    }

    um_pin vss metal1 0 0 $width 1.0
    um_pin vdd metal1 0 [expr {$height - 1.0}] $width $height
    foreach {name y} [list inp $g_inp inn $g_inn ibias $b_ibias en $c_en enb $t_enb rst $t_rst] {
        um_pin $name metal2 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }
    foreach {name y} [list outp $t_outp outn $t_outn cmc $c_cmc vbref $t_vbref] {
        um_pin $name metal2 [expr {$width - 1.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }

    select clear
    box 0 0 0 0
}

# ============================================================================
# CMFB
# ============================================================================
# ============================================================================
# Floorplan (um)
# ============================================================================

# Both sides are drawn in u, the distance from the axis, and x = axis + side*u
# with side -1 for the positive half and +1 for the negative half.
array set cmfb {
    width       62.0
    axis        31.0
    height      37.45
    rail        1.0
    ring_inset  1.3
    tie_inset   0.6
    pitch       1.6
    cap_pitch   10.0
    cap_y       5.26
    low_y       9.9
    nmos_y      19.2
    ptap_top    20.55
    gate_y      21.6
    ntap_bottom 30.0
    pmos_y      31.45
    high_y      32.85
    level       1.0
    track       0.5
}

# Track levels, low under the NMOS row, gate between the rows and high over
# the PMOS row. A per-side net of each half shares one level.
array set cmfb_low  {outp 0 senseout 1 cmc 2 sensectl 3 outn 4
                     refreshout 5 vbref 6 refreshctl 7 vcmo 8}
array set cmfb_gate {ph1 0 ph1b 1 ph2 2 ph2b 3 preset 4 presetb 5 hold 6 holdb 7}
array set cmfb_high {out 0 senseout 1 refreshout 2 vcmo 3}

# NMOS slots outward from xpcm: name, flavour, gate, inner net, outer net
set cmfb_nmos {
    xpcpn   std  preset   vbref          sensectl
    xscpn1  std  holdb    sensectl       sensectl_n
    xscpn2  std  presetb  sensectl_n     cmc
    xlcpn3  std  presetb  cmc            refreshctl_n2
    xlcpn2  std  holdb    refreshctl_n2  refreshctl_n1
    xlcpn1  std  ph2      refreshctl_n1  refreshctl
    xrcpn1  std  ph1      refreshctl     vbref
    xrcpn2  std  preset   vbref          refreshctl
    xropn1  lvt  ph1      vcmo           refreshout
    xlopn1  lvt  ph2      refreshout     refreshout_n1
    xlopn2  lvt  holdb    refreshout_n1  refreshout_n2
    xlopn3  lvt  presetb  refreshout_n2  out
    xsopn1  lvt  holdb    out            senseout_n
    xsopn2  lvt  presetb  senseout_n     senseout
    xpopn   lvt  preset   senseout       vcmo
    xropn2  lvt  preset   vcmo           refreshout
}

# PMOS slots at half pitch over the standard NMOS
set cmfb_pmos {
    xropp1  lvt  ph1b     vcmo           refreshout
    xlopp1  lvt  ph2b     refreshout     refreshout_p1
    xlopp2  lvt  hold     refreshout_p1  refreshout_p2
    xlopp3  lvt  preset   refreshout_p2  out
    xsopp1  lvt  hold     out            senseout_p
    xsopp2  lvt  preset   senseout_p     senseout
    xpopp   lvt  presetb  senseout       vcmo
    xropp2  lvt  presetb  vcmo           refreshout
}

# Risers join the low and high levels through gaps of the NMOS row, in
# slots of the lvt group where no PMOS sits above: gap slot, net
set cmfb_risers {
     9.5  refreshout
    12.5  out
    14.5  senseout
    15.5  vcmo
}

# Capacitors outward from the axis: name, bottom plate net, top plate net
set cmfb_caps {
    xsensep1   senseout    sensectl
    xsensep2   senseout    sensectl
    xrefreshp  refreshout  refreshctl
}

# Port stubs in subcircuit order: net, edge
set cmfb_stubs {
    outp     left
    outn     left
    vcmo     right
    vbref    left
    cmc      left
    ph1      right
    ph1b     right
    ph2      right
    ph2b     right
    preset   right
    presetb  right
    hold     right
    holdb    right
}

# Device geometry measured from the generated cells: lower-left corner of
# the instance box from the centre of the diffusion, and S/D strip centre.
array set cmfb_device {
    nmos,corner  {-0.365 -0.55}
    pmos,corner  {-0.645 -0.92}
    nmos,strip   0.22
    pmos,strip   0.32
    cap,corner   {-4.39 -3.66}
}

# ============================================================================
# Drawing helpers
# ============================================================================

proc cmfb_x {side u} {
    global cmfb
    return [expr {$cmfb(axis) + $side * $u}]
}

# Each via on a level stretches the m2 track of its net
proc cmfb_reach {key y x} {
    global cmfb_tracks
    if {[info exists cmfb_tracks($key)]} {
        lassign $cmfb_tracks($key) - xl xh
        set cmfb_tracks($key) [list $y [expr {min($xl, $x)}] [expr {max($xh, $x)}]]
    } else {
        set cmfb_tracks($key) [list $y $x $x]
    }
}

# Magic wants metal 0.03 um past a via1 area in one direction, so m1 runs
# on along y and m2 along x.
proc cmfb_via1 {key y x} {
    um_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    um_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    um_square via1 $x $y 0.26
    cmfb_reach $key $y $x
}

proc cmfb_tracks_draw {} {
    global cmfb cmfb_tracks
    set half [expr {$cmfb(track) / 2.0}]
    foreach key [array names cmfb_tracks] {
        lassign $cmfb_tracks($key) y xl xh
        set xl [expr {max(0.0, $xl - 0.25)}]
        set xh [expr {min($cmfb(width), $xh + 0.25)}]
        um_paint metal2 $xl [expr {$y - $half}] $xh [expr {$y + $half}]
    }
}

# Net of a generic name on one side, or "" for a node local to a chain
proc cmfb_net {name side} {
    set suffix [expr {$side < 0 ? "p" : "n"}]
    switch -- $name {
        vcmo - cmc - vbref             { return $name }
        out                            { return out$suffix }
        senseout - sensectl -
        refreshout - refreshctl        { return $name$suffix }
        default                        { return "" }
    }
}

proc cmfb_low_y {key} {
    global cmfb cmfb_low
    regsub {(senseout|sensectl|refreshout|refreshctl)[pn]$} $key {\1} name
    return [expr {$cmfb(low_y) + $cmfb_low($name) * $cmfb(level)}]
}

proc cmfb_gate_y {name} {
    global cmfb cmfb_gate
    return [expr {$cmfb(gate_y) + $cmfb_gate($name) * $cmfb(level)}]
}

proc cmfb_high_y {name} {
    global cmfb cmfb_high
    return [expr {$cmfb(high_y) + $cmfb_high($name) * $cmfb(level)}]
}

# ============================================================================
# Devices
# ============================================================================

proc cmfb_mos {kind flavour name x y} {
    global cmfb_device
    set model [dict get {
        nmos,std sky130_fd_pr__nfet_01v8
        nmos,lvt sky130_fd_pr__nfet_01v8_lvt
        pmos,lvt sky130_fd_pr__pfet_01v8_lvt
    } $kind,$flavour]
    if {$kind eq "nmos"} {
        set shape {w 0.84 l 0.15 topc 1 botc 0}
    } else {
        set shape {w 0.84 l 0.35 topc 0 botc 1}
    }
    lassign $cmfb_device($kind,corner) dx dy
    um_box [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    magic::gencell sky130::$model $name {*}$shape nf 1 guard 0
}

# NMOS terminal down to its low track
proc cmfb_nmos_drop {key x} {
    global cmfb
    set y [cmfb_low_y $key]
    um_paint metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $cmfb(nmos_y)
    cmfb_via1 low,$key $y $x
}

# PMOS terminal up to its high track
proc cmfb_pmos_drop {key name x} {
    global cmfb
    set y [cmfb_high_y $name]
    um_paint metal1 [expr {$x - 0.115}] $cmfb(pmos_y) [expr {$x + 0.115}] $y
    cmfb_via1 high,$key $y $x
}

# Gate contact to its gate track: NMOS from the top, PMOS from the bottom
proc cmfb_gate_drop {kind gate x} {
    global cmfb
    set y [cmfb_gate_y $gate]
    if {$kind eq "nmos"} {
        set start [expr {$cmfb(nmos_y) + 0.6}]
    } else {
        set start [expr {$cmfb(pmos_y) - 0.65}]
    }
    um_paint metal1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] $y
    cmfb_via1 gate,$gate $y $x
}

# One row of switches on one side, with chain nodes strapped in m1
proc cmfb_row {kind table side} {
    global cmfb cmfb_device
    set y $cmfb(${kind}_y)
    set strip $cmfb_device($kind,strip)
    set offset [expr {$kind eq "nmos" ? 0.0 : 0.5}]
    set slot 1
    set previous ""
    foreach {name flavour gate inner outer} $table {
        if {$side > 0} {
            set name [string replace $name 3 3 n]
        }
        set u [expr {($slot + $offset) * $cmfb(pitch)}]
        cmfb_mos $kind $flavour $name [cmfb_x $side $u] $y
        cmfb_gate_drop $kind $gate [cmfb_x $side $u]

        foreach net [list $inner $outer] dir {-1 1} {
            set key [cmfb_net $net $side]
            if {$key eq ""} {
                continue
            }
            set x [cmfb_x $side [expr {$u + $dir * $strip}]]
            if {$kind eq "nmos"} {
                cmfb_nmos_drop $key $x
            } else {
                cmfb_pmos_drop $key $net $x
            }
        }

        if {$previous eq $inner && [cmfb_net $inner $side] eq ""} {
            set x1 [cmfb_x $side [expr {$u - $cmfb(pitch) + $strip - 0.115}]]
            set x2 [cmfb_x $side [expr {$u - $strip + 0.115}]]
            um_paint metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
        set previous $outer
        incr slot
    }
}

proc cmfb_risers {side} {
    global cmfb cmfb_risers
    foreach {gap net} $cmfb_risers {
        set x [cmfb_x $side [expr {$gap * $cmfb(pitch)}]]
        set key [cmfb_net $net $side]
        set low [cmfb_low_y $key]
        set high [cmfb_high_y $net]
        um_paint metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        cmfb_via1 low,$key $low $x
        cmfb_via1 high,$key $high $x
    }
}

# Capacitors of one side, flipped on the positive side so that both halves
# are mirror images. Plates reach the low tracks through m3 and m4 fingers.
proc cmfb_caps {side} {
    global cmfb cmfb_caps cmfb_device
    set slot 0
    foreach {name bottom top} $cmfb_caps {
        if {$side > 0} {
            regsub {p([0-9]?)$} $name {n\1} name
        }
        set u [expr {($slot + 0.5) * $cmfb(cap_pitch)}]
        set x [cmfb_x $side $u]
        lassign $cmfb_device(cap,corner) dx dy
        um_box [expr {$x + $dx}] [expr {$cmfb(cap_y) + $dy}] \
            [expr {$x + $dx}] [expr {$cmfb(cap_y) + $dy}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 6.92 l 6.92
        if {$side < 0} {
            select cell $name
            sideways
            select clear
        }

        set key [cmfb_net $bottom $side]
        set y [cmfb_low_y $key]
        set xb [cmfb_x $side [expr {$u + 3.2}]]
        um_paint metal3 [expr {$xb - 0.3}] [expr {$cmfb(cap_y) + 3.4}] \
            [expr {$xb + 0.3}] [expr {$y + 0.3}]
        um_square via2 $xb $y 0.4
        cmfb_reach low,$key $y $xb

        set key [cmfb_net $top $side]
        set y [cmfb_low_y $key]
        set xt [cmfb_x $side [expr {$u - 3.0}]]
        um_paint metal4 [expr {$xt - 0.3}] [expr {$cmfb(cap_y) + 3.0}] \
            [expr {$xt + 0.3}] [expr {$y + 0.3}]
        um_square metal3 $xt $y 0.6
        um_square via3 $xt $y 0.4
        um_square via2 $xt $y 0.4
        cmfb_reach low,$key $y $xt
        incr slot
    }
}

# ============================================================================
# Guard rings and rails
# ============================================================================

# Tap ring on a centre line, contacts short of the corners
proc cmfb_ring {x1 y1 x2 y2 diffusion contact} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2 \
                                $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        um_paint $diffusion [expr {$xa - 0.205}] [expr {$ya - 0.205}] \
            [expr {$xb + 0.205}] [expr {$yb + 0.205}]
        um_paint locali [expr {$xa - 0.085}] [expr {$ya - 0.085}] \
            [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        if {$xa == $xb} {
            um_paint $contact [expr {$xa - 0.085}] [expr {$ya + 0.3}] \
                [expr {$xb + 0.085}] [expr {$yb - 0.3}]
        } else {
            um_paint $contact [expr {$xa + 0.3}] [expr {$ya - 0.085}] \
                [expr {$xb - 0.3}] [expr {$yb + 0.085}]
        }
    }
}

# Ring side under a rail, strapped with mcon
proc cmfb_tie {x1 x2 y} {
    um_paint mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.5}] [expr {$y + 0.085}]
}

proc cmfb_stub_y {net} {
    global cmfb_gate
    if {[info exists cmfb_gate($net)]} {
        return [list gate,$net [cmfb_gate_y $net]]
    }
    return [list low,$net [cmfb_low_y $net]]
}

# ============================================================================
# Cell
# ============================================================================

proc draw_cmfb {} {
    global cmfb cmfb_tracks cmfb_nmos cmfb_pmos cmfb_device cmfb_stubs
    load cmfb
    array unset cmfb_tracks

    # A copy of the cell read from disk is cleared before drawing
    select top cell
    select area
    delete
    select clear

    set width  $cmfb(width)
    set height $cmfb(height)
    set left   $cmfb(ring_inset)
    set right  [expr {$width - $cmfb(ring_inset)}]

    # switches and capacitors
    foreach side {-1 1} {
        cmfb_row nmos $cmfb_nmos $side
        cmfb_row pmos $cmfb_pmos $side
        cmfb_risers $side
        cmfb_caps $side
    }

    # xpcm on the axis
    set x $cmfb(axis)
    cmfb_mos nmos std xpcm $x $cmfb(nmos_y)
    cmfb_gate_drop nmos preset $x
    cmfb_nmos_drop cmc [expr {$x - $cmfb_device(nmos,strip)}]
    cmfb_nmos_drop vbref [expr {$x + $cmfb_device(nmos,strip)}]

    # tracks and port stubs
    foreach {net edge} $cmfb_stubs {
        lassign [cmfb_stub_y $net] key y
        cmfb_reach $key $y [expr {$edge eq "left" ? 0.0 : $width}]
    }
    cmfb_tracks_draw

    # guard rings
    set bottom $cmfb(tie_inset)
    set top    [expr {$height - $cmfb(tie_inset)}]
    cmfb_ring $left $bottom $right $cmfb(ptap_top) psd psc
    cmfb_tie $left $right $bottom
    um_paint nwell [expr {$left - 0.45}] [expr {$cmfb(ntap_bottom) - 0.45}] \
        [expr {$right + 0.45}] [expr {$height - 0.15}]
    cmfb_ring $left $cmfb(ntap_bottom) $right $top nsd nsc
    cmfb_tie $left $right $top

    # rails
    um_paint metal1 0 0 $width $cmfb(rail)
    um_paint metal1 0 [expr {$height - $cmfb(rail)}] $width $height

    # ports
    um_pin vdd metal1 0 [expr {$height - $cmfb(rail)}] $width $height
    um_pin vss metal1 0 0 $width $cmfb(rail)
    set half [expr {$cmfb(track) / 2.0}]
    foreach {net edge} $cmfb_stubs {
        lassign [cmfb_stub_y $net] key y
        set x [expr {$edge eq "left" ? 0.0 : $width - 0.5}]
        um_pin $net metal2 $x [expr {$y - $half}] [expr {$x + 0.5}] [expr {$y + $half}]
    }
}

# ============================================================================
# Top cell
# ============================================================================

# OTA on the left, CMFB on the right, joined in a routing gap
array set amp {
    ota_width   61.0
    height      55.0
    gap         8.0
    cmfb_height 37.45
    wire        0.5
}

# Nets crossing the gap: OTA stub y, CMFB stub y, x of the metal3 riser.
# The outputs rise on to the top edge, where the next stage reaches them.
set amp_crossings {
    vbref   5.15   15.9   62.5
    cmc     12.8   11.9   64.0
    outn    24.0   13.9   65.5
    outp    28.2    9.9   67.0
}

proc amp_place {cell x} {
    box [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell $cell child 0 0
    select clear
}

proc draw_amp {} {
    global amp amp_crossings cmfb
    load amp
    edit

    set left  $amp(ota_width)
    set right [expr {$left + $amp(gap)}]
    set top   $amp(height)
    set half  [expr {$amp(wire) / 2.0}]
    amp_place ota 0
    amp_place cmfb $right

    # supplies across the gap
    um_paint metal1 $left 0 $right 1.0
    um_paint metal1 $left [expr {$top - 1.0}] [expr {$left + 1.8}] $top
    um_paint metal1 [expr {$left + 1.0}] [expr {$amp(cmfb_height) - 1.0}] [expr {$left + 1.8}] $top
    um_paint metal1 [expr {$left + 1.0}] [expr {$amp(cmfb_height) - 1.0}] $right $amp(cmfb_height)

    # shared nets, metal2 from each stub to a metal3 riser
    foreach {net y_ota y_cmfb x} $amp_crossings {
        um_paint metal2 [expr {$left - 0.5}] [expr {$y_ota - $half}] [expr {$x + $half}] [expr {$y_ota + $half}]
        um_paint metal2 [expr {$x - $half}] [expr {$y_cmfb - $half}] [expr {$right + 0.5}] [expr {$y_cmfb + $half}]
        ota_via2 $x $y_ota
        ota_via2 $x $y_cmfb
        set y_low  [expr {min($y_ota, $y_cmfb) - $half}]
        set y_high [expr {max($y_ota, $y_cmfb) + $half}]
        if {$net in {outp outn}} {
            set y_high $top
        }
        um_paint metal3 [expr {$x - $half}] $y_low [expr {$x + $half}] $y_high
    }

    # ports of the top cell
    um_paint metal1 0 0 1.0 1.0
    um_pin vss metal1 0 0 1.0 1.0
    um_paint metal1 0 [expr {$top - 1.0}] 1.0 $top
    um_pin vdd metal1 0 [expr {$top - 1.0}] 1.0 $top
    foreach {net y} {inp 27.2 inn 26.5 ibias 18.75 en 12.1 enb 5.85 rst 6.55} {
        um_paint metal2 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]
        um_pin $net metal2 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]
    }
    set end [expr {$right + $cmfb(width)}]
    foreach {net y} {vcmo 17.9 ph1 21.6 ph1b 22.6 ph2 23.6 ph2b 24.6 preset 25.6 presetb 26.6 hold 27.6 holdb 28.6} {
        um_paint metal2 [expr {$end - 1.0}] [expr {$y - $half}] $end [expr {$y + $half}]
        um_pin $net metal2 [expr {$end - 1.0}] [expr {$y - $half}] $end [expr {$y + $half}]
    }
    foreach {net y_ota y_cmfb x} $amp_crossings {
        if {$net in {outp outn}} {
            um_pin $net metal3 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
        }
    }
    select clear
    box 0 0 0 0
}

# ============================================================================
# Build
# ============================================================================
drc off
draw_ota
draw_cmfb
draw_amp
cellname delete (UNNAMED)
gds write amp.gds
quit -noprompt
