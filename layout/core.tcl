# First integrator and DAC1 layout

drc off
units microns

# Wires and vias
set VIA_W 0.3
set PAD_W 0.4
set TOP_VIA_W 0.9
set TOP_PAD_W 1.7
set LINE_W 0.2
set BAR_W 0.3
set TRACK_W 0.3
set LINK_W 0.4
set RAIL_W 0.4
set REF_RAIL_W 1.2
set STRAP_W 0.8
set OP_TRACK_W 0.2
set OP_LINK_W 0.2
set LABEL_PAD_W 0.2

# Generated devices: strips beside an l = 0.13 gate, Metal1 on strips and gates
set STRIP_OFFSET 0.255
set STRIP_W 0.26
set STRIP_HALF_MIN 0.3
set STRIP_GATE_CLEAR 0.1
set GATE_LINK_W 0.26
set GATE_LINE_W 0.2
set GATE_REACH 0.8
set COMB_UP 0.9
set COMB_DOWN 0.5
set MIM_BORDER 0.6
set L_MIN 0.13
set CAP_MAX 75

# Taps
set TAP_HALF 0.25
set TAP_METAL_HALF 0.2
set TAP_CONTACT_HALF 0.08
set TAP_CONTACT_INSET 0.2
set WELL_MARGIN 0.4
set WELL_OVER_TAP 0.6

# Resistor array
set UNIT_L 291.6
set RG_L 299.2
set RPPD_W 0.5
set RPPD_HEADS 0.56
set COL_PITCH 2.0
set MAIN_COLS 63
set END_DUMMIES 2
set RG_BARS 5
set ARRAY_X0 4.0
set CENTROID_TOL 0.001
set PLACE_TOL 0.003

# Tracks under and over the array
set CHANNEL_Y0 9.4
set TRACK_PITCH 0.7
set HEAD_GAP 1.5
set TOP_GAP 2.0

# DAC1 unit row: inverter C drives xn from d, inverter A makes db, inverter B drives xp from db
set UNITS 16
set UNIT_SKIP_COLS 8
set UNIT_PITCH 8.0
set INV_C_X 1.255
set D_LINE_X 2.1
set INV_A_X 2.9
set INV_B_X 4.745
set DB_JOG 0.6
set DRIVE_WN 1.0
set DRIVE_WP 1.5
set INNER_WN 0.3
set INNER_WP 0.6
set NMOS_Y 2.4
set PMOS_Y 5.2
set MID_Y 3.8
set PORT_Y -1.0
set VSS_RAIL_Y 0.25
set VRN_RAIL_Y 1.05
set VRP_RAIL_Y 6.65
set VDD_RAIL_Y 7.55
set ROW_WELL_Y 3.95
set ROW_MARGIN_LEFT 3.0
set ROW_MARGIN_RIGHT 1.0

# Rail switches and their decoupling
set RAIL_X -12.0
set RAIL_NMOS_Y -5.0
set RAIL_PMOS_Y 12.0
set RAIL_WN 5
set RAIL_WP 5
set RAIL_NMOS_FINGERS 6
set RAIL_PMOS_FINGERS 12
set RAIL_WELL_LEFT 3.0
set RAIL_WELL_TOP 3.6
set RAIL_TAP_LEFT 2.5
set VRP_X -8.0
set VRN_X -2.5
set EDGE_X -52.0
set DECAP_W 36.5
set DECAP_X -29.5
set DECAP_Y1 40.0
set DECAP_Y2 80.0
set DECAP_LANDING 3.0
set PLATE_OFFSET 1.5
set PLATE_STRIP_W 1.0
set PD_OFFSET 2.0
set PDB_OFFSET 3.5

# C1 row and its buses
set C1_W 32.43
set C1_PITCH 38.0
set C1_X0 24.0
set C1_STRAP_GAP 3.5
set C1_GAP 3.0
set C1_TAB_INSET 2.0
set TAB_W 1.0
set BUS_GAP 3.0
set BUS_PITCH 3.0

# Reset switches
set RST_WN 2
set RST_WP 4
set RST_OFFSET 3.0
set RST_NMOS_RISE 4.0
set RST_PMOS_RISE 5.0
set RST_TOP_RISE 4.0
set RST_PTAP_DROP 2.2
set RST_NTAP_RISE 3.0
set RST_WELL_DROP 2.6
set RST_TAP_LEFT 1.0
set RST_TAP_RIGHT 5.0

# Supply straps
set VSS_STRAP_OFFSET 11.0
set VDD_STRAP_OFFSET 13.0
set STRAP_OVER_RST 2.0

# Op-amp 1: rows, channel and pin placement
set OP_X0 6.0
set OP_GAP 4.0
set ROW_GAP 3.0
set P1_GAP 3.0
set N1_RISE 2.2
set N2_RISE 6.2
set N0_PITCH 5.0
set CHANNEL_GAP 4.0
set OP_TRACK_PITCH 1.0
set P1_RISE 6.0
set N1_UP 1.9
set N2_UP 3.4
set N2_DOWN 3.7
set P1_DOWN 4.6
set VDD_TAP_RISE 4.9
set P1_WELL_DROP 4.4
set M4_PITCH 0.65
set PARTNER_PITCH 2.0
set SIGNAL_PITCH 1.3
set M4_END_CLEAR 0.8
set PIN_STEP 0.2
set PIN_REACH 1.6
set GATE_SPAN 2.4
set CAP_GAP 3.0
set CAP_ROW_GAP 2.5
set CAP_PIN_GAP 2.0
set CAP_PIN_INSET 1.0
set CAP_TOP_PIN_ROOM 3.0
set CAP_ROW_SPACING 2.0
set RES_SPACE 1.0
set RES_GAP 1.0
set RES_BOTTOM_GAP 2.5
set RES_CLEAR 2.5
set RES_SLIDE 20.0
set LINK_DROP 1.0
set LINK_SPAN 10.0
set OUT_SKIP 12.0
set STRAP_CLEAR 1.0
set OUTN_JOG 1.0
set OP_TAP_LEFT 1.0
set TAB_OVERLAP 0.1

proc fail {message} {
    puts stderr "core.tcl: $message"
    exit 1
}

# Format a length in um on Magic's 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Label a port and keep it for the top cell
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
    lappend ::ports([cellname list self]) [list $name $layer $x $y]
}

# Find a device terminal from its label
proc pin {instance terminal} {
    findlabel $instance/$terminal
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Place a generated device so that its terminal ref lands on x y
proc mos {kind name params ref x y} {
    set ::params($name) $params
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}[dict merge [sg13g2::${kind}_defaults] $params]
    lassign [pin $name $ref] px py
    select cell $name
    set dx [expr {$x - $px}]
    set dy [expr {$y - $py}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
    lassign [pin $name $ref] px py
    if {abs($px - $x) > $::PLACE_TOL || abs($py - $y) > $::PLACE_TOL} {
        fail "$name/$ref at $px $py, expected $x $y"
    }
}

# Stack vias from one metal to another, with pads for minimum area
proc stack {x y low high} {
    global VIA_W PAD_W TOP_VIA_W TOP_PAD_W
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            square via5 $x $y $TOP_VIA_W
            square metal6 $x $y $TOP_PAD_W
        } else {
            square via$level $x $y $VIA_W
            if {$level > $low} {square metal$level $x $y $PAD_W}
        }
    }
}

# Draw a substrate or well tap strip with its Metal1 rail
proc tap {diffusion contact y x1 x2} {
    global TAP_HALF TAP_METAL_HALF TAP_CONTACT_HALF TAP_CONTACT_INSET
    rect $diffusion $x1 [expr {$y - $TAP_HALF}] $x2 [expr {$y + $TAP_HALF}]
    rect metal1 $x1 [expr {$y - $TAP_METAL_HALF}] $x2 [expr {$y + $TAP_METAL_HALF}]
    rect $contact [expr {$x1 + $TAP_CONTACT_INSET}] [expr {$y - $TAP_CONTACT_HALF}] \
        [expr {$x2 - $TAP_CONTACT_INSET}] [expr {$y + $TAP_CONTACT_HALF}]
}

# Comb a fingered device: even strips up to one bar, odd strips down to another, gates joined
# in Metal1 and carried past the last strip. A side on a tap rail ends there without a bar.
# Returns the bars, the gate line and its end.
proc comb {name fingers {up ""} {down ""} {up_bare 0} {down_bare 0}} {
    global LINE_W BAR_W GATE_LINE_W GATE_REACH COMB_UP COMB_DOWN
    set first [expr {$fingers == 1 ? "D" : "D0"}]
    set second [expr {$fingers == 1 ? "S" : "S1"}]
    lassign [pin $name $first] x0 y0
    lassign [pin $name $second] x1
    lassign [pin $name G] gx gy
    set pitch [expr {$x1 - $x0}]
    set width [dict get $::params($name) w]
    if {$up eq ""} {set up [expr {$y0 + $width / 2.0 + $COMB_UP}]}
    if {$down eq ""} {set down [expr {$y0 - $width / 2.0 - $COMB_DOWN}]}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {vline metal2 $x $y0 $up $LINE_W} else {vline metal2 $x $y0 $down $LINE_W}
    }
    set x_end [expr {$x0 + $fingers * $pitch}]
    set odd_end [expr {$x_end - ($fingers % 2 == 0 ? $pitch : 0)}]
    if {!$up_bare} {hline metal2 $up $x0 [expr {$fingers % 2 == 0 ? $x_end : $x_end - $pitch}] $BAR_W}
    if {!$down_bare} {hline metal2 $down [expr {$x0 + $pitch}] $odd_end $BAR_W}
    set gate_end [expr {$x_end + $GATE_REACH}]
    hline metal1 $gy $gx $gate_end $GATE_LINE_W
    return [list $up $down $gy $x0 $x_end $pitch $gate_end]
}

# Join a source strip to a rail: Metal2 along the strip, then a via
proc strap {x from to via} {
    global LINE_W VIA_W
    vline metal2 $x $from $to $LINE_W
    square $via $x $to $VIA_W
}

# Draw an inverter: an nmos under a pmos, gates linked in Metal1, contact strips lengthened
# away from the gates for Metal1 area
proc inverter {name x wn wp} {
    global NMOS_Y PMOS_Y L_MIN STRIP_OFFSET STRIP_W STRIP_HALF_MIN STRIP_GATE_CLEAR GATE_LINK_W
    set left [expr {$x - $STRIP_OFFSET}]
    mos sg13_lv_nmos ${name}n [list w $wn l $L_MIN topc 1 botc 0 viagate 0] D $left $NMOS_Y
    mos sg13_lv_pmos ${name}p [list w $wp l $L_MIN topc 0 botc 1 viagate 0] D $left $PMOS_Y
    lassign [pin ${name}n G] gx gn
    lassign [pin ${name}p G] gx gp
    rect metal1 [expr {$x - $GATE_LINK_W / 2.0}] $gn [expr {$x + $GATE_LINK_W / 2.0}] $gp
    foreach strip [list $left [expr {$x + $STRIP_OFFSET}]] {
        set x1 [expr {$strip - $STRIP_W / 2.0}]
        set x2 [expr {$strip + $STRIP_W / 2.0}]
        rect metal1 $x1 [expr {$NMOS_Y - max($wn / 2.0, $STRIP_HALF_MIN)}] $x2 [expr {$NMOS_Y + $wn / 2.0 - $STRIP_GATE_CLEAR}]
        rect metal1 $x1 [expr {$PMOS_Y - $wp / 2.0 + $STRIP_GATE_CLEAR}] $x2 [expr {$PMOS_Y + max($wp / 2.0, $STRIP_HALF_MIN)}]
    }
}

# List values from one end to the other
proc span {from to step} {
    set values {}
    for {set x $from} {$x <= $to + 0.001} {set x [expr {$x + $step}]} {lappend values $x}
    return $values
}

# Network cell: resistor array, DAC1 units, rail switches, C1 and reset switches
load core_net

# Plan the columns, left to right: dummies, Rg p chain, dummy, main array, dummy, Rg n chain,
# dummies. Main array positions pair up about its centre, which holds a dummy. DAC1 unit i takes
# the pair at distance 2i + 1, its xp bar on the side given by UNIT_SIDE. The Rin bars take the
# even distances, vinp on the side given by RIN_SIDE, which puts every group's centroid on the
# centre.
set UNIT_SIDE {1 -1 -1 1 1 -1 -1 1 1 -1 -1 1 1 -1 -1 1}
set RIN_SIDE {1 -1 1 -1 1 -1 1 1 -1 1 -1 1 -1 1 -1}
set CENTRE [expr {($MAIN_COLS - 1) / 2}]
set MAIN_FIRST [expr {$END_DUMMIES + $RG_BARS + 1}]
set COLUMNS [expr {$MAIN_FIRST + $MAIN_COLS + 1 + $RG_BARS + $END_DUMMIES}]
for {set c 0} {$c < $COLUMNS} {incr c} {set role($c) {dummy dummy vss vss}}
for {set i 0} {$i < $UNITS} {incr i} {
    set d [expr {2 * $i + 1}]
    set side [lindex $UNIT_SIDE $i]
    set role([expr {$MAIN_FIRST + $CENTRE + $side * $d}]) [list unit u$i xp$i sumn]
    set role([expr {$MAIN_FIRST + $CENTRE - $side * $d}]) [list unit u$i xn$i sump]
}
for {set j 0} {$j < [llength $RIN_SIDE]} {incr j} {
    set d [expr {2 * $j + 2}]
    set side [lindex $RIN_SIDE $j]
    set role([expr {$MAIN_FIRST + $CENTRE + $side * $d}]) {rin rinp vinp sump}
    set role([expr {$MAIN_FIRST + $CENTRE - $side * $d}]) {rin rinn vinn sumn}
}

# Join the Rg bars in chains from y2 to the summing node, heads alternating
proc chain_net {group k} {
    global RG_BARS
    if {$k == 0} {return [expr {$group eq "rgp" ? "y2p" : "y2n"}]}
    if {$k == $RG_BARS} {return [expr {$group eq "rgp" ? "sumn" : "sump"}]}
    return $group$k
}
for {set k 0} {$k < $RG_BARS} {incr k} {
    set low [chain_net rgp [expr {$k % 2 == 0 ? $k : $k + 1}]]
    set high [chain_net rgp [expr {$k % 2 == 0 ? $k + 1 : $k}]]
    set role([expr {$END_DUMMIES + $k}]) [list rg rgp $low $high]
    set low [chain_net rgn [expr {$k % 2 == 0 ? $k : $k + 1}]]
    set high [chain_net rgn [expr {$k % 2 == 0 ? $k + 1 : $k}]]
    set role([expr {$COLUMNS - 1 - $END_DUMMIES - $k}]) [list rg rgn $low $high]
}

# Check the plan: every main position used, every group centred
set centre_x [expr {$ARRAY_X0 + ($MAIN_FIRST + $CENTRE) * $COL_PITCH}]
set used 0
foreach c [array names role] {
    lassign $role($c) kind group bottom top
    if {$kind eq "dummy" || $kind eq "rg"} continue
    set x [expr {$ARRAY_X0 + $c * $COL_PITCH}]
    incr used
    lappend members($group) $x
    lappend members(all) $x
    if {$kind eq "unit"} {lappend members(unit_$top) $x}
}
if {$used != $MAIN_COLS - 1} {fail "main array holds $used bars, expected [expr {$MAIN_COLS - 1}]"}
foreach group [array names members] {
    set sum 0.0
    foreach x $members($group) {set sum [expr {$sum + $x}]}
    set centroid [expr {$sum / [llength $members($group)]}]
    if {abs($centroid - $centre_x) > $CENTROID_TOL} {
        fail "group $group centroid at $centroid um, array centre at $centre_x um"
    }
}
puts "resistor array: [llength [array names members]] groups centred at x = $centre_x um"

# Assign the tracks under and over the array
set BOTTOM_NETS {}
for {set i 0} {$i < $UNITS} {incr i} {lappend BOTTOM_NETS xp$i xn$i}
lappend BOTTOM_NETS vinn vinp y2n y2p vss
set TOP_NETS {sump vss sumn}
set HEAD_Y [expr {$CHANNEL_Y0 + [llength $BOTTOM_NETS] * $TRACK_PITCH + $HEAD_GAP}]
set TOP_Y0 [expr {$HEAD_Y + $RG_L + $RPPD_HEADS + $TOP_GAP}]
set idx 0
foreach net $BOTTOM_NETS {set track($net) [expr {$CHANNEL_Y0 + $idx * $TRACK_PITCH}]; incr idx}
set idx 0
foreach net $TOP_NETS {set toptrack($net) [expr {$TOP_Y0 + $idx * $TRACK_PITCH}]; incr idx}

# Draw the bars, bottoms aligned
for {set c 0} {$c < $COLUMNS} {incr c} {
    set x [expr {$ARRAY_X0 + $c * $COL_PITCH}]
    set length [expr {[lindex $role($c) 0] eq "rg" ? $RG_L : $UNIT_L}]
    mos rppd r$c [list w $RPPD_W l $length bar 0 guard 0] R2 $x $HEAD_Y
    set top_head($c) [lindex [pin r$c R1] 1]
}

# Drop every head to its track, or jump it to the next bar of its chain
for {set c 0} {$c < $COLUMNS} {incr c} {
    lassign $role($c) kind group bottom top
    set x [expr {$ARRAY_X0 + $c * $COL_PITCH}]
    if {[info exists track($bottom)]} {
        vline metal2 $x $HEAD_Y $track($bottom) $BAR_W
        square via2 $x $track($bottom) $VIA_W
        lappend reach($bottom) $x
    } elseif {[lindex $role([expr {$c + 1}]) 2] eq $bottom} {
        hline metal2 $HEAD_Y $x [expr {$x + $COL_PITCH}] $BAR_W
    } elseif {[lindex $role([expr {$c - 1}]) 2] ne $bottom} {
        fail "bar $c bottom net $bottom has no partner"
    }
    if {[info exists toptrack($top)]} {
        vline metal2 $x $top_head($c) $toptrack($top) $BAR_W
        square via2 $x $toptrack($top) $VIA_W
        lappend topreach($top) $x
    } elseif {[lindex $role([expr {$c + 1}]) 3] eq $top} {
        hline metal2 $top_head($c) $x [expr {$x + $COL_PITCH}] $BAR_W
    } elseif {[lindex $role([expr {$c - 1}]) 3] ne $top} {
        fail "bar $c top net $top has no partner"
    }
}

# Draw the DAC1 units under the channel, outputs halfway between bar drops
set UNIT_X0 [expr {$ARRAY_X0 + $UNIT_SKIP_COLS * $COL_PITCH}]
set ROW_X1 [expr {$ARRAY_X0 - $ROW_MARGIN_LEFT}]
set ROW_X2 [expr {$ARRAY_X0 + $COLUMNS * $COL_PITCH + $ROW_MARGIN_RIGHT}]
for {set i 0} {$i < $UNITS} {incr i} {
    set xu [expr {$UNIT_X0 + $i * $UNIT_PITCH}]
    set cc [expr {$xu + $INV_C_X}]
    set ca [expr {$xu + $INV_A_X}]
    set cb [expr {$xu + $INV_B_X}]
    set xd [expr {$xu + $D_LINE_X}]
    inverter u${i}c $cc $DRIVE_WN $DRIVE_WP
    inverter u${i}a $ca $INNER_WN $INNER_WP
    inverter u${i}b $cb $DRIVE_WN $DRIVE_WP

    # take both outputs up to the channel
    set xn [expr {$cc - $STRIP_OFFSET}]
    set xp [expr {$cb + $STRIP_OFFSET}]
    vline metal2 $xn $NMOS_Y $track(xn$i) $LINE_W
    square via2 $xn $track(xn$i) $VIA_W
    lappend reach(xn$i) $xn
    vline metal2 $xp $NMOS_Y $track(xp$i) $LINE_W
    square via2 $xp $track(xp$i) $VIA_W
    lappend reach(xp$i) $xp
    foreach x [list $xn $xp] {
        set offset [expr {fmod($x - $ARRAY_X0, $COL_PITCH)}]
        if {abs($offset - $COL_PITCH / 2.0) > 0.01} {fail "unit $i output at $x um lines up with a bar drop"}
    }

    # carry db from A's output strip to B's gates
    set xa [expr {$ca + $STRIP_OFFSET}]
    vline metal2 $xa $NMOS_Y $PMOS_Y $LINE_W
    hline metal2 $MID_Y $xa [expr {$xa + $DB_JOG}] $LINE_W
    square via1 [expr {$xa + $DB_JOG}] $MID_Y $VIA_W
    hline metal1 $MID_Y [expr {$xa + $DB_JOG}] $cb $GATE_LINE_W

    # bring d to the gates of C and A, and down to its port
    hline metal1 $MID_Y $cc $ca $GATE_LINE_W
    square via1 $xd $MID_Y $VIA_W
    vline metal2 $xd $MID_Y $PORT_Y $LINE_W
    port_label d$i metal2 $xd $PORT_Y

    # join the sources to the rails
    strap [expr {$cc + $STRIP_OFFSET}] $NMOS_Y $VRN_RAIL_Y via2
    strap [expr {$cc + $STRIP_OFFSET}] $PMOS_Y $VRP_RAIL_Y via2
    strap [expr {$ca - $STRIP_OFFSET}] $NMOS_Y $VSS_RAIL_Y via1
    strap [expr {$ca - $STRIP_OFFSET}] $PMOS_Y $VDD_RAIL_Y via1
    strap [expr {$cb - $STRIP_OFFSET}] $NMOS_Y $VRN_RAIL_Y via2
    strap [expr {$cb - $STRIP_OFFSET}] $PMOS_Y $VRP_RAIL_Y via2
}

# Lay the rails and taps of the unit row. The reference rails are wider than the supply rails,
# because 0.4 um of Metal3 along the row would add about 30 ohm to the rail switches' resistance
# and the extraction, capacitance only, would not show it.
tap psubdiff psubdiffcont $VSS_RAIL_Y $ROW_X1 $ROW_X2
hline metal3 $VRN_RAIL_Y $ROW_X1 $ROW_X2 $REF_RAIL_W
hline metal3 $VRP_RAIL_Y $ROW_X1 $ROW_X2 $REF_RAIL_W
rect nwell [expr {$ROW_X1 - $WELL_MARGIN}] $ROW_WELL_Y [expr {$ROW_X2 + $WELL_MARGIN}] [expr {$VDD_RAIL_Y + $WELL_OVER_TAP}]
tap nsubdiff nsubdiffcont $VDD_RAIL_Y $ROW_X1 $ROW_X2

# Draw the rail switches left of the unit row
mos sg13_lv_nmos railn [list w $RAIL_WN l $L_MIN nf $RAIL_NMOS_FINGERS topc 1 botc 0 viagate 0 conn_gates 1] D0 $RAIL_X $RAIL_NMOS_Y
lassign [comb railn $RAIL_NMOS_FINGERS] up down gate x0 x1
vline metal2 $x0 $up $VRN_RAIL_Y $BAR_W
square via2 $x0 $VRN_RAIL_Y $VIA_W
hline metal2 $down $EDGE_X $x1 $BAR_W
port_label vrefn metal2 $EDGE_X $down
hline metal1 $gate $EDGE_X $x1 $GATE_LINE_W
set pdb_y $gate

mos sg13_lv_pmos railp [list w $RAIL_WP l $L_MIN nf $RAIL_PMOS_FINGERS topc 1 botc 0 viagate 0 conn_gates 1] D0 $RAIL_X $RAIL_PMOS_Y
lassign [comb railp $RAIL_PMOS_FINGERS] up down gate x0 x1
hline metal2 $up $x0 $VRP_X $BAR_W
square via2 $VRP_X $up $VIA_W
hline metal2 $down $EDGE_X $x1 $BAR_W
port_label vrefp metal2 $EDGE_X $down
hline metal1 $gate $EDGE_X $x1 $GATE_LINE_W
set pd_y $gate
rect nwell [expr {$RAIL_X - $RAIL_WELL_LEFT}] $ROW_WELL_Y [expr {$ROW_X1 + 0.1}] [expr {$RAIL_PMOS_Y + $RAIL_WELL_TOP}]

# Run the rails out to the switches
set decap_landing [expr {$DECAP_Y1 - $DECAP_W / 2.0 - $DECAP_LANDING}]
hline metal3 $VRP_RAIL_Y $VRP_X $ROW_X1 $REF_RAIL_W
vline metal3 $VRP_X $VRP_RAIL_Y $decap_landing $REF_RAIL_W
hline metal3 $VRN_RAIL_Y $VRN_X $ROW_X1 $REF_RAIL_W
hline metal3 $VRN_RAIL_Y $RAIL_X $VRN_X $REF_RAIL_W

# Place the decoupling above the switches, top plates on the rails, bottom plates to vss.
# Room is left above them for more.
foreach {name y net_x} [list decap_p $DECAP_Y1 $VRP_X decap_n $DECAP_Y2 $VRN_X] {
    mos cap_cmim $name [list w $DECAP_W l $DECAP_W lmax $CAP_MAX wmax $CAP_MAX] C1 $DECAP_X $y
    set half [expr {$TOP_PAD_W / 2.0}]
    rect metal6 $DECAP_X [expr {$y - $half}] [expr {$net_x + $half}] [expr {$y + $half}]
    rect metal6 [expr {$net_x - $half}] $decap_landing [expr {$net_x + $half}] [expr {$y + $half}]
}
stack $VRP_X $decap_landing 3 6
stack $VRN_X $decap_landing 4 6
vline metal4 $VRN_X $decap_landing $VRN_RAIL_Y $LINK_W
stack $VRN_X $VRN_RAIL_Y 3 4

set decap_left [expr {$DECAP_X - $DECAP_W / 2.0}]
set plate_x [expr {$decap_left - $PLATE_OFFSET}]
set plate_y [expr {$DECAP_Y1 - $DECAP_W / 2.0 - $PLATE_OFFSET}]
rect metal5 [expr {$plate_x - $PLATE_STRIP_W / 2.0}] [expr {$plate_y - $PLATE_STRIP_W / 2.0}] $decap_left [expr {$DECAP_Y2 + $DECAP_W / 2.0}]
stack $plate_x $plate_y 3 5
vline metal3 $plate_x $plate_y $VSS_RAIL_Y $RAIL_W
stack $plate_x $VSS_RAIL_Y 1 3

# Tie the substrate and well under the switches
tap psubdiff psubdiffcont $VSS_RAIL_Y $EDGE_X $ROW_X1
tap nsubdiff nsubdiffcont $VDD_RAIL_Y [expr {$RAIL_X - $RAIL_TAP_LEFT}] $ROW_X1

# Tie the dummies' heads to vss
set VSS_X [expr {$ARRAY_X0 - $COL_PITCH}]
lappend reach(vss) $VSS_X
lappend topreach(vss) $VSS_X
vline metal2 $VSS_X $VSS_RAIL_Y $toptrack(vss) $LINE_W
square via1 $VSS_X $VSS_RAIL_Y $VIA_W
square via2 $VSS_X $track(vss) $VIA_W
square via2 $VSS_X $toptrack(vss) $VIA_W

# Place C1 over the array, two units a side in a p n n p row: top plates down to the summing
# tracks, bottom plates up to the output buses
set STRAP_Y [expr {$TOP_Y0 + $C1_STRAP_GAP}]
set C1_Y [expr {$STRAP_Y + $C1_GAP + $C1_W / 2.0 + $MIM_BORDER}]
set Y1N_BUS [expr {$C1_Y + $C1_W / 2.0 + $BUS_GAP}]
set Y1P_BUS [expr {$Y1N_BUS + $BUS_PITCH}]
set verticals {}
set k 0
foreach {name top bottom} {c1p_a sump y1n c1n_a sumn y1p c1n_b sumn y1p c1p_b sump y1n} {
    set x [expr {$C1_X0 + $k * $C1_PITCH}]
    set c1_x($name) $x
    mos cap_cmim $name [list w $C1_W l $C1_W lmax $CAP_MAX wmax $CAP_MAX] C1 $x $C1_Y
    rect metal6 [expr {$x - $TOP_PAD_W / 2.0}] $STRAP_Y [expr {$x + $TOP_PAD_W / 2.0}] $C1_Y
    stack $x $STRAP_Y 4 6
    vline metal4 $x $STRAP_Y $toptrack($top) $LINK_W
    stack $x $toptrack($top) 3 4
    set bus [expr {$bottom eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    set tab_x [expr {$x + $C1_W / 2.0 - $C1_TAB_INSET}]
    rect metal5 [expr {$tab_x - $TAB_W / 2.0}] [expr {$C1_Y + $C1_W / 2.0}] [expr {$tab_x + $TAB_W / 2.0}] [expr {$bus + $TAB_W / 2.0}]
    stack $tab_x $bus 4 5
    lappend bus_reach($bottom) $tab_x
    lappend verticals [list $tab_x [expr {$C1_Y + $C1_W / 2.0}] [expr {$bus + $TAB_W / 2.0}] [string map {y1p outp y1n outn} $bottom]]
    incr k
}
if {abs(($c1_x(c1p_a) + $c1_x(c1p_b)) - ($c1_x(c1n_a) + $c1_x(c1n_b))) > $CENTROID_TOL} {
    fail "C1p and C1n centroids differ"
}

# Draw the reset switches over the buses, one transmission gate a side
set RST_NMOS_Y [expr {$Y1P_BUS + $RST_NMOS_RISE}]
set RST_PMOS_Y [expr {$RST_NMOS_Y + $RST_PMOS_RISE}]
set RST_TOP_Y [expr {$RST_PMOS_Y + $RST_TOP_RISE}]
foreach {name cap bus_net} {rsta c1p_a y1n rstb c1n_a y1p} {
    set x [expr {$c1_x($cap) + $RST_OFFSET}]
    set left [expr {$x - $STRIP_OFFSET}]
    set right [expr {$x + $STRIP_OFFSET}]
    mos sg13_lv_nmos ${name}n [list w $RST_WN l $L_MIN topc 1 botc 0 viagate 0] D $left $RST_NMOS_Y
    mos sg13_lv_pmos ${name}p [list w $RST_WP l $L_MIN topc 0 botc 1 viagate 0] D $left $RST_PMOS_Y
    vline metal2 $left $RST_NMOS_Y $RST_TOP_Y $LINE_W
    stack $left $RST_TOP_Y 2 6
    rect metal6 [expr {$c1_x($cap) - $TOP_PAD_W / 2.0}] $C1_Y [expr {$c1_x($cap) + $TOP_PAD_W / 2.0}] [expr {$RST_TOP_Y + $TOP_PAD_W / 2.0}]
    hline metal6 $RST_TOP_Y $c1_x($cap) $left $TOP_PAD_W
    set bus [expr {$bus_net eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    vline metal2 $right $RST_PMOS_Y $bus $LINE_W
    stack $right $bus 2 4
    lappend bus_reach($bus_net) $right
    lassign [pin ${name}n G] gx ngate
    lassign [pin ${name}p G] gx pgate
    set rst_gate($name) [list $x $ngate $pgate]
}
lassign $rst_gate(rsta) xa na pa
lassign $rst_gate(rstb) xb nb pb
hline metal1 $na $xa $xb $GATE_LINE_W
hline metal1 $pa $xa $xb $GATE_LINE_W
port_label rst1 metal1 $xb $nb
port_label rst1b metal1 $xb $pb

# Run the supply rails out to the straps on the right
set VSS_STRAP_X [expr {$ROW_X2 + $VSS_STRAP_OFFSET}]
set VDD_STRAP_X [expr {$ROW_X2 + $VDD_STRAP_OFFSET}]
set STRAP_TOP [expr {$RST_TOP_Y + $STRAP_OVER_RST}]
hline metal1 $VSS_RAIL_Y $ROW_X2 $VSS_STRAP_X $RAIL_W
hline metal1 $VDD_RAIL_Y $ROW_X2 $VDD_STRAP_X $RAIL_W
stack $VSS_STRAP_X $VSS_RAIL_Y 1 4
stack $VDD_STRAP_X $VDD_RAIL_Y 1 4
port_label vss metal1 $EDGE_X $VSS_RAIL_Y
port_label vdd metal1 $ROW_X2 $VDD_RAIL_Y

# Tie the reset switches' substrate and well to the straps
set rst_ptap [expr {$RST_NMOS_Y - $RST_PTAP_DROP}]
set rst_ntap [expr {$RST_PMOS_Y + $RST_NTAP_RISE}]
set rst_x1 [expr {$c1_x(c1p_a) + $RST_TAP_LEFT}]
set rst_x2 [expr {$c1_x(c1n_a) + $RST_TAP_RIGHT}]
tap psubdiff psubdiffcont $rst_ptap $rst_x1 $rst_x2
hline metal1 $rst_ptap $rst_x1 $VSS_STRAP_X $RAIL_W
stack $VSS_STRAP_X $rst_ptap 1 4
rect nwell [expr {$rst_x1 - $WELL_MARGIN}] [expr {$RST_PMOS_Y - $RST_WELL_DROP}] [expr {$rst_x2 + $WELL_MARGIN}] [expr {$rst_ntap + $WELL_OVER_TAP}]
tap nsubdiff nsubdiffcont $rst_ntap $rst_x1 $rst_x2
hline metal1 $rst_ntap $rst_x1 $VDD_STRAP_X $RAIL_W
stack $VDD_STRAP_X $rst_ntap 1 4

# Op-amp 1 cell over the reset switches: three nmos rows, a routing channel, the pmos row, the
# capacitors in a row over it, and the resistor bars in two blocks, one left of the pmos row and
# one right of the capacitors. Every pin reaches its channel track through one Metal4 vertical.
# Nets met mostly from below take the low tracks and those met mostly from above the high ones,
# and every signal track lies between quiet nets, to keep the signal nets' coupling low.
load opamp
set OP_Y [expr {$STRAP_TOP + $OP_GAP}]
set N0_Y [expr {$OP_Y + $N1_RISE}]
set N1_Y [expr {$N0_Y + $N0_PITCH}]
set N1_TAP_Y [expr {$N1_Y - $N1_RISE}]
set N2_Y [expr {$N1_Y + $N2_RISE}]
set OP_NETS {tail inp pd inn ibias sa ctail sb vcmg cmg zp vcm zn outp pcm outn gp cms gn dp pdb dn}
set CH_Y0 [expr {$N2_Y + $CHANNEL_GAP}]
set idx 0
foreach net $OP_NETS {set optrack($net) [expr {$CH_Y0 + $idx * $OP_TRACK_PITCH}]; incr idx}
set CH_Y1 [expr {$CH_Y0 + ([llength $OP_NETS] - 1) * $OP_TRACK_PITCH}]
set P1_Y [expr {$CH_Y1 + $P1_RISE}]
set VDD_TAP_Y [expr {$P1_Y + $VDD_TAP_RISE}]

# Keep every Metal4 vertical for the clearance check, with the C1 tabs and the supply straps.
# Signal nets keep further apart, and the two nets of a differential pair further still.
set PARTNERS {dp dn dn dp outp outn outn outp inp inn inn inp gp gn gn gp zp zn zn zp}
lappend verticals [list $VSS_STRAP_X $VSS_RAIL_Y $VDD_TAP_Y vss] [list $VDD_STRAP_X $VDD_RAIL_Y $VDD_TAP_Y vdd]

# Take a pin down or up to its track
proc drop {net x y low} {
    global optrack VIA_W OP_LINK_W verticals
    stack $x $y $low 4
    vline metal4 $x $y $optrack($net) $OP_LINK_W
    square via3 $x $optrack($net) $VIA_W
    lappend ::opreach($net) $x
    lappend verticals [list $x [expr {min($y, $optrack($net))}] [expr {max($y, $optrack($net))}] $net]
}

# Pick the first place from a list where a Metal4 vertical from y to the net's track stays clear
proc clear_of {x y1 y2 net} {
    global verticals M4_PITCH M4_END_CLEAR PARTNER_PITCH SIGNAL_PITCH PARTNERS
    foreach vertical $verticals {
        lassign $vertical xb yb1 yb2 netb
        if {[dict exists $PARTNERS $net] && [dict get $PARTNERS $net] eq $netb} {
            set pitch $PARTNER_PITCH
        } elseif {[dict exists $PARTNERS $net] && [dict exists $PARTNERS $netb]} {
            set pitch $SIGNAL_PITCH
        } else {
            set pitch $M4_PITCH
        }
        if {($netb eq $net && abs($x - $xb) < 0.001) || abs($x - $xb) >= $pitch} continue
        if {$y1 > $yb2 + $M4_END_CLEAR || $yb1 > $y2 + $M4_END_CLEAR} continue
        return $netb
    }
    return ""
}
proc pick {net candidates y} {
    global optrack
    set y1 [expr {min($y, $optrack($net))}]
    set y2 [expr {max($y, $optrack($net))}]
    foreach x $candidates {
        if {[clear_of $x $y1 $y2 $net] eq ""} {return $x}
    }
    fail "no clear place for a $net pin at y = $y um"
}

# Device rows: name, kind, w (a finger), l, fingers, up bar net, gate net, down bar net.
# vss and vdd bars go to the taps.
set N0_DEVICES {
    m8 sg13_lv_nmos 2 0.5 64 outp gp vss
    m9 sg13_lv_nmos 2 0.5 64 outn gn vss
}
set N1_DEVICES {
    m3 sg13_lv_nmos 2 0.5 32 tail ibias vss
    m13 sg13_lv_nmos 2 0.5 16 ctail ibias vss
    m10 sg13_lv_nmos 2 0.5 2 ibias ibias vss
    m16 sg13_lv_nmos 1 0.13 1 ibias pd vss
}
set N2_DEVICES {
    m11 sg13_lv_nmos 4 0.5 9 pcm cmg sa
    m12 sg13_lv_nmos 2 0.5 3 dp vcmg sb
    m15 sg13_lv_nmos 2 0.5 3 dn vcmg sb
    m1a sg13_lv_nmos 5 1 8 dp inp tail
    m2a sg13_lv_nmos 5 1 8 dn inn tail
    m2b sg13_lv_nmos 5 1 8 dn inn tail
    m1b sg13_lv_nmos 5 1 8 dp inp tail
}
set P1_DEVICES {
    m6 sg13_lv_pmos 8 0.3 64 vdd dp outp
    m4 sg13_lv_pmos 2 0.5 10 vdd pcm dp
    m20 sg13_lv_pmos 2 0.5 1 vdd dn dp
    m18 sg13_lv_pmos 1 0.13 1 vdd pdb dp
    m14 sg13_lv_pmos 2.6 0.5 5 vdd pcm pcm
    m17 sg13_lv_pmos 1 0.13 1 vdd pdb pcm
    m19 sg13_lv_pmos 1 0.13 1 vdd pdb dn
    m21 sg13_lv_pmos 2 0.5 1 vdd dp dn
    m5 sg13_lv_pmos 2 0.5 10 vdd pcm dn
    m7 sg13_lv_pmos 8 0.3 64 vdd dn outn
}

# Place a row, comb every device, and send its pins to the channel
proc mos_row {devices y up down gate_top gap} {
    global OP_X0 VIA_W PAD_W BAR_W GATE_LINE_W PIN_STEP PIN_REACH GATE_SPAN
    set x $OP_X0
    foreach {name kind w l fingers up_net gate_net down_net} $devices {
        set up_supply [expr {$up_net in {vdd vss}}]
        set down_supply [expr {$down_net in {vdd vss}}]
        mos $kind $name [list w $w l $l nf $fingers topc $gate_top botc [expr {!$gate_top}] viagate 0 conn_gates 1] \
            [expr {$fingers == 1 ? "D" : "D0"}] $x $y
        lassign [comb $name $fingers $up $down $up_supply $down_supply] \
            bar_up bar_down gate_y x0 x_end pitch gate_end
        set ::centre($name) [expr {($x0 + $x_end) / 2.0}]
        foreach {net bar_y} [list $up_net $bar_up $down_net $bar_down] {
            set from [expr {$bar_y == $bar_up ? $x0 : $x0 + $pitch}]
            if {$net in {vdd vss}} {
                for {set strip $from} {$strip <= $x_end + 0.001} {set strip [expr {$strip + 2 * $pitch}]} {
                    square via1 $strip $bar_y $VIA_W
                }
                continue
            }
            set bar_end [expr {$bar_y == $bar_up ? $x_end : $x_end - $pitch}]
            if {$fingers == 1} {set bar_end $from}
            set candidates [span $from $bar_end $PIN_STEP]
            lappend candidates {*}[span [expr {$bar_end + $PIN_STEP}] [expr {$bar_end + $PIN_REACH}] $PIN_STEP]
            lappend candidates {*}[span [expr {$from - $PIN_REACH}] [expr {$from - $PIN_STEP}] $PIN_STEP]
            set pin_x [pick $net $candidates $bar_y]
            if {$pin_x > $bar_end} {hline metal2 $bar_y $bar_end $pin_x $BAR_W}
            if {$pin_x < $from} {hline metal2 $bar_y $pin_x $from $BAR_W}
            drop $net $pin_x $bar_y 2
        }
        set gate_x [pick $gate_net [span $gate_end [expr {$gate_end + $GATE_SPAN}] $PIN_STEP] $gate_y]
        hline metal1 $gate_y $gate_end $gate_x $GATE_LINE_W
        square via1 $gate_x $gate_y $VIA_W
        square metal2 $gate_x $gate_y $PAD_W
        drop $gate_net $gate_x $gate_y 2
        set x [expr {$gate_x + $gap}]
    }
    return $x
}

set n0_end [mos_row $N0_DEVICES $N0_Y [expr {$N0_Y + $N1_UP}] $OP_Y 0 $ROW_GAP]
set n1_end [mos_row $N1_DEVICES $N1_Y [expr {$N1_Y + $N1_UP}] $N1_TAP_Y 0 $ROW_GAP]
set n2_end [mos_row $N2_DEVICES $N2_Y [expr {$N2_Y + $N2_UP}] [expr {$N2_Y - $N2_DOWN}] 0 $ROW_GAP]

# Place the capacitors in a row over the pmos row, each pin where its Metal4 stays clear
set CAP_ROWS {
    {c1 17 dp zp c3 14 dp gp c5 6 outp cms c6 6 outn cms c4 14 dn gn c2 17 dn zn}
}
set row_y [expr {$VDD_TAP_Y + $CAP_ROW_GAP}]
set cap_end $OP_X0
foreach row $CAP_ROWS {
    set x $OP_X0
    set pin_y $row_y
    set row_top $row_y
    foreach {name side top bottom} $row {
        set plate [expr {$side / 2.0 + $MIM_BORDER}]
        set cx [expr {$x + $plate}]
        set cy [expr {$pin_y + $CAP_PIN_GAP + $plate}]
        mos cap_cmim $name [list w $side l $side lmax $CAP_MAX wmax $CAP_MAX] C1 $cx $cy
        set top_x [pick $top [span [expr {$cx - $plate + $CAP_PIN_INSET}] [expr {$cx + $plate - $CAP_TOP_PIN_ROOM}] $PIN_STEP] $pin_y]
        rect metal6 [expr {$top_x - $TOP_PAD_W / 2.0}] $pin_y [expr {$top_x + $TOP_PAD_W / 2.0}] $cy
        hline metal6 $cy $top_x $cx $TOP_PAD_W
        stack $top_x $pin_y 4 6
        drop $top $top_x $pin_y 4
        set tab_x [pick $bottom [lreverse [span [expr {$top_x + $CAP_PIN_GAP}] [expr {$cx + $plate - $CAP_PIN_INSET}] $PIN_STEP]] $pin_y]
        rect metal5 [expr {$tab_x - $TAB_W / 2.0}] $pin_y [expr {$tab_x + $TAB_W / 2.0}] [expr {$cy - $plate + $TAB_OVERLAP}]
        stack $tab_x $pin_y 4 5
        drop $bottom $tab_x $pin_y 4
        set x [expr {$cx + $plate + $CAP_GAP}]
        set row_top [expr {max($row_top, $cy + $plate)}]
    }
    set cap_end [expr {max($cap_end, $x)}]
    set row_y [expr {$row_top + $CAP_ROW_SPACING}]
}

# Resistor bars stand in two blocks, the p side's over the channel left of the pmos row and the
# n side's over the pmos row right of the capacitors, the shared ones with the n side. The n
# block goes over the row because the 64-finger output devices leave no room beside it. Chains
# of five bars stand in for the schematic's bent resistors, with lengths set for the same
# resistance: name, w, l, bars, net at the first bar's bottom, net at the last bar's top.
set P_RESISTORS {
    r3 0.5 40.36 5 gp ibias
    r5 0.5 60.36 5 outp cms
    r1 2 1 1 outp zp
}
set N_RESISTORS {
    r2 2 1 1 outn zn
    r6 0.5 60.36 5 outn cms
    r4 0.5 40.36 5 gn ibias
    r9 1 1 1 cms cmg
    r10 0.5 20 1 vcmg vcm
    r7 1.5 1 1 ctail sa
    r8 0.5 1 1 ctail sb
}

# List a block's pins for a start x (net, x, y), and where the block ends
proc res_pins {chains start bottom} {
    global RES_SPACE RES_GAP RPPD_HEADS
    set pins {}
    set x $start
    foreach {name w l bars from to} $chains {
        set pitch [expr {$w + $RES_SPACE}]
        lappend pins [list $from $x $bottom]
        set last [expr {$x + ($bars - 1) * $pitch}]
        set top [expr {$bottom + $l + $RPPD_HEADS}]
        lappend pins [list $to [expr {$last + $pitch / 2.0}] $top]
        set x [expr {$last + $pitch + $RES_GAP}]
    }
    return [list $pins $x]
}

# Stand a block at the first start where every pin's Metal4 stays clear, and return its end
proc resistor_block {chains starts bottom} {
    global RES_SPACE RES_GAP BAR_W PAD_W PLACE_TOL optrack
    set origin ""
    foreach start $starts {
        set clear 1
        foreach pin [lindex [res_pins $chains $start $bottom] 0] {
            lassign $pin net px py
            if {[clear_of $px [expr {min($py, $optrack($net))}] [expr {max($py, $optrack($net))}] $net] ne ""} {
                set clear 0
                break
            }
        }
        if {$clear} {set origin $start; break}
    }
    if {$origin eq ""} {fail "no clear place for the resistors [lindex $chains 0] and on"}
    set planned [lindex [res_pins $chains $origin $bottom] 0]
    set x $origin
    foreach {name w l bars from to} $chains {
        if {$bars % 2 == 0} {fail "$name needs an odd number of bars to end at its top"}
        set pitch [expr {$w + $RES_SPACE}]
        for {set k 0} {$k < $bars} {incr k} {
            set bar ${name}_$k
            mos rppd $bar [list w $w l $l bar 0 guard 0] R2 $x $bottom
            set heads($k) [list $x [lindex [pin $bar R1] 1]]
            set x [expr {$x + $pitch}]
        }
        for {set k 0} {$k < $bars - 1} {incr k} {
            lassign $heads($k) xa ya
            set xb [expr {$xa + $pitch}]
            if {$k % 2 == 0} {hline metal2 $ya $xa $xb $BAR_W} else {hline metal2 $bottom $xa $xb $BAR_W}
        }
        lassign $heads(0) xa ya
        square metal2 $xa $bottom $PAD_W
        drop $from $xa $bottom 2
        lassign $heads([expr {$bars - 1}]) xb yb
        set pin_x [expr {$xb + $pitch / 2.0}]
        hline metal2 $yb $xb $pin_x $BAR_W
        square metal2 $pin_x $yb $PAD_W
        drop $to $pin_x $yb 2
        lassign [lindex $planned 1] net px py
        if {abs($px - $pin_x) > $PLACE_TOL || abs($py - $yb) > $PLACE_TOL} {
            fail "$name ends at $pin_x $yb, planned at $px $py"
        }
        set planned [lrange $planned 2 end]
        set x [expr {$x + $RES_GAP}]
    }
    return $x
}

# Stand the p side's block left of the pmos row, sliding left until clear
set p_bottom [expr {$CH_Y1 + $RES_BOTTOM_GAP}]
set p_width [expr {[lindex [res_pins $P_RESISTORS 0.0 $p_bottom] 1] - $RES_GAP}]
set p_start [expr {$OP_X0 - $RES_CLEAR - $p_width}]
resistor_block $P_RESISTORS [lreverse [span [expr {$p_start - $RES_SLIDE}] $p_start $PIN_STEP]] $p_bottom

# Place the pmos row under the capacitors and resistors, its pins around theirs
set p1_end [mos_row $P1_DEVICES $P1_Y $VDD_TAP_Y [expr {$P1_Y - $P1_DOWN}] 1 $P1_GAP]

# Stand the n side's block right of the capacitors, sliding right until clear
set n_start [expr {$cap_end + $RES_GAP}]
set n_bottom [expr {$VDD_TAP_Y + $CAP_ROW_GAP}]
set res_end [resistor_block $N_RESISTORS [span $n_start [expr {$n_start + $RES_SLIDE}] $PIN_STEP] $n_bottom]
if {$res_end > $VSS_STRAP_X - $STRAP_CLEAR} {fail "op-amp resistors reach the supply straps at x = $res_end um"}
set op_x1 [expr {max($n0_end, $n1_end, $n2_end, $p1_end)}]
if {abs(($centre(m1a) + $centre(m1b)) - ($centre(m2a) + $centre(m2b))) > $CENTROID_TOL} {
    fail "input pair halves are not common centroid"
}

# Tie the rows to the supply straps
foreach {y x_end} [list $OP_Y $n0_end $N1_TAP_Y $n1_end] {
    tap psubdiff psubdiffcont $y [expr {$OP_X0 - $OP_TAP_LEFT}] $x_end
    hline metal1 $y $x_end $VSS_STRAP_X $RAIL_W
    stack $VSS_STRAP_X $y 1 4
    square metal4 $VSS_STRAP_X $y $STRAP_W
}
vline metal4 $VSS_STRAP_X $OP_Y $N1_TAP_Y $STRAP_W
rect nwell [expr {$OP_X0 - $OP_TAP_LEFT - $WELL_MARGIN}] [expr {$P1_Y - $P1_WELL_DROP}] [expr {$p1_end + $WELL_MARGIN}] [expr {$VDD_TAP_Y + $WELL_OVER_TAP}]
tap nsubdiff nsubdiffcont $VDD_TAP_Y [expr {$OP_X0 - $OP_TAP_LEFT}] $p1_end
hline metal1 $VDD_TAP_Y $p1_end $VDD_STRAP_X $RAIL_W
stack $VDD_STRAP_X $VDD_TAP_Y 1 4
square metal4 $VDD_STRAP_X $VDD_TAP_Y $STRAP_W
port_label vss metal1 $n0_end $OP_Y
port_label vdd metal1 $p1_end $VDD_TAP_Y

# Lay the channel tracks and label the op-amp's ports at their left ends
set OP_PORTS {vcm ibias pd pdb inp inn outp outn}
foreach net {vcm ibias pd pdb} {lappend opreach($net) $OP_X0}
foreach net [array names opreach] {
    set xs [lsort -real $opreach($net)]
    set track_span($net) [list [lindex $xs 0] [lindex $xs end]]
    hline metal3 $optrack($net) [lindex $xs 0] [lindex $xs end] $OP_TRACK_W
}
foreach net $OP_PORTS {port_label $net metal3 [lindex $track_span($net) 0] $optrack($net)}

# Run a link's Metal3 from x to the nearest end of its net's track
proc reach_track {net x} {
    global optrack track_span OP_TRACK_W PAD_W
    square metal3 $x $optrack($net) $PAD_W
    lassign $track_span($net) x1 x2
    if {$x < $x1} {hline metal3 $optrack($net) $x $x1 $OP_TRACK_W}
    if {$x > $x2} {hline metal3 $optrack($net) $x2 $x $OP_TRACK_W}
}

# Back in the network: inputs from the C1 top plates, outputs down to the C1 buses, power-down
# gates from the rail switches, and the supply straps up to the op-amp
load core_net
set link_y [expr {$CH_Y0 - $LINK_DROP}]
foreach {net cap} {inp c1p_a inn c1n_a} {
    set x0 $c1_x($cap)
    set x [pick $net [span $x0 [expr {$x0 + $LINK_SPAN}] $PIN_STEP] $link_y]
    rect metal6 [expr {$x0 - $TOP_PAD_W / 2.0}] $RST_TOP_Y [expr {$x0 + $TOP_PAD_W / 2.0}] $link_y
    hline metal6 $link_y $x0 $x $TOP_PAD_W
    stack $x $link_y 4 6
    vline metal4 $x $link_y $optrack($net) $LINK_W
    square via3 $x $optrack($net) $VIA_W
    reach_track $net $x
    lappend verticals [list $x $link_y $optrack($net) $net]
}

set OUTP_X [pick outp [span [expr {$c1_x(c1n_a) + $OUT_SKIP}] [expr {$VSS_STRAP_X - $STRAP_CLEAR}] $PIN_STEP] $Y1P_BUS]
lappend verticals [list $OUTP_X $Y1P_BUS $optrack(outp) outp]
set OUTN_X [pick outn [span [expr {$OUTP_X + $STRAP_CLEAR}] [expr {$VSS_STRAP_X - $STRAP_CLEAR}] $PIN_STEP] $Y1N_BUS]
lappend verticals [list $OUTN_X $Y1N_BUS $optrack(outn) outn]
set outn_jog [expr {$Y1P_BUS + $OUTN_JOG}]
vline metal4 $OUTP_X $Y1P_BUS $optrack(outp) $LINK_W
square via3 $OUTP_X $optrack(outp) $VIA_W
vline metal4 $OUTN_X $outn_jog $optrack(outn) $LINK_W
square via3 $OUTN_X $optrack(outn) $VIA_W
stack $OUTN_X $outn_jog 4 5
vline metal5 $OUTN_X $outn_jog $Y1N_BUS $LINK_W
stack $OUTN_X $Y1N_BUS 4 5
lappend bus_reach(y1p) $OUTP_X
lappend bus_reach(y1n) $OUTN_X
foreach {net x} [list outp $OUTP_X outn $OUTN_X] {reach_track $net $x}

set PD_X [expr {$EDGE_X - $PD_OFFSET}]
set PDB_X [expr {$EDGE_X - $PDB_OFFSET}]
foreach {net x y} [list pd $PD_X $pd_y pdb $PDB_X $pdb_y] {
    hline metal1 $y $x $EDGE_X $GATE_LINE_W
    stack $x $y 1 4
    vline metal4 $x $y $optrack($net) $LINK_W
    square via3 $x $optrack($net) $VIA_W
    hline metal3 $optrack($net) $x $OP_X0 $TRACK_W
    lappend verticals [list $x $y $optrack($net) $net]
    port_label $net metal1 $EDGE_X $y
}
vline metal4 $VSS_STRAP_X $VSS_RAIL_Y $VDD_TAP_Y $STRAP_W
vline metal4 $VDD_STRAP_X $VDD_RAIL_Y $VDD_TAP_Y $STRAP_W

# Check every Metal4 vertical against the others
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] x y1 y2 net
    set others [lrange $verticals [expr {$i + 1}] end]
    set saved $verticals
    set verticals $others
    set hit [clear_of $x $y1 $y2 $net]
    set verticals $saved
    if {$hit ne ""} {fail "Metal4 of $net at x = $x um runs into $hit"}
}
puts "op-amp 1: $count Metal4 verticals clear of each other"

# Lay the output buses, the array tracks, and label the network's ports
foreach {net name} {y1n outn y1p outp} {
    set xs [lsort -real $bus_reach($net)]
    set y [expr {$net eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    hline metal4 $y [lindex $xs 0] [lindex $xs end] $LINK_W
    port_label $name metal4 [lindex $xs 0] $y
}
foreach net {vinp vinn y2p y2n} {
    lappend reach($net) $ROW_X1
    port_label $net metal3 $ROW_X1 $track($net)
}
foreach net {sump sumn} {port_label $net metal3 $c1_x(c1p_a) $toptrack($net)}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hline metal3 $track($net) [lindex $xs 0] [lindex $xs end] $TRACK_W
}
foreach net [array names topreach] {
    set xs [lsort -real $topreach($net)]
    hline metal3 $toptrack($net) [lindex $xs 0] [lindex $xs end] $TRACK_W
}

# Top cell: place the network and the op-amp where they were drawn, and label the core's ports
# again on small pads of the same metal, since only the top cell's labels count as ports
foreach cell {core_net opamp} {
    load $cell
    select top cell
    set bbox($cell) [box values]
}
load core
foreach cell {core_net opamp} {
    lassign $bbox($cell) x1 y1
    box values [um $x1] [um $y1] [um $x1] [um $y1]
    getcell $cell
}
foreach cell {core_net opamp} {
    foreach port $ports($cell) {
        lassign $port name layer x y
        if {$cell eq "opamp" && $name ni {vcm ibias}} continue
        set name [string map {outp y1p outn y1n ibias ib1} $name]
        square $layer $x $y $LABEL_PAD_W
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        if {$name ni {sump sumn}} {port make}
    }
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core: %.1f um x %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write core.gds
quit -noprompt
