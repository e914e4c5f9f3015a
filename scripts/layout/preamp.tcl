# ------------------------------------------------------------------------------
# preamp.tcl    Magic layout of the CDS preamplifier
# ------------------------------------------------------------------------------

set out     build/layout
set cells   $out/cells
file mkdir $cells
addpath $cells

# Track, trunk and stub geometry (um)
set track_pitch 0.55
set track_width 0.22
set trunk_pitch 0.60
set trunk_width 0.22
set stub_width  0.20
set band_margin 0.40
set device_gap  1.00
set trunk_start 35.60
set sum_trunk_x 11.0

# Capacitor array (um)
set cap_pitch  5.6
set side_x     28.6
set hold_drop_x 24.1


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic cuts a contact area down by 0.05 um a side, so 0.29 um gives one 0.19 um via
proc via {type x y} {
    set size [dict get {via1 0.29 via2 0.29 via3 0.29 via4 0.29 via5 0.62 via6 1.9} $type]
    square $type $x $y $size
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pin {name layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# Each distinct kit cell is drawn once, and its port labels and extent are kept
proc kit_cell {device args} {
    global cells kit
    set key [list $device {*}$args]
    if {[info exists kit($key)]} {
        return $kit($key)
    }
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    load $name
    cellname filepath $name $cells
    save
    set found [dict create]
    set layer ""
    set ring_x 1e9
    set file [open $cells/$name.mag]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "<<"} {
            set layer [lindex $line 1]
        } elseif {[lindex $line 0] eq "rlabel"} {
            dict set found [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        } elseif {[lindex $line 0] eq "rect" && $layer in {psubdiffcont nsubdiffcont}} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            if {$x1 * 0.005 < $ring_x} {
                set ring_x [expr {$x1 * 0.005}]
                dict set found ring [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
            }
        }
    }
    close $file
    load scratch
    box values 0 0 0 0
    getcell $name child 0 0
    set extent [box values]
    delete
    set kit($key) [list $name $found $extent]
    return $kit($key)
}

# Gate contacts on top only, so that the strips can drop straight down. The
# kit's gate vias put Metal2 0.1 um from the strips (M2.b), so the gates are
# taken up on Metal1 and their vias drawn here. The ring is pushed out to keep
# pSD 0.3 um from the gates (pSD.i, pSD.j) and to make room for those vias.
proc transistor {model w l nf} {
    return [list sg13_lv_${model}mos w $w l $l nf $nf guard 1 topc 1 botc 0 conn_gates 0 viagate 0 set_y_to_guard 0.8]
}

proc label_y {found prefix} {
    dict for {text place} $found {
        if {[string match $prefix* $text]} {
            return [lindex $place 1]
        }
    }
    error "no label $prefix"
}

# Track order in a band. The summing nodes take the side where the stubs come
# in, so that the stubs of nets other than xp and xn do not cross them, and
# two empty tracks keep them from the rest. Where the stubs come in from above,
# xp and xn stay on their own sides of the middle and share one track (xp|xn),
# split in two. In a gate band one empty track lies between them. The other
# nets of the halves follow as neighbouring pairs, so that the stubs of a pair
# end at almost the same depth, and the shared nets fill the outer tracks.
#
# Phase and reset lines are grouped next to their row between two vss shield
# tracks, because a few fF from any of them onto cmfb or a bias node upsets the
# common mode. cmfb takes the track nearest the row, beyond the shield, so that
# it neighbours no other high-impedance net in the band.
set half_pairs {
    hp hn ap an bp bn hold_outp hold_outn cp cn sp_t sn_t sp_b sn_b sp sn outp outn inp inn
}
set switching {phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b rst rst_d_n rst_n}
proc band_order {nets entry} {
    global half_pairs switching
    set nets [lsort -unique $nets]
    set pairs {}
    foreach {p n} $half_pairs {
        if {$p in $nets && $n in $nets} {
            lappend pairs $p $n
        }
    }
    set shared {}
    set lines {}
    foreach net $nets {
        if {$net in $switching} {
            lappend lines $net
        } elseif {$net ni [concat $pairs xp xn cmfb]} {
            lappend shared $net
        }
    }
    set half [expr {[llength $shared] / 2}]
    set order [concat [lrange $shared 0 [expr {$half - 1}]] $pairs [lrange $shared $half end]]

    # Row side: cmfb, shield, lines, shield
    set row_side {}
    if {"cmfb" in $nets} {
        lappend row_side cmfb
    }
    if {[llength $lines] > 0} {
        lappend row_side shield {*}$lines shield
    }
    if {$entry eq "top"} {
        set order [concat $order [lreverse $row_side]]
    } else {
        set order [concat $row_side $order]
    }

    if {"xp" ni $nets} {
        return $order
    }
    if {$entry eq "top"} {
        return [concat $order {"" "" xp|xn}]
    }
    return [concat {xp "" xn "" ""} $order]
}

proc put {name x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}


# ------------------------------------------------------------------------------
# Devices, rows bottom to top
# ------------------------------------------------------------------------------

# Rows from the bottom: name model w l nf first_strip gate second_strip bulk,
# with w for one finger. The rows are centred on x = 0, the two halves of the
# signal path mirror each other, and matched devices are split in halves placed
# ABBA about the middle.
set rows {
    {
        {Mbna n 2 2 5 ibias ibias vss vss} {Mbm n 1.7 2 2 pbias ibias vss vss}
        {Mcd n 2 0.5 1 nc nc vss vss}      {Mcr n 2 0.5 1 vbias vcasc nr vss}
        {Mnr n 2 1 1 nr vbias vss vss}     {Mnx n 2 2 3 xref ibias vss vss}
        {Mbnb n 2 2 5 ibias ibias vss vss}
    }
    {
        {S8p n 0.5 0.13 1 oref phi1 sp_t vss}   {S10p n 0.5 0.13 1 cp phi2 sp_t vss}
        {S9p n 0.5 0.13 1 vbias phi1 sp_b vss}  {S11p n 0.5 0.13 1 cmfb phi2 sp_b vss}
        {R2p n 0.5 0.13 1 oref rst cp vss}      {R6np n 1 0.13 1 outp rst_d_n cp vss}
        {R4 n 2 0.13 1 outp rst rst_cmfb vss}   {Mbp p 2 1 1 pbias pbias vdd vdd}
        {Mcb p 2 1 1 vcasc pbias vdd vdd}       {Mrn n 0.3 0.13 1 rst rst_n vss vss}
        {R5p p 1 0.13 1 outp rst_n outn vdd}    {R5n n 1 0.13 1 outp rst outn vss}
        {Mrn2 n 0.3 0.13 1 rst_d_n rst vss vss} {Mtr p 2 1 1 tailr pbias vdd vdd}
        {R6nn n 1 0.13 1 outn rst_d_n cn vss}   {R2n n 0.5 0.13 1 oref rst cn vss}
        {S11n n 0.5 0.13 1 cmfb phi2 sn_b vss}  {S9n n 0.5 0.13 1 vbias phi1 sn_b vss}
        {S10n n 0.5 0.13 1 cn phi2 sn_t vss}    {S8n n 0.5 0.13 1 oref phi1 sn_t vss}
    }
    {
        {S1p n 1 0.13 1 inp phi1 ap vss}     {S2p n 1 0.13 1 inn phi2 ap vss}
        {S3p n 0.5 0.13 1 oref phi1 bp vss}  {S4p n 0.5 0.13 1 outp phi2 bp vss}
        {S5p p 1 0.13 1 outp phi2_b bp vdd}  {R6pp p 1 0.13 1 outp rst cp vdd}
        {R3p n 0.5 0.13 1 xref rst hp vss}   {S7p n 0.5 0.13 1 xref phi2a hp vss}
        {Mpr p 2 0.5 1 vbias xref tailr tailr} {Mpx p 3 0.5 1 xref xref tx tx}
        {S7n n 0.5 0.13 1 xref phi2a hn vss} {R3n n 0.5 0.13 1 xref rst hn vss}
        {R6pn p 1 0.13 1 outn rst cn vdd}    {S5n p 1 0.13 1 outn phi2_b bn vdd}
        {S4n n 0.5 0.13 1 outn phi2 bn vss}  {S3n n 0.5 0.13 1 oref phi1 bn vss}
        {S2n n 1 0.13 1 inp phi2 an vss}     {S1n n 1 0.13 1 inn phi1 an vss}
    }
    {
        {Mrp p 0.5 0.13 1 rst rst_n vdd vdd}
        {Mtaila p 2 1 6 vdd pbias tail vdd}  {Mtailb p 2 1 6 vdd pbias tail vdd}
        {Mtailc p 2 1 6 vdd pbias tail vdd}  {Mtaild p 2 1 6 vdd pbias tail vdd}
        {Mrp2 p 0.5 0.13 1 rst_d_n rst vdd vdd}
    }
    {
        {S6p n 1 0.13 1 hp phi1a xp vss} {R1p n 0.5 0.13 1 xref rst xp vss}
        {M3a n 2 1 3 vss vbias sp vss} {M4a n 2 1 3 vss vbias sn vss}
        {M5a n 2 1 3 vss cmfb sp vss}  {M6a n 2 1 3 vss cmfb sn vss}
        {M6b n 2 1 3 vss cmfb sn vss}  {M5b n 2 1 3 vss cmfb sp vss}
        {M4b n 2 1 3 vss vbias sn vss} {M3b n 2 1 3 vss vbias sp vss}
        {R1n n 0.5 0.13 1 xref rst xn vss} {S6n n 1 0.13 1 hn phi1a xn vss}
    }
    {
        {M7a n 2 0.5 6 sp vcasc outp vss}    {M8a n 2 0.5 6 sn vcasc outn vss}
        {M1a p 2 0.5 6 tail xp outp tail}    {M2a p 2 0.5 6 tail xn outn tail}
        {M2b p 2 0.5 6 tail xn outn tail}    {M1b p 2 0.5 6 tail xp outp tail}
        {M8b n 2 0.5 6 sn vcasc outn vss}    {M7b n 2 0.5 6 sp vcasc outp vss}
    }
}

# Trunks from the inside out, p half and shared nets on the left. The summing
# nodes have their own trunks inside the rows, close to their devices. The
# phase and reset trunks lie beyond vss, and cmfb is kept outermost on the
# right, away from every switching trunk.
set left_trunks {
    hp ap bp cp sp_t sp_b hold_outp outp sp tail pbias vcasc tx xref nc oref
    inp rst_cmfb cc_cmfb vdd vss rst phi1a rst_d_n rst_n phi1 phi2 phi2a phi2_b
}
set right_trunks {
    hn an bn cn sn_t sn_b hold_outn outn sn vbias ibias nr tailr inn
    phi1_b phi1a_b phi2a_b cmfb
}
set ports {
    vdd vss ibias rst_n inp inn outp outn phi1 phi1_b phi1a phi1a_b
    phi2 phi2_b phi2a phi2a_b hold_outp hold_outn cmfb cc_cmfb rst_cmfb
}
set probes {xref oref vbias xp xn hp hn tail}


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

cellname create scratch
load scratch

# Kit cells and row widths
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set devices [lindex $rows $row]
    set width 0
    set low 0
    set high 0
    set gate_nets {}
    set strip_nets {}
    foreach device $devices {
        lassign $device name model w l nf first gate second bulk
        set cell [kit_cell {*}[transistor $model $w $l $nf]]
        lassign [lindex $cell 2] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $device_gap}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        lappend gate_nets $gate
        lappend strip_nets $first $second $bulk
    }
    set row_width($row) [expr {$width - $device_gap}]
    set row_low($row) $low
    set row_high($row) $high
    set band_nets(gate,$row) [band_order $gate_nets bottom]
    set band_nets(strip,$row) [band_order $strip_nets top]
}

# Capacitor unit and resistor units: 50 kOhm bars for the bias resistors,
# 6.25 kOhm bars for the oref divider
set unit_cell [kit_cell cap_cmim w 4.03 l 4.03]
set resistor [kit_cell rppd w 0.5 l 96 bar 0 guard 0]
set divider_unit [kit_cell rppd w 0.5 l 12 bar 0 guard 0]

# Capacitor band nets, from the array and side columns
set band_nets(caps) [band_order {
    xp xn ap an bp bn hp hn hold_outp hold_outn cc_cmfb cp cn sp_b sp_t sn_b sn_t vss
} top]

# Rows from just above the resistor chain ends, each with its strip band below and gate band above
set resistor_pitch  1.35
set resistor_bottom 4.6
set y [expr {$resistor_bottom + 0.3}]
for {set row 0} {$row < $row_count} {incr row} {
    set band_y(strip,$row) [expr {$y + $band_margin}]
    set y [expr {$band_y(strip,$row) + [llength $band_nets(strip,$row)] * $track_pitch + $band_margin}]
    set row_y($row) [expr {$y - $row_low($row)}]
    set y [expr {$row_y($row) + $row_high($row) + $band_margin}]
    set band_y(gate,$row) $y
    set y [expr {$y + [llength $band_nets(gate,$row)] * $track_pitch}]
}
set band_y(caps) [expr {$y + $band_margin}]
set y [expr {$band_y(caps) + [llength $band_nets(caps)] * $track_pitch + $band_margin}]
set cap_y0 [expr {$y + 7.0}]

proc track_y {band net} {
    global band_nets band_y track_pitch
    set index [lsearch -exact $band_nets($band) $net]
    if {$index < 0 && $net in {xp xn}} {
        set index [lsearch -exact $band_nets($band) xp|xn]
    }
    if {$index < 0} {
        error "net $net has no track in band $band"
    }
    return [expr {$band_y($band) + ($index + 0.5) * $track_pitch}]
}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

cellname create preamp
load preamp

# Stubs: band net x y layer, joined to their track later
set stubs {}

# Transistor rows, centred on x = 0
for {set row 0} {$row < $row_count} {incr row} {
    set x [expr {-$row_width($row) / 2.0}]
    foreach device [lindex $rows $row] {
        lassign $device name model w l nf first gate second bulk
        lassign [kit_cell {*}[transistor $model $w $l $nf]] cell found extent
        lassign $extent x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy $row_y($row)
        put $cell $cx $cy
        set x [expr {$cx + $x2 + $device_gap}]

        # Devices right of the middle are drawn as mirror images of their partners
        set side [expr {$cx > 0.01 ? -1 : 1}]
        if {$side < 0 && $nf % 2} {
            lassign [list $second $first] first second
        }

        # Source and drain strips drop to the band below
        set strip_y [expr {$cy + [label_y $found D]}]
        set pitch [expr {$l + 0.38}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set sx [expr {$cx + ($strip - $nf / 2.0) * $pitch}]
            set net [expr {$strip % 2 ? $second : $first}]
            if {$w < 0.45} {
                # The kit's strip on a 0.3 um finger is under the Metal1 minimum area (M1.d)
                rect metal1 [expr {$sx - 0.15}] [expr {$strip_y - 0.2}] [expr {$sx + 0.15}] [expr {$strip_y + 0.1}]
            }
            lappend stubs [list strip,$row $net $sx $strip_y m2]
        }

        # Fingers joined on Metal2 just above their gate contacts, then up to the band above
        set gate_y [expr {$cy + [label_y $found G] + 0.2}]
        set first_gate [expr {$cx - ($nf - 1) * $pitch / 2.0}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            via via1 [expr {$first_gate + $finger * $pitch}] $gate_y
        }
        hwire metal2 $gate_y [expr {$first_gate - 0.145}] [expr {$cx + ($nf - 1) * $pitch / 2.0 + 0.145}] 0.29
        set gate_x [expr {$cx + $side * ($nf % 2 ? 0 : $pitch / 2.0)}]
        lappend stubs [list gate,$row $gate $gate_x $gate_y m2]

        # Guard ring, tapped on its outer side
        lassign [dict get $found ring] ring_x ring_y
        set ring_x [expr {$cx + $side * $ring_x}]
        set ring_y [expr {$cy + $ring_y}]
        via via1 $ring_x $ring_y
        lappend stubs [list strip,$row $bulk $ring_x $ring_y m2]
    }
}


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Inner 6 x 4 array by unit, top row first. C1 and C2 of one half are the
# other's image turned about the centre, and each hold pair has its centroid
# there. D is a dummy.
#   Hp  C1p C1p D   C1n Hn
#   C1n C2n C1n C1n C1n C1p
#   C1n C1p C1p C1p C2p C1p
#   Hn  C1p D   C1n C1n Hp
set unit [lindex $unit_cell 0]

proc unit_x {column} {
    global cap_pitch
    return [expr {($column - 2.5) * $cap_pitch}]
}
proc unit_y {row} {
    global cap_pitch cap_y0
    return [expr {$cap_y0 + ($row + 1) * $cap_pitch}]
}

# Plate bridges between neighbouring units
proc bridge {row1 column1 row2 column2 {layers {metal5 metal6}}} {
    set xa [unit_x $column1]
    set ya [unit_y $row1]
    set xb [unit_x $column2]
    set yb [unit_y $row2]
    foreach layer $layers {
        set half [expr {$layer eq "metal5" ? 2.0 : 1.815}]
        if {$ya == $yb} {
            rect $layer $xa [expr {$ya - $half}] $xb [expr {$ya + $half}]
        } else {
            rect $layer [expr {$xa - $half}] $ya [expr {$xa + $half}] $yb
        }
    }
}

# Bottom plate tapped in the rim below the MIM, then an M4 stub down to the band
proc bottom_tap {x y net} {
    global stubs
    via via4 $x [expr {$y - 2.4}]
    lappend stubs [list caps $net $x [expr {$y - 2.4}] m4]
}

# Top plate taken down to M4 outside the bottom plate
proc top_drop {x y net {from_m7 0}} {
    global stubs
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + ($from_m7 ? 2.6 : 1.0)}]
    via via5 $x $y
    via via4 $x $y
    if {$from_m7} {
        via via6 $x [expr {$y + 1.5}]
    }
    lappend stubs [list caps $net $x $y m4]
}

# Dummy ring and inner units
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 6} {incr column} {
        put $unit [unit_x $column] [unit_y $row]
    }
}
for {set column -1} {$column < 6} {incr column} {
    bridge -1 $column -1 [expr {$column + 1}]
    bridge 4 $column 4 [expr {$column + 1}]
}
for {set row -1} {$row < 4} {incr row} {
    bridge $row -1 [expr {$row + 1}] -1
    bridge $row 6 [expr {$row + 1}] 6
}

# Dummy top plates meet their bottom plates left of the top-left corner
set corner_x [expr {[unit_x -1] - 3.8}]
set corner_y [unit_y 4]
rect metal5 [unit_x -1] [expr {$corner_y - 0.5}] [expr {$corner_x - 0.31}] [expr {$corner_y + 0.5}]
rect metal6 [unit_x -1] [expr {$corner_y - 0.82}] [expr {$corner_x - 0.63}] [expr {$corner_y + 0.82}]
via via5 $corner_x $corner_y
bottom_tap [unit_x -1] [unit_y -1] vss

# Inner dummies joined to the ring
bridge 3 3 4 3
bridge -1 2 0 2

# Neighbours of one half share both plates, and C2 shares only its top plate
foreach {row1 column1 row2 column2} {
    3 1 3 2  0 1 1 1  1 1 1 2  1 2 1 3  1 5 2 5
    2 2 2 3  2 3 2 4  2 4 3 4  0 3 0 4  1 0 2 0
} {
    bridge $row1 $column1 $row2 $column2
}
foreach {row1 column1 row2 column2} {1 3 1 4  1 4 1 5  2 0 2 1  2 1 2 2} {
    bridge $row1 $column1 $row2 $column2 metal6
}

# Top plates on TopMetal2 columns down to drops below the ring, xp on columns
# 1 and 2 and xn on their mirror images 4 and 3. Every summing column runs to
# the top row, so that the two halves carry the same metal.
set drop_y [expr {[unit_y -1] - 6.1}]
foreach {column net top rows} {
    0 hn 0 {0}
    1 xp 3 {3 1 0}
    2 xp 3 {3 1}
    3 xn 3 {2 0}
    4 xn 3 {3 2 0}
    5 hp 0 {0}
} {
    set x [unit_x $column]
    rect metal7 [expr {$x - 1.0}] [expr {$drop_y + 0.5}] [expr {$x + 1.0}] [expr {[unit_y $top] + 1.0}]
    foreach row $rows {
        via via6 $x [unit_y $row]
    }
    top_drop $x $drop_y $net 1
}

# The upper hold units leave sideways over the ring
foreach {column net side} {0 hp -1 5 hn 1} {
    set x [unit_x $column]
    set y [unit_y 3]
    rect metal7 [expr {$x - $side * 1.0}] [expr {$y - 1.0}] [expr {$side * ($hold_drop_x + 1.0)}] [expr {$y + 1.0}]
    via via6 $x $y
    top_drop [expr {$side * $hold_drop_x}] [expr {$y - 1.5}] $net 1
}

# Bottom plates, one tap for each group of joined units, by row, column and
# offset from the unit centre. The taps of the two halves mirror each other in
# x, and the taps of one column have their own offsets, because the stubs from
# the upper rows pass the lower taps.
foreach {row column offset net} {
    3 0 -1.8 hold_outp  0 5 -1.8 hold_outp  0 0 1.8 hold_outn  3 5 1.8 hold_outn
    3 2 -1.8 ap         0 1 1.8 ap          1 5 1.0 ap
    0 3 1.8 an          3 4 -1.8 an         2 0 -1.0 an
    2 1 -1.0 bn         1 4 1.0 bp
} {
    bottom_tap [expr {[unit_x $column] + $offset}] [unit_y $row] $net
}

# Side columns: CMFB sense and sampling units, mirrored
foreach {side half} {-1 p 1 n} {
    set x [expr {$side * $side_x}]
    foreach row {1 0 -1} {
        put $unit $x [unit_y $row]
    }
    set y1 [unit_y 0]
    set y2 [unit_y -1]
    rect metal5 [expr {$x - 2.0}] $y1 [expr {$x + 2.0}] $y2
    rect metal6 [expr {$x - 1.815}] $y1 [expr {$x + 1.815}] $y2
    set offset 4.0
    foreach {row net} [list 1 cc_cmfb 0 s${half}_b] {
        set drop_x [expr {$x + $side * $offset}]
        set y [unit_y $row]
        rect metal6 [expr {$x + $side * 1.0}] [expr {$y - 1.0}] $drop_x [expr {$y + 1.0}]
        top_drop $drop_x $y $net
        set offset [expr {$offset + 0.6}]
    }
    bottom_tap [expr {$x - $side * 0.5}] [unit_y 1] c$half
    bottom_tap [expr {$x + $side * 0.5}] [unit_y -1] s${half}_t
}


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Sixteen straight units stand in the left trunk field, from the right: the
# 50 kOhm bars Rx1 Rx2 Rc1 Rc2, then the 6.25 kOhm bars Ro1 .. Ro12. The chain
# ends are at the bottom and the joints alternate between the two ends, so
# oref is taken from the top of the short bars.
proc resistor_x {bar} {
    global trunk_start resistor_pitch
    return [expr {-$trunk_start - 0.4 - $bar * $resistor_pitch}]
}
# Bars of a group are joined in pairs at the top; a chained group also joins
# the pairs at the bottom, so it runs as one string.
foreach {group unit first last chained} [list bias $resistor 0 3 0 divider $divider_unit 4 15 1] {
    set end [lindex [dict get [lindex $unit 1] R1] 1]
    set bar_top($group) [expr {$resistor_bottom + 2 * $end}]
    for {set bar $first} {$bar <= $last} {incr bar} {
        put [lindex $unit 0] [resistor_x $bar] [expr {$resistor_bottom + $end}]
        if {$bar == $last} {
            continue
        }
        if {($bar - $first) % 2 == 0} {
            hwire metal2 $bar_top($group) [resistor_x $bar] [resistor_x [expr {$bar + 1}]] 0.40
        } elseif {$chained} {
            hwire metal2 $resistor_bottom [resistor_x $bar] [resistor_x [expr {$bar + 1}]] 0.40
        }
    }
}
set resistor_nets {0 vdd 1 tx 2 vcasc 3 nc 4 vdd 15 vss}


# ------------------------------------------------------------------------------
# Trunks and tracks
# ------------------------------------------------------------------------------

# Nets that leave their band need a trunk
set reach [dict create]
foreach stub $stubs {
    lassign $stub band net
    dict lappend reach $net $band
}
foreach net [concat [dict values $resistor_nets] oref] {
    dict lappend reach $net resistors resistors
}
foreach net [concat $ports $probes] {
    dict lappend reach $net port port
}
set trunk_x [dict create]
foreach {side list} [list -1 $left_trunks 1 $right_trunks] {
    set index 0
    foreach net $list {
        dict set trunk_x $net [expr {$side * ($trunk_start + $index * $trunk_pitch)}]
        incr index
    }
}
dict set trunk_x xp [expr {-$sum_trunk_x}]
dict set trunk_x xn $sum_trunk_x
dict for {net bands} $reach {
    if {[llength [lsort -unique $bands]] > 1 && ![dict exists $trunk_x $net]} {
        error "net $net needs a trunk"
    }
}

set half_nets [concat $half_pairs xp xn]

# Stubs to their tracks
set track_span [dict create]
set trunk_span [dict create]
foreach stub $stubs {
    lassign $stub band net x y layer
    set ty [track_y $band $net]
    if {$layer eq "m2"} {
        set reach_y [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
        vwire metal2 $x $y $reach_y $stub_width
        via via2 $x $ty
    } else {
        vwire metal4 $x $y [expr {$ty - 0.15}] $stub_width
        via via3 $x $ty
    }
    dict lappend track_span "$band $net" $x
}

# Height of the summing trunks
set sum_ys {}
foreach stub $stubs {
    lassign $stub band net
    if {$net eq "xp"} {
        lappend sum_ys [track_y $band $net]
    }
}
set sum_low [tcl::mathfunc::min {*}$sum_ys]
set sum_high [tcl::mathfunc::max {*}$sum_ys]

# Tracks, joined to the trunk of their net
dict for {key xs} $track_span {
    lassign $key band net
    set ty [track_y $band $net]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        lappend xs $tx
        via via3 $tx $ty
        dict lappend trunk_span $net $ty
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]

    # Shared tracks beside the summing trunks are drawn symmetric about the middle
    if {$net ni $half_nets && $ty > $sum_low && $ty < $sum_high} {
        set x1 [expr {min($x1, -$x2)}]
        set x2 [expr {-$x1}]
    }
    hwire metal3 $ty $x1 $x2 $track_width
    if {![info exists band_left($band)]} {
        set band_left($band) $x1
        set band_right($band) $x2
    }
    set band_left($band) [expr {min($band_left($band), $x1)}]
    set band_right($band) [expr {max($band_right($band), $x2)}]
}

# Shield tracks span the whole band and join the vss trunk
set vss_x [dict get $trunk_x vss]
foreach band [array names band_nets] {
    foreach index [lsearch -exact -all $band_nets($band) shield] {
        set ty [expr {$band_y($band) + ($index + 0.5) * $track_pitch}]
        set x1 [expr {min($band_left($band), $vss_x - 0.2)}]
        set x2 [expr {max($band_right($band), $vss_x + 0.2)}]
        hwire metal3 $ty $x1 $x2 $track_width
        via via3 $vss_x $ty
        dict lappend trunk_span vss $ty
    }
}

# Resistor chain ends to their trunks, each on its own Metal3 line below the bars
set level 0
foreach {bar net} $resistor_nets {
    set x [resistor_x $bar]
    set y [expr {$resistor_bottom - 0.7 * [incr level]}]
    set tx [dict get $trunk_x $net]
    vwire metal2 $x $resistor_bottom [expr {$y - 0.15}] 0.30
    via via2 $x $y
    via via3 $tx $y
    hwire metal3 $y [expr {min($x, $tx) - 0.2}] [expr {max($x, $tx) + 0.2}] 0.29
    dict lappend trunk_span $net $y
}

# The oref tap leaves on Metal2 at the height of a row, clear of the tracks
set oref_y $row_y(0)
for {set row 0} {$row < $row_count} {incr row} {
    if {abs($row_y($row) - $bar_top(bias)) < abs($oref_y - $bar_top(bias))} {
        set oref_y $row_y($row)
    }
}
set x [resistor_x 10]
set tx [dict get $trunk_x oref]
vwire metal2 $x $bar_top(divider) $oref_y 0.30
hwire metal2 $oref_y [expr {min($x, $tx) - 0.15}] [expr {max($x, $tx) + 0.15}] 0.30
via via2 $tx $oref_y
via via3 $tx $oref_y
square metal3 $tx $oref_y 0.42
dict lappend trunk_span oref $oref_y

# Trunks, with every port and probed net labelled on its trunk
set spare_y [unit_y 0]
foreach net [concat $left_trunks $right_trunks xp xn] {
    set x [dict get $trunk_x $net]
    if {[dict exists $trunk_span $net]} {
        set ys [dict get $trunk_span $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    } else {
        # A port with nothing inside the cell still gets its own pin
        set y1 [expr {$spare_y - 2.0}]
        set y2 $spare_y
    }
    if {$y2 - $y1 < 1.0} {
        set y2 [expr {$y1 + 1.0}]
    }
    vwire metal4 $x $y1 $y2 $trunk_width
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        pin $net metal4 $x [expr {($y1 + $y2) / 2.0}] [expr {$index + 1}]
    } elseif {[lsearch -exact $probes $net] >= 0} {
        pin $net metal4 $x [expr {($y1 + $y2) / 2.0}]
    }
}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "preamp extent [box values]"
gds write $out/preamp.gds
quit -noprompt
