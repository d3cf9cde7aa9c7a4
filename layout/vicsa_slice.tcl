# Vicsa column slice layout

# Size the mux leg pfet, per side
set mux_pfet_w 8.0
set mux_pfet_l 0.35
set mux_pfet_fingers 2

# Size the amplifier's matched devices, W and fingers per side. Each side's
# clamp sits in its own wells, placed ABBA when there are two a side.
set load_w 85.0
set load_l 1.0
set load_fingers 20
set clamp_w 64.0
set clamp_l 0.5
set clamp_fingers 8
set clamp_wells 2
set enable_w 8.0
set enable_l 0.35
set enable_fingers 2
set diode_w 8.0
set diode_l 1.25
set diode_fingers 4
set input_w 16.0
set input_l 0.5
set input_fingers 4
set keeper_w 2.0
set keeper_l 2.2
set keeper_fingers 2

# Size one trim unit. The half unit has twice its length.
set unit_w 1.0
set unit_l 2.2

# Size the trim cascodes and the dummy of the cascode's drain
set cascode_w 16.0
set cascode_fingers 8

# Space the amplifier's metal 2 tracks and metal 3 trunks
set track_pitch 0.5
set trunk_pitch 0.8

# Set the column pitch and cell height
set cell_w 4.46
set cell_h 3.12
set xc [expr {$cell_w / 2.0}]

# Place the metal 2 tracks of the column, as offsets from the centre line
set bitline_u 1.755
set strap_u 0.60

# Paint, unless a dry run only places
set painting 1

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    global painting
    if {!$painting} {
        return
    }
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a rectangle given as offsets u from the centre line, on side s (-1 or 1)
proc side_rect {layer s u1 y1 u2 y2} {
    global xc
    rect $layer [expr {$xc + $s * $u1}] $y1 [expr {$xc + $s * $u2}] $y2
}

# Paint a rectangle given as signed offsets from the centre line
proc urect {layer u1 y1 u2 y2} {
    global xc
    rect $layer [expr {$xc + $u1}] $y1 [expr {$xc + $u2}] $y2
}

# Paint a square contact or via centred on x, y
proc cut {layer x y} {
    switch $layer {
        via1 {set half 0.13}
        via2 {set half 0.14}
        default {set half 0.085}
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop from local interconnect to metal 2 at x, y, with the metal 1 pad
# stretched vertically for the via enclosure
proc li_to_m2 {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

# Label a port on a rectangle of metal, and keep the rectangle so that a
# parent cell can label the same net
proc pin {name layer index x1 y1 x2 y2} {
    global pins current_cell
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set pins($current_cell,$name) [list $layer $x1 $y1 $x2 $y2]
}

# Start an empty cell
proc new_cell {name} {
    global current_cell
    set current_cell $name
    load $name -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Draw the column tracks of metal 2 from y1 to y2
proc column_tracks {y1 y2 {with_ground 1}} {
    global bitline_u strap_u
    foreach s {-1 1} {
        side_rect m2 $s [expr {$bitline_u - 0.13}] $y1 [expr {$bitline_u + 0.13}] $y2
    }
    if {$with_ground} {
        side_rect m2 -1 [expr {$strap_u - 0.13}] $y1 [expr {$strap_u + 0.13}] $y2
    }
    side_rect m2 1 [expr {$strap_u - 0.13}] $y1 [expr {$strap_u + 0.13}] $y2
}

# Draw a substrate tap and ground rail along the edge y = edge, reaching
# inward in direction dir. Mirrored neighbours share it.
proc ground_rail {edge dir} {
    global cell_w xc strap_u
    set in [expr {$edge + $dir * 0.30}]
    rect psd 0 $edge $cell_w $in
    foreach u {-1.6 0 1.6} {
        urect psc [expr {$u - 0.085}] [expr {$edge + $dir * 0.085}] \
            [expr {$u + 0.085}] [expr {$edge + $dir * 0.255}]
    }
    rect li 0 $edge $cell_w [expr {$edge + $dir * 0.265}]
    foreach u {-1.25 1.25} {
        urect mcon [expr {$u - 0.085}] [expr {$edge + $dir * 0.095}] \
            [expr {$u + 0.085}] [expr {$edge + $dir * 0.265}]
    }
    rect m1 0 $edge $cell_w $in
    side_rect via1 -1 [expr {$strap_u - 0.13}] [expr {$edge + $dir * 0.03}] \
        [expr {$strap_u + 0.13}] [expr {$edge + $dir * 0.29}]
}

# Draw the 6T cell. The two halves mirror about the centre except the
# cross-coupling, which runs Q on the lower track and QB on the upper one.
proc draw_bitcell {} {
    global cell_w cell_h xc strap_u bitline_u
    set w $cell_w
    set h $cell_h
    new_cell vicsa_bitcell

    # Draw the ground rail
    ground_rail 0 1

    # Draw the well and supply rail
    rect nwell 0 1.60 $w $h
    rect li 0 [expr {$h - 0.265}] $w [expr {$h - 0.095}]
    foreach u {-1.25 1.25} {
        urect mcon [expr {$u - 0.085}] [expr {$h - 0.265}] [expr {$u + 0.085}] [expr {$h - 0.095}]
    }
    rect m1 0 [expr {$h - 0.30}] $w $h
    side_rect via1 1 [expr {$strap_u - 0.13}] [expr {$h - 0.29}] [expr {$strap_u + 0.13}] [expr {$h - 0.03}]

    # Draw the pull-down and access diffusion. The bitline contacts stay
    # 0.33 um in from the side so that the n+ implants of mirrored
    # neighbours keep their spacing, and the wide pull-down part ends
    # 0.25 um past its gate.
    urect ndiff -1.90 0.57 1.90 0.99
    urect ndiff -0.54 0.57 0.54 1.21

    # Draw the pull-up diffusion
    urect pdiff -0.925 2.31 0.925 2.73

    # Contact the shared sources
    urect ndc -0.085 0.63 0.085 0.80
    urect li -0.085 0 0.085 0.88
    urect pdc -0.085 2.435 0.085 2.605
    urect li -0.085 2.355 0.085 [expr {$h - 0.095}]

    foreach s {-1 1} {
        # Draw the inverter gates
        side_rect poly $s 0.14 0.44 0.29 2.18
        side_rect poly $s 0.14 2.18 0.64 2.86

        # Draw the access gate and its contact
        side_rect poly $s 0.615 0.44 1.615 1.43
        side_rect pc $s 1.03 1.18 1.20 1.35
        side_rect li $s 1.03 1.10 1.20 1.43
        side_rect mcon $s 1.03 1.18 1.20 1.35

        # Strap the storage node, stepping out under the gate tracks
        side_rect ndc $s 0.345 0.695 0.515 0.865
        side_rect pdc $s 0.695 2.435 0.865 2.605
        side_rect li $s 0.345 0.615 0.515 1.23
        side_rect li $s 0.345 1.06 0.71 1.23
        side_rect li $s 0.54 1.06 0.71 2.685
        side_rect li $s 0.54 2.355 0.865 2.685

        # Contact the bitline
        side_rect ndc $s 1.67 0.695 1.84 0.865
        side_rect li $s 1.67 0.61 1.84 0.95
        li_to_m2 [expr {$xc + $s * $bitline_u}] 0.78

        # Tap the well
        side_rect nsd $s 1.195 2.31 1.86 2.73
        side_rect nsc $s 1.44 2.435 1.61 2.605
        side_rect li $s 1.44 2.355 1.61 [expr {$h - 0.095}]
    }

    # Cross-couple Q to the right gate and QB to the left
    urect pc 0.12 1.40 0.29 1.57
    urect poly 0.07 1.32 0.34 1.65
    urect li -0.71 1.40 0.37 1.57
    urect pc -0.29 1.90 -0.12 2.07
    urect poly -0.34 1.82 -0.07 2.18
    urect li -0.37 1.90 0.71 2.07

    # Draw the word line and tracks
    rect m1 0 1.15 $w 1.38
    column_tracks 0 $h

    # Label the ports
    pin BL m2 1 [expr {$xc - 1.885}] 1.5 [expr {$xc - 1.625}] 1.8
    pin BLB m2 2 [expr {$xc + 1.625}] 1.5 [expr {$xc + 1.885}] 1.8
    pin WL m1 3 0.2 1.15 0.5 1.38
    pin VDD m1 4 0.2 [expr {$h - 0.30}] 0.5 $h
    pin VSS m1 5 0.2 0 0.5 0.30
    return $h
}

# Draw the precharge and equalizer. One p diffusion holds all three
# devices (VDD, BL, BLB, VDD). It narrows to 0.64 um under the equalizer,
# 0.25 um clear of the precharge gates.
proc draw_precharge {} {
    global cell_w xc strap_u bitline_u
    set w $cell_w
    set h 2.45
    new_cell vicsa_precharge

    # Draw the devices
    rect nwell 0 0.20 $w $h
    urect pdiff -0.835 0.70 -0.15 1.70
    urect pdiff 0.15 0.70 0.835 1.70
    urect pdiff -0.15 0.70 0.15 1.34
    foreach s {-1 1} {
        side_rect poly $s 0.40 0.245 0.55 1.83
    }
    urect poly -0.075 0.245 0.075 1.47
    urect poly -0.55 0.245 0.55 0.515

    # Contact the gates from PRE_N
    urect pc -0.085 0.295 0.085 0.465
    urect li -0.165 0.295 0.165 0.465
    urect mcon -0.085 0.295 0.085 0.465
    rect m1 0 0.265 $w 0.495

    foreach s {-1 1} {
        # Tie the sources to the tap
        foreach y {0.85 1.19} {
            side_rect pdc $s 0.605 $y 0.775 [expr {$y + 0.17}]
        }
        side_rect li $s 0.605 0.77 0.775 2.205

        # Connect the bitline
        foreach y {0.77 1.11} {
            side_rect pdc $s 0.13 $y 0.30 [expr {$y + 0.17}]
        }
        side_rect li $s 0.13 0.69 0.30 1.36
        cut mcon [expr {$xc + $s * 0.215}] 1.025
        side_rect m1 $s 0.07 0.865 [expr {$bitline_u + 0.13}] 1.185
        cut via1 [expr {$xc + $s * $bitline_u}] 1.025
    }

    # Draw the well tap and rail
    urect nsd -1.2 1.97 1.2 2.27
    urect li -0.855 2.035 0.855 2.205
    foreach s {-1 1} {
        side_rect nsc $s 0.605 2.035 0.775 2.205
        side_rect mcon $s 0.605 2.035 0.775 2.205
    }
    rect m1 0 1.99 $w 2.25
    side_rect via1 1 [expr {$strap_u - 0.13}] 1.99 [expr {$strap_u + 0.13}] 2.25

    # Draw the tracks, less ground
    column_tracks 0 $h 0

    # Label the ports
    pin PRE_N m1 1 0.2 0.265 0.5 0.495
    pin BL m2 2 [expr {$xc - 1.885}] 1.5 [expr {$xc - 1.625}] 1.8
    pin BLB m2 3 [expr {$xc + 1.625}] 1.5 [expr {$xc + 1.885}] 1.8
    pin VDD m1 4 0.2 1.99 0.5 2.25
    return $h
}

# Draw the write driver. Each side is a 1.5 um wide stack, BL or BLB over
# WE over DB or D over ground, with the gates across it. The lower gates
# run down the gap between the stacks. The D inverter sits under them with
# its gate turned horizontal, so that its nfet stays clear of the well.
proc draw_wdrv {} {
    global cell_w xc strap_u bitline_u
    set w $cell_w
    set t 3.29
    set h [expr {$t + 0.57}]
    new_cell vicsa_wdrv

    # Share the ground rail of the first cell
    ground_rail $h -1

    # Draw the stacks and gates
    urect ndiff -1.91 [expr {$t - 1.13}] -0.41 $t
    urect ndiff 0.41 [expr {$t - 1.13}] 1.91 $t
    urect poly -2.04 [expr {$t - 0.435}] 2.04 [expr {$t - 0.285}]
    urect poly -2.04 [expr {$t - 0.795}] -0.185 [expr {$t - 0.645}]
    urect poly 0.185 [expr {$t - 0.795}] 2.04 [expr {$t - 0.645}]

    # Contact the bitlines
    foreach u {-1.84 -1.50 -1.16 -0.82 0.65 0.99 1.33 1.67} {
        urect ndc $u [expr {$t - 0.23}] [expr {$u + 0.17}] [expr {$t - 0.06}]
    }
    urect li -1.92 [expr {$t - 0.23}] -0.57 [expr {$t - 0.06}]
    urect li 0.57 [expr {$t - 0.23}] 1.92 [expr {$t - 0.06}]
    li_to_m2 [expr {$xc - $bitline_u}] [expr {$t - 0.145}]
    li_to_m2 [expr {$xc + $bitline_u}] [expr {$t - 0.145}]

    # Ground the stacks
    foreach u {-1.705 -1.365 -1.025 -0.685 0.515 0.855 1.195 1.535} {
        urect ndc $u [expr {$t - 1.07}] [expr {$u + 0.17}] [expr {$t - 0.90}]
    }
    urect li -1.785 [expr {$t - 1.07}] -0.435 [expr {$t - 0.90}]
    urect li 0.435 [expr {$t - 1.07}] 1.785 [expr {$t - 0.90}]
    foreach u {-0.6 0.6 1.62} {
        cut mcon [expr {$xc + $u}] [expr {$t - 0.985}]
    }
    urect m1 -0.76 [expr {$t - 1.115}] 1.765 [expr {$t - 0.855}]
    cut via1 [expr {$xc - $strap_u}] [expr {$t - 0.985}]

    # Contact WE between the stacks
    urect poly -0.165 [expr {$t - 0.435}] 0.165 [expr {$t - 0.165}]
    cut pc $xc [expr {$t - 0.30}]
    urect li -0.085 [expr {$t - 0.465}] 0.085 [expr {$t - 0.135}]
    cut mcon $xc [expr {$t - 0.30}]
    urect m1 -0.115 [expr {$t - 0.68}] 0.115 [expr {$t - 0.155}]
    rect m1 0 [expr {$t - 0.68}] $w [expr {$t - 0.45}]

    # Run DB and D down the gap
    urect poly -0.335 [expr {$t - 1.57}] -0.185 [expr {$t - 0.645}]
    urect poly -0.395 [expr {$t - 1.57}] -0.125 [expr {$t - 1.24}]
    urect pc -0.345 [expr {$t - 1.49}] -0.175 [expr {$t - 1.32}]
    urect poly 0.185 [expr {$t - 2.115}] 0.335 [expr {$t - 0.645}]

    # Draw the D inverter
    urect ndiff -0.585 [expr {$t - 2.40}] -0.165 [expr {$t - 1.68}]
    rect nwell [expr {$xc + 0.235}] 0 $w [expr {$t - 1.47}]
    urect pdiff 0.415 [expr {$t - 2.40}] 1.255 [expr {$t - 1.68}]
    urect poly -0.715 [expr {$t - 2.115}] 1.42 [expr {$t - 1.965}]
    foreach y {1.91 2.34} {
        urect ndc -0.46 [expr {$t - $y}] -0.29 [expr {$t - $y + 0.17}]
        urect pdc 0.515 [expr {$t - $y}] 0.685 [expr {$t - $y + 0.17}]
    }

    # Join both drains to DB
    urect li -0.54 [expr {$t - 1.91}] 0.765 [expr {$t - 1.74}]
    urect li -0.345 [expr {$t - 1.91}] -0.175 [expr {$t - 1.24}]

    # Tie the inverter sources
    urect li -0.685 [expr {$t - 2.34}] -0.21 [expr {$t - 2.17}]
    li_to_m2 [expr {$xc - $strap_u}] [expr {$t - 2.255}]
    urect li 0.435 [expr {$t - 2.34}] 0.765 [expr {$t - 2.17}]
    li_to_m2 [expr {$xc + $strap_u}] [expr {$t - 2.255}]

    # Tap the well under the pfet. The tap keeps its n+ implant 0.38 um from
    # the nfet's, because Magic joins closer implants with a strip that is
    # too narrow for the rules.
    urect nsd 0.48 [expr {$t - 2.97}] 1.255 [expr {$t - 2.67}]
    urect nsc 0.62 [expr {$t - 2.905}] 0.79 [expr {$t - 2.735}]
    urect li 0.62 [expr {$t - 2.985}] 0.79 [expr {$t - 2.17}]

    # Contact D beyond the pfet
    urect poly 1.41 [expr {$t - 2.175}] 1.74 [expr {$t - 1.905}]
    urect pc 1.49 [expr {$t - 2.125}] 1.66 [expr {$t - 1.955}]
    urect li 1.41 [expr {$t - 2.125}] 1.74 [expr {$t - 1.955}]
    urect mcon 1.49 [expr {$t - 2.125}] 1.66 [expr {$t - 1.955}]
    urect m1 1.46 [expr {$t - 2.185}] 1.69 [expr {$t - 1.32}]
    rect m1 0 [expr {$t - 1.55}] $w [expr {$t - 1.32}]

    # Draw the tracks
    column_tracks 0 $h

    # Label the ports
    pin WE m1 1 0.2 [expr {$t - 0.68}] 0.5 [expr {$t - 0.45}]
    pin D m1 2 0.2 [expr {$t - 1.55}] 0.5 [expr {$t - 1.32}]
    pin BL m2 3 [expr {$xc - 1.885}] 1.5 [expr {$xc - 1.625}] 1.8
    pin BLB m2 4 [expr {$xc + 1.625}] 1.5 [expr {$xc + 1.885}] 1.8
    pin VDD m2 5 [expr {$xc + 0.47}] 0.5 [expr {$xc + 0.73}] 0.8
    pin VSS m1 6 0.2 [expr {$h - 0.30}] 0.5 $h
    return $h
}

# Draw the column mux leg. The BL and BLB pfets are two rows of fingers
# that share their gates, with the SEL_N contact between the rows. The
# nfets sit under the well, and the substrate tap runs along the bottom.
proc draw_muxleg {} {
    global cell_w xc strap_u bitline_u mux_pfet_w mux_pfet_l mux_pfet_fingers
    set w $cell_w
    set nf $mux_pfet_fingers
    set l $mux_pfet_l
    set wf [grid [expr {$mux_pfet_w / $nf}]]
    set pitch [expr {0.28 + $l}]
    set width [grid [expr {($nf + 1) * 0.17 + $nf * ($l + 0.11) + 0.12}]]
    set x0 [grid [expr {$xc - $width / 2.0}]]
    set contacts [expr {int(($wf - 0.29) / 0.34 + 1e-6) + 1}]
    set jumper [expr {$xc - 1.325}]
    if {$x0 < 0.33 || $contacts < 3} {
        error "mux pfet of $nf fingers, W $mux_pfet_w, L $l does not fit the column"
    }
    new_cell vicsa_muxleg

    # Draw the ground rail
    ground_rail 0 1

    # Draw the nfets
    set yn 0.90
    set yc [expr {$yn + 0.21}]
    urect ndiff -1.90 $yn -1.18 [expr {$yn + 0.42}]
    urect ndiff 1.18 $yn 1.90 [expr {$yn + 0.42}]
    foreach s {-1 1} {
        side_rect poly $s 1.465 [expr {$yn - 0.41}] 1.615 [expr {$yn + 0.55}]
    }
    urect poly -1.615 [expr {$yn - 0.41}] 1.615 [expr {$yn - 0.14}]

    # Contact SEL under the nfets. SEL and SEL_N stop short of the sides,
    # since neighbouring columns take other select lines.
    urect pc -0.085 [expr {$yn - 0.36}] 0.085 [expr {$yn - 0.19}]
    urect li -0.165 [expr {$yn - 0.36}] 0.165 [expr {$yn - 0.19}]
    urect mcon -0.085 [expr {$yn - 0.36}] 0.085 [expr {$yn - 0.19}]
    rect m1 0.07 [expr {$yn - 0.39}] [expr {$w - 0.07}] [expr {$yn - 0.16}]

    # Contact the nfets
    foreach u {-1.755 -1.325 1.325 1.755} {
        cut ndc [expr {$xc + $u}] $yc
        urect li [expr {$u - 0.085}] [expr {$yc - 0.165}] [expr {$u + 0.085}] [expr {$yc + 0.165}]
    }
    li_to_m2 [expr {$xc - $bitline_u}] $yc
    li_to_m2 $jumper $yc
    li_to_m2 [expr {$xc + $bitline_u}] $yc
    cut mcon [expr {$xc + 1.325}] $yc

    # Draw the pfet rows, BLB below BL
    set bottom [expr {$yn + 0.42 + 0.52}]
    set top [expr {$bottom + 2 * $wf + 0.64}]
    set h [expr {$top + 0.89}]
    rect nwell 0 [expr {$bottom - 0.18}] $w $h
    rect pdiff $x0 $bottom [expr {$x0 + $width}] [expr {$bottom + $wf}]
    rect pdiff $x0 [expr {$top - $wf}] [expr {$x0 + $width}] $top
    for {set k 1} {$k <= $nf} {incr k} {
        set gx [expr {$x0 + 0.285 + ($k - 1) * $pitch}]
        rect poly $gx [expr {$bottom - 0.13}] [expr {$gx + $l}] [expr {$top + 0.13}]
        rect pfetlvt $gx $bottom [expr {$gx + $l}] [expr {$bottom + $wf}]
        rect pfetlvt $gx [expr {$top - $wf}] [expr {$gx + $l}] $top
    }
    rect poly [expr {$x0 + 0.285}] [expr {$bottom + $wf + 0.185}] \
        [expr {$x0 + $width - 0.285}] [expr {$bottom + $wf + 0.455}]

    # Contact every source and drain column. Drains join the data line at
    # the outer contact and sources the bitline bus at the third, clear of
    # the vias on those lines.
    set first [expr {$contacts - 1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x0 + 0.145 + $k * $pitch}]
        for {set i 0} {$i < $contacts} {incr i} {
            cut pdc $cx [expr {$bottom + 0.145 + $i * 0.34}]
            cut pdc $cx [expr {$top - 0.145 - $i * 0.34}]
        }
        rect li [expr {$cx - 0.085}] [expr {$bottom - 0.02}] [expr {$cx + 0.085}] \
            [expr {$bottom + 0.31 + $first * 0.34}]
        rect li [expr {$cx - 0.085}] [expr {$top - 0.31 - $first * 0.34}] [expr {$cx + 0.085}] \
            [expr {$top + 0.02}]
        if {$k % 2} {
            set via $jumper
            set y 0.145
        } else {
            set via [expr {$xc - $bitline_u}]
            set y 0.825
        }
        if {abs($cx - $via) < 0.215 || abs($cx - 2 * $xc + $via) < 0.215} {
            error "mux pfet column at $cx lands on a via"
        }
        cut mcon $cx [expr {$bottom + $y}]
        cut mcon $cx [expr {$top - $y}]
    }
    set last_source [expr {$x0 + 0.26 + 2 * ($nf / 2) * $pitch}]

    # Route the data lines and bitline buses
    rect m1 0 [expr {$bottom - 0.015}] $w [expr {$bottom + 0.305}]
    rect m1 0 [expr {$top - 0.305}] $w [expr {$top + 0.015}]
    urect m1 1.21 [expr {$yc - 0.16}] 1.44 [expr {$bottom + 0.305}]
    rect m1 [expr {$x0 + 0.03}] [expr {$bottom + 0.665}] [expr {$xc + $bitline_u + 0.13}] [expr {$bottom + 0.985}]
    cut via1 [expr {$xc + $bitline_u}] [expr {$bottom + 0.825}]
    rect m1 [expr {$xc - $bitline_u - 0.13}] [expr {$top - 0.985}] $last_source [expr {$top - 0.665}]
    cut via1 [expr {$xc - $bitline_u}] [expr {$top - 0.825}]
    rect m2 [expr {$jumper - 0.13}] [expr {$yc - 0.16}] [expr {$jumper + 0.13}] [expr {$top + 0.015}]
    cut via1 $jumper [expr {$top - 0.145}]

    # Contact SEL_N between the rows
    set ysel [expr {$bottom + $wf + 0.32}]
    cut pc $xc $ysel
    urect li -0.165 [expr {$ysel - 0.085}] 0.165 [expr {$ysel + 0.085}]
    cut mcon $xc $ysel
    rect m1 0.07 [expr {$ysel - 0.115}] [expr {$w - 0.07}] [expr {$ysel + 0.115}]

    # Draw the well tap and rail
    urect nsd -1.91 [expr {$h - 0.62}] 1.91 [expr {$h - 0.32}]
    urect li -1.91 [expr {$h - 0.555}] 1.91 [expr {$h - 0.385}]
    foreach u {-1.6 -0.8 0 0.8 1.6} {
        cut nsc [expr {$xc + $u}] [expr {$h - 0.47}]
        cut mcon [expr {$xc + $u}] [expr {$h - 0.47}]
    }
    rect m1 0 [expr {$h - 0.60}] $w [expr {$h - 0.34}]
    side_rect via1 1 [expr {$strap_u - 0.13}] [expr {$h - 0.60}] [expr {$strap_u + 0.13}] [expr {$h - 0.34}]

    # Draw the tracks
    column_tracks 0 $h

    # Label the ports
    pin SEL m1 1 0.2 [expr {$yn - 0.39}] 0.5 [expr {$yn - 0.16}]
    pin SEL_N m1 2 0.2 [expr {$ysel - 0.115}] 0.5 [expr {$ysel + 0.115}]
    pin BL m2 3 [expr {$xc - 1.885}] 2.0 [expr {$xc - 1.625}] 2.3
    pin BLB m2 4 [expr {$xc + 1.625}] 2.0 [expr {$xc + 1.885}] 2.3
    pin DL m1 5 0.2 [expr {$top - 0.305}] 0.5 [expr {$top + 0.015}]
    pin DLB m1 6 0.2 [expr {$bottom - 0.015}] 0.5 [expr {$bottom + 0.305}]
    pin VDD m1 7 0.2 [expr {$h - 0.60}] 0.5 [expr {$h - 0.34}]
    pin VSS m1 8 0.2 0 0.5 0.30
    return $h
}

# Split a width into equal fingers on the grid
proc finger_width {w fingers} {
    set wf [grid [expr {double($w) / $fingers}]]
    if {abs($wf * $fingers - $w) > 1e-6} {
        error "W $w does not split into $fingers fingers on the grid"
    }
    return $wf
}

# Describe one diffusion strip. Items alternate column nets and gate nets,
# starting and ending with a column. A column "A|B" breaks the diffusion
# between nets A and B, and a gate "G/L" has its own length.
proc piece {type wf l tap items} {
    return [dict create type $type wf $wf l $l tap $tap items $items]
}

# List a matched pair of the given fingers per side as pairs of fingers in
# ABBA order, with a dummy at each end. Fingers of A and B share the outer
# net, and the dummies sit between the outer net and the dummy column.
proc matched_items {outer drain_a drain_b gate_a gate_b fingers dummy_gate dummy_column} {
    if {$fingers % 2} {
        error "matched pair of $fingers fingers per side, need an even number"
    }
    set items [list $dummy_column $dummy_gate $outer]
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            lappend items $gate_a $drain_a $gate_a $outer
        } else {
            lappend items $gate_b $drain_b $gate_b $outer
        }
    }
    lappend items $dummy_gate $dummy_column
    return $items
}

# List one device as fingers alternating between its source and drain
proc device_items {source drain gate fingers} {
    set items [list $source]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend items $gate [expr {$k % 2 ? $source : $drain}]
    }
    return $items
}

# Contact a diffusion column at x from yb up over width wf, and return the
# top of its metal 1
proc contact_column {type x yb wf} {
    set n [expr {int(($wf - 0.29) / 0.34 + 1e-6) + 1}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$yb + 0.145 + $i * 0.34}]
        cut $type $x $y
        if {$i % 2 == 0} {
            cut mcon $x $y
        }
    }
    set top [expr {$yb + 0.145 + ($n - 1) * 0.34}]
    rect li [expr {$x - 0.085}] [expr {$yb - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.165}]
    return [expr {$top + 0.145}]
}

# Draw one piece with its diffusion bottom at yb, starting at x. Returns the
# right edge and the stubs to route, each {channel net x y}.
proc draw_piece {p x yb} {
    set type [dict get $p type]
    set wf [dict get $p wf]
    set l [dict get $p l]
    set tap [dict get $p tap]
    set items [dict get $p items]
    if {[string match p* $type]} {
        lassign {pdiff pdc nsd nsc} diff contact tap_diff tap_contact
    } else {
        lassign {ndiff ndc psd psc} diff contact tap_diff tap_contact
    }
    set stubs {}
    set ytop [expr {$yb + $wf}]
    set ypad [expr {$ytop + 0.40}]

    # Tap the well or substrate at the left end
    set left $x
    if {$tap ne ""} {
        rect $tap_diff $x $yb [expr {$x + 0.41}] $ytop
        set top [contact_column $tap_contact [expr {$x + 0.205}] $yb $wf]
        lappend stubs [list sd $tap [expr {$x + 0.205}] $top]
        set x [expr {$x + 0.71}]
    }

    # Place the gates and columns. Gate pads stay 0.21 um apart.
    set segments {}
    set gates {}
    set columns [list [list [expr {$x + 0.145}] [lindex $items 0]]]
    set start $x
    set g [expr {$x + 0.285}]
    set pad_edge -1e9
    set pending ""
    for {set i 1} {$i < [llength $items]} {incr i 2} {
        lassign [split [lindex $items $i] /] gate gl
        if {$gl eq ""} {
            set gl $l
        }
        set pw [expr {max($gl, 0.27)}]
        set g [expr {max($g, $pad_edge + 0.21 + ($pw - $gl) / 2.0)}]
        if {$pending ne ""} {
            lappend columns [list [expr {($pending + $g) / 2.0}] $pending_net]
            set pending ""
        }
        lappend gates [list $g $gl $gate]
        set g2 [expr {$g + $gl}]
        set pad_edge [expr {$g + ($gl + $pw) / 2.0}]
        set column [lindex $items [expr {$i + 1}]]
        if {$i + 2 >= [llength $items]} {
            lappend columns [list [expr {$g2 + 0.14}] $column]
            lappend segments [list $start [expr {$g2 + 0.285}]]
        } elseif {[string first | $column] >= 0} {
            lassign [split $column |] net_a net_b
            lappend columns [list [expr {$g2 + 0.14}] $net_a]
            lappend segments [list $start [expr {$g2 + 0.285}]]
            set start [expr {$g2 + 0.585}]
            lappend columns [list [expr {$g2 + 0.73}] $net_b]
            set g [expr {$g2 + 0.87}]
        } else {
            set pending $g2
            set pending_net $column
            set g [expr {$g2 + 0.28}]
        }
    }

    # Run the tap on under the whole piece, joined to the left tap in local
    # interconnect, so that no diffusion is more than 15 um from a tap
    if {$tap ne ""} {
        set right [lindex $segments end 1]
        rect $tap_diff $left [expr {$yb - 0.81}] $right [expr {$yb - 0.40}]
        rect $tap_diff $left [expr {$yb - 0.81}] [expr {$left + 0.41}] $yb
        rect li $left [expr {$yb - 0.69}] $right [expr {$yb - 0.52}]
        rect li [expr {$left + 0.12}] [expr {$yb - 0.69}] [expr {$left + 0.29}] $yb
        for {set tx [expr {$left + 0.205}]} {$tx < $right - 0.2} {set tx [expr {$tx + 1.0}]} {
            cut $tap_contact $tx [expr {$yb - 0.605}]
        }
    }

    # Draw the diffusion
    foreach segment $segments {
        lassign $segment xa xb
        rect $diff $xa $yb $xb $ytop
    }

    # Draw the gates with their pads above the diffusion
    foreach gate $gates {
        lassign $gate gx gl net
        set gc [expr {$gx + $gl / 2.0}]
        set pw [expr {max($gl, 0.27)}]
        rect poly $gx [expr {$yb - 0.13}] [expr {$gx + $gl}] $ypad
        rect poly [expr {$gc - $pw / 2.0}] [expr {$ypad - 0.165}] [expr {$gc + $pw / 2.0}] [expr {$ypad + 0.165}]
        if {[string match *lvt $type]} {
            rect $type $gx $yb [expr {$gx + $gl}] $ytop
        }
        cut pc $gc $ypad
        rect li [expr {$gc - 0.085}] [expr {$ypad - 0.175}] [expr {$gc + 0.085}] [expr {$ypad + 0.175}]
        cut mcon $gc $ypad
        lappend stubs [list gate $net $gc $ypad]
    }

    # Contact the columns
    foreach column $columns {
        lassign $column cx net
        set top [contact_column $contact $cx $yb $wf]
        lappend stubs [list sd $net $cx $top]
    }
    return [list [lindex $segments end 1] $stubs]
}

# Draw the amplifier. Bands of pieces are stacked upward, each with a
# channel of metal 2 tracks for its columns below and one for its gates
# above. Metal 1 stubs drop to the tracks, and nets that leave a channel or
# are ports run on vertical metal 3 trunks, which cross anything below them
# since nothing else in the cell uses metal 3.
proc draw_sa {} {
    global load_w load_l load_fingers clamp_w clamp_l clamp_fingers clamp_wells
    global enable_w enable_l enable_fingers diode_w diode_l diode_fingers
    global input_w input_l input_fingers keeper_w keeper_l keeper_fingers
    global unit_w unit_l cascode_w cascode_fingers track_pitch trunk_pitch
    new_cell vicsa_sa
    set cascode_wf [finger_width $cascode_w $cascode_fingers]

    # List the bands, bottom up. The comparator's nfets and pfets sit in
    # neighbouring bands, and the comparator, its buffers and the output
    # latch lead both bands, so that they line up and their nodes stay short.
    set bands {}
    if {$clamp_fingers % (2 * $clamp_wells)} {
        error "clamp of $clamp_fingers fingers does not split into pairs in $clamp_wells wells"
    }
    set island_fingers [expr {$clamp_fingers / $clamp_wells}]
    set islands {}
    foreach side [expr {$clamp_wells == 1 ? {L R} : {L R R L}}] {
        set source CS$side
        set items [list $source $source $source]
        for {set k 0} {$k < $island_fingers} {incr k 2} {
            lappend items VCG X$side VCG $source
        }
        lappend items $source $source
        lappend islands [piece pfetlvt [finger_width $clamp_w $clamp_fingers] $clamp_l $source $items]
    }
    lappend bands [list clamps own $islands]
    # Tie every terminal of the input pair's dummies to TAIL. A dummy from
    # TAIL to ground would be a real device, while LVS drops one whose
    # terminals all share a net.
    lappend bands [list nmatched none [list \
        [piece nfetlvt [finger_width $diode_w $diode_fingers] $diode_l VSS \
            [matched_items VSS XL XR XL XR $diode_fingers VSS VSS]] \
        [piece nfetlvt [finger_width $input_w $input_fingers] $input_l VSS \
            [matched_items TAIL PL PR XL XR $input_fingers TAIL TAIL]]]]
    lappend bands [list nlogic none [list \
        [piece nfetlvt 3.0 0.15 VSS {AL AR PL|PR AL AR}] \
        [piece nfet 0.5 0.15 VSS {SL AL VSS AR SR}] \
        [piece nfet 0.84 0.15 VSS {LQ SR VSS SL LQB LQ VSS LQB LQ}] \
        [piece nfet 1.0 0.15 VSS {OUT LQB VSS SAE TAIL SAE VSS SAE TAIL SAE VSS SEN SEN_N|XL SEN_N XR}] \
        [piece nfet 0.42 0.15 VSS {T0_N T0 VSS T1 T1_N|T2_N T2 VSS T3 T3_N|T4_N T4 VSS CAL CAL_N}]]]
    lappend bands [list psmall vdd [list \
        [piece pfetlvt 3.0 0.35 VDD {AL AR VDD AL AR}] \
        [piece pfetlvt 1.0 0.35 VDD {PL SAE VDD SAE PR|AR SAE VDD SAE AL|SR AR VDD AL SL}] \
        [piece pfetlvt 2.0 0.35 VDD {LQB LQ LQM2 SL VDD SR LQM1 LQB LQ}] \
        [piece pfet 2.0 0.15 VDD {OUT LQB VDD SEN SEN_N}] \
        [piece pfet 0.84 0.15 VDD {T0_N T0 VDD T1 T1_N|T2_N T2 VDD T3 T3_N|T4_N T4 VDD CAL CAL_N}] \
        [piece pfetlvt 2.0 0.35 VDD {XL T4 TRIM T4_N XR T4 TRIMD T4_N XL}] \
        [piece pfetlvt 1.0 0.5 VDD {SD T0 U0 T0_N S T1_N U1 T1 SD T2 U2 T2_N S T3_N U3 T3 SD CAL_N UH CAL S}] \
        [piece pfetlvt $cascode_wf 0.5 VDD [concat \
            [lrange [device_items S TRIM VCT $cascode_fingers] 0 end-1] S|SD \
            [lrange [device_items SD VSS VCT $cascode_fingers] 1 end-1] SD|VDD \
            [lrange [device_items VDD TRIMD VDD $cascode_fingers] 1 end]]]]]
    set enable_wf [finger_width $enable_w $enable_fingers]
    set enable_left [device_items DL CSL SEN_N $enable_fingers]
    set enable_right [device_items DLB CSR SEN_N $enable_fingers]
    lappend bands [list enables vdd [list \
        [piece pfetlvt $enable_wf $enable_l VDD \
            [concat [lrange $enable_left 0 end-1] [list "[lindex $enable_left end]|DLB"] [lrange $enable_right 1 end]]] \
        [piece pfetlvt 4.0 0.35 VDD {DL SEN DLB}] \
        [piece pfetlvt 2.0 0.35 VDD {CSL SEN CSR}]]]

    # Interleave the trim units about the row's centre: pairs of the 8, 4
    # and 2 weights mirror each other, and the unit and the half unit flank
    # the centre pair
    set half VBP/[expr {2 * $unit_l}]
    lappend bands [list units vdd [list [piece pfetlvt $unit_w $unit_l VDD [list \
        VDD VDD VDD VBP U3 VBP VDD VBP U2 VBP VDD VBP U3 VBP VDD VBP U0|U1 \
        VBP VDD VBP U1|UH $half VDD VBP U3 VBP VDD VBP U2 VBP VDD VBP U3 VBP VDD VDD VDD]] \
        [piece pfetlvt [finger_width $keeper_w $keeper_fingers] $keeper_l VDD \
            [matched_items VDD XL XR VBP VBP $keeper_fingers VDD VDD]]]]
    lappend bands [list loads vdd [list [piece pfetlvt [finger_width $load_w $load_fingers] $load_l VDD \
        [matched_items VDD DL DLB VBP VBP $load_fingers VDD VDD]]]]

    # Find every stub, drawing nothing. Pieces sit side by side in a band,
    # further apart where each has its own well.
    global painting
    set painting 0
    array set span {}
    array set channels {}
    foreach band $bands {
        lassign $band name well pieces
        set x 0.5
        set gap [expr {$well eq "own" ? 2.2 : 1.0}]
        foreach p $pieces {
            lassign [draw_piece $p $x 0] x2 stubs
            foreach stub $stubs {
                lassign $stub channel net sx
                lappend span($name,$channel,$net) $sx
                lappend channels($net) $name,$channel
            }
            set x [expr {$x2 + $gap}]
        }
    }
    set painting 1
    array set stub_x [array get span]

    # Give a trunk to every port and every net in two channels
    set ports {DL DLB VBP VCG VCT SEN SAE CAL T4 T3 T2 T1 T0 OUT VDD VSS}
    set top_nets {DL VSS DLB}
    set trunks {}
    foreach net [lsort [array names channels]] {
        if {$net in $ports || [llength [lsort -unique $channels($net)]] > 1} {
            lappend trunks $net
        }
    }

    # Place each trunk over its stubs, on a free slot of the trunk pitch and
    # clear of the net's own vias. The nets of a matched pair take every
    # other slot, and the nets that meet the column take three in a row.
    set matched {{XL XR} {AL AR} {PL PR} {CSL CSR}}
    set groups [list $top_nets {*}$matched]
    foreach net $trunks {
        if {[lsearch -exact [join $groups] $net] < 0} {
            lappend groups [list $net]
        }
    }
    # Keep an empty slot on each side of the trunks of the trim units' nodes
    # and the cascode sources. They are held only by the cascodes, so charge
    # coupled from a neighbour that swings at SEN would add to the trim.
    set units {U0 U1 U2 U3 UH S SD}
    set guard 1
    array set taken {}
    foreach group $groups {
        set margin [expr {[lindex $group 0] in $units ? $guard : 0}]
        set xs {}
        foreach net $group {
            set own($net) {}
            foreach key [array names span *,$net] {
                lappend own($net) {*}$span($key)
            }
            lappend xs {*}$own($net)
        }
        set n [llength $group]
        set stride [expr {$n == 2 ? 2 : 1}]
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set home [expr {round($mean / $trunk_pitch - ($n - 1) * $stride / 2.0)}]
        for {set step 0} {$step < 400} {incr step} {
            set k [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$k < 1} {
                continue
            }
            set free 1
            for {set i 0} {$i < $n} {incr i} {
                set x [expr {($k + $i * $stride) * $trunk_pitch}]
                for {set j -$margin} {$j <= $margin} {incr j} {
                    if {[info exists taken([expr {$k + $i * $stride + $j}])]} {
                        set free 0
                    }
                }
                foreach sx $own([lindex $group $i]) {
                    if {abs($sx - $x) < 0.35} {
                        set free 0
                    }
                }
            }
            if {$free} {
                break
            }
        }
        for {set i 0} {$i < $n} {incr i} {
            for {set j -$margin} {$j <= $margin} {incr j} {
                set taken([expr {$k + $i * $stride + $j}]) 1
            }
            set trunk_x([lindex $group $i]) [expr {($k + $i * $stride) * $trunk_pitch}]
        }
    }

    # Reach each track to its trunk. Tracks of a matched pair, and those of
    # the data lines, get the same reach to balance their capacitance. DLB
    # takes the lower row, because the mux leg's jumper adds about 2 fF to DL.
    set balanced [concat $matched {{DLB DL}}]
    foreach key [array names span] {
        set net [lindex [split $key ,] 2]
        if {[info exists trunk_x($net)]} {
            lappend span($key) $trunk_x($net)
        }
    }
    foreach pair $balanced {
        lassign $pair left right_net
        foreach key [array names span *,$left] {
            set partner [string range $key 0 end-[string length $left]]$right_net
            if {[info exists span($partner)]} {
                set both [concat $span($key) $span($partner)]
                set span($key) $both
                set span($partner) $both
            }
        }
    }

    # Pack the tracks of each channel into rows, first fit. The second net
    # of a balanced pair starts two rows above the first, to keep the
    # coupling between them low.
    set lefts [lmap pair $balanced {lindex $pair 0}]
    set rights [lmap pair $balanced {lindex $pair 1}]
    array set rows {}
    array set row {}
    foreach key [lsort [array names span]] {
        lassign [split $key ,] name channel net
        set rank [expr {$net in $lefts ? 0 : ($net in $rights ? 2 : 1)}]
        lappend order($name,$channel) [list $rank $net]
    }
    foreach channel [array names order] {
        set rows($channel) {}
        foreach entry [lsort -index 0 -integer $order($channel)] {
            set net [lindex $entry 1]
            set xs [lsort -real $span($channel,$net)]
            set x1 [expr {[lindex $xs 0] - 0.2}]
            set x2 [expr {[lindex $xs end] + 0.2}]
            set start 0
            set index [lsearch -exact $rights $net]
            if {$index >= 0 && [info exists row($channel,[lindex $lefts $index])]} {
                set start [expr {$row($channel,[lindex $lefts $index]) + 2}]
            }
            for {set r $start} {1} {incr r} {
                if {$r >= [llength $rows($channel)]} {
                    lappend rows($channel) {}
                }
                set clear 1
                foreach interval [lindex $rows($channel) $r] {
                    lassign $interval a b
                    if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {
                        set clear 0
                    }
                }
                if {$clear} {
                    break
                }
            }
            lset rows($channel) $r [concat [lindex $rows($channel) $r] [list [list $x1 $x2]]]
            set row($channel,$net) $r
        }
    }

    # Stack the bands
    set y 0.0
    set wells {}
    array set track_y {}
    foreach band $bands {
        lassign $band name well pieces
        set sd_rows [expr {[info exists rows($name,sd)] ? [llength $rows($name,sd)] : 0}]
        set gate_rows [expr {[info exists rows($name,gate)] ? [llength $rows($name,gate)] : 0}]
        foreach key [array names row $name,sd,*] {
            set track_y($key) [expr {$y + 0.35 + $row($key) * $track_pitch}]
        }
        set yb [expr {$y + 0.35 + max($sd_rows - 1, 0) * $track_pitch + 1.2}]

        # Draw the pieces
        set x 0.5
        set gap [expr {$well eq "own" ? 2.2 : 1.0}]
        set wf_max 0
        set stubs {}
        foreach p $pieces {
            lassign [draw_piece $p $x $yb] x2 piece_stubs
            lappend stubs {*}$piece_stubs
            set wf [dict get $p wf]
            set wf_max [expr {max($wf_max, $wf)}]
            lappend wells [list $well [expr {$x - 0.25}] [expr {$yb - 1.06}] [expr {$x2 + 0.25}] [expr {$yb + $wf + 0.25}]]
            set x [expr {$x2 + $gap}]
        }

        set base [expr {$yb + $wf_max + 0.40 + 0.175 + 0.40}]
        foreach key [array names row $name,gate,*] {
            set track_y($key) [expr {$base + $row($key) * $track_pitch}]
        }
        set y [expr {$base + max($gate_rows - 1, 0) * $track_pitch + 0.50}]

        # Drop every stub to its track
        foreach stub $stubs {
            lassign $stub channel net sx sy
            set ty $track_y($name,$channel,$net)
            if {$channel eq "sd"} {
                rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.16}] [expr {$sx + 0.13}] $sy
            } else {
                rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.145}] [expr {$sx + 0.13}] [expr {$ty + 0.16}]
            }
            cut via1 $sx $ty
        }
    }
    set height [grid $y]

    # Draw the wells: one for the supply's bands, one for each clamp piece
    set box {}
    foreach w $wells {
        lassign $w kind x1 y1 x2 y2
        if {$kind eq "own"} {
            rect nwell $x1 $y1 $x2 $y2
        } elseif {$kind eq "vdd"} {
            if {$box eq ""} {
                set box [list $x1 $y1 $x2 $y2]
            }
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    rect nwell {*}$box

    # Draw the tracks, trunks and the vias between them. Tracks are drawn
    # at minimum width with pads at the vias, which halves the coupling
    # between neighbouring rows. Trunks of a matched pair get the same length.
    array set trunk_span {}
    foreach key [array names track_y] {
        set net [lindex [split $key ,] 2]
        set ty $track_y($key)
        set xs [lsort -real $span($key)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.07}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.07}]
        set pads [lmap sx $stub_x($key) {list [expr {$sx - 0.16}] [expr {$sx + 0.16}]}]
        if {[info exists trunk_x($net)]} {
            lappend pads [list [expr {$trunk_x($net) - 0.2}] [expr {$trunk_x($net) + 0.2}]]
            cut via2 $trunk_x($net) $ty
            lappend trunk_span($net) $ty
        }

        # Join pads closer than the spacing rule, which would leave a notch
        set pads [lsort -real -index 0 $pads]
        lassign [lindex $pads 0] x1 x2
        foreach pad [lrange $pads 1 end] {
            lassign $pad a b
            if {$a < $x2 + 0.3} {
                set x2 [expr {max($x2, $b)}]
            } else {
                rect m2 $x1 [expr {$ty - 0.14}] $x2 [expr {$ty + 0.14}]
                lassign $pad x1 x2
            }
        }
        rect m2 $x1 [expr {$ty - 0.14}] $x2 [expr {$ty + 0.14}]
    }
    foreach pair $matched {
        lassign $pair left right_net
        set both [concat $trunk_span($left) $trunk_span($right_net)]
        set trunk_span($left) $both
        set trunk_span($right_net) $both
    }
    foreach net $trunks {
        set ys [lsort -real $trunk_span($net)]
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {$net in $top_nets ? $height : max([lindex $ys end] + 0.2, $y1 + 0.7)}]
        rect m3 [expr {$trunk_x($net) - 0.2}] $y1 [expr {$trunk_x($net) + 0.2}] $y2
    }

    # Label the ports at the top of their trunks
    set index 1
    foreach net $ports {
        set ys [lsort -real $trunk_span($net)]
        set y2 [expr {$net in $top_nets ? $height : max([lindex $ys end] + 0.2, [lindex $ys 0] + 0.5)}]
        pin $net m3 $index [expr {$trunk_x($net) - 0.2}] [expr {$y2 - 0.4}] [expr {$trunk_x($net) + 0.2}] $y2
        incr index
    }
    return $height
}

# Place a cell with its lower edge at y, upside down if flip is set
proc place {cell y {flip 0} {x 0}} {
    global height
    if {$flip} {
        getcell $cell v child 0um [grid $height($cell)]um parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0um 0um parent [grid $x]um [grid $y]um
    }
}

# Label a port of the cell placed at y as a port of the column
proc export {cell name y flip index {as ""}} {
    global pins height
    lassign $pins($cell,$name) layer x1 y1 x2 y2
    if {$flip} {
        lassign [list [expr {$height($cell) - $y2}] [expr {$height($cell) - $y1}]] y1 y2
    }
    if {$as eq ""} {
        set as $name
    }
    pin $as $layer $index $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
}

# Draw the column, mux leg at the bottom, then the write driver, 16 bit
# cells mirrored in pairs so that they share their rails, and the precharge
proc draw_column {} {
    global height
    new_cell vicsa_column
    set y_wdrv $height(vicsa_muxleg)
    set y_cells [expr {$y_wdrv + $height(vicsa_wdrv)}]
    set y_precharge [expr {$y_cells + 16 * $height(vicsa_bitcell)}]

    # Stack the cells
    place vicsa_muxleg 0
    place vicsa_wdrv $y_wdrv
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$y_cells + $row * $height(vicsa_bitcell)}]
        place vicsa_bitcell $y [expr {$row % 2}]
        export vicsa_bitcell WL $y [expr {$row % 2}] [expr {$row + 1}] WL$row
    }
    place vicsa_precharge $y_precharge

    # Label the ports
    export vicsa_precharge PRE_N $y_precharge 0 17
    export vicsa_wdrv WE $y_wdrv 0 18
    export vicsa_wdrv D $y_wdrv 0 19
    set index 20
    foreach name {SEL SEL_N DL DLB VDD VSS} {
        export vicsa_muxleg $name 0 0 $index
        incr index
    }
}

# Label a port of the cell placed at x, y as a port of the parent
proc export_at {cell name x y index {as ""}} {
    global pins
    lassign $pins($cell,$name) layer x1 y1 x2 y2
    if {$as eq ""} {
        set as $name
    }
    pin $as $layer $index [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Draw the slice, the column above the amplifier. The column sits over the
# amplifier's ground trunk, with the DL trunk to its left and DLB to its
# right. Each of the column's DL, DLB and ground rails drops through a via
# pair at the column's centre, where no metal 2 runs, and metal 3 carries it
# down to its trunk.
proc draw_slice {} {
    global height pins xc
    new_cell vicsa_slice
    lassign $pins(vicsa_sa,VSS) layer x1 y1 x2 y2
    set x_column [grid [expr {($x1 + $x2) / 2.0 - $xc}]]
    set y_column [grid [expr {$height(vicsa_sa) + 2.0}]]
    place vicsa_sa 0
    place vicsa_column $y_column 0 $x_column

    # Join the data lines and ground
    set x [expr {$x_column + $xc}]
    foreach net {VSS DLB DL} {
        lassign $pins(vicsa_column,$net) layer x1 y1 x2 y2
        set y [expr {$y_column + ($y1 + $y2) / 2.0}]
        set y_drop [expr {$y - 0.6}]
        cut via1 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y_drop - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        cut via2 $x $y_drop
        lassign $pins(vicsa_sa,$net) layer x1 y1 x2 y2
        set trunk [expr {($x1 + $x2) / 2.0}]
        rect m3 [expr {min($x, $trunk) - 0.2}] [expr {$y_drop - 0.2}] [expr {max($x, $trunk) + 0.2}] [expr {$y_drop + 0.2}]
        rect m3 [expr {$trunk - 0.2}] [expr {$y2 - 0.4}] [expr {$trunk + 0.2}] [expr {$y_drop + 0.2}]
    }

    # Label the ports
    set index 1
    foreach name {WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
            PRE_N WE D SEL SEL_N DL DLB VDD VSS} {
        export_at vicsa_column $name $x_column $y_column $index
        incr index
    }
    foreach name {VBP VCG VCT SEN SAE CAL T4 T3 T2 T1 T0 OUT} {
        export_at vicsa_sa $name 0 0 $index
        incr index
    }
    export_at vicsa_sa VDD 0 0 $index VDD_AMP
}

# Draw and write every cell. An error ends the run with status 1, because
# Magic alone exits with 0 after a failed script.
if {[catch {
    file mkdir build/layout
    cd build/layout

    # Start from no saved cells, since a loaded cell keeps its old subcells
    file delete {*}[glob -nocomplain *.mag]
    foreach cell {bitcell precharge wdrv muxleg sa} {
        puts "drawing vicsa_$cell"
        set height(vicsa_$cell) [draw_$cell]
        save vicsa_$cell
        gds write vicsa_$cell
    }
    puts "drawing vicsa_column"
    draw_column
    save vicsa_column
    gds write vicsa_column
    puts "drawing vicsa_slice"
    draw_slice
    save vicsa_slice
    gds write vicsa_slice
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
