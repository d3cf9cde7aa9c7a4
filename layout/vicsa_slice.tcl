# Vicsa column slice layout

# Size the mux leg pfet, per side
set mux_pfet_w 5.0
set mux_pfet_l 0.35
set mux_pfet_fingers 2

# Set the column pitch and cell height
set cell_w 4.46
set cell_h 3.12
set xc [expr {$cell_w / 2.0}]

# Place the metal 2 tracks of the column, as offsets from the centre line
set bitline_u 1.755
set strap_u 0.60

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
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
    set half [expr {$layer eq "via1" ? 0.13 : 0.085}]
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

# Place a cell with its lower edge at y, upside down if flip is set
proc place {cell y {flip 0}} {
    global height
    if {$flip} {
        getcell $cell v child 0um [grid $height($cell)]um parent 0um [grid $y]um
    } else {
        getcell $cell child 0um 0um parent 0um [grid $y]um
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

# Draw and write every cell. An error ends the run with status 1, because
# Magic alone exits with 0 after a failed script.
if {[catch {
    file mkdir build/layout
    cd build/layout
    foreach cell {bitcell precharge wdrv muxleg} {
        puts "drawing vicsa_$cell"
        set height(vicsa_$cell) [draw_$cell]
        save vicsa_$cell
        gds write vicsa_$cell
    }
    puts "drawing vicsa_column"
    draw_column
    save vicsa_column
    gds write vicsa_column
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
