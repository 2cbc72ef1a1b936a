set grid 0.6
set gap 0.5
set wmax 4.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a via with landing pads that meet the endcap and area rules on both metals
proc via {level x y} {
    set lower [lindex {metal1 metal2 metal3 metal4 metal5} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4 metal5 metal6} [expr {$level - 1}]]
    square $lower $x $y 0.19
    square $upper $x $y 0.19
    square via$level $x $y 0.13
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a kit device from its generator, lower-left corner at x y; returns its terminals and box in um
proc device {kind name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    set bbox [box values]
    set child [instance list celldef $name]
    writeall force $child
    set handle [open $child.mag]
    set text [read $handle]
    close $handle
    set section ""
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set minx 1e9; set miny 1e9
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {$section ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set minx [expr {min($minx, $a)}]
            set miny [expr {min($miny, $b)}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> a b c d label]} {
            dict set found $label [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
    }
    set dx [expr {[lindex $bbox 0] - $minx * $scale}]
    set dy [expr {[lindex $bbox 1] - $miny * $scale}]
    set result [dict create bbox $bbox]
    dict for {label point} $found {
        dict set result $label [list [expr {$dx + [lindex $point 0] * $scale}] [expr {$dy + [lindex $point 1] * $scale}]]
    }
    return $result
}

# A slice is a column of the row: NMOS devices along the bottom with their gate contacts facing channel A
# under them, PMOS devices above in a well of their own supply with gates facing channel C over them, and
# channel B between the rows for drains and sources. A terminal reaches its net's metal2 track through a
# metal1 stub, and a net in more than one channel is joined by a metal3 riser at the slice's right. Global
# nets have one track along the whole row. Taps sit on rails under channel A and over channel C.

# a device wider than wmax is drawn as equal parallel pieces, which LVS merges again
proc pieces {devices} {
    global wmax
    set result {}
    foreach device $devices {
        lassign $device name kind w l terminals
        set count [expr {int(ceil($w / $wmax - 1e-9))}]
        for {set k 0} {$k < $count} {incr k} {
            lappend result [list ${name}_$k $kind [expr {$w / $count}] $l $terminals]
        }
    }
    return $result
}

proc channels {devices} {
    set nets [dict create A {} B {} C {}]
    foreach device $devices {
        lassign $device name kind w l terminals
        foreach {terminal net} $terminals {
            if {$terminal eq "G"} {
                set channel [expr {$kind eq "nmos" ? "A" : "C"}]
            } else {
                set channel B
            }
            if {[lsearch [dict get $nets $channel] $net] < 0} { dict lappend nets $channel $net }
        }
    }
    return $nets
}

# a switching net: the control lines and the nodes of the cell's own logic
proc switching {net} {
    return [regexp {^((wr|p|n)[0-9]*|wrb|bc|x1|x2|clr|dump)$} $net]
}

# quiet tracks from the memory gate outwards: its own drain loop first, q last
proc quiet_rank {a b} {
    set rank {g m rc a q}
    set i [lsearch $rank $a]
    set j [lsearch $rank $b]
    if {$i < 0} { set i 99 }
    if {$j < 0} { set j 99 }
    return [expr {$i - $j}]
}

# riser columns from the left: quiet nets, the supplies, then switching nets, so the memory gate's riser,
# which runs up past channel C to its capacitor, has no control line beside it
proc riser_order {nets} {
    set quiet {}
    set supplies {}
    set loud {}
    foreach net $nets {
        if {[switching $net]} {
            lappend loud $net
        } elseif {$net in {vssa vdda vddd vssd}} {
            lappend supplies $net
        } else {
            lappend quiet $net
        }
    }
    return [concat $quiet $supplies $loud]
}

# the slice's own nets of a channel, switching and quiet apart, quiet from the memory gate outwards
proc locals {devices globals channel} {
    set list [dict get $globals $channel]
    set quiet {}
    set loud {}
    foreach net [dict get [channels $devices] $channel] {
        if {[lsearch $list $net] >= 0} { continue }
        if {[switching $net]} { lappend loud $net } else { lappend quiet $net }
    }
    return [list [lsort -command quiet_rank $quiet] $loud]
}

# Switching and quiet nets keep two empty ("spare") tracks apart, in channel A with a vssa shield between
# them, because there the switching tracks run on to their risers under the quiet devices. The NMOS devices
# with quiet gates sit
# at the right end of the row, so no control line's stub crosses a memory gate's track or the cascode loop's.
# In channel B the quiet nets take the tracks nearest the NMOS row, below the globals, padded to the same
# count in every slice, so the stubs from q and the memory gate that leave one switch run side by side only a
# short way.
proc ordered {devices globals} {
    global quiet_slots loud_slots
    set order [dict create]
    foreach channel {A B C} {
        set list [dict get $globals $channel]
        lassign [locals $devices $globals $channel] quiet loud
        if {$channel eq "A"} {
            while {[llength $loud] < $loud_slots} { lappend loud spare }
            set list [lsearch -all -inline -not $list shield0]
            dict set order $channel [concat $list $loud spare shield0 spare $quiet]
        } elseif {$channel eq "B"} {
            while {[llength $quiet] < $quiet_slots} { lappend quiet spare }
            dict set order $channel [concat $quiet $list spare spare $loud]
        } elseif {[llength $quiet] == 0 || [llength $loud] == 0} {
            dict set order $channel [concat $list $loud $quiet]
        } else {
            dict set order $channel [concat $list $loud spare spare $quiet]
        }
    }
    return $order
}

# heights shared by every slice, from the largest of each
proc frame {slices globals} {
    global grid
    set count [dict create A 0 B 0 C 0]
    set tallest [dict create n 0 p 0]
    foreach devices $slices {
        set order [ordered $devices $globals]
        foreach channel {A B C} {
            dict set count $channel [expr {max([dict get $count $channel], [llength [dict get $order $channel]])}]
        }
        foreach device [pieces $devices] {
            lassign $device name kind w l
            set row [string index $kind 0]
            dict set tallest $row [expr {max([dict get $tallest $row], $w + 0.8)}]
        }
    }
    set frame [dict create ptap 0.4 A 1.2]
    set y [expr {1.2 + $grid * [dict get $count A]}]
    dict set frame nrow [expr {$y + 0.2}]
    set y [expr {$y + 1.0 + [dict get $tallest n]}]
    dict set frame B $y
    set y [expr {$y + $grid * [dict get $count B]}]
    dict set frame prow [expr {$y + 0.6}]
    set y [expr {$y + 1.6 + [dict get $tallest p]}]
    dict set frame C $y
    set y [expr {$y + $grid * [dict get $count C]}]
    dict set frame ntap [expr {$y + 0.4}]
    dict set frame top [expr {$y + 1.4}]
    return $frame
}

proc track_y {frame order channel net} {
    global grid
    set index [lsearch [dict get $order $channel] $net]
    return [expr {[dict get $frame $channel] + $grid * $index}]
}

# one slice with its left edge at x0; returns its right edge
proc slice {prefix x0 devices caps frame order ports} {
    global grid gap
    set stubs [dict create]
    set wells [dict create]

    # rows
    set x [expr {$x0 + 0.8}]
    set placed [dict create]
    foreach device [pieces $devices] {
        lassign $device name kind w l terminals
        if {$kind ne "nmos"} { continue }
        set t [device sg13_lv_nmos $prefix$name $x [dict get $frame nrow] w $w l $l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
        dict set placed $name [list A $t $terminals]
        set x [expr {[lindex [dict get $t bbox] 2] + $gap}]
    }
    # the PMOS row starts where the NMOS row ends, so drain and source stubs of the two rows never share a column
    set right $x
    set x [expr {$x + 1.2}]
    foreach group {vdda vddd} {
        set left $x
        foreach device [pieces $devices] {
            lassign $device name kind w l terminals
            if {$kind ne "pmos" || [dict get $terminals B] ne $group} { continue }
            set t [device sg13_lv_pmos $prefix$name $x [dict get $frame prow] w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            dict set placed $name [list C $t $terminals]
            set x [expr {[lindex [dict get $t bbox] 2] + $gap}]
        }
        if {$x > $left} {
            dict set wells $group [list [expr {$left - 0.7}] [expr {$x - $gap + 0.7}]]
            set x [expr {$x + 5.0}]
        }
    }
    set right [expr {max($right, $x)}]

    # stubs
    dict for {name entry} $placed {
        lassign $entry gate_channel t terminals
        foreach {terminal net} $terminals {
            if {$terminal eq "B"} { continue }
            set channel [expr {$terminal eq "G" ? $gate_channel : "B"}]
            lassign [dict get $t $terminal] tx ty
            set y [track_y $frame $order $channel $net]
            if {$y < $ty} {
                rect metal1 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] $ty
            } else {
                rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$y + 0.1}]
            }
            via 1 $tx $y
            dict lappend stubs $channel,$net $tx
        }
    }

    # risers for nets in more than one channel, and for the supplies to their taps
    set column [expr {$right + 0.2}]
    set risers [dict create]
    set taps [dict create vssa [dict get $frame ptap] vdda [dict get $frame ntap] vddd [expr {[dict get $frame ntap] + 0.8}]]
    set nets {}
    dict for {key xs} $stubs { lappend nets [lindex [split $key ,] 1] }
    foreach net [riser_order [lsort -unique $nets]] {
        set ys {}
        foreach channel {A B C} {
            if {[dict exists $stubs $channel,$net]} { lappend ys [track_y $frame $order $channel $net] }
        }
        set tap [expr {[dict exists $taps $net] && ($net ne "vdda" && $net ne "vddd" || [dict exists $wells $net])}]
        if {[llength $ys] < 2 && !$tap} { continue }
        foreach y $ys { via 2 $column $y }
        if {$tap} {
            set rail [dict get $taps $net]
            lappend ys $rail
            via 1 $column $rail
            via 2 $column $rail
        }
        rect metal3 [expr {$column - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] [expr {$column + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
        foreach channel {A B C} {
            if {[dict exists $stubs $channel,$net]} { dict lappend stubs $channel,$net $column }
        }
        dict set risers $net [list $column [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        set column [expr {$column + $grid}]
    }

    # local tracks, those of the slice's ports from its left edge, where their labels go
    dict for {key xs} $stubs {
        lassign [split $key ,] channel net
        set y [track_y $frame $order $channel $net]
        if {$net in $ports} { lappend xs [expr {$x0 + 0.5}] }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.13}]
    }

    # wells with their taps; the substrate rail runs along the row
    set ntap [dict get $frame ntap]
    dict for {group span} $wells {
        lassign $span left right_edge
        set rail [dict get $taps $group]
        rect nwell $left [expr {[dict get $frame prow] - 0.4}] $right_edge [expr {$rail + 0.6}]
        rect ntap [expr {$left + 0.3}] [expr {$rail - 0.2}] [expr {$right_edge - 0.3}] [expr {$rail + 0.2}]
        rect ntapc [expr {$left + 0.4}] [expr {$rail - 0.1}] [expr {$right_edge - 0.4}] [expr {$rail + 0.1}]
        rect metal1 [expr {$left + 0.35}] [expr {$rail - 0.15}] [expr {$column}] [expr {$rail + 0.15}]
    }
    # capacitors over the slice: the bottom plate through metal4 to its riser, the top plate through
    # metal6, a metal5 island and metal4 to its own
    set y [expr {[dict get $frame top] + 0.6}]
    foreach cap $caps {
        lassign $cap name w l top_net bottom_net
        set t [device cap_cmim $prefix$name [expr {$x0 + 0.8}] $y w $w l $l]
        lassign [dict get $t bbox] cx1 cy1 cx2 cy2
        lassign [dict get $risers $bottom_net] cb low high
        set yb [expr {$cy1 + 0.6}]
        rect metal3 [expr {$cb - 0.13}] $high [expr {$cb + 0.13}] $yb
        via 3 $cb $yb
        rect metal4 [expr {$cx2 - 0.8}] [expr {$yb - 0.2}] $cb [expr {$yb + 0.2}]
        via 4 [expr {$cx2 - 0.8}] $yb
        lassign [dict get $risers $top_net] ct low high
        set yt [expr {($cy1 + $cy2) / 2}]
        set island [expr {$cx2 + 1.2}]
        rect metal3 [expr {$ct - 0.13}] $high [expr {$ct + 0.13}] $yt
        via 3 $ct $yt
        rect metal6 [expr {$cx1 + 0.8}] [expr {$cy1 + 0.8}] [expr {$cx2 - 0.8}] [expr {$cy2 - 0.8}]
        rect metal6 [expr {$cx2 - 2.0}] [expr {$yt - 1.0}] $island [expr {$yt + 1.0}]
        square metal6 $island $yt 0.9
        square via5 $island $yt 0.45
        rect metal4 $island [expr {$yt - 0.2}] $ct [expr {$yt + 0.2}]
        via 4 $island $yt
        set y [expr {$cy2 + 0.8}]
    }
    return [list $column $y]
}

# the slices, as in the cell, steer, dump and dummy schematics: name, kind, W, L (um), terminals
# the bus and both summing nodes each run between two vssa shields three tracks away, so they couple to no
# other row-long line, sump and sumn see the same neighbours in every slice, and the wide spacing keeps
# their capacitance low; the digital supplies lie between vdda and a shield, away from the quiet tracks
set globals {
    A {clr shield0}
    B {vssa vdda spare spare vddd vssd spare spare shield4 spare spare bus spare spare shield1 spare spare sump spare spare shield2 spare spare sumn spare spare shield3}
    C {vbp ibcas spare spare clr}
}
set shields {A shield0 B shield4 B shield1 B shield2 B shield3}
set cell {
    {mj pmos 8 1 {G vbp D a S vdda B vdda}}
    {mjc pmos 16 0.5 {G ibcas D q S a B vdda}}
    {ml pmos 1 1 {G vbp D rc S vdda B vdda}}
    {mip pmos 0.6 0.13 {G wr D wrb S vddd B vddd}}
    {mnp1 pmos 0.6 0.13 {G p D x1 S vddd B vddd}}
    {mnp2 pmos 0.6 0.13 {G n D x2 S x1 B vddd}}
    {mnp3 pmos 0.6 0.13 {G clr D bc S x2 B vddd}}
    {min nmos 0.3 0.13 {G wr D wrb S vssd B vssa}}
    {mnn1 nmos 0.3 0.13 {G p D bc S vssd B vssa}}
    {mnn2 nmos 0.3 0.13 {G n D bc S vssd B vssa}}
    {mnn3 nmos 0.3 0.13 {G clr D bc S vssd B vssa}}
    {mb nmos 2 0.3 {G bc D bus S q B vssa}}
    {mp nmos 2 0.3 {G p D q S sump B vssa}}
    {mn nmos 2 0.3 {G n D q S sumn B vssa}}
    {ms1 nmos 1 0.3 {G wr D q S g B vssa}}
    {msd nmos 0.5 0.3 {G wrb D g S g B vssa}}
    {mc nmos 0.3 0.3 {G clr D q S g B vssa}}
    {mmc nmos 8 0.3 {G rc D q S m B vssa}}
    {mm nmos 4 0.3 {G g D m S vssa B vssa}}
    {ma nmos 12 1 {G m D rc S vssa B vssa}}
}
set cell_caps {{cg 10 10 g vssa}}
set dump {
    {mj pmos 8 1 {G vbp D a S vdda B vdda}}
    {mjc pmos 16 0.5 {G ibcas D q S a B vdda}}
    {mpc pmos 1 1 {G ibcas D ibcas S vdda B vdda}}
    {mpr pmos 1 1 {G ibcas D vbnc S vdda B vdda}}
    {mmc nmos 8 0.3 {G vbnc D q S m B vssa}}
    {mm nmos 4 0.3 {G q D m S vssa B vssa}}
    {mb nmos 2 0.3 {G dump D bus S q B vssa}}
    {mrc nmos 4 0.3 {G vbnc D vbnc S t B vssa}}
    {mra nmos 24 1 {G t D t S vssa B vssa}}
}
set dump_caps {{cpc 25 25 ibcas vdda} {cnc 25 25 vbnc vssa}}
set dummy {
    {mjc pmos 16 0.5 {G vdda D q S vdda B vdda}}
    {mb nmos 2 0.3 {G vssa D bus S q B vssa}}
    {mmc nmos 8 0.3 {G vssa D q S vssa B vssa}}
}

proc renamed {devices k} {
    set result {}
    foreach device $devices {
        set terminals {}
        foreach {terminal net} [lindex $device 4] {
            if {$net in {wr p n}} { set net $net$k }
            lappend terminals $terminal $net
        }
        lappend result [lreplace $device 4 4 $terminals]
    }
    return $result
}

# the row: dummy, sixteen slices, the dump, dummy
load dowtap_array
set quiet_slots 0
set loud_slots 0
foreach devices [list $cell $dump $dummy] {
    set quiet_slots [expr {max($quiet_slots, [llength [lindex [locals $devices $globals B] 0]])}]
    set loud_slots [expr {max($loud_slots, [llength [lindex [locals $devices $globals A] 1]])}]
}
set frame [frame [list $cell $dump $dummy] $globals]
set order [ordered $cell $globals]
set x 0
set edges {}

lassign [slice dl_ $x $dummy {} $frame [ordered $dummy $globals] {}] x
for {set k 0} {$k < 16} {incr k} {
    set devices [renamed $cell $k]
    set korder [ordered $devices $globals]
    set left [expr {$x + 0.6}]
    lassign [slice c${k}_ $left $devices $cell_caps $frame $korder [list wr$k p$k n$k]] x
    foreach net {wr p n} {
        set y [track_y $frame $korder A $net$k]
        pin $net$k metal2 [expr {$left + 0.25}] [expr {$y - 0.13}] [expr {$left + 0.75}] [expr {$y + 0.13}]
    }
}
set left [expr {$x + 0.6}]
set korder [ordered $dump $globals]
lassign [slice d_ $left $dump $dump_caps $frame $korder {dump}] x
set y [track_y $frame $korder A dump]
pin dump metal2 [expr {$left + 0.25}] [expr {$y - 0.13}] [expr {$left + 0.75}] [expr {$y + 0.13}]
lassign [slice dr_ [expr {$x + 0.6}] $dummy {} $frame [ordered $dummy $globals] {}] x

# row-long tracks, the substrate rail, and the row's ports at its left end
dict for {channel nets} $globals {
    foreach net $nets {
        if {$net eq "spare"} { continue }
        set y [track_y $frame $order $channel $net]
        rect metal2 -0.5 [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    }
}

# shields joined to the vssa track past both ends of the row
set low [track_y $frame $order A shield0]
set high [track_y $frame $order B [lindex $shields end]]
foreach column [list -1.3 [expr {$x + 0.8}]] {
    foreach {channel net} [concat B vssa $shields] {
        set y [track_y $frame $order $channel $net]
        rect metal2 [expr {min($column - 0.3, -0.5)}] [expr {$y - 0.13}] [expr {max($column + 0.3, $x)}] [expr {$y + 0.13}]
        via 2 $column $y
    }
    rect metal3 [expr {$column - 0.13}] [expr {$low - 0.13}] [expr {$column + 0.13}] [expr {$high + 0.13}]
}
set y [dict get $frame ptap]
rect ptap -0.5 [expr {$y - 0.25}] $x [expr {$y + 0.25}]
rect ptapc -0.4 [expr {$y - 0.15}] [expr {$x - 0.1}] [expr {$y + 0.15}]
rect metal1 -0.45 [expr {$y - 0.2}] [expr {$x - 0.05}] [expr {$y + 0.2}]
foreach {channel net} {B vssa B vssd B vdda B vddd B bus B sump B sumn A clr C vbp C ibcas} {
    set y [track_y $frame $order $channel $net]
    pin $net metal2 -0.5 [expr {$y - 0.13}] -0.2 [expr {$y + 0.13}]
}
save dowtap_array
writeall force
quit -noprompt
