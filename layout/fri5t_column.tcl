snap internal
units microns
drc off

set cell_height 2.76
set column_width 7.5
set tap_height 1.14
set read_x 6.48

proc edit {cell} {
    global current_cell
    set current_cell $cell
    load $cell -force
}

proc device {type w l args} {
    global device_cells current_cell
    set key [list $type $w $l {*}$args]
    if {![info exists device_cells($key)]} {
        load device_scratch
        set before [cellname list children device_scratch]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type scratch[array size device_cells] w $w l $l nf 1 guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$args
        foreach child [cellname list children device_scratch] {
            if {$child ni $before} {set device_cells($key) $child}
        }
        load $current_cell
    }
    return $device_cells($key)
}

proc place {cell x y {orient 0}} {
    box $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# contact stacks centred on (x, y)
proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# bit cell, drawn upright: the shared bit-line contact is centred on y = 0 and the shared
# supply contacts on y = cell_height, so a neighbour flipped about either edge shares them
proc draw_bitcell {} {
    global cell_height column_width
    set h $cell_height
    set n 1.0
    set p 4.65

    # access device, gate along x as the word line
    place [device nfet_01v8 3 0.2 topc 0 botc 0] [expr {$n + 1.5}] 0.245 90
    rect poly 0.475 0.11 [expr {$n - 0.075}] 0.38
    rect polycont 0.555 0.16 0.725 0.33
    rect locali 0.475 0.16 0.81 0.33
    mcon 0.64 0.245
    via1 0.64 0.245
    rect metal2 0 0.115 $column_width 0.375

    # bit line on the shared drain
    rect metal1 1.585 -0.145 1.815 0.145
    rect viali 1.615 -0.085 1.785 0.085

    # inverter pull-down, source on the shared VSS row
    place [device nfet_01v8 2 0.15 topc 0 botc 0] [expr {$n + 2}] [expr {$h - 0.22}] 90
    rect poly 1.02 [expr {$h - 0.375}] 1.35 [expr {$h - 0.105}]
    rect poly 1.35 [expr {$h - 0.295}] [expr {$n + 0.925}] [expr {$h - 0.145}]
    rect polycont 1.1 [expr {$h - 0.325}] 1.27 [expr {$h - 0.155}]
    rect locali 1.1 0.405 1.27 [expr {$h - 0.155}]
    rect locali 1.02 [expr {$h - 0.325}] 1.35 [expr {$h - 0.155}]
    mcon 3.0 $h
    via1 3.0 $h
    rect metal2 0.07 [expr {$h - 0.16}] 3.13 [expr {$h + 0.16}]
    via1 0.22 $h

    # feedback pull-up, source on the shared VDD row
    place [device pfet_01v8 2.5 1 topc 0 botc 0] [expr {$p + 1.25}] [expr {$h - 0.645}] 90
    rect poly [expr {$p - 0.55}] [expr {$h - 1.1}] [expr {$p - 0.08}] [expr {$h - 0.6}]
    rect polycont [expr {$p - 0.425}] [expr {$h - 0.945}] [expr {$p - 0.255}] [expr {$h - 0.775}]
    mcon 6.9 $h
    rect metal1 6.785 [expr {$h - 0.145}] 7.13 [expr {$h + 0.145}]

    # inverter pull-up and read cutoff, in series along x under the feedback pull-up
    set row 0.47
    set mp [expr {$p + 0.79}]
    set mc [expr {$p + 1.83}]
    place [device pfet_01v8 0.42 1 topc 0 botc 0] $mp $row
    place [device pfet_01v8 0.42 0.5 topc 0 botc 0] $mc $row
    rect poly [expr {$mp - 0.5}] [expr {$row + 0.21}] [expr {$mp + 0.5}] [expr {$row + 0.665}]
    rect polycont [expr {$mp - 0.085}] [expr {$row + 0.445}] [expr {$mp + 0.085}] [expr {$row + 0.615}]
    rect locali [expr {$mp - 0.085}] [expr {$row + 0.365}] [expr {$mp + 0.085}] [expr {$h - 1.205}]
    rect poly [expr {$mc - 0.25}] [expr {$row + 0.21}] [expr {$mc + 0.25}] [expr {$row + 0.665}]
    rect polycont [expr {$mc - 0.085}] [expr {$row + 0.445}] [expr {$mc + 0.085}] [expr {$row + 0.615}]
    rect locali [expr {$mc - 0.085}] [expr {$row + 0.365}] [expr {$mc + 0.085}] [expr {$row + 0.695}]
    mcon $mc [expr {$row + 0.53}]
    mcon [expr {$mc + 0.395}] $row
    rect metal1 [expr {$mc + 0.28}] [expr {$row - 0.145}] 7.13 [expr {$row + 0.145}]

    # X from the pull-down drain to the feedback gate and the pull-up drain
    set x [expr {$p - 0.34}]
    rect locali [expr {$n + 2.9}] [expr {$h - 0.525}] [expr {$x + 0.085}] [expr {$h - 0.355}]
    rect locali [expr {$x - 0.085}] [expr {$row - 0.15}] [expr {$x + 0.085}] [expr {$h - 0.355}]
    rect locali [expr {$x - 0.085}] [expr {$row - 0.15}] [expr {$mp - 0.62}] [expr {$row + 0.15}]

    # Q from the access source to the feedback drain
    mcon 2.5 0.49
    mcon [expr {$p + 0.35}] [expr {$h - 1.29}]
    rect metal1 2.385 0.345 2.615 [expr {$h - 1.15}]
    rect metal1 2.385 [expr {$h - 1.42}] [expr {$p + 0.465}] [expr {$h - 1.15}]

    # vertical lines and well
    rect metal1 0.07 -0.16 0.37 [expr {$h + 0.16}]
    rect metal1 1.615 0 1.785 $h
    rect metal1 [expr {$mc - 0.115}] 0 [expr {$mc + 0.115}] $h
    rect metal1 7.13 0 7.43 $h
    rect nwell [expr {$p - 0.31}] 0 7.46 $h
}

# strap row between the supply edges of two cells, with the substrate and well taps
proc draw_strap {} {
    global tap_height read_x
    set t $tap_height
    set y [expr {$t / 2}]

    rect psubstratepdiff 1.0 [expr {$y - 0.145}] 4.0 [expr {$y + 0.145}]
    rect psubstratepcontact 1.12 [expr {$y - 0.085}] 3.88 [expr {$y + 0.085}]
    rect locali 0.14 [expr {$y - 0.085}] 4.02 [expr {$y + 0.085}]
    mcon 0.22 $y

    rect nsubstratendiff 4.65 [expr {$y - 0.145}] 7.15 [expr {$y + 0.145}]
    rect nsubstratencontact 4.77 [expr {$y - 0.085}] 7.03 [expr {$y + 0.085}]
    rect locali 4.63 [expr {$y - 0.085}] 7.36 [expr {$y + 0.085}]
    mcon 7.28 $y
    rect nwell 4.34 0 7.46 $t

    rect metal1 0.07 0 0.37 $t
    rect metal1 1.615 0 1.785 $t
    rect metal1 [expr {$read_x - 0.115}] 0 [expr {$read_x + 0.115}] $t
    rect metal1 7.13 0 7.43 $t
}

# 16 cells in mirrored pairs, with a strap row below, between the two groups of eight and above
proc draw_array {} {
    global cell_height tap_height
    set h $cell_height
    set t $tap_height
    for {set group 0} {$group < 2} {incr group} {
        place fri5t_strap 0 [expr {$group * (8 * $h + $t)}]
        for {set pair 0} {$pair < 4} {incr pair} {
            set y [expr {($group + 1) * $t + (2 * (4 * $group + $pair) + 1) * $h}]
            place fri5t_bitcell 0 $y v
            place fri5t_bitcell 0 $y 0
        }
    }
    place fri5t_strap 0 [expr {2 * (8 * $h + $t)}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# write driver and discharge device
proc draw_wdrv {} {
    set height 7.24

    # devices
    set nout [device nfet_01v8 2 0.15 topc 0 botc 0]
    set ndis [device nfet_01v8 0.65 0.15 topc 0 botc 0]
    set pout [device pfet_01v8 2 0.35 topc 0 botc 0]
    set nnand [device nfet_01v8 1 0.15 topc 0 botc 0]
    set nsmall [device nfet_01v8 0.42 0.15 topc 0 botc 0]
    set pnand [device pfet_01v8 0.84 0.15 topc 0 botc 0]
    set pnor [device pfet_01v8 1 0.35 topc 0 botc 0]

    # bit line column
    place $nout 1.48 1.38
    place $ndis 1.48 3.255
    place $pout 2.02 5.23

    # n row
    place $nnand 3.12 3.08
    place $nnand 3.56 3.08
    place $nsmall 4.6 3.37
    place $nsmall 5.6 3.37
    place $nsmall 6.04 3.37

    # p row
    place $pnand 3.12 4.65
    place $pnand 3.56 4.65
    place $pnand 4.0 4.65
    place $pnor 5.5 4.73
    place $pnor 6.14 4.73

    # wells and taps
    rect nwell 1.375 3.92 6.785 6.54
    rect nsubstratendiff 3.8 5.935 6.4 6.345
    rect psubstratepdiff 0.2 0.5 0.6 3.4
    rect psubstratepdiff 2.85 0.45 6.6 0.95
    for {set y 0.62} {$y < 3.2} {set y [expr {$y + 0.34}]} {
        rect psubstratepcontact 0.315 $y 0.485 [expr {$y + 0.17}]
    }
    for {set x 2.9} {$x < 6.4} {set x [expr {$x + 0.36}]} {
        rect psubstratepcontact $x 0.615 [expr {$x + 0.17}] 0.785
    }
    for {set x 3.9} {$x < 6.2} {set x [expr {$x + 0.36}]} {
        rect nsubstratencontact $x 6.055 [expr {$x + 0.17}] 6.225
    }

    # supply straps and bit line
    rect metal1 0.07 0 0.37 $height
    rect metal1 7.13 0 7.43 $height
    rect metal1 1.615 0 1.785 $height
    foreach {bottom top} {0.38 2.38 2.93 3.58 4.23 6.23} {
        rect metal1 1.585 [expr {$bottom + 0.02}] 1.815 [expr {$top - 0.02}]
        set count [expr {int(($top - $bottom - 0.1) / 0.36)}]
        set start [expr {($bottom + $top) / 2 - ($count * 0.36 - 0.19) / 2}]
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$start + $i * 0.36}]
            rect viali 1.615 $y 1.785 [expr {$y + 0.17}]
        }
    }

    # logic ground reaches the vss strap in locali under the bit line, between XMON and XMDIS
    rect locali 0.1 0.1 1.345 3.6
    rect locali 1.345 2.57 2.62 2.74
    rect locali 2.3 0.6 2.62 2.74
    for {set y 0.2} {$y < 3.45} {set y [expr {$y + 0.36}]} {
        rect viali 0.135 $y 0.305 [expr {$y + 0.17}]
    }

    # vss rail and substrate ties
    rect locali 2.3 0.6 6.6 0.8
    rect metal1 2.85 0.5 6.7 0.95
    for {set x 2.9} {$x < 6.4} {set x [expr {$x + 0.36}]} {
        rect viali $x 0.615 [expr {$x + 0.17}] 0.785
    }
    rect locali 3.695 0.6 3.865 2.6
    rect locali 4.295 0.6 4.465 3.2
    rect locali 5.735 0.6 5.905 3.2

    # vdd rail and well ties
    rect metal1 2.2 5.5 7.43 5.79
    rect metal1 3.7 5.5 7.43 6.35
    rect locali 3.8 6.04 6.4 6.24
    for {set x 3.9} {$x < 6.2} {set x [expr {$x + 0.36}]} {
        rect viali $x 6.055 [expr {$x + 0.17}] 6.225
    }
    foreach x {2.9 3.78 6.46} {
        rect locali [expr {$x - 0.085}] 5.0 [expr {$x + 0.085}] 5.85
    }
    foreach x {2.34 2.9 3.78 6.46} {
        rect viali [expr {$x - 0.085}] 5.56 [expr {$x + 0.085}] 5.73
    }

    # dn net
    rect poly 1.405 0.15 2.7 0.305
    rect poly 2.37 0.15 2.7 0.42
    rect polycont 2.45 0.2 2.62 0.37
    rect locali 2.37 0.2 2.7 0.37
    rect viali 2.45 0.2 2.62 0.37
    rect metal1 2.39 0.14 2.68 3.44
    rect metal1 2.39 3.21 6.41 3.44
    foreach x {5.38 6.26} {
        rect viali [expr {$x - 0.085}] 3.24 [expr {$x + 0.085}] 3.41
    }
    rect viali 5.095 4.4 5.265 4.57
    rect metal1 5.065 3.21 5.295 4.63

    # up net
    rect locali 2.815 3.6 2.985 3.99
    rect locali 2.815 3.82 3.425 3.99
    rect locali 3.255 3.82 3.425 6.52
    rect poly 1.845 6.305 2.98 6.455
    rect poly 2.65 6.27 2.98 6.6
    rect polycont 2.73 6.35 2.9 6.52
    rect locali 2.65 6.35 2.98 6.52
    rect viali 2.73 6.35 2.9 6.52
    rect viali 3.255 6.35 3.425 6.52
    rect metal1 2.67 6.32 3.49 6.55

    # wen gates
    rect poly 3.485 3.58 3.635 4.23
    rect poly 3.925 3.66 4.075 4.23
    rect poly 4.525 3.58 4.675 3.81
    rect poly 3.485 3.66 4.675 3.81
    rect poly 3.62 3.77 3.95 4.04
    rect polycont 3.7 3.82 3.87 3.99
    rect locali 3.62 3.82 3.95 3.99
    rect viali 3.7 3.82 3.87 3.99
    rect metal1 3.625 3.775 3.945 4.035

    # a 0.2 strobe cannot enclose via1, so each via gets its own metal2 pad
    rect via1 3.655 3.775 3.915 4.035
    rect metal2 3.625 3.775 3.945 4.035
    rect metal2 0 3.805 7.5 4.005

    # enb net
    rect locali 4.135 3.82 4.305 4.25
    rect locali 4.735 3.58 4.905 3.99
    rect locali 4.135 3.82 5.765 3.99
    rect poly 5.525 3.58 5.675 4.23
    rect poly 5.325 3.74 5.735 4.155
    rect polycont 5.515 3.82 5.685 3.99

    # d gates and via stack
    rect poly 3.045 2.265 3.195 2.58
    rect poly 3.045 3.58 3.195 4.23
    rect poly 2.955 1.995 3.285 2.265
    rect polycont 3.035 2.045 3.205 2.215
    rect locali 2.955 2.045 3.285 2.215
    rect viali 3.035 2.045 3.205 2.215
    rect poly 5.965 3.58 6.115 4.23
    rect poly 5.965 3.74 6.315 4.155
    rect polycont 6.055 3.82 6.225 3.99
    rect locali 5.975 3.82 6.305 3.99
    rect viali 6.055 3.82 6.225 3.99
    rect metal1 2.95 2.0 6.8 2.26
    rect metal1 6.55 2.0 6.8 4.02
    rect metal1 5.99 3.79 6.8 4.02
    rect via1 5.02 2.0 5.28 2.26
    rect metal2 4.965 1.99 5.335 2.27
    rect via2 5.01 1.99 5.29 2.27
    rect metal3 4.985 1.965 5.315 2.295
    rect metal3 5.0 0 5.3 2.295

    # dis gate
    rect poly 1.405 3.58 1.555 3.77
    rect poly 1.02 3.77 1.555 4.04
    rect polycont 1.1 3.82 1.27 3.99
    rect locali 0.6 3.82 1.35 3.99
    rect viali 0.65 3.82 0.82 3.99
    rect metal1 0.59 3.79 0.88 4.8
    rect via1 0.605 4.49 0.865 4.75
    rect metal2 0.575 4.49 0.895 4.75
    rect metal2 0 4.55 7.5 4.75
}

# sense amplifier
proc draw_sense {} {
    set height 13.29

    # contacts, drawn at the cut with their metal
    set cut {{layer x y} {
        rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }}
    set mcon {{x y {long y}} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        if {$long eq "y"} {set dx 0.115; set dy 0.145} else {set dx 0.145; set dy 0.115}
        rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }}
    set via {{x y {long x}} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        if {$long eq "x"} {set dx 0.16; set dy 0.13} else {set dx 0.13; set dy 0.16}
        rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }}

    # gate contacts 0.27 wide, so that neighbours 0.44 apart can alternate ends
    set pad {{x y} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }}
    set vpad {{x y} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }}
    set hpad {{x y} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }}

    # supply straps
    rect metal1 0.07 0 0.37 $height
    rect metal1 7.13 0 7.43 $height

    # devices
    set nin [device nfet_01v8 2.4 0.15 topc 0 botc 0]
    set nfoot [device nfet_01v8 2 0.15 topc 0 botc 0]
    set unit [device nfet_01v8 0.42 0.6 topc 0 botc 0]
    set plimit [device pfet_01v8 0.42 4 topc 0 botc 0]
    set pmin [device pfet_01v8 0.42 0.15 topc 0 botc 0]
    set pwide [device pfet_01v8 1.26 0.15 topc 0 botc 0]
    set pq [device pfet_01v8 2 0.15 topc 0 botc 0]
    set pdelay [device pfet_01v8 0.84 0.15 topc 0 botc 0]
    set plong [device pfet_01v8 0.84 0.3 topc 0 botc 0]
    set nmin [device nfet_01v8 0.42 0.15 topc 0 botc 0]
    set nlong [device nfet_01v8 0.42 0.3 topc 0 botc 0]
    set nlatch [device nfet_01v8 0.84 0.15 topc 0 botc 0]
    set nq [device nfet_01v8 1 0.15 topc 0 botc 0]

    # foot and input devices
    # their widths differ, so the foot contacts sit side by side joined by painted diffusion
    place $nfoot 3.45 12.725 90
    place $nin 3.65 11.945 90
    rect ndiffusion 2.45 12.31 4.45 12.36

    # foot source to VSS over a metal2 jog
    apply $mcon 2.7 12.945 x
    apply $mcon 3.15 12.945 x
    apply $mcon 3.6 12.945 x
    apply $mcon 4.05 12.945 x
    rect metal1 2.07 12.83 6.965 13.06
    rect metal1 6.735 11.585 6.965 13.06
    apply $via 2.2 12.945
    rect metal2 0.1 12.815 2.36 13.075
    apply $via 0.23 12.945 y

    # bit line
    rect poly 1.8 11.87 2.35 12.02
    apply $hpad 1.7 11.945
    rect metal1 1.615 11.945 1.785 13.29
    apply $mcon 1.7 11.945

    # sae lane from the foot gate
    rect poly 2.2 12.65 2.35 12.8
    apply $hpad 2.175 12.725
    rect locali 1.05 12.64 2.26 12.81
    apply $mcon 1.1 12.725
    rect metal1 0.985 6.79 1.215 12.87
    apply $via 1.1 6.79 y

    # trim legs
    place $unit 1.105 11.1
    place $unit 2.555 11.1
    place $unit 3.445 11.1
    place $unit 4.335 11.1
    place $unit 5.225 11.1
    place $unit 6.675 11.1
    rect locali 2.915 11.26 3.085 11.66
    rect locali 4.695 11.26 4.865 11.66

    # limit
    apply $mcon 2.11 11.1
    apply $mcon 3.89 11.1
    apply $mcon 5.67 11.1
    rect metal1 1.995 11.03 5.785 11.17

    # trim gates
    apply $pad 5.35 11.585
    apply $mcon 5.35 11.585 x
    apply $via 5.35 11.585
    apply $pad 2.555 10.615
    apply $pad 3.445 10.615
    apply $pad 4.335 10.615
    apply $mcon 2.555 10.615 x
    apply $via 2.555 10.615
    apply $mcon 3.445 10.615 x
    apply $via 3.445 10.615
    rect locali 4.17 10.53 7.36 10.7
    apply $cut viali 7.28 10.615

    # dummies tie drain, gate and source together, because the lvs drops a device only when all three share a net
    apply $pad 1.105 11.585
    rect locali 0.575 11.44 1.635 11.61
    rect locali 0.575 11.29 0.745 11.61
    rect locali 1.465 11.29 1.635 11.61
    apply $pad 6.675 11.585
    rect locali 6.145 11.44 7.205 11.61
    rect locali 6.145 11.29 6.315 11.61
    rect locali 7.035 11.29 7.205 11.61
    rect locali 0.12 11.44 0.66 11.61
    apply $cut viali 0.22 11.585
    apply $mcon 6.85 11.585

    # strobes
    rect metal2 0 11.485 7.5 11.685
    rect metal2 0 10.515 7.5 10.715
    rect metal2 0 6.89 7.5 7.09

    # current limit
    place $plimit 1.22 8.08 90
    apply $hpad 0.69 8.08
    rect poly 0.69 7.945 0.88 8.215
    rect locali 0.12 7.995 0.775 8.165
    apply $cut viali 0.22 8.08

    # limit drain
    rect locali 2.025 10.14 2.195 10.89
    rect locali 1.05 10.14 2.195 10.31

    # sense
    rect locali 2.915 9.525 3.085 10.89
    apply $pad 3.645 10.075
    rect locali 2.915 9.99 3.81 10.16
    rect poly 3.57 9.755 3.72 10.075

    # precharge pair
    place $pmin 2.8 9.39 90
    place $pmin 2.8 8.95 90
    apply $hpad 2.27 9.49
    rect poly 2.27 9.315 2.5 9.465
    apply $hpad 1.95 8.95
    rect poly 1.95 8.875 2.5 9.025
    rect locali 1.05 8.865 2.035 9.035
    apply $mcon 1.1 8.95
    rect locali 2.57 8.645 3.51 8.815

    # detector and latch input pfets
    place $pwide 3.645 9.125
    place $pwide 4.645 9.125
    place $pwide 5.085 9.125
    place $pwide 5.525 9.125
    apply $pad 5.085 10.075
    rect poly 5.01 9.755 5.16 10.075

    # detector and latch input nfets
    place $nmin 3.645 7.635
    place $nlatch 4.645 7.425
    place $nlatch 5.085 7.425
    rect poly 3.57 7.845 3.72 8.495

    # detect
    rect locali 3.78 7.825 3.95 8.515
    rect locali 3.78 8.085 4.81 8.255
    apply $pad 4.645 8.17
    rect poly 4.57 7.845 4.72 8.495

    # latch_n over detect
    apply $mcon 4.425 8.625
    apply $mcon 4.425 7.645
    rect metal1 4.31 7.5 4.54 8.77

    # VDD and well tie
    apply $mcon 3.425 9.14 x
    apply $mcon 5.745 9.14 x
    rect metal1 3.28 9.025 5.89 9.255
    rect nsubstratendiff 6.16 8.505 6.45 8.955
    apply $cut nsubstratencontact 6.305 8.73
    rect locali 5.66 8.645 7.36 8.815
    apply $cut viali 7.28 8.73
    rect nwell 0.7 8.185 6.63 10.065

    # first delay nfet
    place $nmin 6.085 7.215
    rect locali 5.78 7.405 5.95 8.255
    rect locali 5.36 8.085 5.95 8.255
    apply $pad 5.525 8.17
    rect poly 5.45 8.17 5.6 8.495

    # VSS under the latch input
    # li carries it under the sae_delayed lane and the bit line column, where metal1 cannot go
    rect locali 3.34 7.06 3.51 7.425
    rect locali 0.12 7.06 3.51 7.36
    apply $cut viali 0.22 7.21
    apply $mcon 3.425 7.21 x
    apply $mcon 5.305 7.21 x
    apply $mcon 6.305 7.21 x
    rect metal1 3.28 7.095 6.45 7.325

    # sae_delayed
    apply $mcon 2.27 9.49
    rect metal1 2.2 8.27 2.34 9.49
    rect metal1 2.2 8.27 3.07 8.41
    rect metal1 2.93 6.39 3.07 8.41
    apply $mcon 3 6.39 x
    rect locali 2.915 5.52 3.085 6.475
    apply $mcon 3 5.605 x
    rect metal1 2.93 1.295 3.07 5.605
    apply $mcon 3 1.295 x

    # sae taps
    apply $pad 5.085 6.7
    rect poly 5.01 6.355 5.16 7.005
    apply $mcon 5.085 6.7 x
    apply $via 5.085 6.79 y
    apply $pad 6.285 6.7
    rect poly 6.01 6.355 6.16 7.005
    rect poly 6.085 6.625 6.285 6.775
    apply $mcon 6.285 6.7 x
    apply $via 6.285 6.79 y

    # sae_b1 at the first delay stage
    rect locali 5.78 6.255 5.95 7.105

    # latch_n to the pin driver and keeper
    apply $pad 2.395 6.73
    rect poly 2.32 6.355 2.47 6.73
    apply $pad 3.645 6.73
    rect poly 3.57 6.355 3.72 6.73
    rect locali 2.23 6.645 4.51 6.815
    rect locali 4.34 6.355 4.51 7.005

    # pin driver, keeper and delay pfets
    place $pq 2.395 5.355
    place $pmin 3.645 6.145
    place $pmin 4.645 6.145
    place $pmin 5.085 6.145
    place $pdelay 6.085 5.935
    rect nwell 0.7 5.625 6.63 6.665
    rect nwell 0.7 4.045 2.94 5.735

    # VDD
    apply $mcon 2.175 6 x
    apply $mcon 3.425 6 x
    apply $mcon 5.305 6 x
    apply $mcon 6.305 6 x
    rect metal1 2.06 5.885 6.45 6.115
    rect locali 6.22 5.915 7.36 6.085
    apply $cut viali 7.28 6

    # limit source
    rect locali 1.05 5.85 2.26 6.02

    # keeper nfets
    place $nmin 3.645 5.075
    place $nmin 4.645 5.075
    rect poly 3.57 5.285 3.72 5.935
    rect poly 4.57 5.285 4.72 5.935
    rect locali 3.78 5.285 3.95 5.935
    rect locali 4.34 5.285 4.51 5.935

    # latch
    apply $vpad 4.5 4.49
    rect poly 4.365 4.49 4.72 4.79
    rect locali 3.78 4.405 3.95 4.885
    rect locali 3.78 4.405 4.585 4.575

    # keeper foot pair
    place $nmin 5.865 4.48
    place $nmin 6.305 4.48

    # sae_b1
    rect locali 5.78 4.92 5.95 5.515
    apply $pad 5.865 5.005
    rect poly 5.79 4.69 5.94 5.005
    rect poly 5.79 2.535 5.94 4.27
    rect poly 5.79 2.535 6.17 2.69

    # keep_n
    apply $mcon 4.865 5.075 x
    apply $mcon 6.085 4.48
    rect metal1 4.72 4.96 6.2 5.19
    rect metal1 5.97 4.335 6.2 5.19

    # keeper VSS
    apply $mcon 3.425 4.99
    apply $mcon 5.645 4.48
    apply $mcon 6.525 4.48
    rect metal1 6.455 3.225 6.595 4.48
    rect metal1 3.31 0.115 3.54 5.135
    rect metal1 5.53 3.225 5.76 4.625
    rect metal1 3.31 3.225 6.595 3.455

    # pin driver nfet and Q
    place $nq 2.395 3.205
    rect poly 2.32 3.705 2.47 4.355
    rect locali 2.53 3.705 2.7 4.355
    rect locali 2.53 0.54 2.7 2.705
    apply $mcon 2.615 0.625
    rect metal1 2.515 0 2.715 0.77
    rect locali 2.09 0.1 2.26 2.705

    # delay stages two to four, each drain facing the next gate
    place $plong 3.72 2.04
    place $nlong 3.72 0.76
    rect poly 3.57 0.97 3.87 1.62
    rect locali 3.34 0.97 3.51 1.62
    place $plong 4.87 2.04
    place $nlong 4.87 0.76
    rect poly 4.72 0.97 5.02 1.62
    rect locali 4.49 0.97 4.66 1.62
    place $plong 6.02 2.04
    place $nlong 6.02 0.76
    rect poly 5.87 0.97 6.17 1.62
    rect locali 5.64 0.97 5.81 1.62
    apply $pad 3.97 1.295
    apply $pad 5.12 1.295
    rect locali 3.805 1.21 4.66 1.38
    rect locali 4.955 1.21 5.81 1.38
    rect locali 2.93 1.21 3.51 1.38

    # delay supplies
    rect locali 3.93 2.46 4.1 2.96
    rect locali 3.93 0.1 4.1 0.55
    rect locali 5.08 2.46 5.25 2.96
    rect locali 5.08 0.1 5.25 0.55
    rect locali 6.23 2.46 6.4 2.96
    rect locali 6.23 0.1 6.4 0.55
    rect locali 3.93 2.79 7.36 2.96
    apply $cut viali 7.28 2.875
    rect nsubstratendiff 4.395 2.73 4.805 3.06
    apply $cut nsubstratencontact 4.6 2.875
    rect nwell 3.1 1.31 6.63 2.77
    rect nwell 4.2 2.46 5.04 3.24

    # sae_delayed_b
    apply $mcon 4.3 1.295 x
    apply $via 4.3 1.295
    rect metal2 4.3 1.165 6.85 1.425
    apply $via 6.85 1.295
    apply $pad 6.305 3.995
    rect poly 6.23 3.995 6.38 4.27
    rect locali 6.14 3.91 6.93 4.08
    apply $mcon 6.85 3.995
    rect metal1 6.78 1.295 6.92 10.145
    apply $mcon 5.085 10.075 x
    rect metal1 4.94 10.005 6.92 10.145

    # VSS rail and substrate tie
    rect locali 0.12 0.1 6.7 0.36
    apply $cut viali 0.22 0.23
    apply $mcon 3.425 0.23 x
    rect psubstratepdiff 0.5 0.2 1.1 0.42
    apply $cut psubstratepcontact 0.8 0.31
    rect locali 0.5 0.23 1.1 0.48
}

# column, with the periphery under the bit line's end
edit fri5t_bitcell
draw_bitcell
edit fri5t_strap
draw_strap
edit fri5t_array
draw_array
edit fri5t_sense
draw_sense
edit fri5t_write
draw_wdrv

edit fri5t_column
set h $cell_height
set t $tap_height
set sense_height 13.29
set write_height 7.24
set base [expr {$sense_height + $write_height}]
set top [expr {$base + 3 * $t + 16 * $h}]
place fri5t_sense 0 0
place fri5t_write 0 $sense_height
place fri5t_array 0 $base

# data input over the sense amplifier
rect metal3 5.0 0 5.3 [expr {$sense_height + 0.5}]

# the write driver's well joins the lowest strap row's, which is closer than their spacing
rect nwell 4.34 [expr {$base - 0.7}] 6.785 [expr {$base + 0.1}]

# READ across the columns in the lowest strap row, down to the cells' cutoff line
set y [expr {$base + $t / 2}]
rect metal2 0 [expr {$y - 0.13}] $column_width [expr {$y + 0.13}]
via1 $read_x $y

# ports
port_label READ metal2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
for {set word 0} {$word < 16} {incr word} {
    set edge [expr {$base + (1 + $word / 8) * $t + (2 * ($word / 2) + 1) * $h}]
    set y [expr {$edge + ($word % 2 ? 0.245 : -0.245)}]
    port_label WL$word metal2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
}
set strobes [list SAE 6.99 TRIM0 11.585 TRIM1 10.615 WEN [expr {$sense_height + 3.905}] DIS [expr {$sense_height + 4.65}]]
foreach {name y} $strobes {
    port_label $name metal2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
}
port_label BL metal1 1.615 [expr {$top - 0.3}] 1.785 $top
port_label D metal3 5.0 0 5.3 0.3
port_label Q metal1 2.515 0 2.715 0.3
port_label VDD metal1 7.13 0 7.43 0.3
port_label VSS metal1 0.07 0 0.37 0.3

gds write build/layout/fri5t_column.gds
quit -noprompt
