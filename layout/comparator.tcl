# Magic script that draws the comparator core from the kit's device generators

set root ../..
if {[info exists env(LAYOUT_ROOT)]} {set root $env(LAYOUT_ROOT)}

# Grid in um. Channel tracks are Metal3, stubs Metal4 and columns Metal5.
set pitch 0.52
set pad 0.38
set drawing 1
set side 1
set wing 0

# netlist
# The devices come from the schematic itself, so sizes and nets cannot drift from it.
# Only the placement below is specific to this layout.
proc read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            set line [string trim [lindex [split $line {$}] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        foreach line $lines {
            set words [string tolower $line]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                set ports {}
                set defaults {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        lappend defaults {*}[split $word =]
                    } else {
                        lappend ports $word
                    }
                }
                set body {}
            } elseif {$first eq ".ends"} {
                dict set subckts $name [list $ports $defaults $body]
            } elseif {[string index $first 0] eq "x"} {
                lappend body $words
            }
        }
    }
    return $subckts
}

proc microns {value params} {
    if {[string index $value 0] eq "\{"} {
        set value [dict get $params [string trim $value "{}"]]
    }
    return [expr {[string trimright $value u] * 1.0}]
}

proc flatten {subckts name prefix netmap params} {
    global devices
    lassign [dict get $subckts $name] ports defaults body
    foreach words $body {
        set args {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend values {*}[split $word =]
            } else {
                lappend args $word
            }
        }
        set model [lindex $args end]
        set nets {}
        foreach net [lrange $args 0 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets $prefix$net
            }
        }
        set path $prefix[lindex $words 0]
        if {[dict exists $subckts $model]} {
            set inner [dict merge [lindex [dict get $subckts $model] 1] $values]
            set map {}
            foreach port [lindex [dict get $subckts $model] 0] net $nets {
                dict set map $port $net
            }
            flatten $subckts $model $path/ $map $inner
        } elseif {$model ne "cparasitic"} {
            set sizes {}
            foreach {key value} $values {
                dict set sizes $key [microns $value $params]
            }
            dict set devices $path [list $model $nets $sizes]
        }
    }
}

set files {}
foreach cell {comparator_logic comparator_preamp comparator_latch comparator_trim comparator} {
    lappend files $root/cells/$cell.sp
}
set subckts [read_subckts $files]
set devices [dict create]
set ports [lindex [dict get $subckts comparator] 0]
set portmap {}
foreach port $ports {dict set portmap $port $port}
flatten $subckts comparator "" $portmap {}

# device cells
# Every cell is parsed back from its .mag file: via1 clusters give the stripes and gate
# pads, the tap ring gives the bulk pin.
proc mag_shapes {cell} {
    set handle [open $cell.mag]
    set layer ""
    set shapes {}
    set labels {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    close $handle
    return [list $shapes $labels]
}

proc clusters {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set kept {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            if {$gx1 <= $x2 && $x1 <= $gx2 && $gy1 <= $y2 && $y1 <= $gy2} {
                set x1 [expr {min($x1, $gx1)}]
                set y1 [expr {min($y1, $gy1)}]
                set x2 [expr {max($x2, $gx2)}]
                set y2 [expr {max($y2, $gy2)}]
            } else {
                lappend kept $group
            }
        }
        lappend kept [list $x1 $y1 $x2 $y2]
        set groups $kept
    }
    return [lsort -real -index 0 $groups]
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc name_of {value} {
    return [string map {. p} [format %g $value]]
}

proc dummy_cell {model width length} {
    global cellinfo
    set cell [string index $model 8]_[name_of $width]_[name_of $length]_dummy
    if {[info exists cellinfo($cell)]} {return $cell}
    set params [sg13g2::${model}_defaults]
    dict set params w $width
    dict set params l $length
    foreach key {viasrc viadrn viagate} {dict set params $key 0}
    load $cell
    sg13g2::${model}_draw $params
    save $cell
    select top cell
    lassign [mag_shapes $cell] shapes
    set metal {}
    foreach layer {metal1 pdiffc polycont} {lappend metal {*}[dict get $shapes $layer]}
    set cellinfo($cell) [list [box values] [extent $metal]]
    return $cell
}

proc device_cell {model sizes {variant ""}} {
    global cellinfo
    switch $model {
        sg13_lv_pmos - sg13_lv_nmos {
            set fingers [expr {int([dict get $sizes ng])}]
            set width [expr {[dict get $sizes w] / $fingers}]
            set cell [string index $model 8]_[name_of $width]_[name_of [dict get $sizes l]]_$fingers$variant
            set params [sg13g2::${model}_defaults]
            dict set params w $width
            dict set params l [dict get $sizes l]
            dict set params nf $fingers
            dict set params guard 1
            dict set params botc 0
            if {$variant eq "_pair"} {
                dict set params nf [expr {$fingers / 2}]
                dict set params set_x_to_guard 1.8
            }
            # The generator's default ring leaves pSD 0.22 um past the gate ends (pSD.i,
            # pSD.j want 0.3), and on narrow fingers its gate pad crowds the stripe pads.
            dict set params set_y_to_guard 0.6
            if {$width < 1.0} {dict set params gate_to_polycont 0.4}
        }
        rhigh {
            set cell r_[name_of [dict get $sizes w]]_[name_of [dict get $sizes l]]
            set params [sg13g2::rhigh_defaults]
            dict set params w [dict get $sizes w]
            dict set params l [dict get $sizes l]
            dict set params bar 0
            dict set params guard 0
        }
        cap_cmim {
            set cell c_[name_of [dict get $sizes w]]
            set params [sg13g2::cap_cmim_defaults]
            dict set params w [dict get $sizes w]
            dict set params l [dict get $sizes l]
        }
    }
    if {[info exists cellinfo($cell)]} {return $cell}
    if {$variant eq "_pair"} {set dummy [dummy_cell $model $width [dict get $sizes l]]}
    load $cell
    sg13g2::${model}_draw $params
    if {$variant eq "_pair"} {
        # A half of an input device: two real fingers with a dummy finger at each end, all
        # in one ring. The dummies have their own diffusion, and gate, source and drain go
        # to the ring on Metal1, so they sit at the well's own potential.
        lassign $cellinfo($dummy) dummy_box dummy_metal
        save $cell
        set stripes {}
        set ring {}
        lassign [mag_shapes $cell] shapes
        foreach via [clusters [dict get $shapes via1]] {
            if {[lindex $via 3] - [lindex $via 1] > 0.5} {lappend stripes $via}
        }
        foreach layer {nsubdiff nsubdiffcont} {lappend ring {*}[dict get $shapes $layer]}
        lassign [extent $stripes] sx1 sy1 sx2 sy2
        set middle [expr {($sy1 + $sy2) / 2.0}]
        set offset [expr {$sx2 + 0.74}]
        lassign $dummy_metal mx1 my1 mx2 my2
        foreach side {-1 1} {
            set dx [expr {$side * $offset}]
            place $dummy $dx $middle
            set outer [expr {$side < 0 ? [lindex [extent $ring] 0] + 0.1 : [lindex [extent $ring] 2] - 0.1}]
            set inner [expr {$side < 0 ? $dx + $mx2 : $dx + $mx1}]
            rect metal1 [expr {min($outer, $inner)}] [expr {$middle + $my1}] [expr {max($outer, $inner)}] [expr {$middle + $my2}]
        }
    }
    save $cell
    select top cell
    set bbox [box values]
    lassign [mag_shapes $cell] shapes labels
    set ring {}
    foreach layer {psubdiff psubdiffcont nsubdiff nsubdiffcont} {
        if {[dict exists $shapes $layer]} {lappend ring {*}[dict get $shapes $layer]}
    }
    set vias {}
    if {[dict exists $shapes via1]} {set vias [clusters [dict get $shapes via1]]}
    set cellinfo($cell) [list $bbox [extent $ring] $vias $labels]
    return $cell
}

# painting
proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal $from up to metal $to, with pads on the metals between
proc stack {x y from to} {
    global pad
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {square metal$level $x $y $pad}
        square via$level $x $y 0.2
    }
}

# pins
# A pin is a point on Metal3 where a Metal4 stub leaves for its row's channel.
proc pin {net x y} {
    global pins row wing
    square via3 $x $y 0.2
    lappend pins [list $row $net $x $y $wing]
}

proc bulk_pin {net ring cx cy} {
    global pad side
    lassign $ring x1 y1 x2 y2
    set y [expr {$cy + ($y1 + $y2) / 2.0}]
    if {$side > 0} {
        set x [expr {$cx + $x1 - 0.6}]
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$cx + $x1 + 0.15}] [expr {$y + 0.19}]
    } else {
        set x [expr {$cx + $x2 + 0.6}]
        rect metal1 [expr {$cx + $x2 - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    stack $x $y 1 3
    square metal3 $x $y $pad
    pin $net $x $y
}

proc place {cell cx cy} {
    global drawing
    if {!$drawing} return
    box values $cx $cy $cx $cy
    getcell $cell child 0 0
}

# Single finger: each stripe leaves sideways on Metal2, so that the three pins
# clear each other at any width.
proc draw_single {cell nets cx cy} {
    global cellinfo pad side
    lassign $cellinfo($cell) bbox ring vias labels
    lassign $nets drain gate source bulk
    if {$side < 0} {lassign [list $source $drain] drain source}
    set stripes {}
    set gates {}
    foreach via $vias {
        lassign $via x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set kind S
        foreach {name point} $labels {
            lassign $point lx ly
            if {$lx >= $x1 && $lx <= $x2 && $ly >= $y1 && $ly <= $y2} {set kind [string index $name 0]}
        }
        if {$kind eq "G"} {lappend gates [list $x $y]} else {lappend stripes [list $x $y]}
    }
    lassign [lindex $stripes 0] xl yl
    lassign [lindex $stripes end] xr yr
    set xl [expr {$cx + $xl}]; set yl [expr {$cy + $yl}]
    set xr [expr {$cx + $xr}]; set yr [expr {$cy + $yr}]
    # Narrow stripes carry too little Metal1 for M1.d, so they grow downwards.
    foreach x [list $xl $xr] y [list $yl $yr] {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    rect metal2 [expr {$xl - 0.75}] [expr {$yl - 0.1}] $xl [expr {$yl + 0.1}]
    square via2 [expr {$xl - 0.6}] $yl 0.2
    square metal3 [expr {$xl - 0.6}] $yl $pad
    pin $drain [expr {$xl - 0.6}] $yl
    rect metal2 $xr [expr {$yr - 0.1}] [expr {$xr + 0.75}] [expr {$yr + 0.1}]
    square via2 [expr {$xr + 0.6}] $yr 0.2
    square metal3 [expr {$xr + 0.6}] $yr $pad
    pin $source [expr {$xr + 0.6}] $yr
    lassign [lindex $gates 0] xg yg
    set xg [expr {$cx + $xg}]; set yg [expr {$cy + $yg}]
    square via2 $xg $yg 0.2
    rect metal2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] [expr {$yg + 0.6}]
    rect metal3 [expr {$xg - 0.38}] [expr {$yg - 0.1}] [expr {$xg + 0.38}] [expr {$yg + 0.1}]
    pin $gate $xg $yg
    bulk_pin $bulk $ring $cx $cy
}

# Several fingers: drain stripes join on a Metal3 bar above the middle, source stripes on
# one below it, and the gate pads on a bar across the top.
proc draw_fingers {cell nets cx cy} {
    global cellinfo pad side
    lassign $cellinfo($cell) bbox ring vias labels
    lassign $nets drain gate source bulk
    set stripes {}
    set gates {}
    foreach via $vias {
        lassign $via x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} {
            lappend stripes $via
        } else {
            lappend gates [list [expr {$cx + ($x1 + $x2) / 2.0}] [expr {$cy + ($y1 + $y2) / 2.0}]]
        }
    }
    lassign [extent $stripes] sx1 sy1 sx2 sy2
    set middle [expr {$cy + ($sy1 + $sy2) / 2.0}]
    set high [expr {$middle + 0.25}]
    set low [expr {$middle - 0.25}]
    set drains {}
    set sources {}
    set index 0
    foreach via $stripes {
        lassign $via x1 y1 x2 y2
        set x [expr {$cx + ($x1 + $x2) / 2.0}]
        if {$index % 2} {
            square via2 $x $high 0.2
            lappend drains $x
        } else {
            square via2 $x $low 0.2
            lappend sources $x
        }
        incr index
    }
    set left [expr {$cx + ($sx1 + [lindex $stripes 0 2]) / 2.0 - 0.6}]
    set right [expr {$cx + ($sx2 + [lindex $stripes end 0]) / 2.0 + 0.6}]
    # Mirrored devices take the drain out on the right and the source on the left.
    if {$side > 0} {
        set drain_pin $left
        set source_pin $right
    } else {
        set drain_pin $right
        set source_pin $left
    }
    set ends [concat $drains $drain_pin]
    rect metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$high - 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$high + 0.1}]
    pin $drain $drain_pin $high
    set ends [concat $sources $source_pin]
    rect metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$low - 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$low + 0.1}]
    pin $source $source_pin $low
    foreach point $gates {
        lassign $point x y
        square via2 $x $y 0.2
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    }
    lassign [lindex $gates 0] xg1 yg
    lassign [lindex $gates end] xg2
    rect metal1 [expr {$xg1 - 0.215}] [expr {$yg - 0.105}] [expr {$xg2 + 0.215}] [expr {$yg + 0.105}]
    set xg [lindex $gates [expr {([llength $gates] - ($side > 0)) / 2}] 0]
    rect metal3 [expr {min($xg1, $xg) - 0.15}] [expr {$yg - 0.1}] [expr {max($xg2, $xg) + 0.15}] [expr {$yg + 0.1}]
    pin $gate $xg $yg
    bulk_pin $bulk $ring $cx $cy
}

# Resistor: the upper contact leaves straight up, the lower one on a Metal3 jog to the side.
# Its body sits on the substrate, which the NMOS rings tie to vss.
proc draw_resistor {cell nets cx cy} {
    global cellinfo pad side
    lassign $cellinfo($cell) bbox ring vias labels
    lassign $nets first second
    foreach {name point} $labels {
        lassign $point x y
        set x [expr {$cx + $x}]
        set y [expr {$cy + $y}]
        # The generator's own via1 already reaches Metal2 at each contact.
        if {$name eq "R1"} {
            square metal2 $x $y $pad
            stack $x $y 2 3
            square metal3 $x $y $pad
            pin $first $x $y
        } elseif {$name eq "R2"} {
            square metal2 $x $y $pad
            stack $x $y 2 3
            set jog [expr {$x + $side * 0.8}]
            rect metal3 [expr {min($x, $jog) - 0.19}] [expr {$y - 0.19}] [expr {max($x, $jog) + 0.19}] [expr {$y + 0.19}]
            pin $second $jog $y
        }
    }
}

# extent of a placed device around its origin, pins included
proc footprint {cell {side 1}} {
    global cellinfo
    lassign $cellinfo($cell) bbox ring
    lassign $bbox x1 y1 x2 y2
    # Both sides leave room for the bulk pin, so a mirrored device takes the same space.
    if {$ring eq {1e9 1e9 -1e9 -1e9}} {
        set half [expr {max(-$x1, $x2) + 1.0}]
    } else {
        set half [expr {max(-$x1 + 1.0, $x2 + 1.0, -[lindex $ring 0] + 0.8, [lindex $ring 2] + 0.8)}]
    }
    return [list $half $y1 $half $y2]
}

# floorplan
# Pairs of rows from the bottom up, each pair around the channel that both use. A name with
# :1 or :2 is one half of an input device.
# The latch's clock inverters sit at the ends of their rows. Their pins have no mirror, and
# near the middle their stubs coupled unequally into da and db (0.3 mV of trip point).
set groups {
    {
        {xtrm/xmb4a xtrm/xmb4b xtrm/xmb4c xtrm/xmb4d}
        {xtrm/xmb4e xtrm/xmb4f xtrm/xmb4g xtrm/xmb4h}
    }
    {
        {xtrm/xdfp xtrm/xn2p xtrm/xn2n xtrm/xdfn}
        {xtrm/xpsp xtrm/xp2p xtrm/xsgp1 xtrm/xsgp2 xtrm/xpcp xtrm/xscp1 xtrm/xscp2 xtrm/xhp
         xtrm/xhn xtrm/xscn2 xtrm/xscn1 xtrm/xpcn xtrm/xsgn2 xtrm/xsgn1 xtrm/xp2n xtrm/xpsn
         xtrm/xfp xtrm/xfr xtrm/xfn pmos_rest}
    }
    {
        {xtrm/xncp xtrm/xecp xtrm/xenp xtrm/xdcp xtrm/xedcp xtrm/xedfp xtrm/xna1 xtrm/xna2
         xtrm/xg1c xtrm/xnb2 xtrm/xnb1 xtrm/xedfn xtrm/xedcn xtrm/xdcn xtrm/xenn xtrm/xecn
         xtrm/xncn}
        {xtrm/xdl1 xtrm/xrp xtrm/xsb1 xtrm/xrt xtrm/xpa xtrm/xt xtrm/xpb xtrm/xmb3
         xtrm/xrn xtrm/xfl1}
    }
    {
        {xtrm/xdl2 xtrm/xfl2 xtrm/xkb1 xtrm/xkb2 xtrm/xfs xtrm/xma1
         xtrm/xma2 xtrm/xmb1 xtrm/xmb2 nmos_rest}
        {xtrm/xbap xtrm/xrap xtrm/xrf xtrm/xrs xtrm/xran xtrm/xban}
    }
    {
        {xtrm/xsap xpre/xrp xpre/xmt xpre/xrn xtrm/xsan}
        {xpre/xmn:2 xpre/xmp:2}
    }
    {
        {xpre/xmp:1 xpre/xmn:1}
        {xlat/xsp xlat/xr3 xlat/xm1 xlat/xmt xlat/xm2 xlat/xr4 xlat/xsn}
    }
    {
        {xlat/xi1/xmn xlat/xck/xmn xlat/xci/xmn xlat/xdn xlat/xi5/xmn xlat/xgd/xmna xlat/xr1
         xlat/xi3/xmn xlat/xm5 xlat/xms xlat/xm6 xlat/xi4/xmn xlat/xr2 xlat/xgd/xmnb
         xlat/xi6/xmn xlat/xcn xlat/xdi/xmn xlat/xdk/xmn xlat/xi2/xmn}
        {xlat/xi1/xmp xlat/xck/xmp xlat/xci/xmp xlat/xcp xlat/xi5/xmp xlat/xgd/xmpa
         xlat/xi3/xmp xlat/xm3 xlat/xm7 xlat/xm8 xlat/xm4 xlat/xi4/xmp xlat/xgd/xmpb
         xlat/xi6/xmp xlat/xdp xlat/xdi/xmp xlat/xdk/xmp xlat/xi2/xmp}
    }
}

# The trim loop's gates fill pairs of rows below the rest, NMOS under PMOS, in schematic
# order. Any other device that no row names joins the rows that hold nmos_rest or pmos_rest.
set named {}
foreach group $groups {
    foreach line $group {
        foreach entry $line {lappend named [lindex [split $entry :] 0]}
    }
}
set logic {sg13_lv_nmos {} sg13_lv_pmos {}}
set rest {sg13_lv_nmos {} sg13_lv_pmos {}}
dict for {name device} $devices {
    set model [lindex $device 0]
    if {$name in $named || ![dict exists $logic $model]} continue
    if {[string match xtrm/*/* $name]} {
        dict lappend logic $model $name
    } else {
        dict lappend rest $model $name
    }
}
set logic_groups {}
set nmos [dict get $logic sg13_lv_nmos]
set pmos [dict get $logic sg13_lv_pmos]
set size [expr {([llength $nmos] + 1) / 2}]
for {set start 0} {$start < [llength $nmos]} {incr start $size} {
    set stop [expr {$start + $size - 1}]
    lappend logic_groups [list [lrange $nmos $start $stop] [lrange $pmos $start $stop]]
}
set expanded {}
foreach group [concat $logic_groups $groups] {
    set lines {}
    foreach line $group {
        set entries {}
        foreach entry $line {
            switch $entry {
                nmos_rest {lappend entries {*}[dict get $rest sg13_lv_nmos]}
                pmos_rest {lappend entries {*}[dict get $rest sg13_lv_pmos]}
                default {
                    if {[dict exists $devices [lindex [split $entry :] 0]]} {
                        lappend entries $entry
                    } else {
                        puts "floorplan: $entry is not in the schematic"
                    }
                }
            }
        }
        lappend lines $entries
    }
    lappend expanded $lines
}
set groups $expanded

set rows {}
set row_channel {}
set channel 0
foreach group $groups {
    foreach line $group {
        lappend rows $line
        lappend row_channel $channel
    }
    incr channel
}

# devices whose channels are shielded
set shielded {xlat/xm5 xlat/xm1 xpre/xrp xtrm/xn2p}

# Wells of the quad, A B over B A. Each half sits in the well named here, and the two wells
# of one device meet on their column.
set quad_wells {
    xpre/xmp:1 wellp  xpre/xmn:1 welln
    xpre/xmn:2 welln  xpre/xmp:2 wellp
}

# capacitors, from the bottom up beside the rows
set capacitors {xtrm/xchp xtrm/xchn xtrm/xcap xtrm/xcan xtrm/xflc xtrm/xdlc}

# device cells first, then the top cell
set placed [dict create]
foreach line $rows {
    foreach entry $line {
        lassign [split $entry :] name half
        lassign [dict get $devices $name] model nets sizes
        set variant [expr {$half eq "" ? "" : "_pair"}]
        dict set cells $entry [device_cell $model $sizes $variant]
        dict set placed $name 1
    }
}
foreach name $capacitors {
    lassign [dict get $devices $name] model nets sizes
    dict set cells $name [device_cell $model $sizes]
    dict set placed $name 1
}
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} {error "device $name has no place in the floorplan"}
}

# Rows are laid out twice: a dry pass finds every pin, then the columns are chosen and the
# rows are drawn with their channels.
proc lay_row {line y {x 0.0} {spread 0.0}} {
    global devices cells quad_wells side wing
    set previous ""
    set count [llength $line]
    set index 0
    foreach entry $line {
        lassign [split $entry :] name half
        lassign [dict get $devices $name] model nets sizes
        if {$half ne ""} {lset nets 3 [dict get $quad_wells $entry]}
        set cell [dict get $cells $entry]
        # The right half of a row is drawn mirrored, so that a symmetric row wires symmetrically.
        set side [expr {2 * $index > $count - 1 ? -1 : 1}]
        set wing [expr {2 * $index > $count - 1 ? 1 : (2 * $index < $count - 1 ? -1 : 0)}]
        incr index
        lassign [footprint $cell $side] left bottom right top
        # Wells of different nets need 1.8 um between them (NW.b1).
        set bulk [lindex $nets end]
        if {$model eq "sg13_lv_pmos" && $previous ne "" && $previous ne $bulk} {
            set x [expr {$x + 1.4}]
        }
        set previous [expr {$model eq "sg13_lv_pmos" ? $bulk : ""}]
        set cx [expr {$x + $left + $wing * $spread / 2.0}]
        set cy [expr {$y - $bottom}]
        place $cell $cx $cy
        if {$model eq "rhigh"} {
            draw_resistor $cell $nets $cx $cy
        } elseif {$half ne "" || [dict get $sizes ng] > 1} {
            draw_fingers $cell $nets $cx $cy
        } else {
            draw_single $cell $nets $cx $cy
        }
        set x [expr {$cx - $wing * $spread / 2.0 + $right + 0.6}]
    }
    return $x
}

set drawing 0
set pins {}
set row 0
set widths {}
foreach line $rows {
    lappend widths [expr {[lay_row $line 0.0] - 0.6}]
    incr row
}

# Every row is centred on one axis, so that the mirrored halves of the differential blocks
# see mirrored wiring.
set axis [expr {[tcl::mathfunc::max {*}$widths] / 2.0}]
set row_start {}
foreach width $widths {lappend row_start [expr {$axis - $width / 2.0}]}
set moved {}
foreach item $pins {
    lset item 2 [expr {[lindex $item 2] + [lindex $row_start [lindex $item 0]]}]
    lappend moved $item
}
set pins $moved

# Stubs of the two rows of a pair that share an x order their nets' tracks. The halves of
# the upper row move apart by the first gap that leaves no loop in that order, which keeps
# a symmetric row symmetric.
proc below_pairs {lower upper} {
    set below [dict create]
    foreach a $lower {
        foreach b $upper {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.45} {
                dict set below [lindex $b 0] [lindex $a 0] 1
            }
        }
    }
    return $below
}

proc ordered {below} {
    set left [dict keys $below]
    while {[llength $left]} {
        set next {}
        foreach net $left {
            foreach other [dict keys [dict get $below $net]] {
                if {$other in $left} {lappend next $net; break}
            }
        }
        if {[llength $next] == [llength $left]} {return 0}
        set left $next
    }
    return 1
}

set row_offset {}
set row_spread [lrepeat [llength $rows] 0.0]
set row 0
foreach group $groups {
    lappend row_offset [lindex $row_start $row]
    if {[llength $group] == 2} {
        set lower {}
        set upper {}
        foreach item $pins {
            lassign $item pin_row net px py side_of
            if {$pin_row == $row} {lappend lower [list $net $px]}
            if {$pin_row == $row + 1} {lappend upper [list $net $px $side_of]}
        }
        set gap ""
        for {set step 0} {$step < 40 && $gap eq ""} {incr step} {
            set shifted {}
            foreach item $upper {
                lassign $item net px side_of
                lappend shifted [list $net [expr {$px + $side_of * $step * 0.05}]]
            }
            if {[ordered [below_pairs $lower $shifted]]} {set gap [expr {$step * 0.1}]}
        }
        if {$gap eq ""} {error "rows [expr {$row + 1}] and [expr {$row + 2}]: stubs cross in a loop"}
        lappend row_offset [lindex $row_start [expr {$row + 1}]]
        lset row_spread [expr {$row + 1}] $gap
        set moved {}
        foreach item $pins {
            if {[lindex $item 0] == $row + 1} {
                lset item 2 [expr {[lindex $item 2] + [lindex $item 4] * $gap / 2.0}]
            }
            lappend moved $item
        }
        set pins $moved
    }
    incr row [llength $group]
}
set right_edge 0.0
foreach start $row_offset width $widths spread $row_spread {
    set right_edge [expr {max($right_edge, $start + $width + $spread / 2.0)}]
}

# columns
# A net in more than one channel, on a capacitor or at a port gets a Metal5 column. The
# capacitor nets and vss take fixed columns at the right edge, next to the capacitors. Every
# other column takes the free place that adds the least track, clear of the stubs in its
# channels and of the columns that share its channels.
set netchannels [dict create]
set netx [dict create]
set channelx [dict create]
foreach item $pins {
    lassign $item pin_row net px
    set channel [lindex $row_channel $pin_row]
    dict set netchannels $net $channel 1
    dict lappend netx $net $px
    dict lappend channelx $channel $px
}
set fixed {}
foreach name $capacitors {
    set net [lindex [dict get $devices $name] 1 0]
    if {$net ni $fixed} {lappend fixed $net}
}
lappend fixed vss
set column [dict create]
set index 0
foreach net $fixed {
    dict set column $net [expr {$right_edge + 1.0 + $index * 1.0}]
    incr index
}
set cap_x [expr {$right_edge + 1.0 + $index * 1.0 + 2.0}]

set wanted {}
dict for {net channels} $netchannels {
    if {$net in $fixed} continue
    if {[dict size $channels] > 1 || $net in $ports} {
        set used [lsort -integer [dict keys $channels]]
        lappend wanted [list $net [expr {[lindex $used end] - [lindex $used 0]}] [lindex $used 0] [lindex $used end]]
    }
}
proc column_clear {net x low high} {
    global netchannels channelx taken
    foreach channel [dict keys [dict get $netchannels $net]] {
        foreach px [dict get $channelx $channel] {
            if {abs($px - $x) < 0.56} {return 0}
        }
    }
    foreach other $taken {
        lassign $other ox olow ohigh
        if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < 0.6} {return 0}
    }
    return 1
}

# A net whose pins mirror another's about the axis takes the mirrored column.
set mirrored [dict create]
foreach item $wanted {
    set net [lindex $item 0]
    set xs [lsort -real [dict get $netx $net]]
    foreach other $wanted {
        set partner [lindex $other 0]
        set others [lsort -real [dict get $netx $partner]]
        if {$partner eq $net || [llength $others] != [llength $xs]} continue
        set same 1
        foreach a [lsort -real [lmap x $xs {expr {2 * $axis - $x}}]] b $others {
            if {abs($a - $b) > 0.02} {set same 0; break}
        }
        if {$same} {dict set mirrored $net $partner}
    }
}

set taken {}
# da and db choose first, so that their columns land next to their pins.
set order {}
foreach item [lsort -integer -index 1 [lsort -index 0 $wanted]] {
    if {[lindex $item 0] in {xlat/da xlat/db}} {set order [linsert $order 0 $item]} else {lappend order $item}
}
foreach item $order {
    lassign $item net reach_channels low high
    if {[dict exists $column $net]} continue
    set partner ""
    if {[dict exists $mirrored $net]} {set partner [dict get $mirrored $net]}
    set xs [lsort -real [dict get $netx $net]]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    # A column costs the track that it adds beyond each channel's own pins.
    set spans {}
    foreach channel [dict keys [dict get $netchannels $net]] {
        set here {}
        foreach pin $pins {
            lassign $pin pin_row pin_net px
            if {$pin_net eq $net && [lindex $row_channel $pin_row] == $channel} {lappend here $px}
        }
        lappend spans [list [tcl::mathfunc::min {*}$here] [tcl::mathfunc::max {*}$here]]
    }
    set candidates {}
    for {set x 1.0} {$x < $right_edge - 1.0} {set x [expr {$x + 0.3}]} {
        set cost 0.0
        foreach span $spans {
            lassign $span lo hi
            set cost [expr {$cost + max(0.0, $x - $hi) + max(0.0, $lo - $x)}]
        }
        lappend candidates [list $x [expr {round($cost * 10)}] [expr {abs($x - $middle)}]]
    }
    set found ""
    foreach candidate [lsort -integer -index 1 [lsort -real -index 2 $candidates]] {
        set x [lindex $candidate 0]
        if {![column_clear $net $x $low $high]} continue
        if {$partner ne ""} {
            set mirror [expr {2 * $axis - $x}]
            if {abs($mirror - $x) < 0.6 || ![column_clear $partner $mirror $low $high]} continue
        }
        set found $x
        break
    }
    if {$found eq ""} {error "no free column for $net"}
    dict set column $net $found
    lappend taken [list $found $low $high]
    if {$partner ne ""} {
        dict set column $partner [expr {2 * $axis - $found}]
        lappend taken [list [expr {2 * $axis - $found}] $low $high]
    }
}

# channel tracks
# Tracks are packed from the left, and nets whose spans do not meet share a track. A net
# takes a track only above the nets that it must clear.
set tracks [dict create]
set channel_size {}
for {set channel 0} {$channel < [llength $groups]} {incr channel} {
    set spans [dict create]
    set lower {}
    set upper {}
    foreach item $pins {
        lassign $item pin_row net px
        if {[lindex $row_channel $pin_row] != $channel} continue
        if {$pin_row > 0 && [lindex $row_channel [expr {$pin_row - 1}]] == $channel} {
            lappend upper [list $net $px]
        } else {
            lappend lower [list $net $px]
        }
        if {![dict exists $spans $net]} {
            set lo $px
            set hi $px
            if {[dict exists $column $net]} {
                set lo [expr {min($lo, [dict get $column $net])}]
                set hi [expr {max($hi, [dict get $column $net])}]
            }
            dict set spans $net [list $lo $hi]
        }
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
    }
    set below [below_pairs $lower $upper]

    # A net whose pins mirror another net's about the axis shares its track, so that the
    # two halves of a differential block get the same wiring.
    set netpins [dict create]
    foreach item [concat $lower $upper] {dict lappend netpins {*}$item}
    set partner [dict create]
    dict for {net xs} $netpins {
        set xs [lsort -real $xs]
        set mirror {}
        foreach x $xs {lappend mirror [expr {2 * $axis - $x}]}
        set mirror [lsort -real $mirror]
        dict for {other others} $netpins {
            if {$other eq $net || [llength $others] != [llength $xs]} continue
            set same 1
            foreach a $mirror b [lsort -real $others] {
                if {abs($a - $b) > 0.02} {set same 0; break}
            }
            if {$same} {dict set partner $net $other}
        }
    }
    set units {}
    set grouped {}
    foreach net [lsort [dict keys $spans]] {
        if {$net in $grouped} continue
        lassign [dict get $spans $net] lo hi
        set members [list $net]
        if {[dict exists $partner $net]} {
            set other [dict get $partner $net]
            lassign [dict get $spans $other] olo ohi
            if {($hi + 0.9 < $olo || $ohi + 0.9 < $lo) && abs($lo + $ohi - 2 * $axis) < 0.1} {
                lappend members $other
            }
        }
        lappend grouped {*}$members
        set first 1e9
        foreach member $members {set first [expr {min($first, [lindex [dict get $spans $member] 0])}]}
        lappend units [list $first $members]
    }
    set units [lsort -real -index 0 $units]

    # In the latch and preamplifier channels, the track of a net without a mirror runs
    # symmetric about the axis. Otherwise it crosses one column of a mirrored pair and not
    # the other, and a few aF of difference on da and db shift the trip point.
    set differential 0
    foreach line [lindex $groups $channel] {
        foreach entry $line {
            if {[string match xlat/* $entry] || [string match xpre/* $entry]} {set differential 1}
        }
    }
    if {$differential} {
        set xs [dict get $channelx $channel]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        foreach unit $units {
            set members [lindex $unit 1]
            set net [lindex $members 0]
            if {[llength $members] > 1 || [dict exists $partner $net]} continue
            lassign [dict get $spans $net] lo hi
            set lo [expr {min($lo, max($left, 2 * $axis - $hi))}]
            set hi [expr {max($hi, min($right, 2 * $axis - $lo))}]
            dict set spans $net [list $lo $hi]
        }
    }
    set slot 0
    while {[llength $units]} {
        set occupied {}
        set left {}
        set placed_now {}
        foreach unit $units {
            set members [lindex $unit 1]
            set ready 1
            foreach member $members {
                lassign [dict get $spans $member] lo hi
                set lo [expr {$lo - 0.3}]
                set hi [expr {max($hi + 0.3, $lo + 0.8)}]
                foreach taken_span $occupied {
                    lassign $taken_span olo ohi
                    if {$lo < $ohi + 0.6 && $olo < $hi + 0.6} {set ready 0}
                }
                if {[dict exists $below $member]} {
                    foreach other [dict keys [dict get $below $member]] {
                        if {![dict exists $tracks $channel $other] || $other in $placed_now} {set ready 0}
                    }
                }
            }
            if {$ready} {
                foreach member $members {
                    lassign [dict get $spans $member] lo hi
                    set lo [expr {$lo - 0.3}]
                    set hi [expr {max($hi + 0.3, $lo + 0.8)}]
                    dict set tracks $channel $member [list $slot $lo $hi]
                    lappend occupied [list $lo $hi]
                    lappend placed_now $member
                }
            } else {
                lappend left $unit
            }
        }
        if {![llength $placed_now]} {error "channel $channel: stubs cross in a cycle"}
        set units $left
        incr slot
    }
    lappend channel_size $slot
}

# Channels of the comparator's fast differential nets get a vss track between every two
# signal tracks. Their halves cannot always share tracks, and a dynamic latch turns a
# femtofarad of unequal coupling into millivolts of offset.
set channel_step {}
for {set channel 0} {$channel < [llength $groups]} {incr channel} {
    set step 1
    foreach line [lindex $groups $channel] {
        foreach entry $line {
            if {$entry in $shielded} {set step 2}
        }
    }
    lappend channel_step $step
}

# rows
# The lower row of a pair reaches its channel upwards, the upper row downwards.
load comparator
box values 0 0 0 0
set drawing 1
set pins {}
set channel_y {}
set y 0.0
set row 0
foreach group $groups {
    set channel [llength $channel_y]
    set base 0.0
    foreach line $group {
        set height 0.0
        foreach entry $line {
            lassign [footprint [dict get $cells $entry]] left bottom right top
            set height [expr {max($height, $top - $bottom)}]
        }
        lay_row $line $y [lindex $row_offset $row] [lindex $row_spread $row]
        incr row
        if {$base == 0.0} {
            set base [expr {$y + $height + 1.2}]
            lappend channel_y $base
            set y [expr {$base + [lindex $channel_size $channel] * [lindex $channel_step $channel] * $pitch + 1.0}]
        } else {
            set y [expr {$y + $height}]
        }
    }
    set y [expr {$y + 2.0}]
}
set top_edge $y

# stubs from every pin to its track
# Two stubs of one net that nearly meet on their track share one via and are bridged.
set landed [dict create]
foreach item $pins {
    lassign $item pin_row net px py
    set channel [lindex $row_channel $pin_row]
    set ty [expr {[lindex $channel_y $channel] + [lindex [dict get $tracks $channel $net] 0] * [lindex $channel_step $channel] * $pitch}]
    rect metal4 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $ty) + 0.15}]
    set near ""
    if {[dict exists $landed $channel,$net]} {
        foreach x [dict get $landed $channel,$net] {
            if {abs($x - $px) < 0.45} {set near $x}
        }
    }
    if {$near eq ""} {
        square via3 $px $ty 0.2
        dict lappend landed $channel,$net $px
    } else {
        rect metal4 [expr {min($px, $near) - 0.1}] [expr {$ty - 0.15}] [expr {max($px, $near) + 0.1}] [expr {$ty + 0.15}]
    }
}

# tracks, and the drops from each track to its column
set reach [dict create]
dict for {channel nets} $tracks {
    dict for {net track} $nets {
        lassign $track slot lo hi
        set ty [expr {[lindex $channel_y $channel] + $slot * [lindex $channel_step $channel] * $pitch}]
        rect metal3 $lo [expr {$ty - 0.1}] $hi [expr {$ty + 0.1}]
        if {[dict exists $column $net]} {
            set cx [dict get $column $net]
            square via3 $cx $ty 0.2
            square metal4 $cx $ty $pad
            square via4 $cx $ty 0.2
            dict lappend reach $net $ty
        }
    }
}

# shields
set vss_x [dict get $column vss]
for {set channel 0} {$channel < [llength $groups]} {incr channel} {
    if {[lindex $channel_step $channel] == 1} continue
    set lo 1e9
    dict for {net track} [dict get $tracks $channel] {set lo [expr {min($lo, [lindex $track 1])}]}
    set base [lindex $channel_y $channel]
    set count [lindex $channel_size $channel]
    rect metal4 [expr {$vss_x - $pad / 2}] [expr {$base - $pad / 2}] [expr {$vss_x + $pad / 2}] [expr {$base + 2 * ($count - 1) * $pitch + $pad / 2}]
    for {set slot 0} {$slot < $count - 1} {incr slot} {
        set ty [expr {$base + (2 * $slot + 1) * $pitch}]
        rect metal3 $lo [expr {$ty - 0.1}] [expr {$vss_x + 0.3}] [expr {$ty + 0.1}]
        square via3 $vss_x $ty 0.2
        square via4 $vss_x $ty 0.2
        dict lappend reach vss $ty
    }
}

# capacitors
# Each top plate reaches its column on TopMetal1. Every bottom plate is vss, on a Metal5
# strap to the vss column.
set y 0.0
foreach name $capacitors {
    lassign [dict get $devices $name] model nets sizes
    lassign $nets plate bottom_net
    set cell [dict get $cells $name]
    lassign [lindex $cellinfo($cell) 0] x1 y1 x2 y2
    set cx [expr {$cap_x - $x1}]
    set cy [expr {$y - $y1}]
    place $cell $cx $cy
    set tx [dict get $column $plate]
    rect metal6 [expr {$tx - 0.82}] [expr {$cy - 0.82}] [expr {$cx + 1.0}] [expr {$cy + 0.82}]
    square via5 $tx $cy 0.62
    dict lappend reach $plate $cy
    set vx [dict get $column $bottom_net]
    set sy [expr {$cy + $y1 + 1.0}]
    rect metal5 [expr {$vx - 0.19}] [expr {$sy - 0.19}] [expr {$cx + $x1 + 1.0}] [expr {$sy + 0.19}]
    dict lappend reach $bottom_net $sy
    set y [expr {$cy + $y2 + 4.0}]
}
set top_edge [expr {max($top_edge, $y)}]

# columns and port labels
dict for {net x} $column {
    set points [lsort -real [dict get $reach $net]]
    set lo [expr {[lindex $points 0] - 0.15}]
    set hi [expr {max([lindex $points end] + 0.15, $lo + 1.0)}]
    rect metal5 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}
set index 1
foreach net $ports {
    set x [dict get $column $net]
    set y [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.2}]
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal5
    port make $index
    incr index
}

select top cell
puts "comparator: [box values]"
save comparator
gds write comparator_raw.gds
quit -noprompt
