# Filter core layout

# ----------------------------------------------------------------------
# G_L with its attenuators, stacks and switches

proc draw_gl_block {} {
    set saved_units [lindex [units] 0]
    load gl_block -silent
    units microns

    # Clear the cell if it is already loaded
    box values -1000 -1000 1000 1000
    select area
    delete
    box values 0 0 0 0

    # Define the paint helpers, coordinates in um
    set rect {{layer x1 y1 x2 y2} {
        box values $x1 $y1 $x2 $y2
        paint $layer
    }}
    set via1 {{x y} {
        box values [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
        paint m1
        paint m2
        box values [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        paint via1
    }}
    set via2 {{x y} {
        box values [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        paint m2
        paint m3
        box values [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        paint via2
    }}
    set via3 {{x y} {
        box values [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
        paint m3
        paint m4
        box values [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        paint via3
    }}
    set place {{cell name x y {orient 0}} {
        box values $x $y $x $y
        getcell $cell $orient child 0 0
        identify $name
    }}

    # Generate one cell per kit device
    # The generator rounds the MIM unit to 2.24 um on the 5 nm grid, 0.2% over
    # the schematic's 2.236 um.
    set specs {
        pair_top  nfet_01v8 {w 15 l 4 nf 4 topc 0 botc 1}
        pair_bottom  nfet_01v8 {w 15 l 4 nf 4 topc 1 botc 0}
        dummy_top   nfet_01v8 {w 15 l 4 nf 1 topc 0 botc 1}
        dummy_bottom   nfet_01v8 {w 15 l 4 nf 1 topc 1 botc 0}
        tail    nfet_01v8 {w 22 l 4 nf 5 topc 1 botc 0}
        bias    nfet_01v8 {w 4 l 4 nf 2 topc 1 botc 0}
        bias_vcp   nfet_01v8 {w 2 l 4 nf 1 topc 1 botc 0}
        bias_vcn   nfet_01v8 {w 0.42 l 20 nf 1 topc 1 botc 0}
        nmos_mirror nfet_01v8 {w 10 l 8 nf 4 topc 1 botc 0}
        nmos_cascode   nfet_01v8 {w 10 l 1 nf 4 topc 1 botc 0}
        pmos_mirror pfet_01v8 {w 25 l 10 nf 4 topc 0 botc 1}
        pmos_cascode   pfet_01v8 {w 15 l 1 nf 4 topc 0 botc 1}
        pmos_long   pfet_01v8 {w 0.42 l 20 nf 1 topc 0 botc 1}
        pseudo_double   pfet_01v8 {w 0.42 l 1 nf 2 topc 1 botc 0}
        pseudo_single   pfet_01v8 {w 0.42 l 1 nf 1 topc 1 botc 0}
        switch  nfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0}
        hold    pfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0}
        mim     cap_mim_m3_1 {w 2.236 l 2.236}
    }
    foreach {key device params} $specs {
        if {$device eq "cap_mim_m3_1"} {
            magic::gencell sky130::sky130_fd_pr__$device gl_block_gen_$key {*}$params
        } else {
            magic::gencell sky130::sky130_fd_pr__$device gl_block_gen_$key {*}$params guard 0
        }
        set cell($key) [instance list celldef gl_block_gen_$key]
        select cell gl_block_gen_$key
        delete
    }
    select clear

    # Place the NMOS row, every diffusion starting at y 6
    # The mirror is one four-finger device whose drains are split A B B A
    # between XMDN and XMMN by the wiring.
    apply $place $cell(bias)          gl_block_xmb             14.935 8.155
    apply $place $cell(bias_vcp)      gl_block_xmbp            23.19 7.155
    apply $place $cell(tail)          gl_block_xmt             39.87 17.155
    apply $place $cell(bias_vcn)      gl_block_xmnd            64.29 6.705
    apply $place $cell(nmos_cascode)  gl_block_xmcd            81.225 11.155
    apply $place $cell(nmos_mirror)   gl_block_nmos_mirror     103.225 11.155
    apply $place $cell(nmos_cascode)  gl_block_xmcn            125.225 11.155

    # Tap the substrate under each device
    foreach {x1 x2 strips} {
        10.5 19.37 {14.935}
        20.9 25.48 {21.045}
        29.0 50.74 {33.435 42.015 50.595}
        54.0 74.58 {54.145}
        86.5 119.95 {94.935 111.515}
    } {
        apply $rect psd $x1 4.8 $x2 5.3
        apply $rect psc [expr {$x1+0.2}] 4.965 [expr {$x2-0.2}] 5.135
        apply $rect li [expr {$x1+0.12}] 4.965 [expr {$x2-0.12}] 5.135
        foreach x $strips {
            apply $rect li [expr {$x-0.085}] 4.965 [expr {$x+0.085}] 6.5
        }
    }

    # Strap the vss strips
    apply $rect m2 3.3 6.3 140.2 6.8
    foreach x {14.935 21.045 33.435 42.015 50.595 54.145 94.935 111.515} {
        apply $via1 $x 6.55
    }

    # Tap the substrate above the tail device
    # The lower tap is more than 15 um from the top of this device. This tap
    # has no metal and reaches vss through the substrate.
    apply $rect psd 29.0 28.95 50.74 29.35
    apply $rect psc 29.2 29.065 50.54 29.235
    apply $rect li 29.12 29.065 50.62 29.235

    # Wire the ibias diode and gates
    apply $rect m1 10.53 9.9 10.9 10.39
    apply $rect m1 18.97 9.9 19.34 10.39
    apply $rect m1 10.81 10.16 19.06 10.39
    apply $rect m1 29.31 28.16 50.43 28.7
    apply $rect m2 10.5 28.2 50.5 28.7
    apply $rect m1 14.7 10.16 15.1 28.7
    apply $via1 14.9 28.45
    apply $rect m1 22.8 8.16 23.2 28.7
    apply $via1 23.0 28.45
    apply $via1 40.0 28.45

    # Bring vcp out of the bias branch
    apply $rect m1 25.22 7.0 26.8 7.5
    apply $rect m1 26.4 7.0 26.8 30.1

    # Collect the tail drains
    apply $rect m2 29.0 9.0 52.0 9.5
    foreach x {29.145 37.725 46.305} {
        apply $via1 $x 9.25
    }
    apply $rect m1 51.4 9.0 51.8 33.7
    apply $via1 51.6 9.25

    # Wire the vcn diode and cascode gates
    apply $rect m1 74.1 6.34 74.55 7.15
    apply $rect m1 74.15 6.34 74.55 32.5
    apply $rect m1 78.81 16.16 83.64 16.7
    apply $rect m1 122.81 16.16 127.64 16.7
    apply $rect m2 74.1 16.2 127.9 16.7
    foreach x {74.35 81.2 125.2} {
        apply $via1 $x 16.45
    }

    # Wire nmir to the cascode drains and mirror gates
    apply $rect m2 77.5 12.75 84.0 13.25
    foreach x {78.645 81.225 83.805} {
        apply $via1 $x 13.0
    }
    apply $rect m1 77.5 12.75 77.9 31.3
    apply $via1 77.7 13.0
    apply $rect m1 86.81 16.16 119.64 16.39
    apply $rect m1 99.8 16.16 100.2 18.25
    apply $rect m2 77.5 17.75 100.2 18.25
    apply $via1 77.7 18.0
    apply $via1 100.0 18.0

    # Join sd and sn
    apply $rect m2 79.7 8.0 120.0 8.5
    foreach x {79.935 82.515 86.645 119.805} {
        apply $via1 $x 8.25
    }
    apply $rect m2 103.0 10.0 126.8 10.5
    foreach x {103.225 123.935 126.515} {
        apply $via1 $x 10.25
    }

    # Bring the out net up from the NMOS cascode
    apply $rect m2 122.4 12.75 129.0 13.25
    foreach x {122.645 125.225 127.805} {
        apply $via1 $x 13.0
    }
    apply $rect m1 128.6 1.5 129.0 31.3
    apply $via1 128.8 13.0

    # Route the channel between the rows
    apply $rect m2 23.0 29.6 88.9 30.1
    apply $rect m2 68.3 30.8 77.9 31.3
    apply $rect m2 92.0 30.8 129.0 31.3
    apply $rect m2 20.5 32.0 74.6 32.5
    apply $rect m2 51.4 33.2 80.5 33.7
    foreach {x y} {
        23.2 29.85  26.6 29.85  71.9 29.85  88.6 29.85
        68.5 31.05  77.7 31.05  92.2 31.05  128.8 31.05
        20.7 32.25  74.35 32.25
        51.6 33.45  80.29 33.45
    } {
        apply $via1 $x $y
    }

    # Place the PMOS row, gate bars at y 34.8
    # Each mirror is one four-finger device, drains split A B B A between the
    # diode (XMLP, XMLN) and the output (XMOP, XMON).
    apply $place $cell(pmos_long)     gl_block_xmpm            20.5 45.525 90
    apply $place $cell(pmos_long)     gl_block_xmpd            23.5 45.525 90
    apply $place $cell(pmos_mirror)   gl_block_pmos_mirror_n   46.965 47.555
    apply $place $cell(pmos_cascode)  gl_block_xmcm            72.095 42.555
    apply $place $cell(pmos_cascode)  gl_block_xmcp            88.605 42.555
    apply $place $cell(pmos_mirror)   gl_block_pmos_mirror_p   113.725 47.555
    apply $rect nwell 18.8 34.3 135.5 61.8

    # Join the long load gates, XMPD as a diode
    apply $rect m1 20.005 45.3 23.295 45.75
    apply $rect m1 23.0 35.265 23.89 35.7
    apply $rect m1 23.0 29.6 23.4 35.7
    apply $rect m1 20.47 32.0 20.89 35.495
    apply $rect m1 20.47 55.555 20.89 59.0
    apply $rect m1 23.47 55.555 23.89 59.0

    # Join the mirror gates to their diode drains
    foreach {x1 x2 left right} {26.55 67.38 26.27 67.66  93.31 134.14 93.03 134.42} {
        apply $rect m1 $x1 34.8 $x2 35.03
        apply $rect m1 $left 34.8 [expr {$left+0.43}] 35.4
        apply $rect m1 [expr {$right-0.46}] 34.8 $right 35.4
    }
    apply $rect m1 69.68 34.8 74.51 35.03
    apply $rect m1 71.7 29.6 72.1 35.03
    apply $rect m1 86.19 34.8 91.02 35.03
    apply $rect m1 88.4 29.6 88.8 35.03

    # Strap vdd and tap the well above the row
    apply $rect m2 7.3 58.5 137.2 59.0
    foreach x {20.68 23.68 36.675 57.255 103.435 124.015} {
        apply $via1 $x 58.75
    }
    apply $rect nsd 20.0 60.8 134.8 61.3
    apply $rect nsc 20.2 60.965 134.6 61.135
    apply $rect li 20.12 60.965 134.68 61.135
    foreach x {36.675 57.255 103.435 124.015} {
        apply $rect li [expr {$x-0.085}] 60.0 [expr {$x+0.085}] 61.1
    }

    # Add a second n-tap below the gate bars
    # The top tap alone leaves the lower pdiff more than 15 um away. This tap
    # has no metal and reaches vdd through the well.
    apply $rect nwell 18.8 33.7 135.5 34.3
    apply $rect nsd 20.0 33.95 134.8 34.45
    apply $rect nsc 20.2 34.115 134.6 34.285
    apply $rect li 20.12 34.115 134.68 34.285

    # Route trimn and trimp to their risers
    apply $rect m2 26.2 38.0 84.8 38.5
    foreach x {26.385 67.545 84.58} {
        apply $via1 $x 38.25
    }
    apply $rect m2 75.8 39.2 134.5 39.7
    foreach x {76.0 93.145 134.305} {
        apply $via1 $x 39.45
    }

    # Join sm and sp to the cascode sources
    apply $rect m2 46.8 40.5 73.6 41.0
    foreach x {46.965 70.805 73.385} {
        apply $via1 $x 40.75
    }
    apply $rect m2 87.1 40.5 113.9 41.0
    foreach x {87.315 89.895 113.725} {
        apply $via1 $x 40.75
    }

    # Bring nmir and out from the cascode drains
    apply $rect m2 68.3 44.0 74.9 44.5
    foreach x {68.5 69.515 72.095 74.675} {
        apply $via1 $x 44.25
    }
    apply $rect m1 68.3 30.8 68.7 44.5
    apply $rect m2 85.8 44.0 92.4 44.5
    foreach x {86.025 88.605 91.185 92.2} {
        apply $via1 $x 44.25
    }
    apply $rect m1 92.0 30.8 92.4 44.5

    # Run trimp, tail and trimn up to the pair
    apply $rect m1 75.8 1.5 76.2 68.5
    apply $rect m1 80.09 33.2 80.49 68.5
    apply $rect m1 84.38 1.5 84.78 68.5

    # Lay vss and settle above the PMOS row
    apply $rect m2 3.3 62.8 140.2 63.3
    apply $rect m2 5.3 64.2 105.2 64.7

    # Place the input pair with a dummy at each row end
    # Each row is one four-finger device. The wiring makes finger A part of
    # XMIP (gp, trimp) and finger B part of XMIN (gn, trimn).
    apply $place $cell(pair_bottom)   gl_block_pair_bottom     76.0 75.655
    apply $place $cell(dummy_bottom)  gl_block_dummy_1         63.985 75.655
    apply $place $cell(dummy_bottom)  gl_block_dummy_2         88.015 75.655
    apply $place $cell(pair_top)      gl_block_pair_top        76.0 94.135
    apply $place $cell(dummy_top)     gl_block_dummy_3         63.985 94.135
    apply $place $cell(dummy_top)     gl_block_dummy_4         88.015 94.135

    # Tie each dummy gate to its strips
    foreach x {63.985 88.015} {
        apply $rect m1 [expr {$x-2.26}] 82.9 [expr {$x+2.26}] 83.39
        apply $rect m1 [expr {$x-2.26}] 86.4 [expr {$x+2.26}] 86.9
    }

    # Connect the gates, upper row A B B A, lower row B A A B
    apply $rect m2 54.3 85.3 81.7 85.8
    apply $rect m2 70.3 84.0 93.4 84.5
    foreach finger {0 1 2 3} upper {gp gn gn gp} lower {gn gp gp gn} {
        set x [expr {69.565 + 4.29*$finger}]
        if {$upper eq "gp"} {set y 85.3} else {set y 84.0}
        apply $rect m1 [expr {$x-1.2}] $y [expr {$x-0.8}] 86.63
        apply $via1 [expr {$x-1.0}] [expr {$y+0.25}]
        if {$lower eq "gp"} {set y 85.8} else {set y 84.5}
        apply $rect m1 [expr {$x+0.8}] 83.16 [expr {$x+1.2}] $y
        apply $via1 [expr {$x+1.0}] [expr {$y-0.25}]
    }

    # Join drains and sources left of the pair
    foreach {net y1 y2 strips} {
        trimn 70.0 70.5 {67.42 84.58}
        tail  72.5 73.0 {71.71 80.29}
        trimp 75.0 75.5 {76.0}
        trimp 89.0 89.5 {67.42 84.58}
        tail  91.5 92.0 {71.71 80.29}
        trimn 94.0 94.5 {76.0}
    } {
        set join [dict get {trimn 57.1 tail 58.3 trimp 59.5} $net]
        apply $rect m2 [expr {$join-0.2}] $y1 [expr {[lindex $strips end]+0.2}] $y2
        foreach x $strips {
            apply $via1 $x [expr {($y1+$y2)/2}]
        }
        apply $via1 $join [expr {($y1+$y2)/2}]
    }
    apply $rect m1 56.9 70.0 57.3 94.5
    apply $rect m1 58.1 72.5 58.5 92.0
    apply $rect m1 59.3 75.0 59.7 89.5

    # Tap the substrate beside the dummies
    foreach {x bridge1 bridge2} {61.15 61.35 61.8  90.85 90.2 90.65} {
        apply $rect psd [expr {$x-0.27}] 68.0 [expr {$x+0.27}] 101.8
        apply $rect psc [expr {$x-0.085}] 68.2 [expr {$x+0.085}] 101.6
        apply $rect li [expr {$x-0.085}] 68.1 [expr {$x+0.085}] 101.7
        apply $rect mcon [expr {$x-0.085}] 68.2 [expr {$x+0.085}] 101.6
        apply $rect m1 [expr {$x-0.2}] 62.8 [expr {$x+0.2}] 101.8
        apply $via1 $x 63.05
        apply $rect m1 $bridge1 78.0 $bridge2 79.0
        apply $rect m1 $bridge1 97.0 $bridge2 98.0
    }

    # Draw the pseudo-resistor chains
    # Every stack node has its own nwell. Left to right, the + side runs inp
    # rp5 rp4 rp3 rp2 rp1 gp and the - side gn rn1 rn2 inn.
    foreach {side y centers} {
        p 100.5 {18.0 22.2 27.0 31.8 36.6 41.4 45.6}
        n 100.5 {98.0 102.2 107.0 111.2}
    } {
        set last [expr {[llength $centers]-1}]
        for {set i 0} {$i <= $last} {incr i} {
            set c [lindex $centers $i]
            if {$i == 0 || $i == $last} {
                apply $place $cell(pseudo_single) gl_block_pseudo_${side}$i $c $y
                if {$i == 0} {
                    set source [expr {$c-0.645}]
                    apply $rect m1 [expr {$c+0.3}] [expr {$y-0.39}] [expr {$c+0.76}] [expr {$y+0.465}]
                } else {
                    set source [expr {$c+0.645}]
                    apply $rect m1 [expr {$c-0.76}] [expr {$y-0.39}] [expr {$c-0.3}] [expr {$y+0.465}]
                }
                set half 1.05
            } else {
                apply $place $cell(pseudo_double) gl_block_pseudo_${side}$i $c $y
                set source $c
                apply $rect m1 [expr {$c-1.405}] [expr {$y-0.39}] [expr {$c-0.9}] [expr {$y+0.465}]
                apply $rect m1 [expr {$c+0.9}] [expr {$y-0.39}] [expr {$c+1.405}] [expr {$y+0.465}]
                set half 1.615
            }
            apply $rect nwell [expr {$c-$half}] [expr {$y-1.35}] [expr {$c+$half}] [expr {$y+0.53}]
            apply $rect nsd [expr {$source-0.205}] [expr {$y-1.1}] [expr {$source+0.205}] [expr {$y-0.69}]
            apply $rect nsc [expr {$source-0.085}] [expr {$y-0.98}] [expr {$source+0.085}] [expr {$y-0.81}]
            apply $rect li [expr {$source-0.085}] [expr {$y-1.06}] [expr {$source+0.085}] [expr {$y-0.1}]
            set node_source($side,$i) $source
            if {$i < $last} {
                set next [lindex $centers [expr {$i+1}]]
                set right [expr {$i == 0 ? $c+0.53 : $c+1.175}]
                set left [expr {$i+1 == $last ? $next-0.53 : $next-1.175}]
                apply $rect m1 $right [expr {$y-0.39}] $left [expr {$y+0.03}]
            }
        }
    }

    # Connect the chain ends
    apply $rect m1 [expr {$node_source(p,0)-0.2}] 96.0 [expr {$node_source(p,0)+0.2}] 100.4
    apply $via1 $node_source(p,0) 96.25
    apply $rect m1 [expr {$node_source(p,6)-0.2}] 97.8 [expr {$node_source(p,6)+0.2}] 100.4
    apply $rect m1 [expr {$node_source(p,6)-0.2}] 97.8 54.7 98.2
    apply $rect m1 93.0 97.8 [expr {$node_source(n,0)+0.2}] 98.2
    apply $rect m1 [expr {$node_source(n,0)-0.2}] 97.8 [expr {$node_source(n,0)+0.2}] 100.4
    apply $rect m1 [expr {$node_source(n,3)-0.2}] 96.0 [expr {$node_source(n,3)+0.2}] 100.4
    apply $via1 $node_source(n,3) 96.25

    # Draw the gate switches
    # Each body sits in its own p-well pocket of a deep nwell, ringed by nwell
    # on vdd. Left to right the pockets hold MB, MC and MA on the + side (bodies
    # inp, holdp and holdp) and MA, MC and MB on the - side (holdn, holdn and inn).
    # Each tap sits on the side of the strip that carries the body's node.
    foreach {side x0 taps tie} {p 36.0 {left right left} 5.0  n 100.0 {right left right} 12.0} {
        apply $rect dnwell $x0 68.0 [expr {$x0+14.57}] 74.0
        apply $rect nwell [expr {$x0-0.4}] 67.6 [expr {$x0+14.97}] 69.03
        apply $rect nwell [expr {$x0-0.4}] 72.97 [expr {$x0+14.97}] 74.4
        foreach {left right} {-0.4 1.03  4.4 5.6  8.97 10.17  13.54 14.97} {
            apply $rect nwell [expr {$x0+$left}] 67.6 [expr {$x0+$right}] 74.4
        }

        # Tap the ring to vdd
        set t [expr {$x0+$tie}]
        apply $rect nsd [expr {$x0+2.5}] 73.45 [expr {$x0+12.5}] 73.95
        apply $rect nsc [expr {$x0+2.7}] 73.615 [expr {$x0+12.3}] 73.785
        apply $rect li [expr {$x0+2.62}] 73.615 [expr {$x0+12.38}] 73.785
        apply $rect mcon [expr {$t-2.3}] 73.615 $t 73.785
        apply $rect m1 [expr {$t-2.5}] 73.5 [expr {$t+0.2}] 73.9
        apply $rect m1 [expr {$t-0.2}] 73.5 [expr {$t+0.2}] 75.5
        apply $via1 $t 75.25

        # Place the devices and tap each pocket
        set devices {}
        foreach k {0 1 2} tap_side $taps {
            set edge [expr {$x0 + 1.03 + 4.57*$k}]
            if {$tap_side eq "left"} {
                set tap [expr {$edge+0.62}]
                set d [expr {$edge+1.87}]
                set strip [expr {$d-0.395}]
            } else {
                set d [expr {$edge+1.5}]
                set tap [expr {$edge+2.85}]
                set strip [expr {$d+0.395}]
            }
            lappend devices $d
            set tap_x($side,$k) $tap
            apply $place $cell(switch) gl_block_switch_${side}$k $d 70.6
            apply $rect psd [expr {$tap-0.25}] 70.2 [expr {$tap+0.25}] 70.7
            apply $rect psc [expr {$tap-0.085}] 70.365 [expr {$tap+0.085}] 70.535
            apply $rect li [expr {min($tap,$strip)-0.085}] 70.285 [expr {max($tap,$strip)+0.085}] 70.615
            apply $rect mcon [expr {$tap-0.085}] 70.365 [expr {$tap+0.085}] 70.535
            apply $rect m1 [expr {$tap-0.2}] 70.235 [expr {$tap+0.2}] 70.655
        }
        lassign $devices d0 d1 d2

        # Join the hold and middle nodes and the gates
        apply $rect m1 [expr {$d0+0.28}] 70.235 [expr {$d1-0.28}] 70.655
        apply $rect m1 [expr {$d1+0.28}] 70.235 [expr {$d2-0.28}] 70.655
        apply $rect m1 [expr {$d0-0.23}] 70.815 [expr {$d2+0.23}] 71.2
        apply $rect m1 [expr {$x0+4.8}] 70.815 [expr {$x0+5.2}] 71.3
        apply $via1 [expr {$x0+5.0}] 71.05
        apply $rect m2 [expr {$x0+4.8}] 64.2 [expr {$x0+5.2}] 71.3
    }
    apply $rect m2 7.3 75.0 41.2 75.5
    apply $rect m2 111.8 75.0 137.2 75.5
    apply $via1 7.5 75.25
    apply $via1 137.0 75.25

    # Hold each switch's hold node on vref while settle is low
    # MH stands in its own nwell on vref, more than 4.5 um above the deep nwell
    # because that is the spacing to a well on another net.
    foreach {side hold gate} [list p $tap_x(p,1) 47.5  n $tap_x(n,1) 108.2] {
        set cx [expr {$hold+0.395}]
        set source [expr {$cx+0.395}]
        apply $place $cell(hold) gl_block_hold_$side $cx 80.5
        apply $rect nwell [expr {$cx-1.05}] 79.15 [expr {$cx+1.05}] 81.03
        apply $rect nsd [expr {$source-0.205}] 79.4 [expr {$source+0.205}] 79.81
        apply $rect nsc [expr {$source-0.085}] 79.52 [expr {$source+0.085}] 79.69
        apply $rect li [expr {$source-0.085}] 79.44 [expr {$source+0.085}] 80.4

        # Lift the hold node from the pocket tap
        apply $via1 $hold 70.45
        apply $rect m2 [expr {$hold-0.2}] 70.27 [expr {$hold+0.2}] 79.93
        apply $rect m1 [expr {$hold-0.115}] 79.57 [expr {$hold+0.115}] 80.2
        apply $via1 $hold 79.75

        # Bring settle up from the switch gates
        apply $rect m1 [expr {$gate-0.2}] 70.815 [expr {$gate+0.2}] 80.945
        apply $rect m1 [expr {$cx-0.23}] 80.715 [expr {$gate+0.2}] 80.945

        # Drop the source to the vref line
        apply $rect m1 [expr {$source-0.115}] 79.57 [expr {$source+0.115}] 80.2
        apply $via1 $source 79.75
        apply $rect m2 [expr {$source-0.18}] 79.57 [expr {$cx+1.4}] 79.93
        apply $via2 [expr {$cx+1.2}] 79.75
    }

    # Run vref from its pin to both holds on metal3
    apply $rect m1 8.65 1.5 8.95 79.28
    apply $via1 8.8 79.1
    apply $rect m2 8.62 78.92 8.98 79.94
    apply $via2 8.8 79.75
    apply $rect m3 8.61 79.56 [expr {$tap_x(n,1)+1.79}] 79.94

    # Connect the switch nodes
    apply $rect m1 37.45 70.2 37.85 96.5
    apply $via1 37.65 96.25
    apply $rect m1 112.82 70.2 113.22 96.5
    apply $via1 113.02 96.25
    apply $rect m1 48.42 70.2 48.82 72.3
    apply $rect m1 101.75 70.2 102.15 72.3
    apply $rect m2 48.42 71.8 54.7 72.3
    apply $via1 48.62 72.05
    apply $via1 54.5 72.05
    apply $rect m2 93.0 71.8 102.15 72.3
    apply $via1 93.2 72.05
    apply $via1 101.95 72.05

    # Run gp and gn up to the array straps
    apply $rect m1 54.3 71.8 54.7 104.7
    apply $via1 54.5 85.55
    apply $rect m1 93.0 71.8 93.4 104.7
    apply $via1 93.2 84.25

    # Lay the inp and inn tracks
    apply $rect m2 0.3 96.0 38.95 96.5
    apply $rect m2 108.25 96.0 143.7 96.5

    # Draw the leakage pockets below the stacks
    # Each gate and inner stack node has its own p-well pocket in a deep nwell
    # on vdd. Keep each pocket at its size (1.45 um square on a gate, 2.2 x 1.45
    # um on an inner node), because its junction to the deep nwell must feed the
    # node what the node's nwell leaks to the substrate. The rp2 pocket is moved
    # 0.3 um left to keep it out from under the inp riser.
    foreach {side tie pockets} {
        p 20.4  {1 0 2.2  2 0 2.2  3 0 2.2  4 -0.3 2.2  5 0 2.2  6 0 1.45}
        n 109.7 {0 0 1.45  1 0 2.2  2 0 2.2}
    } {
        set edges {}
        foreach {i shift width} $pockets {
            set x [expr {$node_source($side,$i)+$shift}]
            lappend edges [expr {$x-$width/2}] [expr {$x+$width/2}]
        }
        set x1 [expr {[lindex $edges 0]-1.03}]
        set x2 [expr {[lindex $edges end]+1.03}]

        # Ring and split the deep nwell
        apply $rect dnwell $x1 90.5 $x2 94.01
        apply $rect nwell [expr {$x1-0.4}] 90.1 [expr {$x2+0.4}] 91.53
        apply $rect nwell [expr {$x1-0.4}] 92.98 [expr {$x2+0.4}] 94.41
        foreach {left right} [list [expr {$x1-0.4}] {*}$edges [expr {$x2+0.4}]] {
            apply $rect nwell $left 90.1 $right 94.41
        }

        # Tap the ring to vdd
        set contact [expr {$side eq "p" ? $x1+0.2 : $x2-2.2}]
        apply $rect nsd $x1 90.6 $x2 91.1
        apply $rect nsc [expr {$x1+0.2}] 90.765 [expr {$x2-0.2}] 90.935
        apply $rect li [expr {$x1+0.12}] 90.765 [expr {$x2-0.12}] 90.935
        apply $rect mcon $contact 90.765 [expr {$contact+2.0}] 90.935
        apply $rect m1 [expr {min($contact,$tie)-0.2}] 90.65 [expr {max($contact+2.0,$tie)+0.2}] 91.05
        apply $rect m1 [expr {$tie-0.2}] 75.0 [expr {$tie+0.2}] 91.05
        apply $via1 $tie 75.25

        # Tap each pocket to its node
        foreach {i shift width} $pockets {
            set tap $node_source($side,$i)
            apply $rect psd [expr {$tap-0.25}] 92.005 [expr {$tap+0.25}] 92.505
            apply $rect psc [expr {$tap-0.085}] 92.17 [expr {$tap+0.085}] 92.34
            apply $rect li [expr {$tap-0.085}] 92.09 [expr {$tap+0.085}] 99.6
        }
    }

    # Extend the - side's vdd line
    apply $rect m2 109.5 75.0 111.8 75.5

    # Draw the attenuators
    # Each is a 13 x 39 array with the two top corners empty. The coupling
    # units sit in the middle on their own bottom plate, and the ground units
    # share one metal3 mesh to vss.
    set pitch_x 5.3
    set pitch_y 3.84
    set array_y 108.0
    foreach {side x0 coupling drop} {
        p 4.0  {6,19 5,19 7,19 6,18 6,20} 54.5
        n 76.3 {6,19} 93.2
    } {
        # Mark ground, coupling and empty positions
        for {set i 0} {$i < 13} {incr i} {
            for {set j 0} {$j < 39} {incr j} {
                set kind($i,$j) g
                if {$j == 38 && ($i == 0 || $i == 12)} {set kind($i,$j) none}
            }
        }
        foreach unit $coupling {
            set kind($unit) c
        }

        # Place the units, bridge equal neighbours in metal3, stripe each column
        for {set i 0} {$i < 13} {incr i} {
            set cx [expr {$x0 + 2.05 + $i*$pitch_x}]
            set top 0
            for {set j 0} {$j < 39} {incr j} {
                if {$kind($i,$j) eq "none"} continue
                set cy [expr {$array_y + 1.32 + $j*$pitch_y}]
                set top $cy
                apply $place $cell(mim) gl_block_mim_${side}_${i}_$j $cx $cy
                if {$i < 12 && $kind($i,$j) eq $kind([expr {$i+1}],$j)} {
                    apply $rect m3 [expr {$cx+2.05}] [expr {$cy-1.32}] [expr {$cx+$pitch_x-2.05}] [expr {$cy+1.32}]
                }
                if {$j < 38 && $kind($i,$j) eq $kind($i,[expr {$j+1}])} {
                    apply $rect m3 [expr {$cx-2.05}] [expr {$cy+1.32}] [expr {$cx+2.05}] [expr {$cy+$pitch_y-1.32}]
                }
            }
            apply $rect m4 [expr {$cx-1.03}] [expr {$array_y-2.2}] [expr {$cx-0.43}] [expr {$top+0.9}]
        }

        # Strap the top plates and drop to the gate
        apply $rect m4 $x0 [expr {$array_y-2.2}] [expr {$x0+67.7}] [expr {$array_y-1.0}]
        apply $via3 $drop [expr {$array_y-1.6}]
        apply $rect m3 [expr {$drop-0.21}] [expr {$array_y-3.1}] [expr {$drop+0.21}] [expr {$array_y-1.4}]
        apply $via2 $drop [expr {$array_y-2.8}]
        apply $rect m2 [expr {$drop-0.19}] [expr {$array_y-3.6}] [expr {$drop+0.19}] [expr {$array_y-2.6}]
        apply $via1 $drop [expr {$array_y-3.5}]

        # Drop the coupling plate to the input track
        set cx [expr {$x0 + 2.05 + 6*$pitch_x}]
        set cy [expr {$array_y + 1.32 + 19*$pitch_y}]
        apply $via2 [expr {$cx+0.89}] $cy
        apply $rect m2 [expr {$cx+0.69}] 96.0 [expr {$cx+1.09}] [expr {$cy+0.19}]
    }

    # Tie the ground mesh to the vss risers
    foreach {x riser} {4.6 3.5  143.4 140.0} {
        apply $rect m3 [expr {$x-0.5}] 103.0 [expr {$x+0.5}] [expr {$array_y+0.1}]
        apply $via2 $x 103.4
        apply $rect m2 [expr {min($x,$riser)-0.2}] 103.2 [expr {max($x,$riser)+0.2}] 103.6
        apply $via1 $riser 103.4
    }

    # Run the side risers
    apply $rect m1 0.3 1.5 0.7 96.5
    apply $via1 0.5 96.25
    apply $rect m1 3.3 6.3 3.7 103.6
    apply $via1 3.5 6.55
    apply $via1 3.5 63.05
    apply $rect m1 5.3 1.5 5.7 64.7
    apply $via1 5.5 64.45
    apply $rect m1 7.3 58.5 7.7 75.5
    apply $via1 7.5 58.75
    apply $rect m1 136.8 1.5 137.2 75.5
    apply $via1 137.0 58.75
    apply $rect m1 139.8 6.3 140.2 103.6
    apply $via1 140.0 6.55
    apply $via1 140.0 63.05
    apply $rect m1 143.3 1.5 143.7 96.5
    apply $via1 143.5 96.25

    # Run the pin risers into the NMOS row
    apply $rect m1 10.45 1.5 10.85 6.3
    apply $rect m1 41.8 1.5 42.23 6.8

    # Draw and label the pins
    foreach {name x width} {
        inp 0.5 1.0  inn 143.5 1.0  out 128.8 1.0  ibias 10.645 1.0
        settle 5.5 1.0  vref 8.8 1.0  trimp 76.0 1.0  trimn 84.58 1.0
        vdd 137.0 2.0  vss 42.015 2.0
    } {
        set x1 [expr {$x - $width/2.0}]
        set x2 [expr {$x + $width/2.0}]
        apply $rect m2 $x1 0 $x2 2.0
        apply $via1 $x 1.7
        box values $x1 0 $x2 2.0
        label $name FreeSans 0.5 0 0 0 c metal2
        port make
    }

    select clear
    units $saved_units
}

# ----------------------------------------------------------------------
# G_H with its attenuators, stacks and switches

proc draw_gh_block {} {
    load gh_block -silent
    box values 0 0 0 0

    # Side blocks are drawn for the + side. With flip 1 they are mirrored about x = 47 for the - side.
    set rect {{layer x1 y1 x2 y2 {flip 0}} {
        if {$flip} {
            set t $x1
            set x1 [expr {94.0 - $x2}]
            set x2 [expr {94.0 - $t}]
        }
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    # A device generated earlier with the same parameters by another part keeps its
    # name, and the gh_block cell only wraps it. Magic cannot rename a cell back.
    set make {{cell device params} {
        set known [cellname list allcells]
        box values 0 0 0 0
        magic::gencell sky130::$device gh_block_new {*}$params
        set def [instance list celldef gh_block_new]
        select cell gh_block_new
        delete
        if {[lsearch -exact $known $def] < 0} {
            cellname rename $def $cell
        } else {
            cellname create $cell
            load $cell -silent
            box values 0 0 0 0
            getcell $def
            select clear
            load gh_block -silent
        }
    }}
    set place {{inst cell x y {flip 0}} {
        box values 0 0 0 0
        getcell $cell
        identify $inst
        if {$flip} {
            set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
            set x [expr {94.0 - $x - $width}]
        }
        move to [format %.3fum $x] [format %.3fum $y]
        if {$flip} {sideways}
        select clear
    }}

    # generate devices
    # Gates are contacted on li only, so source and drain metal1 can leave the
    # devices vertically across the gate lines.
    apply $make gh_block_cap sky130_fd_pr__cap_mim_m3_1 {w 5.244 l 5.244 nx 1 ny 1}
    apply $make gh_block_qa sky130_fd_pr__nfet_01v8 {w 1 l 3 nf 1 guard 0 topc 1 botc 0 viagate 0}
    apply $make gh_block_qb sky130_fd_pr__nfet_01v8 {w 1 l 3 nf 1 guard 0 topc 0 botc 1 viagate 0}
    apply $make gh_block_row6 sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 6 guard 1 botc 0 viagate 0}
    apply $make gh_block_nmir sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 4 guard 1 botc 0 viagate 0}
    apply $make gh_block_ncas sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 2 guard 1 botc 0 viagate 0}
    apply $make gh_block_nlong sky130_fd_pr__nfet_01v8 {w 0.42 l 20 nf 1 guard 1 botc 0 viagate 0}
    apply $make gh_block_pmir sky130_fd_pr__pfet_01v8 {w 2 l 4 nf 4 guard 1 botc 0 viagate 0}
    apply $make gh_block_pcas sky130_fd_pr__pfet_01v8 {w 4 l 0.5 nf 2 guard 1 botc 0 viagate 0}
    apply $make gh_block_plong sky130_fd_pr__pfet_01v8 {w 0.42 l 20 nf 1 guard 1 botc 0 viagate 0}
    apply $make gh_block_pwide sky130_fd_pr__pfet_01v8 {w 8 l 1 nf 1 guard 1 botc 0 viagate 0}
    apply $make gh_block_pq sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 botc 0 viagate 0}
    apply $make gh_block_sw sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 guard 1 topc 0 viagate 0}

    foreach s {0 1} side {p n} {
        # place the unit arrays
        # Rows run bottom to top, g for a ground unit, c for the coupling unit and
        # . for an empty site. The attenuator stands beside the input quad and the
        # hold copy above the pfet row. Units are spaced so that every MIM keeps
        # 1.34 um from the next bottom plate (capm.11).
        foreach {tag x0 y0 pattern} {
            a 0.0 17.3 {ggg gcg ggg ggg}
            h 22.3 54.5 {.g. ggg gcg ggg .g.}
        } {
            set rows [llength $pattern]
            for {set r 0} {$r < $rows} {incr r} {
                for {set c 0} {$c < 3} {incr c} {
                    set kind($c,$r) [string index [lindex $pattern $r] $c]
                }
            }
            for {set c 0} {$c < 3} {incr c} {
                set ux [expr {$x0 + 8.3 * $c}]
                set top 0
                for {set r 0} {$r < $rows} {incr r} {
                    if {$kind($c,$r) eq "."} continue
                    set uy [expr {$y0 + 6.8 * $r}]
                    set top [expr {$uy + 5.25}]
                    apply $place gh_block_${tag}${side}_${c}_$r gh_block_cap $ux $uy $s
                    if {$c < 2 && $kind($c,$r) eq "g" && $kind([expr {$c + 1}],$r) eq "g"} {
                        apply $rect m3 [expr {$ux + 7.1}] $uy [expr {$ux + 8.3}] [expr {$uy + 5.64}] $s
                    }
                    if {$r < $rows - 1 && $kind($c,$r) eq "g" && $kind($c,[expr {$r + 1}]) eq "g"} {
                        apply $rect m3 $ux [expr {$uy + 5.64}] [expr {$ux + 7.1}] [expr {$uy + 6.8}] $s
                    }
                    if {$kind($c,$r) eq "c"} {
                        apply $rect via2 [expr {$ux + 5.72}] [expr {$uy + 2.68}] [expr {$ux + 6.0}] [expr {$uy + 2.96}] $s
                    }
                }
                apply $rect m4 [expr {$ux + 1.6}] [expr {$y0 - 1.9}] [expr {$ux + 4.0}] $top $s
            }
        }

        # strap the attenuator's top plates and drop to gp
        apply $rect m4 0.2 14.5 27.42 16.4 $s
        apply $rect via3 26.99 14.6 27.31 14.92 $s
        apply $rect m3 26.94 14.0 27.36 14.97 $s
        apply $rect via2 27.01 14.1 27.29 14.38 $s
        apply $rect m2 26.96 13.55 27.34 14.43 $s
        apply $rect via1 27.02 13.6 27.28 13.86 $s

        # tie the ground units to vss and carry vss up to the hold copy
        apply $rect m3 23.7 19.5 33.31 20.5 $s
        apply $rect m3 32.95 19.5 33.31 54.5 $s
        apply $rect via2 32.99 20.62 33.27 20.9 $s
        apply $rect m2 32.94 19.94 33.32 20.95 $s
        apply $rect m1 32.95 19.9 33.7 20.34 $s
        apply $rect via1 33.0 19.99 33.26 20.25 $s
        apply $rect mcon 33.475 20.03 33.645 20.2 $s

        # shield the gate lane from out's lane with a vss lane
        # The - side draws the same lane beside gn's, so that both gates keep one load.
        apply $rect m1 26.56 8.0 26.84 30.86 $s
        apply $rect via1 26.57 19.6 26.83 19.86 $s
        apply $rect m2 26.51 19.55 26.89 20.43 $s
        apply $rect via2 26.56 20.1 26.84 20.38 $s

        # run the attenuator's coupling plate to the input line
        apply $rect m2 13.96 26.72 17.3 27.12 $s
        apply $rect m2 16.9 7.7 17.3 27.12 $s

        # strap the hold copy's top plates
        apply $rect m4 22.5 52.6 44.2 53.6 $s

        # run the hold copy's coupling plate down to the input line
        apply $rect m2 36.26 52.04 36.66 71.12 $s
        apply $rect via2 36.36 52.1 36.64 52.38 $s
        apply $rect m3 36.3 7.7 36.7 52.43 $s
        apply $rect via2 36.36 7.76 36.64 8.04 $s

        # place the stack, two pseudo_res_wide units
        # Each pfet has its own n-well with its source tied to the ring, and its
        # gate to the drain, which faces the next device in the stack.
        foreach {name x source} {a 0.5 left  b 4.8 right  c 9.1 left  d 13.4 right} {
            apply $place gh_block_r${side}_$name gh_block_pwide $x 2.0 $s
            if {$source eq "left"} {
                apply $rect li [expr {$x + 0.75}] 2.18 [expr {$x + 0.92}] 2.8 $s
                apply $rect li [expr {$x + 1.85}] 10.7 [expr {$x + 2.21}] 11.145 $s
            } else {
                apply $rect li [expr {$x + 2.04}] 2.18 [expr {$x + 2.21}] 2.8 $s
                apply $rect li [expr {$x + 0.75}] 10.7 [expr {$x + 1.11}] 11.145 $s
            }
        }

        # join the stack nodes
        apply $rect m1 2.51 10.3 5.75 10.56 $s
        apply $rect m1 6.81 3.0 10.05 3.26 $s
        apply $rect m1 11.11 10.3 14.35 10.56 $s
        apply $rect m1 15.41 3.0 20.15 3.26 $s

        # lift the gate end to the top-plate strap
        apply $rect m1 1.205 10.5 1.465 13.32 $s
        apply $rect via1 1.205 13.0 1.465 13.26 $s
        apply $rect m2 1.15 12.95 1.52 14.1 $s
        apply $rect via2 1.195 13.75 1.475 14.03 $s
        apply $rect m3 1.145 13.7 1.525 15.3 $s
        apply $rect via3 1.175 14.85 1.495 15.17 $s

        # place the gate switch
        # MB, MC and MA from the outside in, each body in its own p-well of the
        # deep n-well drawn below: inp, holdp and gp on the + side.
        foreach name {b c a} x {37.12 40.58 44.04} y {2.7 2.7 3.4} {
            apply $place gh_block_s${side}_$name gh_block_sw $x 5.03 $s

            # drop the gate to its line: settle for MB and MC, settle_gh for MA
            set g [expr {$x + 1.085}]
            apply $rect mcon [expr {$g + 0.06}] 5.72 [expr {$g + 0.23}] 5.89 $s
            apply $rect m1 $g $y [expr {$g + 0.29}] 5.92 $s
            apply $rect via1 [expr {$g + 0.015}] [expr {$y + 0.07}] [expr {$g + 0.275}] [expr {$y + 0.33}] $s
        }

        # tie each body to its node
        apply $rect li 37.87 6.52 38.04 6.89 $s
        apply $rect li 42.12 6.52 42.29 6.89 $s
        apply $rect li 44.79 6.52 44.96 6.89 $s

        # join the middle node and the hold node
        foreach {x1 x2} {38.615 41.545  42.075 45.005} {
            apply $rect m1 $x1 6.08 [expr {$x1 + 0.26}] 7.56 $s
            apply $rect m1 [expr {$x2 - 0.26}] 6.08 $x2 7.56 $s
            apply $rect m1 $x1 7.3 $x2 7.56 $s
        }

        # bring MB's body and MA's gate-side drain up to their lines
        apply $rect mcon 37.47 6.89 37.64 7.06 $s
        apply $rect m1 37.425 6.83 37.685 8.1 $s
        apply $rect via1 37.425 7.77 37.685 8.03 $s
        apply $rect m1 45.55 6.08 45.81 8.7 $s
        apply $rect via1 45.55 8.37 45.81 8.63 $s

        # route input and gate lines
        apply $rect m2 16.9 7.7 37.685 8.1 $s
        apply $rect via1 19.87 7.77 20.13 8.03 $s
        apply $rect m1 19.85 1.0 20.15 8.1 $s
        apply $rect m2 27.0 8.3 45.81 8.7 $s
        apply $rect via1 27.02 8.37 27.28 8.63 $s

        # lift the hold node to the hold copy's strap
        apply $rect via1 43.37 7.3 43.63 7.56 $s
        apply $rect m2 43.32 7.24 44.14 7.62 $s
        apply $rect via2 43.8 7.29 44.08 7.57 $s
        apply $rect m3 43.74 7.24 44.14 53.27 $s
        apply $rect via3 43.78 52.9 44.1 53.22 $s

        # place the hold pseudo-resistor to vref
        # MQPA sits in its own n-well on the hold node, MQPB in one on vref.
        apply $place gh_block_q${side}_a gh_block_pq 18.52 9.5 $s
        apply $place gh_block_q${side}_b gh_block_pq 21.9 9.5 $s
        apply $rect li 19.27 9.68 19.44 10.3 $s
        apply $rect li 19.71 10.6 19.88 11.065 $s
        apply $rect li 22.65 10.6 22.82 11.065 $s
        apply $rect li 23.09 9.68 23.26 10.3 $s
        apply $rect m1 19.68 10.26 22.85 10.5 $s

        # run vref up from its pin
        apply $rect mcon 22.915 9.68 23.085 9.85 $s
        apply $rect m1 22.85 1.0 23.15 9.9 $s

        # carry the hold node across on metal4
        apply $rect via3 43.78 11.6 44.1 11.92 $s
        apply $rect m4 18.57 11.55 44.2 12.0 $s
        apply $rect mcon 18.7 10.0 18.87 10.17 $s
        apply $rect m1 18.655 9.93 18.915 10.79 $s
        apply $rect via1 18.655 10.47 18.915 10.73 $s
        apply $rect m2 18.6 10.42 18.97 11.42 $s
        apply $rect via2 18.645 11.09 18.925 11.37 $s
        apply $rect m3 18.595 11.04 18.975 12.0 $s
        apply $rect via3 18.625 11.6 18.945 11.92 $s
    }

    # join the vss lane to the guard rings
    apply $rect m2 60.68 19.92 63.2 20.32

    # draw deep n-well
    # The ring overlaps the deep n-well by 0.4 um outside and 1.03 um inside, and
    # 1 um strips split it into six p-wells. The tap on its lower side ties it to vdd.
    apply $rect dnwell 36.09 4.0 57.91 8.27
    apply $rect nwell 35.69 3.6 58.31 5.03
    apply $rect nwell 35.69 7.24 58.31 8.67
    foreach {x1 x2} {35.69 37.12  39.58 40.58  43.04 44.04  46.5 47.5  49.96 50.96  53.42 54.42  56.88 58.31} {
        apply $rect nwell $x1 5.03 $x2 7.24
    }
    apply $rect nsd 36.42 4.13 57.58 4.42
    apply $rect nsc 36.54 4.19 57.46 4.36
    apply $rect li 36.46 4.19 57.54 4.36
    apply $rect mcon 56.76 4.19 56.93 4.36
    apply $rect m1 56.7 4.1 57.52 4.45
    apply $rect via1 57.21 4.145 57.47 4.405
    apply $rect m2 57.16 4.095 62.0 4.455
    apply $rect via1 61.57 4.145 61.83 4.405

    # draw settle line
    apply $rect m2 38.2 2.7 55.8 3.1

    # draw settle_gh line
    # Both MA gates sit on their own line above settle's, which the + side's
    # MA gate crosses on metal1 to its pin.
    apply $rect m2 45.12 3.4 48.88 3.8

    # place bias and tail rows
    # The lower row holds XMBP in finger 0 and XMB in fingers 1 to 5.
    apply $place gh_block_xmb gh_block_row6 33.295 10.0
    apply $place gh_block_xmt gh_block_row6 33.295 17.0

    # join gates on ibias
    foreach y0 {10.0 17.0} {
        apply $rect li 34.275 [expr {$y0 + 4.93}] 59.955 [expr {$y0 + 5.1}]
        apply $rect mcon 36.19 [expr {$y0 + 4.93}] 36.36 [expr {$y0 + 5.1}]
    }
    apply $rect m1 36.125 1.0 36.425 22.16
    foreach x {42.595 51.175 59.755} {
        apply $rect mcon [expr {$x + 0.03}] 14.93 [expr {$x + 0.2}] 15.1
        apply $rect m1 $x 14.74 [expr {$x + 0.23}] 15.16
    }

    # tie sources to guard rings
    foreach x {38.335 46.915 55.495} {
        apply $rect li $x 10.35 [expr {$x + 0.17}] 10.72
    }
    foreach x {34.045 42.625 51.205 59.785} {
        apply $rect li $x 17.35 [expr {$x + 0.17}] 17.72
    }
    apply $rect m1 33.445 15.0 33.675 18.0
    apply $rect mcon 33.475 15.1 33.645 15.27
    apply $rect mcon 33.475 17.7 33.645 17.87

    # route vcp and tail
    apply $rect m1 34.0 14.74 34.26 16.6
    apply $rect via1 34.0 16.27 34.26 16.53
    apply $rect m2 22.695 16.2 34.26 16.6
    apply $rect via1 22.695 16.27 22.955 16.53
    foreach x {38.29 46.87 55.45} {
        apply $rect m1 $x 21.74 [expr {$x + 0.26}] 23.6
        apply $rect via1 $x 23.27 [expr {$x + 0.26}] 23.53
    }
    apply $rect m2 29.0 23.2 55.71 23.6
    apply $rect via1 29.02 23.27 29.28 23.53

    # place input quad
    # Rows are A B B A over B A A B with a dummy at each end. A gates (gp) are
    # contacted above their row and B gates (gn) below it.
    set row1 {gh_block_qb gh_block_qa gh_block_qb gh_block_qb gh_block_qa gh_block_qa}
    set row2 {gh_block_qb gh_block_qb gh_block_qa gh_block_qa gh_block_qb gh_block_qa}
    foreach yc {29.1 25.5} cells [list $row1 $row2] row {1 2} {
        foreach cell $cells k {0 1 2 3 4 5} {
            set dy [expr {$cell eq "gh_block_qa" ? 0.63 : 0.94}]
            apply $place gh_block_q${row}_$k $cell [expr {35.21 + 4.0 * $k}] [expr {$yc - $dy}]
        }
    }

    # draw gate lines
    apply $rect li 36.41 29.79 54.5 29.96
    apply $rect li 43.5 28.24 57.51 28.41
    apply $rect li 36.41 26.19 50.5 26.36
    apply $rect li 39.5 24.64 57.51 24.81

    # tie dummies to taps
    foreach yc {29.1 25.5} {
        apply $rect li 35.27 [expr {$yc - 0.86}] 38.73 [expr {$yc - 0.45}]
        apply $rect li 55.27 [expr {$yc + 0.45}] 58.73 [expr {$yc + 0.86}]
        apply $rect li 34.6 [expr {$yc - 0.3}] 35.44 [expr {$yc + 0.3}]
        apply $rect li 58.56 [expr {$yc - 0.3}] 59.4 [expr {$yc + 0.3}]
    }
    foreach s {0 1} {
        apply $rect psd 34.6 24.48 34.77 30.12 $s
        apply $rect psc 34.6 24.6 34.77 30.0 $s
        apply $rect li 34.6 24.52 34.77 30.08 $s
        apply $rect m1 34.54 22.4 34.83 24.93 $s
        apply $rect mcon 34.6 22.44 34.77 22.61 $s
        apply $rect mcon 34.6 24.7 34.77 24.87 $s
    }
    apply $rect m1 34.54 29.8 34.83 32.41
    apply $rect mcon 34.6 29.85 34.77 30.02
    apply $rect mcon 34.6 32.18 34.77 32.35

    # strap gp and gn
    apply $rect m1 36.71 26.13 36.97 30.56
    apply $rect mcon 36.755 26.19 36.925 26.36
    apply $rect mcon 36.755 29.79 36.925 29.96
    apply $rect via1 36.71 30.25 36.97 30.51
    apply $rect m2 27.0 30.2 36.97 30.56
    apply $rect via1 27.02 30.25 27.28 30.51
    apply $rect m1 56.71 23.9 56.97 28.47
    apply $rect mcon 56.755 28.24 56.925 28.41
    apply $rect mcon 56.755 24.64 56.925 24.81
    apply $rect via1 56.71 23.97 56.97 24.23
    apply $rect m2 56.71 23.9 67.0 24.3
    apply $rect via1 66.72 23.97 66.98 24.23

    # route quad drains and tail
    # Where the two rows of a drain column carry different nets, the column is cut
    # and each half lands on its own bus. trimp needs a bus on each side of trimn for that.
    apply $rect m2 29.0 26.2 51.485 26.56
    apply $rect m2 28.015 26.76 47.485 27.12
    apply $rect m2 39.225 27.32 65.985 27.68
    apply $rect m2 28.015 27.88 54.775 28.24
    foreach x {42.515 43.225 50.515 51.225} {
        apply $rect m1 $x 26.0 [expr {$x + 0.26}] 28.6
        apply $rect via1 $x 26.25 [expr {$x + 0.26}] 26.51
    }
    foreach x {39.225 54.515} {
        apply $rect m1 $x 26.0 [expr {$x + 0.26}] 27.66
        apply $rect via1 $x 27.37 [expr {$x + 0.26}] 27.63
        apply $rect m1 $x 27.9 [expr {$x + 0.26}] 28.6
        apply $rect via1 $x 27.93 [expr {$x + 0.26}] 28.19
    }
    foreach x {46.515 47.225} {
        apply $rect m1 $x 26.0 [expr {$x + 0.26}] 27.1
        apply $rect via1 $x 26.81 [expr {$x + 0.26}] 27.07
        apply $rect m1 $x 27.34 [expr {$x + 0.26}] 28.6
        apply $rect via1 $x 27.37 [expr {$x + 0.26}] 27.63
    }
    apply $rect via1 28.015 26.81 28.275 27.07
    apply $rect via1 28.015 27.93 28.275 28.19
    apply $rect via1 29.02 26.25 29.28 26.51
    apply $rect via1 65.725 27.37 65.985 27.63

    # place output mirror and cascodes
    # XMDN and XMMN share one device as A B B A, with XMCN left and XMCD right.
    apply $place gh_block_xmcn gh_block_ncas 33.835 32.0
    apply $place gh_block_xmdn gh_block_nmir 37.585 32.0
    apply $place gh_block_xmcd gh_block_ncas 56.915 32.0
    apply $place gh_block_xmnd gh_block_nlong 36.02 37.3

    # bring cascode gates and drains up
    foreach x0 {33.835 56.915} {
        apply $rect li [expr {$x0 + 0.98}] 34.93 [expr {$x0 + 2.27}] 35.1
        apply $rect li [expr {$x0 + 1.455}] 34.93 [expr {$x0 + 1.795}] 35.27
        apply $rect mcon [expr {$x0 + 1.54}] 35.08 [expr {$x0 + 1.71}] 35.25
        apply $rect m1 [expr {$x0 + 1.495}] 35.02 [expr {$x0 + 1.755}] 36.36
        apply $rect via1 [expr {$x0 + 1.495}] 36.05 [expr {$x0 + 1.755}] 36.31
        foreach dx {0.705 2.285} {
            apply $rect m1 [expr {$x0 + $dx}] 34.74 [expr {$x0 + $dx + 0.26}] 36.92
            apply $rect via1 [expr {$x0 + $dx}] 36.61 [expr {$x0 + $dx + 0.26}] 36.87
        }
    }

    # join sn and sd below the row
    apply $rect m1 35.295 30.76 35.555 32.74
    apply $rect via1 35.295 30.81 35.555 31.07
    apply $rect m1 58.41 31.32 58.67 32.74
    apply $rect via1 58.41 31.37 58.67 31.63
    foreach x {38.29 55.45} {
        apply $rect m1 $x 31.32 [expr {$x + 0.26}] 32.74
        apply $rect via1 $x 31.37 [expr {$x + 0.26}] 31.63
    }
    apply $rect m1 46.87 30.76 47.13 32.74
    apply $rect via1 46.87 30.81 47.13 31.07
    apply $rect m2 35.295 30.76 47.13 31.12
    apply $rect m2 38.29 31.32 58.67 31.68

    # tie mirror sources and rings to vss
    foreach x {42.625 51.205} {
        apply $rect li $x 32.35 [expr {$x + 0.17}] 32.72
    }
    apply $rect li 36.8 32.5 37.935 32.8
    apply $rect li 56.065 32.5 57.265 32.8
    apply $rect li 36.77 37.65 36.94 38.02
    apply $rect m1 37.8 35.38 38.06 37.71
    apply $rect mcon 37.845 35.44 38.015 35.61
    apply $rect mcon 37.845 37.48 38.015 37.65

    # bring nmir gates up
    apply $rect li 38.565 34.93 55.435 35.1
    apply $rect mcon 53.35 34.93 53.52 35.1
    apply $rect m1 53.305 34.87 53.565 36.92
    apply $rect via1 53.305 36.61 53.565 36.87

    # tie XMND gate to drain
    apply $rect li 57.0 38.4 57.23 38.82
    apply $rect m1 57.015 36.0 57.275 38.46
    apply $rect via1 57.015 36.05 57.275 36.31

    # draw vcn, out and nmir buses
    apply $rect m2 35.33 36.0 71.305 36.36
    apply $rect m2 26.145 36.56 36.38 36.92
    apply $rect m2 53.305 36.56 67.855 36.92
    apply $rect via1 26.145 36.61 26.405 36.87
    apply $rect via1 67.595 36.61 67.855 36.87
    apply $rect via1 71.045 36.05 71.305 36.31

    # place pfet row
    # One n-well covers the whole row. XMLP and XMOP share a device as A B B A,
    # as do XMLN and XMON, each with its cascode beside it.
    apply $rect nwell 1.7 44.5 92.3 50.34
    apply $place gh_block_xmpd gh_block_plong 1.7 44.5
    apply $place gh_block_xmcp gh_block_pcas 23.86 44.5
    apply $place gh_block_xmlp gh_block_pmir 27.31 44.5
    apply $place gh_block_xmln gh_block_pmir 27.31 44.5 1
    apply $place gh_block_xmcm gh_block_pcas 23.86 44.5 1
    apply $place gh_block_xmpm gh_block_plong 1.7 44.5 1

    # wire pfet row halves
    foreach s {0 1} {
        apply $rect li 2.45 44.85 2.62 45.22 $s
        apply $rect li 24.84 49.475 26.13 49.645 $s
        apply $rect mcon 24.92 49.475 25.09 49.645 $s
        apply $rect m1 24.875 49.415 25.135 51.76 $s
        apply $rect via1 24.875 51.45 25.135 51.71 $s
        apply $rect m1 25.355 49.24 25.615 51.16 $s
        apply $rect via1 25.355 50.85 25.615 51.11 $s
        apply $rect m1 24.565 43.5 24.825 45.24 $s
        apply $rect via1 24.565 43.55 24.825 43.81 $s
        apply $rect via1 26.145 43.55 26.405 43.81 $s
        apply $rect m2 24.565 43.5 26.405 43.86 $s
        apply $rect li 28.06 47.475 45.39 47.645 $s
        foreach x {32.35 40.93} {
            apply $rect li $x 44.85 [expr {$x + 0.17}] 45.22 $s
        }
        foreach x {28.03 45.19} {
            apply $rect mcon [expr {$x + 0.03}] 47.475 [expr {$x + 0.2}] 47.645 $s
            apply $rect m1 $x 47.24 [expr {$x + 0.23}] 47.705 $s
        }
        apply $rect m1 36.595 47.24 36.855 51.16 $s
        apply $rect via1 36.595 50.85 36.855 51.11 $s
        apply $rect m2 25.355 50.8 36.855 51.16 $s
        foreach {x1 x2} {23.3 24.1  26.9 27.6  45.9 47.0} {
            apply $rect li $x1 44.68 $x2 44.85 $s
        }
    }

    # route vcp over the row
    apply $rect li 22.68 45.6 22.91 46.065
    apply $rect m1 22.695 16.2 22.955 51.76
    apply $rect via1 22.695 51.45 22.955 51.71
    apply $rect mcon 73.9 45.895 74.07 46.065
    apply $rect m1 73.855 45.835 74.115 51.76
    apply $rect via1 73.855 51.45 74.115 51.71
    apply $rect m1 71.045 36.0 71.305 45.66
    apply $rect m2 22.695 51.4 74.115 51.76

    # draw vertical lanes
    apply $rect m1 26.145 1.0 26.405 45.24
    apply $rect m1 27.0 8.3 27.3 30.56
    apply $rect m1 28.015 2.3 28.275 47.705
    apply $rect m1 29.0 23.2 29.3 26.56
    apply $rect m1 67.595 36.56 67.855 45.24
    apply $rect m1 65.725 2.2 65.985 47.705
    apply $rect m1 66.7 8.3 67.0 24.3
    apply $rect m1 61.4 2.6 62.0 44.91
    apply $rect mcon 61.6 44.68 61.77 44.85
    apply $rect m1 62.6 1.0 63.2 20.32
    apply $rect via1 62.77 19.99 63.03 20.25

    # draw pins
    foreach {name x w} {inp 20.0 1  vref 23.0 1  out 26.275 1  trimp 30.3 1  ibias 36.275 1
                        settle_gh 45.27 1  settle 47.0 1  vdd 57.0 2  vss 62.9 2  trimn 67.4 1  vref 71.0 1  inn 74.0 1} {
        set x1 [expr {$x - $w / 2.0}]
        set x2 [expr {$x + $w / 2.0}]
        apply $rect m2 $x1 0 $x2 2.0
        box values [format %.3fum $x1] 0 [format %.3fum $x2] 2um
        label $name center metal2
        if {$w == 1} {
            apply $rect via1 [expr {$x - 0.13}] 1.4 [expr {$x + 0.13}] 1.66
        } else {
            apply $rect via1 [expr {$x - 0.5}] 1.4 [expr {$x - 0.24}] 1.66
            apply $rect via1 [expr {$x + 0.24}] 1.4 [expr {$x + 0.5}] 1.66
            apply $rect m1 [expr {$x - 0.7}] 1.0 [expr {$x + 0.7}] 2.0
        }
    }

    # jog lanes onto pins
    apply $rect m1 45.125 1.0 45.415 3.4
    apply $rect m1 28.015 2.3 30.45 2.6
    apply $rect m1 30.15 1.0 30.45 2.6
    apply $rect m1 46.85 1.0 47.15 3.1
    apply $rect via1 46.87 2.77 47.13 3.03
    apply $rect m1 56.3 1.0 57.7 3.0
    apply $rect m1 56.85 2.6 62.0 3.0
    apply $rect m1 65.725 2.2 67.55 2.5
    apply $rect m1 67.25 1.0 67.55 2.5

    select clear
}

# ----------------------------------------------------------------------
# C1, Cw and CL in one unit array

proc draw_cap_block {} {
    load cap_block
    box values 0 0 0 0

    # Units sit at the generator's own array pitch (8.3 x 6.84 um). Vertically
    # that leaves 1.6 um between MIM plates, which clears capm.2b and Magic's
    # 1.34 um rule to unrelated metal3 where bottom plates of two nets meet.
    set pitch_x 8.3
    set pitch_y 6.84

    # Start the array at 6 um so the via pads under it clear the bottom MIM
    # plates by more than the 1.34 um of capm.11.
    set y0 6.0
    set columns 17
    set rows 13

    # Place unit array
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set x [expr {$c * $pitch_x}]
            set y [expr {$y0 + $r * $pitch_y}]
            box values {*}[format "%.3fum %.3fum %.3fum %.3fum" $x $y $x $y]
            if {$c == 0 && $r == 0} {
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_block_u_0_0 \
                    w 5.244 l 5.244 nx 1 ny 1
                cellname rename [instance list celldef cap_block_u_0_0] cap_block_unit
            } else {
                getcell cap_block_unit
                identify cap_block_u_${c}_${r}
            }
        }
    }

    # Assign groups
    # The seven spare sites at the top of column 15 are drawn as dummies.
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            if {$c == 0 || $c == 16 || $r == 0 || $r == 12} {
                set group($c,$r) dummy
            } elseif {$c <= 4 || ($c == 5 && $r <= 8)} {
                set group($c,$r) c1
            } elseif {$c == 5} {
                set group($c,$r) cw
            } elseif {$c <= 14 || $r <= 4} {
                set group($c,$r) cl
            } else {
                set group($c,$r) dummy
            }
        }
    }

    # Join bottom plates on metal3
    # Blocks span whole units to keep the 1.2 um gaps open between nets.
    set m3_blocks {
        {0 16 0 0}   {0 16 12 12}  {0 0 0 12}  {16 16 0 12}
        {1 5 1 8}    {1 4 1 11}
        {5 5 9 12}
        {6 16 0 12}
    }
    foreach block $m3_blocks {
        lassign $block first_column last_column first_row last_row
        set x1 [expr {$first_column * $pitch_x}]
        set x2 [expr {$last_column * $pitch_x + 7.1}]
        set y1 [expr {$y0 + $first_row * $pitch_y}]
        set y2 [expr {$y0 + $last_row * $pitch_y + 5.64}]
        box values {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
        paint m3
    }

    # Tie dummy top plates to their own bottom plate contact
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            if {$group($c,$r) ne "dummy"} continue
            set x [expr {$c * $pitch_x}]
            set y [expr {$y0 + $r * $pitch_y}]
            box values {*}[format "%.3fum %.3fum %.3fum %.3fum" \
                [expr {$x + 5.1}] [expr {$y + 2.57}] [expr {$x + 6.7}] [expr {$y + 3.07}]]
            paint m4
        }
    }

    # Strap top plates along each column
    set bar_bottom [expr {$y0 + 5.99}]
    set bar_top [expr {$y0 + 6.49}]
    for {set c 1} {$c <= 15} {incr c} {
        set top_row [expr {$c == 15 ? 4 : 11}]
        set x [expr {$c * $pitch_x}]
        box values {*}[format "%.3fum %.3fum %.3fum %.3fum" [expr {$x + 2.32}] $bar_bottom \
            [expr {$x + 3.32}] [expr {$y0 + $top_row * $pitch_y + 5.0}]]
        paint m4
    }

    # Join columns in the gap above the bottom dummy row
    foreach {first_column last_column} {1 5 6 15} {
        box values {*}[format "%.3fum %.3fum %.3fum %.3fum" \
            [expr {$first_column * $pitch_x + 2.32}] $bar_bottom \
            [expr {$last_column * $pitch_x + 3.32}] $bar_top]
        paint m4
    }

    # Drop vx and vout through the bottom dummy row to their pins
    foreach {name c} {vx 3 vout 8} {
        set x_center [expr {$c * $pitch_x + 7.89}]
        box values {*}[format "%.3fum %.3fum %.3fum %.3fum" \
            [expr {$x_center - 0.35}] 3.5 [expr {$x_center + 0.35}] $bar_top]
        paint m4
        box values {*}[format "%.3fum 2.6um %.3fum 4.3um" [expr {$x_center - 0.5}] [expr {$x_center + 0.5}]]
        paint m3
        box values {*}[format "%.3fum 3.7um %.3fum 4.1um" [expr {$x_center - 0.2}] [expr {$x_center + 0.2}]]
        paint via3
        box values {*}[format "%.3fum 2.8um %.3fum 3.2um" [expr {$x_center - 0.2}] [expr {$x_center + 0.2}]]
        paint via2
        box values {*}[format "%.3fum 0um %.3fum 3.4um" [expr {$x_center - 0.5}] [expr {$x_center + 0.5}]]
        paint m2
        set pin($name) [list [expr {$x_center - 0.5}] [expr {$x_center + 0.5}]]
    }

    # Bring plate and vss out on metal2 from the column gaps
    # Keep via2 mid-gap, where it clears the MIM plates by 0.6 um (capm.8 needs 0.1).
    foreach {name c r width} {plate 1 1 1.0 vss 5 0 2.0} {
        set x_center [expr {$c * $pitch_x + 7.7}]
        set y [expr {$y0 + $r * $pitch_y}]
        box values {*}[format "%.3fum 0um %.3fum %.3fum" \
            [expr {$x_center - $width / 2}] [expr {$x_center + $width / 2}] [expr {$y + 4.7}]]
        paint m2
        for {set k 0} {$k < 6} {incr k} {
            set y_via [expr {$y + 0.6 + $k * 0.7}]
            box values {*}[format "%.3fum %.3fum %.3fum %.3fum" \
                [expr {$x_center - 0.2}] $y_via [expr {$x_center + 0.2}] [expr {$y_via + 0.4}]]
            paint via2
        }
        set pin($name) [list [expr {$x_center - $width / 2}] [expr {$x_center + $width / 2}]]
    }

    # Label pins
    set index 1
    foreach name {vx plate vout vss} {
        lassign $pin($name) x1 x2
        box values {*}[format "%.3fum 0um %.3fum 2um" $x1 $x2]
        label $name center m2
        port make $index
        incr index
    }

    box values 0 0 0 0
}

# ----------------------------------------------------------------------
# sinh element with its replica bias

proc draw_sinh_block {} {
    load sinh_block -silent
    box values 0 0 0 0

    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set via {{x y} {
        box values [format %.3fum [expr {$x - 0.13}]] [format %.3fum [expr {$y - 0.16}]] \
            [format %.3fum [expr {$x + 0.13}]] [format %.3fum [expr {$y + 0.16}]]
        paint m1
        box values [format %.3fum [expr {$x - 0.13}]] [format %.3fum [expr {$y - 0.13}]] \
            [format %.3fum [expr {$x + 0.13}]] [format %.3fum [expr {$y + 0.13}]]
        paint via1
    }}
    set mcon {{x y} {
        box values [format %.3fum [expr {$x - 0.115}]] [format %.3fum [expr {$y - 0.145}]] \
            [format %.3fum [expr {$x + 0.115}]] [format %.3fum [expr {$y + 0.145}]]
        paint m1
        box values [format %.3fum [expr {$x - 0.085}]] [format %.3fum [expr {$y - 0.085}]] \
            [format %.3fum [expr {$x + 0.085}]] [format %.3fum [expr {$y + 0.085}]]
        paint mcon
    }}
    # A device generated earlier with the same parameters by another part keeps its
    # generated name, so the named cell only wraps it.
    set make {{cell device params} {
        set known [cellname list allcells]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device sinh_block_new {*}$params
        set def [instance list celldef sinh_block_new]
        select cell sinh_block_new
        delete
        if {[lsearch -exact $known $def] < 0} {
            cellname rename $def $cell
        } else {
            cellname create $cell
            load $cell -silent
            box values 0 0 0 0
            getcell $def child 0 0
            select clear
            load sinh_block -silent
        }
    }}
    set place {{inst cell x y} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
        identify $inst
        select clear
    }}

    # generate devices
    # Every device has its gate contact on top, on li only, so that metal1 lanes
    # can cross the gate bars. Cells are placed by their centre.
    apply $make sinh_block_ncopy nfet_01v8 {w 10 l 8 nf 2 guard 0 topc 1 botc 0 viagate 0}
    apply $make sinh_block_pcopy pfet_01v8 {w 25 l 0.5 nf 8 guard 0 topc 1 botc 0 viagate 0}
    apply $make sinh_block_nbias nfet_01v8 {w 10 l 20 nf 3 guard 0 topc 1 botc 0 viagate 0}
    apply $make sinh_block_ncas nfet_01v8 {w 10 l 4 nf 5 guard 0 topc 1 botc 0 viagate 0}
    apply $make sinh_block_pcas pfet_01v8 {w 10 l 4 nf 5 guard 0 topc 1 botc 0 viagate 0}
    apply $make sinh_block_pmir pfet_01v8 {w 5 l 20 nf 2 guard 0 topc 1 botc 0 viagate 0}

    # tap the substrate between row pairs
    foreach y {3.2 25.9 48.6} {
        apply $rect psd 2.3 [expr {$y - 0.25}] 133.3 [expr {$y + 0.25}]
        apply $rect psc 2.5 [expr {$y - 0.085}] 133.1 [expr {$y + 0.085}]
        apply $rect li 2.42 [expr {$y - 0.085}] 133.18 [expr {$y + 0.085}]
        apply $mcon 86.1 $y
    }

    # place the nfet sinh array
    # Sixteen identical two-finger copies, XM12 in row 2, column 2 and the
    # fifteen XM10 copies around it. A diode copy ties its drain strip up to the
    # gate bar, so the gate bar carries vn along the row.
    set rows {8.95 20.15 31.65 42.85}
    foreach y $rows r {0 1 2 3} {
        for {set c 0} {$c < 4} {incr c} {
            set x [expr {11.0 + 17.2 * $c}]
            if {$r == 2 && $c == 2} {
                apply $place sinh_block_xm12 sinh_block_ncopy $x $y
                apply $via [expr {$x - 8.29}] [expr {$y - 2.4}]
                apply $via [expr {$x + 8.29}] [expr {$y - 2.4}]
                apply $via $x [expr {$y - 1.0}]
            } else {
                apply $place sinh_block_xm10_${r}_$c sinh_block_ncopy $x $y
                apply $via [expr {$x - 8.29}] [expr {$y - 3.8}]
                apply $via [expr {$x + 8.29}] [expr {$y - 3.8}]
                apply $rect m1 [expr {$x - 0.115}] [expr {$y + 4.7}] [expr {$x + 0.115}] [expr {$y + 5.265}]
                apply $mcon $x [expr {$y + 5.12}]
            }
        }

        # join gates and collect vref
        apply $rect li 2.6 [expr {$y + 5.035}] 71.0 [expr {$y + 5.205}]
        apply $mcon 66.7 [expr {$y + 5.12}]
        apply $rect m2 -7.4 [expr {$y - 4.0}] 71.09 [expr {$y - 3.6}]
        apply $via -7.2 [expr {$y - 3.8}]
    }

    # route vout and vdd off XM12
    apply $rect m2 -5.8 29.05 53.89 29.45
    apply $via -5.6 29.25
    apply $rect m2 45.2 30.45 130.28 30.85
    apply $via 130.08 30.65

    # place the bias mirror
    # Each row is one three-finger device. XM2 (row 1) and XM3 (row 2) take a
    # finger at opposite ends, point-symmetric about the centre of the XM1 units.
    set strips {72.145 92.435 112.725 133.015}
    set nets {
        {ibias vss ibias vss}
        {sink_foot vss ibias vss}
        {vss ibias vss source_foot}
        {vss ibias vss ibias}
    }
    foreach y $rows r {0 1 2 3} row $nets {
        apply $place sinh_block_bias_$r sinh_block_nbias 102.58 $y
        foreach x $strips net $row {
            switch $net {
                ibias {
                    apply $rect m1 [expr {$x - 0.115}] [expr {$y + 4.7}] [expr {$x + 0.115}] [expr {$y + 5.265}]
                    apply $mcon $x [expr {$y + 5.12}]
                }
                vss {apply $via $x [expr {$y - 3.8}]}
                default {apply $via $x [expr {$y - 2.4}]}
            }
        }
        apply $rect li 72.0 [expr {$y + 5.035}] 133.16 [expr {$y + 5.205}]
        apply $mcon 117.2 [expr {$y + 5.12}]
        if {$r < 2} {
            apply $rect m2 85.9 [expr {$y - 4.0}] 133.215 [expr {$y - 3.6}]
        } else {
            apply $rect m2 71.945 [expr {$y - 4.0}] 112.925 [expr {$y - 3.6}]
        }
        apply $via 86.1 [expr {$y - 3.8}]
    }

    # bring the mirror feet out
    apply $rect m2 71.945 17.55 91.0 17.95
    apply $via 90.8 17.75
    apply $rect m2 125.6 29.05 133.215 29.45
    apply $via 125.8 29.25

    # place the nfet cascodes
    apply $place sinh_block_xm4 sinh_block_ncas 99.4 54.35
    apply $place sinh_block_xm5 sinh_block_ncas 121.5 54.35
    for {set k 0} {$k < 6} {incr k} {
        set left [expr {88.675 + 4.29 * $k}]
        set right [expr {110.775 + 4.29 * $k}]
        if {$k % 2 == 0} {
            apply $via $left 50.55
            apply $via $right 50.55
        } else {
            apply $via $left 51.95
            apply $via $right 53.35
        }
    }
    apply $rect li 88.53 59.385 132.37 59.555
    apply $mcon 117.2 59.47
    apply $rect m2 88.475 50.35 106.035 50.75
    apply $via 90.8 50.55
    apply $rect m2 87.1 51.75 110.325 52.15
    apply $via 87.3 51.95
    apply $rect m2 110.575 50.35 128.135 50.75
    apply $via 125.8 50.55
    apply $rect m2 112.7 53.15 132.425 53.55
    apply $via 112.9 53.35

    # draw the vdd well of the pfet mirror
    apply $rect nwell 88.2 60.2 132.6 96.3
    foreach y {60.8 83.5} {
        apply $rect nsd 88.6 [expr {$y - 0.25}] 132.2 [expr {$y + 0.25}]
        apply $rect nsc 88.8 [expr {$y - 0.085}] 132.0 [expr {$y + 0.085}]
        apply $rect li 88.72 [expr {$y - 0.085}] 132.08 [expr {$y + 0.085}]
        apply $mcon 130.08 $y
    }

    # place the pfet cascodes
    # XM8 and XM9 are split in halves, cross-coupled over two rows.
    foreach y {66.55 77.75} left {xm8 xm9} right {xm9 xm8} {
        apply $place sinh_block_${left}_a sinh_block_pcas 99.4 $y
        apply $place sinh_block_${right}_b sinh_block_pcas 121.5 $y
        foreach name [list $left $right] x0 {88.675 110.775} {
            for {set k 0} {$k < 6} {incr k} {
                set x [expr {$x0 + 4.29 * $k}]
                if {$name eq "xm8" && $k % 2 == 0} {
                    apply $via $x [expr {$y - 3.8}]
                } elseif {$name eq "xm8"} {
                    apply $rect m1 [expr {$x - 0.115}] [expr {$y + 4.7}] [expr {$x + 0.115}] [expr {$y + 5.285}]
                    apply $mcon $x [expr {$y + 5.14}]
                } elseif {$k % 2 == 0} {
                    apply $via $x [expr {$y - 2.4}]
                } else {
                    apply $via $x [expr {$y - 1.0}]
                }
            }
        }
        apply $rect li 88.53 [expr {$y + 5.055}] 132.37 [expr {$y + 5.225}]
        apply $mcon 112.9 [expr {$y + 5.14}]
        apply $via 95.1 [expr {$y - 3.8}]
        apply $via 125.8 [expr {$y - 2.4}]
        apply $via 108.0 [expr {$y - 1.0}]
    }
    apply $rect m2 88.475 62.55 106.035 62.95
    apply $rect m2 110.575 63.95 128.135 64.35
    apply $rect m2 107.8 65.35 132.425 65.75
    apply $rect m2 94.9 73.75 128.135 74.15
    apply $rect m2 88.475 75.15 126.0 75.55
    apply $rect m2 92.765 76.55 110.325 76.95

    # place the pfet mirror
    # Rows are XM6 XM7 over XM7 XM6, each finger W 5.
    foreach y {86.75 92.95} left {mirror_foot vn_foot} right {vn_foot mirror_foot} {
        apply $place sinh_block_mir_$left sinh_block_pmir 110.45 $y
        foreach x {90.16 130.74} net [list $left $right] {
            apply $via $x [expr {$y + ($net eq "mirror_foot" ? -2.0 : -1.2)}]
        }
        apply $via 110.45 [expr {$y - 0.4}]
        apply $via 130.08 [expr {$y - 0.4}]
        apply $via 95.1 [expr {$y - 2.0}]
        apply $via 125.8 [expr {$y - 1.2}]
        apply $rect li 90.0 [expr {$y + 2.555}] 130.9 [expr {$y + 2.725}]
        apply $mcon 112.9 [expr {$y + 2.64}]
        apply $rect m2 110.25 [expr {$y - 0.6}] 130.28 [expr {$y - 0.2}]
    }
    apply $rect m2 89.96 84.55 95.3 84.95
    apply $rect m2 125.6 85.35 130.94 85.75
    apply $rect m2 94.9 90.75 130.94 91.15
    apply $rect m2 89.96 91.55 126.0 91.95

    # draw the vref well of the pfet sinh array
    apply $rect nwell -5.0 49.3 85.6 103.5
    foreach y {49.9 76.45 103.0} {
        apply $rect nsd -4.6 [expr {$y - 0.25}] 85.3 [expr {$y + 0.25}]
        apply $rect nsc -4.4 [expr {$y - 0.085}] 85.1 [expr {$y + 0.085}]
        apply $rect li -7.35 [expr {$y - 0.085}] 85.18 [expr {$y + 0.085}]
        apply $mcon -7.2 $y
    }

    # place the pfet sinh array
    # Twenty-six identical eight-finger copies in two rows, XM13 in the middle
    # of the lower row. Sources are even strips, drains odd ones.
    foreach y {63.15 89.7} row {b a} count {13 13} x0 {-0.9 -0.9} {
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$x0 + 6.9 * $k}]
            set sinh [expr {$row eq "b" && $k == 6}]
            if {$sinh} {
                apply $place sinh_block_xm13 sinh_block_pcopy $x $y
            } else {
                apply $place sinh_block_xm11_${row}_$k sinh_block_pcopy $x $y
            }
            for {set j 0} {$j < 9} {incr j} {
                set strip [expr {$x - 3.16 + 0.79 * $j}]
                if {$sinh} {
                    apply $via $strip [expr {$y - ($j % 2 == 0 ? 8.0 : 6.0)}]
                } elseif {$j % 2 == 0} {
                    apply $via $strip [expr {$y - 10.0}]
                } else {
                    apply $rect m1 [expr {$strip - 0.115}] [expr {$y + 12.2}] [expr {$strip + 0.115}] [expr {$y + 12.785}]
                    apply $mcon $strip [expr {$y + 12.64}]
                }
            }
        }
        apply $rect li [expr {$x0 - 3.3}] [expr {$y + 12.555}] 87.45 [expr {$y + 12.725}]
        apply $mcon 87.3 [expr {$y + 12.64}]
        apply $rect m2 -7.4 [expr {$y - 10.2}] [expr {$x + 3.36}] [expr {$y - 9.8}]
        apply $via -7.2 [expr {$y - 10.0}]
    }

    # route vout and vss off XM13
    apply $rect m2 -5.8 54.95 43.86 55.35
    apply $via -5.6 55.15
    apply $rect m2 37.93 56.95 86.3 57.35
    apply $via 86.1 57.15

    # carry vn from XM9 to the nfet sinh array
    apply $via 66.7 48.6
    apply $rect m2 66.5 48.4 108.2 48.8
    apply $via 108.0 48.6

    # draw vertical lanes
    foreach {x y1 y2} {
        -7.2 1.34 103.15
        -5.6 1.34 55.31
        66.7 13.925 48.76
        86.1 1.34 57.31
        87.3 51.79 102.485
        90.8 17.59 50.71
        95.1 62.59 91.11
        108.0 48.44 76.91
        112.9 53.19 95.785
        117.2 1.34 59.615
        125.8 29.09 50.71
        125.8 63.99 91.91
        130.08 1.34 92.71
    } {
        apply $rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }

    # draw pins
    foreach {name x width} {vref -7.2 1.0  vout -5.6 1.0  vss 86.1 2.0  ibias 117.2 1.0  vdd 130.08 2.0} {
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        apply $rect m2 $x1 0 $x2 2.0
        apply $via $x 1.5
        if {$width > 1.0} {
            apply $rect m1 [expr {$x - 0.7}] 1.2 [expr {$x + 0.7}] 1.8
            apply $via [expr {$x - 0.5}] 1.5
            apply $via [expr {$x + 0.5}] 1.5
        }
        box values [format %.3fum $x1] 0 [format %.3fum $x2] 2um
        label $name FreeSans 0.5 0 0 0 c metal2
        port make
    }

    select clear
}

# ----------------------------------------------------------------------
# parts placed and joined

proc draw_core {} {
    draw_gl_block
    draw_gh_block
    draw_cap_block
    draw_sinh_block

    load core -silent
    box values 0 0 0 0

    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set via2 {{x1 y1 x2 y2} {
        for {set y [expr {$y1 + 0.5}]} {$y < $y2} {set y [expr {$y + 1.0}]} {
            for {set x [expr {$x1 + 0.5}]} {$x < $x2} {set x [expr {$x + 1.0}]} {
                box values [format %.3fum [expr {$x - 0.14}]] [format %.3fum [expr {$y - 0.14}]] \
                    [format %.3fum [expr {$x + 0.14}]] [format %.3fum [expr {$y + 0.14}]]
                paint via2
            }
        }
    }}

    # place the parts
    # The first row sits on the routing channel with its pins on the
    # channel's top edge. The capacitor array sits above G_H and the sinh
    # element, and its pins drop through a second channel and the gap between
    # those two. Parts keep 12 um apart, beyond the deep nwell spacing.
    set top 52.0
    set upper 174.0
    set parts {gl_block 0.0 52.0  gh_block 156.0 52.0  sinh_block 274.0 52.0  cap_block 200.0 174.0}
    foreach {cell x y} $parts {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
        identify x_$cell
        select clear
    }

    # list the pins, x in each part's own coordinates
    set pins {
        gl_block {vx 0.5 1.0  vout 143.5 1.0  vout 128.8 1.0  ib_gl 10.645 1.0  settle 5.5 1.0
                  vref 8.8 1.0  trim_gl_p 76.0 1.0  trim_gl_n 84.58 1.0  vdd 137.0 2.0  vss 42.015 2.0}
        gh_block {vref 20.0 1.0  vref 23.0 1.0  vx 26.275 1.0  trim_gh_p 30.3 1.0  ib_gh 36.275 1.0
                  settle_gh 45.27 1.0  settle 47.0 1.0  vdd 57.0 2.0  vss 62.9 2.0  trim_gh_n 67.4 1.0
                  vref 71.0 1.0  vout 74.0 1.0}
        sinh_block {vref -7.2 1.0  vout -5.6 1.0  vss 86.1 2.0  ib_sinh 117.2 1.0  vdd 130.08 2.0}
    }

    # assign the channel tracks on metal3, top to bottom
    # vref and the supplies run between vx and vout to keep the two filter
    # nodes apart.
    set tracks {vx 1.0 vdd 2.0 vref 1.0 vss 2.0 vout 1.0 plate 1.0 settle 1.0 settle_gh 1.0 ib_gh 1.0
                ib_gl 1.0 ib_sinh 1.0 trim_gh_p 1.0 trim_gh_n 1.0 trim_gl_p 1.0 trim_gl_n 1.0}
    set y [expr {$top - 4.0}]
    foreach {net width} $tracks {
        set track($net) [list [expr {$y - $width}] $y]
        set reach($net) 3.0
        set y [expr {$y - $width - 2.0}]
    }

    # drop the first row's pins on metal2 to their tracks
    foreach {cell x y} $parts {
        if {$cell eq "cap_block"} continue
        foreach {net px width} [dict get $pins $cell] {
            set x1 [expr {$x + $px - $width/2.0}]
            set x2 [expr {$x + $px + $width/2.0}]
            lassign $track($net) t1 t2
            apply $rect m2 $x1 $t1 $x2 [expr {$top + 1.0}]
            apply $via2 $x1 $t1 $x2 $t2
            set reach($net) [expr {max($reach($net), $x2)}]
        }
    }

    # bring the capacitor pins down the gap between G_H and the sinh element
    # Each pin drops on metal2 to its own level of the upper channel, runs on
    # metal3 to its riser, and the riser falls on metal2 to its track.
    foreach {net px width level riser} {
        plate 16.0 1.0 168.0 252.0  vx 32.79 1.0 165.0 255.0
        vss 49.2 2.0 161.0 259.0  vout 74.29 1.0 157.0 263.0
    } {
        set x1 [expr {200.0 + $px - $width/2.0}]
        set x2 [expr {200.0 + $px + $width/2.0}]
        set r1 [expr {$riser - $width/2.0}]
        set r2 [expr {$riser + $width/2.0}]
        set l1 [expr {$level - $width}]
        lassign $track($net) t1 t2
        apply $rect m2 $x1 $l1 $x2 [expr {$upper + 1.0}]
        apply $via2 $x1 $l1 $x2 $level
        apply $rect m3 [expr {min($x1, $r1)}] $l1 [expr {max($x2, $r2)}] $level
        apply $via2 $r1 $l1 $r2 $level
        apply $rect m2 $r1 $t1 $r2 $level
        apply $via2 $r1 $t1 $r2 $t2
        set reach($net) [expr {max($reach($net), $r2)}]
    }

    # draw the tracks from the core's left edge and label the ports there
    foreach {net width} $tracks {
        lassign $track($net) t1 t2
        apply $rect m3 0.0 $t1 $reach($net) $t2
        box values 0um [format %.3fum $t1] 2um [format %.3fum $t2]
        label $net FreeSans 0.5 0 0 0 c metal3
        port make
    }

    # draw G_H's leakage pockets below its stacks
    # Every stack node with pfet n-wells on it gets an isolated p-well, sized so
    # that its pw2dn current at 65 C matches the ps2nw current of those n-wells:
    # one n-well on gp and gn, two on rp1 and rn1. The ring ends below the vx
    # track, so vx runs over no pocket. Shapes are in gh_block's coordinates.
    set pockets {
        dnwell -0.53 -12.53 12.48 -5.47
        nwell  -0.93 -12.93 12.88 -11.5
        nwell  -0.93 -6.5 12.88 -5.07
        nwell  -0.93 -11.5 0.5 -6.5
        nwell  3.45 -11.5 4.45 -6.5
        nwell  11.45 -11.5 12.88 -6.5
    }

    # tap the pockets and run them up to the gate and inner rings on li
    append pockets {
        psd    1.65 -7.35 2.15 -6.85
        psc    1.815 -7.185 1.985 -7.015
        li     1.815 -7.265 1.985 2.3
        psd    6.05 -7.35 6.55 -6.85
        psc    6.215 -7.185 6.385 -7.015
        li     6.215 -7.265 6.385 2.3
    }

    # tie the ring to the vdd track
    append pockets {
        nsd    -0.3 -8.25 0.2 -7.75
        nsc    -0.135 -8.085 0.035 -7.915
        li     -0.135 -8.165 0.035 -7.835
        mcon   -0.135 -8.085 0.035 -7.915
        m1     -0.23 -8.18 0.13 -7.82
        via1   -0.18 -8.13 0.08 -7.87
        m2     -0.24 -8.19 0.14 -7.81
        via2   -0.19 -8.14 0.09 -7.86
    }

    # shield both lines from the vx track
    # A vdd strip on metal1 covers the two li lines where they pass under vx, so
    # that they couple to vdd rather than to vx.
    append pockets {
        m1     -0.23 -7.82 0.13 -3.5
        m1     -0.23 -5.5 6.6 -3.5
    }

    # draw both sides, the - side mirrored about gh_block's x = 47
    foreach flip {0 1} {
        foreach {layer x1 y1 x2 y2} $pockets {
            if {$flip} {
                lassign [list [expr {94.0 - $x2}] [expr {94.0 - $x1}]] x1 x2
            }
            apply $rect $layer [expr {156.0 + $x1}] [expr {52.0 + $y1}] [expr {156.0 + $x2}] [expr {52.0 + $y2}]
        }
    }
    select clear
}

# ----------------------------------------------------------------------
# draw and write

puts "core: drawing"
draw_core
load core
select top cell
puts "core: writing core.gds"
gds write core.gds
quit -noprompt
