# First integrator and DAC1 layout

drc off
units microns
load core_net

# Resistor array
set BAR_W 0.5
set UNIT_L 291.6
set RG_L 299.2
set COL_PITCH 2.0
set MAIN_COLS 63
set END_DUMMIES 2
set RG_BARS 5

# Channel and tracks
set TRACK_W 0.3
set TRACK_PITCH 0.7
set VIA_W 0.3
set DROP_W 0.3
set LINE_W 0.2

# DAC1 unit row
set UNITS 16
set UNIT_PITCH 8.0
set NMOS_Y 2.4
set PMOS_Y 5.2
set VSS_RAIL_Y 0.25
set VRN_RAIL_Y 1.05
set VRP_RAIL_Y 6.65
set VDD_RAIL_Y 7.55
set RAIL_W 0.4
set MID_Y 3.8
set PORT_Y -1.0

proc fail {message} {
    puts stderr "core.tcl: $message"
    exit 1
}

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

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
    lappend ::ports([cellname list self]) [list $name $layer $x $y]
}

# Return the centre of a device terminal label
proc pin {instance terminal} {
    findlabel $instance/$terminal
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Place a generated device so that its terminal ref lands on x y
proc device {kind name params ref x y} {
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
    if {abs($px - $x) > 0.003 || abs($py - $y) > 0.003} {
        fail "$name/$ref at $px $py, expected $x $y"
    }
}

proc near {value target} {
    return [expr {abs($value - $target) < 0.003}]
}

# Column plan, left to right: dummies, Rg p chain, dummy, main array, dummy, Rg n chain, dummies.
# Main array positions pair up about its centre, which holds a dummy. DAC1 unit i takes the pair
# at distance 2i + 1, its xp bar on the side given by UNIT_SIDE. The Rin bars take the even
# distances, vinp on the side given by RIN_SIDE, which puts every group's centroid on the centre.
set UNIT_SIDE {1 -1 -1 1 1 -1 -1 1 1 -1 -1 1 1 -1 -1 1}
set RIN_SIDE {1 -1 1 -1 1 -1 1 1 -1 1 -1 1 -1 1 -1}
set CENTRE [expr {($MAIN_COLS - 1) / 2}]
set MAIN_FIRST [expr {$END_DUMMIES + $RG_BARS + 1}]
set COLUMNS [expr {$MAIN_FIRST + $MAIN_COLS + 1 + $RG_BARS + $END_DUMMIES}]

# Assign every column a role: {kind group bottom_net top_net}
for {set c 0} {$c < $COLUMNS} {incr c} {set role($c) {dummy dummy vss vss}}
for {set i 0} {$i < $UNITS} {incr i} {
    set d [expr {2 * $i + 1}]
    set side [lindex $UNIT_SIDE $i]
    set role([expr {$MAIN_FIRST + $CENTRE + $side * $d}]) [list unit u$i xp$i sumn]
    set role([expr {$MAIN_FIRST + $CENTRE - $side * $d}]) [list unit u$i xn$i sump]
}
for {set j 0} {$j < 15} {incr j} {
    set d [expr {2 * $j + 2}]
    set side [lindex $RIN_SIDE $j]
    set role([expr {$MAIN_FIRST + $CENTRE + $side * $d}]) {rin rinp vinp sump}
    set role([expr {$MAIN_FIRST + $CENTRE - $side * $d}]) {rin rinn vinn sumn}
}
for {set k 0} {$k < $RG_BARS} {incr k} {
    set role([expr {$END_DUMMIES + $k}]) [list rg rgp rgp$k rgp[expr {$k + 1}]]
    set role([expr {$COLUMNS - 1 - $END_DUMMIES - $k}]) [list rg rgn rgn$k rgn[expr {$k + 1}]]
}

# Check the plan: each main position used once, groups centred
set ARRAY_X0 4.0
set centre_x [expr {$ARRAY_X0 + ($MAIN_FIRST + $CENTRE) * $COL_PITCH}]
set used 0
foreach c [array names role] {
    lassign $role($c) kind group
    if {$kind ne "dummy" && $kind ne "rg"} {
        incr used
        lappend members($group) [expr {$ARRAY_X0 + $c * $COL_PITCH}]
        lappend members(all) [expr {$ARRAY_X0 + $c * $COL_PITCH}]
        if {$kind eq "unit"} {
            lappend members(unit_[lindex $role($c) 3]) [expr {$ARRAY_X0 + $c * $COL_PITCH}]
        }
    }
}
if {$used != 62} {fail "main array holds $used bars, expected 62"}
foreach group [array names members] {
    set sum 0.0
    foreach x $members($group) {set sum [expr {$sum + $x}]}
    set centroid [expr {$sum / [llength $members($group)]}]
    if {abs($centroid - $centre_x) > 0.001} {
        fail "group $group centroid at $centroid um, array centre at $centre_x um"
    }
}
puts "resistor array: [llength [array names members]] groups centred at x = $centre_x um"

# Array rows
set CHANNEL_Y0 9.4
set BOTTOM_NETS {}
for {set i 0} {$i < $UNITS} {incr i} {lappend BOTTOM_NETS xp$i xn$i}
lappend BOTTOM_NETS vinn vinp y2n y2p vss
set HEAD_Y [expr {$CHANNEL_Y0 + [llength $BOTTOM_NETS] * $TRACK_PITCH + 1.5}]
set TOP_Y0 [expr {$HEAD_Y + $RG_L + 0.56 + 2.0}]
set TOP_NETS {sump vss sumn}
set idx 0
foreach net $BOTTOM_NETS {set track($net) [expr {$CHANNEL_Y0 + $idx * $TRACK_PITCH}]; incr idx}
set idx 0
foreach net $TOP_NETS {set toptrack($net) [expr {$TOP_Y0 + $idx * $TRACK_PITCH}]; incr idx}

# Rg chain nets: bar k joins rg$k to rg$k+1, heads alternating so that jumpers stay short
proc chain_net {group k} {
    if {$k == 0} {return [expr {$group eq "rgp" ? "y2p" : "y2n"}]}
    if {$k == 5} {return [expr {$group eq "rgp" ? "sumn" : "sump"}]}
    return $group$k
}

# Draw the bars
for {set c 0} {$c < $COLUMNS} {incr c} {
    lassign $role($c) kind group bottom top
    set x [expr {$ARRAY_X0 + $c * $COL_PITCH}]
    set length [expr {$kind eq "rg" ? $RG_L : $UNIT_L}]
    device rppd r$c [list w $BAR_W l $length bar 0 guard 0] R2 $x $HEAD_Y
    set top_head($c) [lindex [pin r$c R1] 1]
    if {$kind eq "rg"} {
        set k [string range $bottom 3 end]
        if {$k % 2 == 0} {
            set bottom [chain_net $group $k]
            set top [chain_net $group [expr {$k + 1}]]
        } else {
            set top [chain_net $group $k]
            set bottom [chain_net $group [expr {$k + 1}]]
        }
        set role($c) [list $kind $group $bottom $top]
    }
}

# Jumpers between chain bars, drops to the tracks
for {set c 0} {$c < $COLUMNS} {incr c} {
    lassign $role($c) kind group bottom top
    set x [expr {$ARRAY_X0 + $c * $COL_PITCH}]
    if {[info exists track($bottom)]} {
        vline metal2 $x $HEAD_Y $track($bottom) $DROP_W
        square via2 $x $track($bottom) $VIA_W
        lappend reach($bottom) $x
    } elseif {[lindex $role([expr {$c + 1}]) 2] eq $bottom} {
        hline metal2 $HEAD_Y $x [expr {$x + $COL_PITCH}] $DROP_W
    } elseif {[lindex $role([expr {$c - 1}]) 2] ne $bottom} {
        fail "bar $c bottom net $bottom has no partner"
    }
    if {[info exists toptrack($top)]} {
        vline metal2 $x $top_head($c) $toptrack($top) $DROP_W
        square via2 $x $toptrack($top) $VIA_W
        lappend topreach($top) $x
    } elseif {[lindex $role([expr {$c + 1}]) 3] eq $top} {
        hline metal2 $top_head($c) $x [expr {$x + $COL_PITCH}] $DROP_W
    } elseif {[lindex $role([expr {$c - 1}]) 3] ne $top} {
        fail "bar $c top net $top has no partner"
    }
}

# DAC1 units: inverter C drives xn from d, inverter A makes db, inverter B drives xp from db.
# Each inverter is an nmos under a pmos with the output strip shared in Metal2.
set UNIT_X0 [expr {$ARRAY_X0 + 8 * $COL_PITCH}]
set NMOS {l 0.13 topc 1 botc 0 viagate 0}
set PMOS {l 0.13 topc 0 botc 1 viagate 0}

proc inverter {name x wn wp} {
    global NMOS PMOS NMOS_Y PMOS_Y
    device sg13_lv_nmos ${name}n [dict merge $NMOS [list w $wn]] D [expr {$x - 0.255}] $NMOS_Y
    device sg13_lv_pmos ${name}p [dict merge $PMOS [list w $wp]] D [expr {$x - 0.255}] $PMOS_Y
    lassign [pin ${name}n G] gx gn
    lassign [pin ${name}p G] gx gp
    rect metal1 [expr {$x - 0.13}] $gn [expr {$x + 0.13}] $gp

    # lengthen the contact strips away from the gates, for Metal1 area
    foreach strip [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
        rect metal1 [expr {$strip - 0.13}] [expr {$NMOS_Y - max($wn / 2.0, 0.3)}] [expr {$strip + 0.13}] [expr {$NMOS_Y + $wn / 2.0 - 0.1}]
        rect metal1 [expr {$strip - 0.13}] [expr {$PMOS_Y - $wp / 2.0 + 0.1}] [expr {$strip + 0.13}] [expr {$PMOS_Y + max($wp / 2.0, 0.3)}]
    }
}

# Join a source strip to a rail: Metal2 along the strip, then a via
proc strap {x from to via} {
    global LINE_W VIA_W
    vline metal2 $x $from $to $LINE_W
    square $via $x $to $VIA_W
}

set ROW_X1 [expr {$ARRAY_X0 - 3.0}]
set ROW_X2 [expr {$ARRAY_X0 + $COLUMNS * $COL_PITCH + 1.0}]
for {set i 0} {$i < $UNITS} {incr i} {
    set xu [expr {$UNIT_X0 + $i * $UNIT_PITCH}]
    set cc [expr {$xu + 1.255}]
    set ca [expr {$xu + 2.9}]
    set cb [expr {$xu + 4.745}]
    set xd [expr {$xu + 2.1}]
    inverter u${i}c $cc 1.0 1.5
    inverter u${i}a $ca 0.3 0.6
    inverter u${i}b $cb 1.0 1.5

    # outputs up to the channel
    set xn [expr {$cc - 0.255}]
    set xp [expr {$cb + 0.255}]
    vline metal2 $xn $NMOS_Y $track(xn$i) $LINE_W
    square via2 $xn $track(xn$i) $VIA_W
    lappend reach(xn$i) $xn
    vline metal2 $xp $NMOS_Y $track(xp$i) $LINE_W
    square via2 $xp $track(xp$i) $VIA_W
    lappend reach(xp$i) $xp

    # db from A's output strip to B's gates
    set xa [expr {$ca + 0.255}]
    vline metal2 $xa $NMOS_Y $PMOS_Y $LINE_W
    hline metal2 $MID_Y $xa [expr {$xa + 0.6}] $LINE_W
    square via1 [expr {$xa + 0.6}] $MID_Y $VIA_W
    hline metal1 $MID_Y [expr {$xa + 0.6}] $cb 0.2

    # d to the gates of C and A, and down to its port
    hline metal1 $MID_Y $cc $ca 0.2
    square via1 $xd $MID_Y $VIA_W
    vline metal2 $xd $MID_Y $PORT_Y $LINE_W
    port_label d$i metal2 $xd $PORT_Y

    # sources to the rails
    strap [expr {$cc + 0.255}] $NMOS_Y $VRN_RAIL_Y via2
    strap [expr {$cc + 0.255}] $PMOS_Y $VRP_RAIL_Y via2
    strap [expr {$ca - 0.255}] $NMOS_Y $VSS_RAIL_Y via1
    strap [expr {$ca - 0.255}] $PMOS_Y $VDD_RAIL_Y via1
    strap [expr {$cb - 0.255}] $NMOS_Y $VRN_RAIL_Y via2
    strap [expr {$cb - 0.255}] $PMOS_Y $VRP_RAIL_Y via2

    # keep every output clear of the bar drops
    foreach x [list $xn $xp] {
        set offset [expr {fmod($x - $ARRAY_X0, $COL_PITCH)}]
        if {abs($offset - $COL_PITCH / 2.0) > 0.01} {fail "unit $i output at $x um lines up with a bar drop"}
    }
}

# Rails and taps of the unit row
proc tap {diffusion contact y x1 x2} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}
tap psubdiff psubdiffcont $VSS_RAIL_Y $ROW_X1 $ROW_X2
hline metal3 $VRN_RAIL_Y $ROW_X1 $ROW_X2 $RAIL_W
hline metal3 $VRP_RAIL_Y $ROW_X1 $ROW_X2 $RAIL_W
rect nwell [expr {$ROW_X1 - 0.4}] 3.95 [expr {$ROW_X2 + 0.4}] [expr {$VDD_RAIL_Y + 0.6}]
tap nsubdiff nsubdiffcont $VDD_RAIL_Y $ROW_X1 $ROW_X2

# Vias from one metal to another, with pads for minimum area
proc stack {x y low high} {
    global VIA_W
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            square via5 $x $y 0.9
            square metal6 $x $y 1.7
        } else {
            square via$level $x $y $VIA_W
            if {$level > $low} {square metal$level $x $y 0.4}
        }
    }
}

# Comb a fingered device: even strips up to a Metal2 bar, odd strips down to another, gates
# joined in Metal1 and carried past the last strip. Returns the bars, the gate line and its end.
set GATE_REACH 0.8
proc comb {name fingers {up ""} {down ""}} {
    global LINE_W GATE_REACH
    set first [expr {$fingers == 1 ? "D" : "D0"}]
    set second [expr {$fingers == 1 ? "S" : "S1"}]
    lassign [pin $name $first] x0 y0
    lassign [pin $name $second] x1
    lassign [pin $name G] gx gy
    set pitch [expr {$x1 - $x0}]
    set width [dict get $::params($name) w]
    if {$up eq ""} {set up [expr {$y0 + $width / 2.0 + 0.9}]}
    if {$down eq ""} {set down [expr {$y0 - $width / 2.0 - 0.5}]}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {vline metal2 $x $y0 $up $LINE_W} else {vline metal2 $x $y0 $down $LINE_W}
    }
    set x_end [expr {$x0 + $fingers * $pitch}]
    set odd_end [expr {$x_end - ($fingers % 2 == 0 ? $pitch : 0)}]
    hline metal2 $up $x0 [expr {$fingers % 2 == 0 ? $x_end : $x_end - $pitch}] 0.3
    hline metal2 $down [expr {$x0 + $pitch}] $odd_end 0.3
    set gate_end [expr {$x_end + $GATE_REACH}]
    hline metal1 $gy $gx $gate_end 0.2
    return [list $up $down $gy $x0 $x_end $pitch $gate_end]
}

proc mos {kind name params ref x y} {
    set ::params($name) $params
    device $kind $name $params $ref $x $y
}

# Rail switches and decoupling, left of the unit row. Room is left above the
# capacitors for more decoupling.
set RAIL_X -12.0
set RAIL_NMOS_Y -5.0
set RAIL_PMOS_Y 12.0
set VRP_X -8.0
set VRN_X -2.5
set EDGE_X -52.0
set DECAP_W 36.5
set DECAP_X -29.5
set DECAP_Y1 40.0
set DECAP_Y2 80.0

mos sg13_lv_nmos railn {w 5 l 0.13 nf 2 topc 1 botc 0 viagate 0 conn_gates 1} D0 $RAIL_X $RAIL_NMOS_Y
lassign [comb railn 2] up down gate x0 x1
vline metal2 $x0 $up $VRN_RAIL_Y 0.3
square via2 $x0 $VRN_RAIL_Y $VIA_W
hline metal2 $down $EDGE_X $x1 0.3
port_label vrefn metal2 $EDGE_X $down
hline metal1 $gate $EDGE_X $x1 0.2
set pdb_y $gate

mos sg13_lv_pmos railp {w 5 l 0.13 nf 4 topc 1 botc 0 viagate 0 conn_gates 1} D0 $RAIL_X $RAIL_PMOS_Y
lassign [comb railp 4] up down gate x0 x1
hline metal2 $up $x0 $VRP_X 0.3
square via2 $VRP_X $up $VIA_W
hline metal2 $down $EDGE_X $x1 0.3
port_label vrefp metal2 $EDGE_X $down
hline metal1 $gate $EDGE_X [expr {$x1 - 0.25}] 0.2
set pd_y $gate
rect nwell [expr {$RAIL_X - 3.0}] 3.95 [expr {$ROW_X1 + 0.1}] [expr {$RAIL_PMOS_Y + 3.6}]

# rails out to the switches
hline metal3 $VRP_RAIL_Y $VRP_X $ROW_X1 $RAIL_W
vline metal3 $VRP_X $VRP_RAIL_Y [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 3.0}] 0.4
hline metal3 $VRN_RAIL_Y $VRN_X $ROW_X1 $RAIL_W
hline metal3 $VRN_RAIL_Y [expr {$RAIL_X - 0.2}] $VRN_X $RAIL_W

# decoupling: top plates on the rails, bottom plates to vss
foreach {name y net_x} [list decap_p $DECAP_Y1 $VRP_X decap_n $DECAP_Y2 $VRN_X] {
    mos cap_cmim $name [list w $DECAP_W l $DECAP_W lmax 75 wmax 75] C1 $DECAP_X $y
    set bottom [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 3.0}]
    rect metal6 $DECAP_X [expr {$y - 0.85}] [expr {$net_x + 0.85}] [expr {$y + 0.85}]
    rect metal6 [expr {$net_x - 0.85}] $bottom [expr {$net_x + 0.85}] [expr {$y + 0.85}]
}
stack $VRP_X [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 3.0}] 3 6
stack $VRN_X [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 3.0}] 4 6
vline metal4 $VRN_X [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 3.0}] $VRN_RAIL_Y 0.4
stack $VRN_X $VRN_RAIL_Y 3 4

set plate_x [expr {$DECAP_X - $DECAP_W / 2.0 - 1.5}]
rect metal5 [expr {$plate_x - 0.5}] [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 2.0}] [expr {$DECAP_X - $DECAP_W / 2.0}] [expr {$DECAP_Y2 + $DECAP_W / 2.0}]
stack $plate_x [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 1.5}] 3 5
vline metal3 $plate_x [expr {$DECAP_Y1 - $DECAP_W / 2.0 - 1.5}] $VSS_RAIL_Y 0.4
stack $plate_x $VSS_RAIL_Y 1 3

# substrate ties under the switches
tap psubdiff psubdiffcont $VSS_RAIL_Y $EDGE_X $ROW_X1
tap nsubdiff nsubdiffcont $VDD_RAIL_Y [expr {$RAIL_X - 2.5}] $ROW_X1

# dummies' heads to vss
set VSS_X [expr {$ARRAY_X0 - 2.0}]
lappend reach(vss) $VSS_X
lappend topreach(vss) $VSS_X
vline metal2 $VSS_X $VSS_RAIL_Y $toptrack(vss) $LINE_W
square via1 $VSS_X $VSS_RAIL_Y $VIA_W
square via2 $VSS_X $track(vss) $VIA_W
square via2 $VSS_X $toptrack(vss) $VIA_W

# C1: two units a side, placed p n n p in one row over the array
set C1_W 32.43
set C1_PITCH 38.0
set C1_X0 24.0
set STRAP_Y [expr {$TOP_Y0 + 3.5}]
set C1_Y [expr {$STRAP_Y + 3.0 + $C1_W / 2.0 + 0.6}]
set Y1N_BUS [expr {$C1_Y + $C1_W / 2.0 + 3.0}]
set Y1P_BUS [expr {$Y1N_BUS + 1.5}]
set k 0
foreach {name top bottom} {c1p_a sump y1n c1n_a sumn y1p c1n_b sumn y1p c1p_b sump y1n} {
    set x [expr {$C1_X0 + $k * $C1_PITCH}]
    set c1_x($name) $x
    mos cap_cmim $name [list w $C1_W l $C1_W lmax 75 wmax 75] C1 $x $C1_Y
    rect metal6 [expr {$x - 0.85}] $STRAP_Y [expr {$x + 0.85}] $C1_Y
    stack $x $STRAP_Y 4 6
    vline metal4 $x $STRAP_Y $toptrack($top) 0.4
    stack $x $toptrack($top) 3 4
    set bus [expr {$bottom eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    set tab_x [expr {$x + $C1_W / 2.0 - 2.0}]
    rect metal5 [expr {$tab_x - 0.5}] [expr {$C1_Y + $C1_W / 2.0}] [expr {$tab_x + 0.5}] [expr {$bus + 0.5}]
    stack $tab_x $bus 4 5
    lappend bus_reach($bottom) $tab_x
    incr k
}
if {abs(($c1_x(c1p_a) + $c1_x(c1p_b)) - ($c1_x(c1n_a) + $c1_x(c1n_b))) > 0.001} {
    fail "C1p and C1n centroids differ"
}

# Reset switches: one transmission gate a side, above the C1 buses
set RST_NMOS_Y [expr {$Y1P_BUS + 4.0}]
set RST_PMOS_Y [expr {$RST_NMOS_Y + 5.0}]
set RST_TOP_Y [expr {$RST_PMOS_Y + 4.0}]
foreach {name cap bus_net} {rsta c1p_a y1n rstb c1n_a y1p} {
    set x [expr {$c1_x($cap) + 3.0}]
    mos sg13_lv_nmos ${name}n {w 2 l 0.13 topc 1 botc 0 viagate 0} D [expr {$x - 0.255}] $RST_NMOS_Y
    mos sg13_lv_pmos ${name}p {w 4 l 0.13 topc 0 botc 1 viagate 0} D [expr {$x - 0.255}] $RST_PMOS_Y
    set left [expr {$x - 0.255}]
    set right [expr {$x + 0.255}]
    vline metal2 $left $RST_NMOS_Y $RST_TOP_Y $LINE_W
    stack $left $RST_TOP_Y 2 6
    rect metal6 [expr {$c1_x($cap) - 0.85}] [expr {$C1_Y}] [expr {$c1_x($cap) + 0.85}] [expr {$RST_TOP_Y + 0.85}]
    hline metal6 $RST_TOP_Y $c1_x($cap) $left 1.7
    set bus [expr {$bus_net eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    vline metal2 $right $RST_PMOS_Y $bus $LINE_W
    stack $right $bus 2 4
    lappend bus_reach($bus_net) $right
    lassign [pin ${name}n G] gx ngate
    lassign [pin ${name}p G] gx pgate
    set rst_gate($name) [list $x $ngate $pgate]
}
# supply straps up the right side, and the reset switches' taps
set VSS_STRAP_X [expr {$ROW_X2 + 3.0}]
set VDD_STRAP_X [expr {$ROW_X2 + 5.0}]
set STRAP_TOP [expr {$RST_TOP_Y + 2.0}]
hline metal1 $VSS_RAIL_Y $ROW_X2 $VSS_STRAP_X 0.4
hline metal1 $VDD_RAIL_Y $ROW_X2 $VDD_STRAP_X 0.4
stack $VSS_STRAP_X $VSS_RAIL_Y 1 4
stack $VDD_STRAP_X $VDD_RAIL_Y 1 4
vline metal4 $VSS_STRAP_X $VSS_RAIL_Y $STRAP_TOP 0.8
vline metal4 $VDD_STRAP_X $VDD_RAIL_Y $STRAP_TOP 0.8
port_label vss metal1 $EDGE_X $VSS_RAIL_Y
port_label vdd metal1 $ROW_X2 $VDD_RAIL_Y

set rst_ptap [expr {$RST_NMOS_Y - 2.2}]
set rst_ntap [expr {$RST_PMOS_Y + 3.0}]
set rst_x1 [expr {$c1_x(c1p_a) + 1.0}]
tap psubdiff psubdiffcont $rst_ptap $rst_x1 [expr {$c1_x(c1n_a) + 5.0}]
hline metal1 $rst_ptap $rst_x1 $VSS_STRAP_X 0.4
stack $VSS_STRAP_X $rst_ptap 1 4
rect nwell [expr {$rst_x1 - 0.4}] [expr {$RST_PMOS_Y - 2.6}] [expr {$c1_x(c1n_a) + 5.4}] [expr {$rst_ntap + 0.6}]
tap nsubdiff nsubdiffcont $rst_ntap $rst_x1 [expr {$c1_x(c1n_a) + 5.0}]
hline metal1 $rst_ntap $rst_x1 $VDD_STRAP_X 0.4
stack $VDD_STRAP_X $rst_ntap 1 4

lassign $rst_gate(rsta) xa na pa
lassign $rst_gate(rstb) xb nb pb
hline metal1 $na $xa $xb 0.2
hline metal1 $pa $xa $xb 0.2
port_label rst1 metal1 $xb $nb
port_label rst1b metal1 $xb $pb

# Op-amp 1, its own cell above the reset switches: two nmos rows, a routing channel, the pmos
# row, the capacitors in two rows over it, and the resistor bars beside them. Every pin reaches
# its channel track through one Metal4 vertical.
load opamp
set OP_X0 6.0
set OP_Y [expr {$STRAP_TOP + 4.0}]
set ROW_GAP 3.0
set N1_Y [expr {$OP_Y + 2.2}]
set N2_Y [expr {$N1_Y + 7.0}]
# Each track of a differential pair lies between quiet nets, to keep the pair's coupling low
set OP_NETS {inp vcm inn ibias dp pd dn pdb gp tail gn ctail zp sa zn sb outp cmg outn vcmg cms pcm}
set OP_TRACK_PITCH 1.0
set CH_Y0 [expr {$N2_Y + 5.0}]
set idx 0
foreach net $OP_NETS {set optrack($net) [expr {$CH_Y0 + $idx * $OP_TRACK_PITCH}]; incr idx}
set CH_Y1 [expr {$CH_Y0 + ([llength $OP_NETS] - 1) * $OP_TRACK_PITCH}]
set P1_Y [expr {$CH_Y1 + 6.0}]
set VDD_TAP_Y [expr {$P1_Y + 3.9}]

# Metal4 verticals, kept for the clearance check
set verticals [list [list $VSS_STRAP_X $VSS_RAIL_Y $VDD_TAP_Y vss] [list $VDD_STRAP_X $VDD_RAIL_Y $VDD_TAP_Y vdd]]
proc drop {net x y low} {
    global optrack VIA_W verticals
    stack $x $y $low 4
    vline metal4 $x $y $optrack($net) 0.4
    square via3 $x $optrack($net) $VIA_W
    lappend ::opreach($net) $x
    lappend verticals [list $x [expr {min($y, $optrack($net))}] [expr {max($y, $optrack($net))}] $net]
}

# First place from a list where a Metal4 vertical from y to the net's track stays clear
proc pick {net candidates y} {
    global optrack verticals
    set y1 [expr {min($y, $optrack($net))}]
    set y2 [expr {max($y, $optrack($net))}]
    foreach x $candidates {
        set clear 1
        foreach vertical $verticals {
            lassign $vertical xb yb1 yb2 netb
            if {($netb eq $net && abs($x - $xb) < 0.001) || abs($x - $xb) >= 0.65} continue
            if {$y1 > $yb2 + 0.8 || $yb1 > $y2 + 0.8} continue
            set clear 0
            break
        }
        if {$clear} {return $x}
    }
    fail "no clear place for a $net pin at y = $y um"
}

proc span {from to step} {
    set values {}
    for {set x $from} {$x <= $to + 0.001} {set x [expr {$x + $step}]} {lappend values $x}
    return $values
}

# Devices in rows: name, kind, w (a finger), l, fingers, up bar net, gate net, down bar net.
# vss and vdd bars go to the taps.
set N1_DEVICES {
    m9 sg13_lv_nmos 2 0.5 16 outn gn vss
    m8 sg13_lv_nmos 2 0.5 16 outp gp vss
    m3 sg13_lv_nmos 2 0.5 16 tail ibias vss
    m13 sg13_lv_nmos 2 0.5 4 ctail ibias vss
    m10 sg13_lv_nmos 2 0.5 1 ibias ibias vss
    m16 sg13_lv_nmos 1 0.13 1 ibias pd vss
}
set N2_DEVICES {
    m11 sg13_lv_nmos 4 0.5 1 pcm cmg sa
    m12 sg13_lv_nmos 2 0.5 1 dp vcmg sb
    m15 sg13_lv_nmos 2 0.5 1 dn vcmg sb
    m1a sg13_lv_nmos 5 1 8 dp inp tail
    m2a sg13_lv_nmos 5 1 8 dn inn tail
    m2b sg13_lv_nmos 5 1 8 dn inn tail
    m1b sg13_lv_nmos 5 1 8 dp inp tail
}
set P1_DEVICES {
    m6 sg13_lv_pmos 6 0.3 16 vdd dp outp
    m4 sg13_lv_pmos 2 0.5 8 vdd pcm dp
    m20 sg13_lv_pmos 2 0.5 1 vdd dn dp
    m18 sg13_lv_pmos 1 0.13 1 vdd pdb dp
    m14 sg13_lv_pmos 1.65 0.5 2 vdd pcm pcm
    m17 sg13_lv_pmos 1 0.13 1 vdd pdb pcm
    m19 sg13_lv_pmos 1 0.13 1 vdd pdb dn
    m21 sg13_lv_pmos 2 0.5 1 vdd dp dn
    m5 sg13_lv_pmos 2 0.5 8 vdd pcm dn
    m7 sg13_lv_pmos 6 0.3 16 vdd dn outn
}

# Place a row, comb every device, and send its pins to the channel
proc mos_row {devices y up down} {
    global OP_X0 ROW_GAP
    set x $OP_X0
    foreach {name kind w l fingers up_net gate_net down_net} $devices {
        mos $kind $name [list w $w l $l nf $fingers topc 1 botc 0 viagate 0 conn_gates 1] \
            [expr {$fingers == 1 ? "D" : "D0"}] $x $y
        lassign [comb $name $fingers $up $down] bar_up bar_down gate_y x0 x_end pitch gate_end
        set ::centre($name) [expr {($x0 + $x_end) / 2.0}]
        foreach {net bar_y} [list $up_net $bar_up $down_net $bar_down] {
            if {$net eq "vdd" || $net eq "vss"} {
                for {set k 0} {$k <= $fingers} {incr k 2} {
                    set strip [expr {$x0 + $k * $pitch + ($bar_y == $bar_down ? $pitch : 0)}]
                    if {$strip <= $x_end} {square via1 $strip $bar_y $::VIA_W}
                }
            } else {
                set bar_end [expr {$bar_y == $bar_up ? $x_end : $x_end - $pitch}]
                if {$fingers == 1} {set bar_end [expr {$bar_y == $bar_up ? $x0 : $x0 + $pitch}]}
                set from [expr {$bar_y == $bar_up ? $x0 : $x0 + $pitch}]
                set candidates [span $from $bar_end 0.2]
                lappend candidates {*}[span [expr {$bar_end + 0.2}] [expr {$bar_end + 1.6}] 0.2]
                lappend candidates {*}[span [expr {$from - 1.6}] [expr {$from - 0.2}] 0.2]
                set pin_x [pick $net $candidates $bar_y]
                if {$pin_x > $bar_end} {hline metal2 $bar_y $bar_end $pin_x 0.3}
                if {$pin_x < $from} {hline metal2 $bar_y $pin_x $from 0.3}
                drop $net $pin_x $bar_y 2
            }
        }
        set gate_x [pick $gate_net [span $gate_end [expr {$gate_end + 2.4}] 0.2] $gate_y]
        hline metal1 $gate_y $gate_end $gate_x 0.2
        square via1 $gate_x $gate_y $::VIA_W
        square metal2 $gate_x $gate_y 0.4
        drop $gate_net $gate_x $gate_y 2
        set x [expr {$gate_x + $ROW_GAP}]
    }
    return $x
}

set n1_end [mos_row $N1_DEVICES $N1_Y [expr {$N1_Y + 1.9}] $OP_Y]
set n2_end [mos_row $N2_DEVICES $N2_Y [expr {$N2_Y + 3.4}] [expr {$N2_Y - 3.1}]]
set p1_end [mos_row $P1_DEVICES $P1_Y $VDD_TAP_Y [expr {$P1_Y - 3.6}]]
set op_x1 [expr {max($n1_end, $n2_end, $p1_end)}]
if {abs(($centre(m1a) + $centre(m1b)) - ($centre(m2a) + $centre(m2b))) > 0.001} {
    fail "input pair halves are not common centroid"
}

# taps and wells of the op-amp rows, out to the supply straps
tap psubdiff psubdiffcont $OP_Y [expr {$OP_X0 - 1.0}] $n1_end
hline metal1 $OP_Y $n1_end $VSS_STRAP_X 0.4
stack $VSS_STRAP_X $OP_Y 1 4
square metal4 $VSS_STRAP_X $OP_Y 0.8
rect nwell [expr {$OP_X0 - 1.4}] [expr {$P1_Y - 3.4}] [expr {$p1_end + 0.4}] [expr {$VDD_TAP_Y + 0.6}]
tap nsubdiff nsubdiffcont $VDD_TAP_Y [expr {$OP_X0 - 1.0}] $p1_end
hline metal1 $VDD_TAP_Y $p1_end $VDD_STRAP_X 0.4
stack $VDD_STRAP_X $VDD_TAP_Y 1 4
square metal4 $VDD_STRAP_X $VDD_TAP_Y 0.8
port_label vss metal1 $n1_end $OP_Y
port_label vdd metal1 $p1_end $VDD_TAP_Y

# Capacitors in two rows over the pmos row: each pin is placed where its Metal4 stays clear
set CAP_GAP 3.0
set CAP_ROWS {
    {c1 21 dp zp c3 14 dp gp c5 6 outp cms}
    {c2 21 dn zn c4 14 dn gn c6 6 outn cms}
}
set row_y [expr {$VDD_TAP_Y + 2.5}]
set cap_end $OP_X0
foreach row $CAP_ROWS {
    set x $OP_X0
    set pin_y $row_y
    set row_top $row_y
    foreach {name side top bottom} $row {
        set plate [expr {$side / 2.0 + 0.6}]
        set cx [expr {$x + $plate}]
        set cy [expr {$pin_y + 2.0 + $plate}]
        mos cap_cmim $name [list w $side l $side lmax 75 wmax 75] C1 $cx $cy
        set top_x [pick $top [span [expr {$cx - $plate + 1.0}] [expr {$cx + $plate - 3.0}] 0.2] $pin_y]
        rect metal6 [expr {$top_x - 0.85}] $pin_y [expr {$top_x + 0.85}] $cy
        hline metal6 $cy $top_x $cx 1.7
        stack $top_x $pin_y 4 6
        drop $top $top_x $pin_y 4
        set tab_x [pick $bottom [lreverse [span [expr {$top_x + 2.0}] [expr {$cx + $plate - 1.0}] 0.2]] $pin_y]
        rect metal5 [expr {$tab_x - 0.5}] $pin_y [expr {$tab_x + 0.5}] [expr {$cy - $plate + 0.1}]
        stack $tab_x $pin_y 4 5
        drop $bottom $tab_x $pin_y 4
        set x [expr {$cx + $plate + $CAP_GAP}]
        set row_top [expr {max($row_top, $cy + $plate)}]
    }
    set cap_end [expr {max($cap_end, $x)}]
    set row_y [expr {$row_top + 2.0}]
}

# Resistor bars over the channel beside the pmos row and the capacitors. Chains of five bars
# stand in for the schematic's bent resistors, with lengths set for the same resistance.
set RES_X0 [expr {max($op_x1, $cap_end) + 1.0}]
set RES_BOTTOM [expr {$CH_Y1 + 2.5}]
set RESISTORS {
    r1 2 1 1 outp zp
    r2 2 1 1 outn zn
    r5 0.5 60.36 5 outp cms
    r6 0.5 60.36 5 outn cms
    r9 1 1 1 cms cmg
    r3 0.5 40.36 5 gp ibias
    r4 0.5 40.36 5 gn ibias
    r10 0.5 20 1 vcmg vcm
    r7 0.5 5 1 ctail sa
    r8 0.5 5 1 ctail sb
}
set x $RES_X0
foreach {name w l bars from to} $RESISTORS {
    set pitch [expr {$w + 1.5}]
    for {set k 0} {$k < $bars} {incr k} {
        set bar ${name}_$k
        mos rppd $bar [list w $w l $l bar 0 guard 0] R2 $x $RES_BOTTOM
        set heads($k) [list $x [lindex [pin $bar R1] 1]]
        set x [expr {$x + $pitch}]
    }
    for {set k 0} {$k < $bars - 1} {incr k} {
        lassign $heads($k) xa ya
        set xb [expr {$xa + $pitch}]
        if {$k % 2 == 0} {hline metal2 $ya $xa $xb 0.3} else {hline metal2 $RES_BOTTOM $xa $xb 0.3}
    }
    lassign $heads(0) xa ya
    square metal2 $xa $RES_BOTTOM 0.4
    drop $from $xa $RES_BOTTOM 2
    lassign $heads([expr {$bars - 1}]) xb yb
    set pin_x [expr {$xb + $pitch / 2.0}]
    hline metal2 $yb $xb $pin_x 0.3
    square metal2 $pin_x $yb 0.4
    drop $to $pin_x $yb 2
    set x [expr {$x + 1.0}]
}
set res_end $x
if {$res_end > $VSS_STRAP_X - 1.0} {fail "op-amp resistors reach the supply straps at x = $res_end um"}

# Channel tracks and the op-amp's ports
foreach net {vcm ibias pd pdb inp inn outp outn} {lappend opreach($net) $OP_X0}
foreach net [array names opreach] {
    set xs [lsort -real $opreach($net)]
    hline metal3 $optrack($net) [lindex $xs 0] [lindex $xs end] $TRACK_W
}
foreach net {vcm ibias pd pdb inp inn outp outn} {port_label $net metal3 $OP_X0 $optrack($net)}

# Links from the network to the op-amp: inputs from the C1 top plates, outputs to the C1
# buses, power-down gates from the rail switches, and the supply straps
load core_net
foreach {net cap} {inp c1p_a inn c1n_a} {
    set x0 $c1_x($cap)
    set x [pick $net [span $x0 [expr {$x0 + 10.0}] 0.2] [expr {$CH_Y0 - 1.0}]]
    rect metal6 [expr {$x0 - 0.85}] $RST_TOP_Y [expr {$x0 + 0.85}] [expr {$CH_Y0 - 1.0}]
    hline metal6 [expr {$CH_Y0 - 1.0}] $x0 $x 1.7
    stack $x [expr {$CH_Y0 - 1.0}] 4 6
    vline metal4 $x [expr {$CH_Y0 - 1.0}] $optrack($net) 0.4
    square via3 $x $optrack($net) $VIA_W
    hline metal3 $optrack($net) $OP_X0 $x $TRACK_W
    lappend verticals [list $x [expr {$CH_Y0 - 1.0}] $optrack($net) $net]
}
set OUTP_X [pick outp [span [expr {$c1_x(c1n_a) + 12.0}] [expr {$VSS_STRAP_X - 2.0}] 0.2] $Y1P_BUS]
set OUTN_X [pick outn [span [expr {$OUTP_X + 1.0}] [expr {$VSS_STRAP_X - 1.0}] 0.2] $Y1P_BUS]
vline metal4 $OUTP_X $Y1P_BUS $optrack(outp) 0.4
square via3 $OUTP_X $optrack(outp) $VIA_W
lappend verticals [list $OUTP_X $Y1P_BUS $optrack(outp) outp]
vline metal4 $OUTN_X [expr {$Y1P_BUS + 1.0}] $optrack(outn) 0.4
square via3 $OUTN_X $optrack(outn) $VIA_W
stack $OUTN_X [expr {$Y1P_BUS + 1.0}] 4 5
vline metal5 $OUTN_X [expr {$Y1P_BUS + 1.0}] $Y1N_BUS 0.4
stack $OUTN_X $Y1N_BUS 4 5
lappend verticals [list $OUTN_X $Y1P_BUS $optrack(outn) outn]
lappend bus_reach(y1n) $OUTN_X
lappend bus_reach(y1p) $OUTP_X
foreach net {outp outn} {
    set x [expr {$net eq "outp" ? $OUTP_X : $OUTN_X}]
    hline metal3 $optrack($net) $OP_X0 $x $TRACK_W
}

set PD_X [expr {$EDGE_X - 2.0}]
set PDB_X [expr {$EDGE_X - 3.5}]
foreach {net x y} [list pd $PD_X $pd_y pdb $PDB_X $pdb_y] {
    hline metal1 $y $x $EDGE_X 0.2
    stack $x $y 1 4
    vline metal4 $x $y $optrack($net) 0.4
    square via3 $x $optrack($net) $VIA_W
    hline metal3 $optrack($net) $x $OP_X0 $TRACK_W
    lappend verticals [list $x $y $optrack($net) $net]
    port_label $net metal1 $EDGE_X $y
}
vline metal4 $VSS_STRAP_X $VSS_RAIL_Y $VDD_TAP_Y 0.8
vline metal4 $VDD_STRAP_X $VDD_RAIL_Y $VDD_TAP_Y 0.8

# Clearance of every Metal4 vertical from the others
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] xa ya1 ya2 neta
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] xb yb1 yb2 netb
        if {($neta eq $netb && abs($xa - $xb) < 0.001) || abs($xa - $xb) >= 0.65} continue
        if {$ya1 > $yb2 + 0.8 || $yb1 > $ya2 + 0.8} continue
        fail "Metal4 of $neta at x = $xa um runs into $netb at x = $xb um"
    }
}
puts "op-amp 1: [llength $verticals] Metal4 verticals clear of each other"

# C1 buses, the outputs
foreach {net name} {y1n outn y1p outp} {
    set xs [lsort -real $bus_reach($net)]
    set y [expr {$net eq "y1n" ? $Y1N_BUS : $Y1P_BUS}]
    hline metal4 $y [lindex $xs 0] [lindex $xs end] 0.4
    port_label $name metal4 [lindex $xs 0] $y
}

# Input and resonator ports at the left ends of their tracks, summing nodes at C1
foreach net {vinp vinn y2p y2n} {
    lappend reach($net) $ROW_X1
    port_label $net metal3 $ROW_X1 $track($net)
}
foreach net {sump sumn} {port_label $net metal3 $c1_x(c1p_a) $toptrack($net)}

# Tracks
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hline metal3 $track($net) [lindex $xs 0] [lindex $xs end] $TRACK_W
}
foreach net [array names topreach] {
    set xs [lsort -real $topreach($net)]
    hline metal3 $toptrack($net) [lindex $xs 0] [lindex $xs end] $TRACK_W
}

# Top cell: the network and the op-amp in place, and the core's ports labelled again on
# small pads of the same metal, since signoff reads ports from the top cell only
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
        square $layer $x $y 0.2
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
