# Delay stage drawn from the kit's device generators, run by magic -dnull

units microns

# Row frame (um)
# Every cell of the row shares these heights, so cells abut on their rails and tracks.
# NMOS gate pads face up and PMOS gate pads face down, into a channel of metal3 tracks.
# PMOS terminals drop to the tracks on metal2, NMOS terminals climb to them on metal4,
# so the two rows never compete for a column.
set vss_y -0.3
set n_pad 2.2
set track_y0 3.2
set track_pitch 0.5
set tracks 14
set p_pad [expr {$track_y0 + $track_pitch * ($tracks - 1) + 0.6}]
set vdd_y [expr {$p_pad + 0.4 + 2.4 + 0.7}]
set column_gap 0.43

proc snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc track_y {index} {
    global track_y0 track_pitch
    return [expr {$track_y0 + $track_pitch * $index}]
}

# Cell state
proc begin_cell {name track_map} {
    global cell_name net_track net_span device_info
    load $name -silent
    select top cell
    erase *
    set cell_name $name
    array unset net_track
    array unset net_span
    array set net_track $track_map
}

proc span {net x} {
    global net_span
    if {[info exists net_span($net)]} {
        lassign $net_span($net) x0 x1
        set net_span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set net_span($net) [list $x $x]
    }
}

# Device placement
# A device's first source or drain column sits at first, with its gate pads on the row line.
# Returns the x of its last column.
# Under 0.3 um a finger's contacts need a wider diffusion than its gate, and the
# generator's gate pad then comes within 0.15 um of the contact metal. Moving the pad
# 0.06 um further out clears it.
proc device {name kind w l nf first {bare 0}} {
    global n_pad p_pad device_info
    set per_finger [snap [expr {$w / $nf}]]
    if {$kind eq "n"} {
        set generator sg13g2::sg13_lv_nmos
        set sides {topc 1 botc 0}
    } else {
        set generator sg13g2::sg13_lv_pmos
        set sides {topc 0 botc 1}
    }
    if {$bare} {
        set vias {viasrc 0 viadrn 0}
    } else {
        set vias {viasrc 100 viadrn 100}
    }
    set extra {}
    if {$per_finger < 0.3} {
        set extra {gate_to_polycont 0.28}
    }
    box 0 0 0 0
    magic::gencell $generator $name w $per_finger l $l nf $nf m 1 guard 0 {*}$sides \
        viagate 0 doports 0 {*}$vias {*}$extra
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    if {$kind eq "n"} {
        set pitch [expr {($width - 0.3) / $nf}]
        set top [expr {$n_pad + 0.23}]
        set bottom [expr {$top - $height}]
        set pad_inner $n_pad
        set strip_y [expr {$bottom + 0.18 + $per_finger / 2.0}]
    } else {
        set pitch [expr {($width - 0.92) / $nf}]
        set bottom [expr {$p_pad - 0.23}]
        set pad_inner $p_pad
        set strip_y [expr {$bottom + $height - 0.31 - max($per_finger, 0.3) / 2.0}]
    }
    set x [expr {$first + $nf * $pitch / 2.0}]
    move to [snap [expr {$x - $width / 2.0}]]um [snap $bottom]um
    select clear
    set device_info($name) [list $kind $nf $pitch $first $strip_y $pad_inner $l $per_finger $bare]
    return [expr {$first + $nf * $pitch}]
}

# Via stacks
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Column from a point in a device row to its net's track
# A stacked via in the NMOS row gets a metal3 pad of the minimum area, reaching pad_low
# below the via centre.
proc drop {kind x y net {pad_low -0.355}} {
    global net_track
    set ty [track_y $net_track($net)]
    if {$kind eq "p"} {
        set top [expr {max($y, $ty + 0.575)}]
        rect metal2 [expr {$x - 0.1}] $top [expr {$x + 0.1}] [expr {$ty - 0.145}]
        via2_at $x $ty
    } else {
        via2_at $x $y
        via3_at $x $y
        rect metal3 [expr {$x - 0.145}] [expr {$y + $pad_low}] [expr {$x + 0.145}] [expr {$y + $pad_low + 0.5}]
        rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.145}]
        via3_at $x $ty
    }
    span $net $x
}

# Source and drain columns: a rail net extends the column's metal1 onto its rail, any
# other net drops to its track
proc pins {name nets} {
    global device_info vss_y vdd_y
    lassign $device_info($name) kind nf pitch first strip_y pad_inner l per_finger bare
    set k 0
    foreach net $nets {
        set x [expr {$first + $k * $pitch}]
        set away [expr {$kind eq "n" ? -1 : 1}]
        if {$per_finger < 0.8 && ($net eq "vss" || $net eq "vdd" || ($kind eq "n" && $net ne "-"))} {
            rect metal2 [expr {$x - 0.1}] $strip_y [expr {$x + 0.1}] [expr {$strip_y + $away * 0.72}]
        }
        if {$net eq "vss"} {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] $vss_y
        } elseif {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] $vdd_y
        } elseif {$net eq "-"} {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] [expr {$strip_y + $away * 0.3}]
        } else {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] [expr {$strip_y + $away * 0.25}]
            if {$bare} {
                via1_at $x [expr {$strip_y + $away * 0.1}]
                rect metal2 [expr {$x - 0.1}] $strip_y [expr {$x + 0.1}] [expr {$strip_y + $away * 0.72}]
            }
            drop $kind $x $strip_y $net
        }
        incr k
    }
}

# Gate: a metal1 stub from each pad out to a bar that runs to a column left of the device
proc gate {name net {join_x ""}} {
    global device_info column_gap
    lassign $device_info($name) kind nf pitch first strip_y pad_inner l
    set sign [expr {$kind eq "n" ? 1 : -1}]
    set pad_outer [expr {$pad_inner + $sign * 0.16}]
    set bar_near [expr {$pad_inner + $sign * 0.31}]
    set bar_far [expr {$pad_inner + $sign * 0.6}]
    set half [expr {max(0.13, $l / 2.0 - 0.02)}]
    set column [expr {$first - $column_gap}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$first + ($k + 0.5) * $pitch}]
        rect metal1 [expr {$gx - $half}] $pad_inner [expr {$gx + $half}] $bar_near
    }
    if {$join_x ne ""} {
        rect metal1 $join_x $bar_near [expr {$gx + $half}] $bar_far
        return [expr {$gx + $half}]
    }
    rect metal1 [expr {$column - 0.145}] $bar_near [expr {$gx + $half}] $bar_far
    set vy [expr {($bar_near + $bar_far) / 2.0}]
    via1_at $column $vy
    if {$kind eq "n"} {
        rect metal2 [expr {$column - 0.145}] [expr {$vy - 0.31}] [expr {$column + 0.145}] [expr {$vy + 0.19}]
    }
    drop $kind $column $vy $net -0.31
    return [expr {$gx + $half}]
}

# Tracks, rails, wells and ports
# Cells of the mirrored row share their vdd rail with the row below and leave its n-well
# tie to that row, since two ties drawn over each other give misaligned contacts.
# Tracks of ports that leave on a side run to that edge of the cell.
proc finish_cell {width ports {vdd_tap 1}} {
    global cell_name net_track net_span vss_y vdd_y p_pad
    foreach net [array names net_span] {
        lassign $net_span($net) x0 x1
        set ty [track_y $net_track($net)]
        set x0 [expr {$x0 - 0.145}]
        set x1 [expr {max($x1 + 0.145, $x0 + 0.72)}]
        if {[dict exists $ports $net]} {
            set side [dict get $ports $net]
            if {$side eq "w" || $side eq "both"} {set x0 0}
            if {$side eq "e" || $side eq "both"} {set x1 $width}
        }
        rect metal3 $x0 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
    }

    rect metal1 0 [expr {$vss_y - 0.3}] $width [expr {$vss_y + 0.3}]
    rect metal1 0 [expr {$vdd_y - 0.3}] $width [expr {$vdd_y + 0.3}]
    rect psd 0.25 [expr {$vss_y - 0.25}] [expr {$width - 0.25}] [expr {$vss_y + 0.25}]
    rect psc 0.4 [expr {$vss_y - 0.1}] [expr {$width - 0.4}] [expr {$vss_y + 0.1}]
    if {$vdd_tap} {
        rect nsd 0.25 [expr {$vdd_y - 0.25}] [expr {$width - 0.25}] [expr {$vdd_y + 0.25}]
        rect nsc 0.4 [expr {$vdd_y - 0.1}] [expr {$width - 0.4}] [expr {$vdd_y + 0.1}]
    }
    rect nwell 0 [expr {$p_pad - 1.0}] $width [expr {$vdd_y + 0.6}]
}

proc label_port {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc label_track {net x} {
    global net_track
    label_port $net metal3 $x [track_y $net_track($net)]
}

proc label_rails {x} {
    global vss_y vdd_y
    label_port vss metal1 $x $vss_y
    label_port vdd metal1 $x $vdd_y
}

# Placement helpers
# place steps a cursor along a row: each device's gate column sits one column gap left of
# its first strip, and the next device's gate column one gap right of its last strip.
# place_next packs a device whose gate joins its left neighbour's bar, one diffusion gap on.
proc place {row_var name kind w l nf {bare 0}} {
    global column_gap
    upvar $row_var cursor
    set last [device $name $kind $w $l $nf [expr {$cursor + $column_gap}] $bare]
    set cursor [expr {$last + $column_gap}]
}

proc place_next {row_var name kind w l nf {bare 0}} {
    global column_gap
    upvar $row_var cursor
    set last [device $name $kind $w $l $nf [expr {$cursor - $column_gap + 0.51}] $bare]
    set cursor [expr {$last + $column_gap}]
}

proc gate_x {name} {
    global device_info column_gap
    return [expr {[lindex $device_info($name) 3] - $column_gap}]
}

proc strip_x {name k} {
    global device_info
    lassign $device_info($name) kind nf pitch first
    return [expr {$first + $k * $pitch}]
}

proc alternate {a b nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

# Stage head
# The shortest path is drawn like a standard cell. Its NMOS are raised to n_high, just
# below the n-well, so that each net joins its NMOS and PMOS drains with one short metal2
# column and each pair's gates with one metal2 column west of the pair. Links between
# gates run at the level mid, on metal1 or metal3, and the static nets keep the channel's
# tracks below the raised devices.
set n_high 8.2
set mid 9.25
# The range units' return line runs on metal3 above the forward line at mid. At 0.42 um
# above mid the two lines coupled 2.4 fF, and 0.85 um is as high as a via2 can go and
# still land on a gate column.
set ret_y [expr {$mid + 0.85}]
set p_join_y [expr {$p_pad + 0.355}]
set p_bar_y [expr {$p_pad - 0.455}]

proc raised {script} {
    global n_pad n_high
    set keep $n_pad
    set n_pad $n_high
    uplevel 1 $script
    set n_pad $keep
}

# A PMOS and a raised NMOS on one first column, so that their strips line up. Both are
# drawn without vias on their strips, which would only add metal2 beside every strip.
proc pair {cursor_var pname wp nfp nname wn nfn} {
    global column_gap
    upvar $cursor_var cursor
    set first [expr {$cursor + $column_gap}]
    set last $first
    if {$pname ne ""} {
        set last [expr {max($last, [device $pname p $wp 0.13 $nfp $first 1])}]
    }
    if {$nname ne ""} {
        raised {set last [expr {max($last, [device $nname n $wn 0.13 $nfn $first 1])}]}
    }
    set cursor [expr {$last + $column_gap}]
    return $first
}

# Rails and source ends of a bare device as in pins; nets in vias get a via1 on their
# strip, and the rest are wired by hand
proc rails {name nets {vias {}}} {
    global device_info vss_y vdd_y
    lassign $device_info($name) kind nf pitch first strip_y pad_inner l per_finger bare
    set away [expr {$kind eq "n" ? -1 : 1}]
    set k 0
    foreach net $nets {
        set x [expr {$first + $k * $pitch}]
        if {$net eq "vss" || $net eq "vdd"} {
            set rail [expr {$net eq "vss" ? $vss_y : $vdd_y}]
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] $rail
        } elseif {$net eq "-"} {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] [expr {$strip_y + $away * 0.3}]
        } elseif {$net in $vias} {
            rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] [expr {$strip_y + $away * 0.25}]
            via1_at $x [expr {$strip_y + $away * 0.1}]
        }
        incr k
    }
}

proc strip_mid {name} {
    return [lindex $::device_info($name) 4]
}

# Gate stubs and a bar from x0 to the last pad; returns the bar's centre
proc bar {name x0} {
    global device_info
    lassign $device_info($name) kind nf pitch first strip_y pad_inner l
    set sign [expr {$kind eq "n" ? 1 : -1}]
    set bar_near [expr {$pad_inner + $sign * 0.31}]
    set bar_far [expr {$pad_inner + $sign * 0.6}]
    set half [expr {max(0.13, $l / 2.0 - 0.02)}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$first + ($k + 0.5) * $pitch}]
        rect metal1 [expr {$gx - $half}] $pad_inner [expr {$gx + $half}] $bar_near
    }
    rect metal1 $x0 $bar_near [expr {$gx + $half}] $bar_far
    return [expr {($bar_near + $bar_far) / 2.0}]
}

# Gates of a pair joined by a metal2 column left of the pair; a static net also drops
# from the NMOS bar to its track. Returns the PMOS bar's east end.
proc gate_pair {pname nname {net ""}} {
    global device_info column_gap
    set column [expr {[lindex $device_info($nname) 3] - $column_gap}]
    set n_bar [bar $nname [expr {$column - 0.145}]]
    set p_bar [bar $pname [expr {$column - 0.145}]]
    via1_at $column $n_bar
    via1_at $column $p_bar
    rect metal2 [expr {$column - 0.1}] $n_bar [expr {$column + 0.1}] $p_bar
    if {$net ne ""} {
        rect metal2 [expr {$column - 0.145}] [expr {$n_bar - 0.31}] [expr {$column + 0.145}] [expr {$n_bar + 0.19}]
        drop n $column $n_bar $net -0.31
    }
    lassign $device_info($pname) kind nf pitch first
    return [expr {$first + ($nf - 0.5) * $pitch + 0.13}]
}

# Ends of a bare strip, where a via1 lands
proc strip_end {name side} {
    lassign $::device_info($name) kind nf pitch first strip_y pad_inner l per_finger
    set half [expr {max(0.0, $per_finger / 2.0 - 0.215)}]
    return [expr {$side eq "top" ? $strip_y + $half : $strip_y - $half}]
}

# NMOS drain up to the PMOS drain join at one strip
proc drain_column {nname k} {
    set x [strip_x $nname $k]
    set y [strip_end $nname top]
    via1_at $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $::p_join_y
    return $x
}

# PMOS drains joined on metal2 across the bottom of their strips, extended to reach
proc p_join {xs {reach {}}} {
    global p_join_y
    foreach x $xs {
        via1_at $x $p_join_y
        rect metal1 [expr {$x - 0.13}] [expr {$p_join_y - 0.145}] [expr {$x + 0.13}] [expr {$p_join_y + 0.3}]
    }
    set xs [concat $xs $reach]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$p_join_y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$p_join_y + 0.1}]
}

# Inner node of a stack, on metal2 below the devices: strips as {name index ...}
proc under_join {strips} {
    global device_info
    set low 100
    set xs {}
    foreach {name k} $strips {
        lassign $device_info($name) kind nf pitch first strip_y pad_inner l per_finger
        set low [expr {min($low, $pad_inner - 0.14 - $per_finger)}]
    }
    set y [expr {$low - 0.4}]
    foreach {name k} $strips {
        set x [strip_x $name $k]
        lappend xs $x
        set end [strip_end $name bottom]
        via1_at $x $end
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $end
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$y + 0.1}]
}

# Metal1 between the gate bars, with a via1 onto each metal2 column it serves
proc mid_link {xs} {
    set y $::mid
    foreach x $xs {
        via1_at $x $y
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.1}]

    # Pads closer than a metal1 space would leave a notch in the line: fill it
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.65} {
            rect metal1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        }
    }
}

# The same on metal3, for a net that passes over other gates' columns
proc mid_line {xs} {
    global mid
    foreach x $xs {
        via2_at $x $mid
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$mid - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$mid + 0.1}]
}

# shift moves the path east of the load drivers
proc draw_head {{shift 0}} {
    global mid p_join_y column_gap
    begin_cell head {
        m0 0 m1 1 m2 2 m3 3 on0 4 on1 5 on2 6 on3 7 on4 8
        fb4 9 fb3 10 fb2 11 fb1 12 fb0 13 e0 13 e1 13 e2 13 e3 13
        t 4 tb 6
    }

    # Coarse load drivers
    # MND's 1.425 um is drawn as 0.71 plus 0.715 um, which LVS merges.
    set n 0.6
    set p 0.6
    for {set k 0} {$k < 4} {incr k} {
        place n mnd$k n 0.71 0.13 1
        place n mndb$k n 0.715 0.13 1
        place p mpd$k p 9.5 0.13 4
        set n [expr {max($n, $p)}]
        set p $n
        pins mnd$k [list m$k vss]
        pins mndb$k [list m$k vss]
        pins mpd$k [list vdd m$k vdd m$k vdd]
        gate mnd$k e$k
        gate mndb$k e$k
        gate mpd$k e$k
        set ::anchor(head,e$k) [gate_x mnd$k]
    }

    # Fine load drivers
    foreach {i m} {4 16 3 8 2 4 1 2 0 1} {
        place n nd$i n [expr {0.15 * $m}] 0.13 $m
        place p pd$i p [expr {1.0 * $m}] 0.13 $m
    }
    foreach {i m} {4 16 3 8 2 4 1 2 0 1} {
        if {$m == 1} {
            pins nd$i [list on$i vss]
            pins pd$i [list on$i vdd]
        } else {
            pins nd$i [alternate vss on$i $m]
            pins pd$i [alternate vdd on$i $m]
        }
        gate nd$i fb$i
        gate pd$i fb$i
        set ::anchor(head,fb$i) [gate_x nd$i]
    }
    set x [expr {max($n, $p) + $shift}]

    # Fine loads, raised, in groups that share one gate bar, with the n line on metal2
    # through their drains
    set groups {on4 8 on3 4 on2 2 on1 1}
    raised {
        foreach {net pairs} $groups {
            place x ml_$net n 0.66 0.5 2 1
            for {set k 1} {$k < $pairs} {incr k} {
                place_next x ml_${net}_$k n 0.66 0.5 2 1
            }
        }
        place x ml_on0 n 0.33 0.5 1 1
    }
    set drains {}
    foreach {net pairs} $groups {
        rails ml_$net {- n -} n
        lappend drains [strip_x ml_$net 1]
        set bar_end [gate ml_$net $net]
        for {set k 1} {$k < $pairs} {incr k} {
            rails ml_${net}_$k {- n -} n
            lappend drains [strip_x ml_${net}_$k 1]
            set bar_end [gate ml_${net}_$k $net $bar_end]
        }
    }
    rails ml_on0 {- n} n
    gate ml_on0 on0
    set bus_y [expr {[strip_mid ml_on0] - 0.1}]

    # Fine inverters
    # The output PMOS, 2 x 2.925 um, is drawn as 2.92 plus 2.93 um, which LVS merges.
    set b0 [pair x p2 2.92 2 n2 3.51 2]
    set n_gate [expr {$b0 - $column_gap}]
    rect metal2 [expr {[lindex $drains 0] - 0.1}] [expr {$bus_y - 0.1}] [expr {$n_gate + 0.1}] [expr {$bus_y + 0.1}]
    rect metal2 [expr {$n_gate - 0.1}] $bus_y [expr {$n_gate + 0.1}] $mid
    set b0b [pair x p2b 2.93 2 "" 0 0]
    set b1 [pair x p1 4.68 2 n1 2.86 2]
    rails p2 {vdd out vdd}
    rails n2 {vss out vss}
    rails p2b {vdd out vdd}
    rails p1 {vdd n vdd}
    rails n1 {vss n vss}
    set bar_end [gate_pair p2 n2]
    gate p2b n $bar_end
    gate_pair p1 n1
    set out_x [drain_column n2 1]
    p_join [list $out_x [strip_x p2b 1]]
    set n_x [drain_column n1 1]
    p_join [list $n_x]
    mid_link [list $n_gate $n_x]
    set ::anchor(head,out) [strip_x p2b 1]
    set ::anchor(head,out_y) $p_join_y
    via2_at $::anchor(head,out) $p_join_y
    rect metal3 [expr {$::anchor(head,out) - 0.145}] [expr {$p_join_y - 0.25}] \
        [expr {$::anchor(head,out) + 0.145}] [expr {$p_join_y + 0.25}]

    # Coarse load switches, raised, with s joined below each switch
    set coarse [list [expr {$b1 - $column_gap}]]
    for {set k 0} {$k < 4} {incr k} {
        raised {place x mc$k n 3.12 0.5 2 1}
        rails mc$k {s a s}
        under_join [list mc$k 0 mc$k 2]
        gate mc$k m$k
        set a [strip_x mc$k 1]
        set y [strip_end mc$k top]
        via1_at $a $y
        rect metal2 [expr {$a - 0.1}] $y [expr {$a + 0.1}] $mid
        lappend coarse $a
    }

    # Unit 0: return, exit and forward gates
    set d1 [pair x pr2 3.9 2 nr2 3.4 2]
    set d2 [pair x pr1 3.9 2 nr1 3.4 2]
    set d4 [pair x px1 4.0 2 nx1 2.6 2]
    set d3 [pair x px2 0.3 1 nx2 3.9 2]
    set d5 [pair x pf1 4.0 2 nf1 2.6 2]
    pair x pf2 1.0 1 nf2 3.9 2
    rails pr2 {vdd ro vdd}
    rails nr2 {vss nr vss}
    rails pr1 {vdd ro vdd}
    rails nr1 {nr ro nr}
    rails px2 {x vdd}
    rails nx2 {vss nx vss}
    rails px1 {vdd x vdd}
    rails nx1 {nx x nx}
    rails pf1 {vdd fo vdd}
    rails nf1 {nf fo nf}
    rails pf2 {fo vdd}
    rails nf2 {vss nf vss}
    gate_pair pr2 nr2
    gate_pair pr1 nr1
    gate_pair px2 nx2 tb
    gate_pair px1 nx1
    gate_pair pf1 nf1
    gate_pair pf2 nf2 t
    under_join {nr2 1 nr1 0 nr1 2}
    under_join {nx2 1 nx1 0 nx1 2}
    under_join {nf2 1 nf1 0 nf1 2}

    set ro_x [drain_column nr1 1]
    p_join [list [strip_x pr2 1] $ro_x]
    lappend coarse $ro_x
    mid_line $coarse

    set x_x [drain_column nx1 1]
    p_join [list [strip_x px2 0] $x_x]
    mid_link [list [expr {$d2 - $column_gap}] $x_x]

    set fi [list [expr {$d4 - $column_gap}] [expr {$d5 - $column_gap}]]
    mid_line $fi
    set ::anchor(head,in) [expr {([lindex $fi 0] + [lindex $fi 1]) / 2.0}]
    set ::anchor(head,in_y) $mid

    # fo leaves at mid and ri arrives on the return line at the east edge, as rdu expects
    set fo_x [drain_column nf1 1]
    p_join [list $fo_x [strip_x pf2 0]]
    set width [snap [expr {[strip_x nf2 2] + $column_gap - 0.3}]]
    via2_at $fo_x $mid
    rect metal3 [expr {$fo_x - 0.145}] [expr {$mid - 0.1}] $width [expr {$mid + 0.1}]
    set ri_x [expr {$d1 - $column_gap}]
    via2_at $ri_x $::ret_y
    rect metal3 [expr {$ri_x - 0.145}] [expr {$::ret_y - 0.1}] $width [expr {$::ret_y + 0.1}]

    set ::anchor(head,t) [gate_x nf2]
    set ::anchor(head,tb) [gate_x nx2]
    set ::anchor(head,ro) $ro_x
    set ::anchor(head,fine) $b0
    set ::anchor(head,unit) [expr {$d1 - $column_gap}]
    finish_cell $width {}
    label_port ri metal3 [expr {$width - 0.1}] $::ret_y
    label_port fo metal3 [expr {$width - 0.1}] $mid
    label_port in metal3 $::anchor(head,in) $mid
    label_port out metal3 $::anchor(head,out) $p_join_y
    label_rails 0.1
    return $width
}

# Range unit, drawn like unit 0 of the head
# The return gates sit at the west end with the x gate first, so that ro leaves west
# on the return line and ri comes in on it from the east. fi arrives and fo leaves on
# metal3 at mid, so a unit's fo runs straight into its neighbour's fi.
proc draw_rdu {} {
    global mid ret_y column_gap
    begin_cell rdu {t 4 tb 6}

    set x 0.3
    set d1 [pair x pr1 3.9 2 nr1 3.4 2]
    set d2 [pair x pr2 3.9 2 nr2 3.4 2]
    set d3 [pair x px1 4.0 2 nx1 2.6 2]
    pair x px2 0.3 1 nx2 3.9 2
    set d5 [pair x pf1 4.0 2 nf1 2.6 2]
    pair x pf2 1.0 1 nf2 3.9 2
    set width [snap [expr {$x - 0.3}]]

    rails pr1 {vdd ro vdd}
    rails nr1 {nr ro nr}
    rails pr2 {vdd ro vdd}
    rails nr2 {vss nr vss}
    rails px1 {vdd x vdd}
    rails nx1 {nx x nx}
    rails px2 {x vdd}
    rails nx2 {vss nx vss}
    rails pf1 {vdd fo vdd}
    rails nf1 {nf fo nf}
    rails pf2 {fo vdd}
    rails nf2 {vss nf vss}
    gate_pair pr1 nr1
    gate_pair pr2 nr2
    gate_pair px1 nx1
    gate_pair px2 nx2 tb
    gate_pair pf1 nf1
    gate_pair pf2 nf2 t
    under_join {nr1 0 nr1 2 nr2 1}
    under_join {nx2 1 nx1 0 nx1 2}
    under_join {nf2 1 nf1 0 nf1 2}

    # Return line
    set ro_x [drain_column nr1 1]
    p_join [list $ro_x [strip_x pr2 1]]
    via2_at $ro_x $ret_y
    rect metal3 0 [expr {$ret_y - 0.1}] [expr {$ro_x + 0.145}] [expr {$ret_y + 0.1}]
    set ri_x [expr {$d2 - $column_gap}]
    via2_at $ri_x $ret_y
    rect metal3 [expr {$ri_x - 0.145}] [expr {$ret_y - 0.1}] $width [expr {$ret_y + 0.1}]

    set x_x [drain_column nx1 1]
    p_join [list [strip_x px2 0] $x_x]
    mid_link [list [expr {$d1 - $column_gap}] $x_x]

    # Forward line
    set fi [list [expr {$d3 - $column_gap}] [expr {$d5 - $column_gap}]]
    foreach column $fi {
        via2_at $column $mid
    }
    rect metal3 0 [expr {$mid - 0.1}] [expr {[lindex $fi 1] + 0.145}] [expr {$mid + 0.1}]
    set fo_x [drain_column nf1 1]
    p_join [list $fo_x [strip_x pf2 0]]
    via2_at $fo_x $mid
    rect metal3 [expr {$fo_x - 0.145}] [expr {$mid - 0.1}] $width [expr {$mid + 0.1}]

    set ::anchor(rdu,t) [gate_x nf2]
    set ::anchor(rdu,tb) [gate_x nx2]
    finish_cell $width {}
    label_port fi metal3 0.1 $mid
    label_port fo metal3 [expr {$width - 0.1}] $mid
    label_port ro metal3 0.1 $ret_y
    label_port ri metal3 [expr {$width - 0.1}] $ret_y
    label_track t $::anchor(rdu,t)
    label_track tb $::anchor(rdu,tb)
    label_rails 0.1
    return $width
}

# Tap buffer
proc draw_tapbuf {} {
    begin_cell tapbuf {early 2 xb 4 ab 6 x 8}

    # The input inverter is drawn like the head's, so that out comes straight up from the
    # head onto its gate column
    set n 0.6
    pair n p0 1.0 1 n0 0.64 1
    set n [expr {$n + 0.3}]
    set p $n
    place n n1 n 1.48 0.13 4
    place n n2 n 2.4 0.13 4
    place n n3 n 3.6 0.13 6
    place p p1 p 2.24 0.13 4
    place p p2 p 3.6 0.13 4
    place p p3 p 5.4 0.13 6
    set width [snap [expr {max($p, $n) + 0.6}]]

    rails n0 {vss ab}
    rails p0 {vdd ab}
    set column [expr {[strip_x n0 0] - $::column_gap}]
    gate_pair p0 n0
    via2_at $column $::p_bar_y
    rect metal3 [expr {$column - 0.145}] [expr {$::p_bar_y - 0.25}] [expr {$column + 0.145}] [expr {$::p_bar_y + 0.25}]
    set ab [drain_column n0 1]
    p_join [list $ab]
    rect metal2 [expr {$ab - 0.1}] [track_y 6] [expr {$ab + 0.1}] [strip_end n0 top]
    via2_at $ab [track_y 6]
    span ab $ab
    pins n1 [alternate vss early 4]
    pins p1 [alternate vdd early 4]
    pins n2 [alternate vss xb 4]
    pins p2 [alternate vdd xb 4]
    pins n3 [alternate vss x 6]
    pins p3 [alternate vdd x 6]
    gate n1 ab
    gate p1 ab
    gate n2 early
    gate p2 early
    gate n3 xb
    gate p3 xb

    set ::anchor(tapbuf,a) $column
    set ::anchor(tapbuf,early) [strip_x n1 1]
    set ::anchor(tapbuf,x) [strip_x n3 1]
    finish_cell $width {} 0
    label_port a metal3 $column $::p_bar_y
    foreach net {x early} {
        lassign $::net_span($net) x0 x1
        label_track $net $x0
    }
    label_rails 0.1
    return $width
}

# Range latch
# Two OAI gates, cross-coupled, with the pulse's PMOS next to each output, and the
# inverter for db
proc draw_relatch {} {
    begin_cell relatch {nq 0 nb 1 d 2 db 4 pq 6 pb 7 gb 9 qb 11 q 13}
    set n 0.6
    place n ni n 0.3 0.13 1
    place n nqk n 3.5 0.13 2
    place n nqd n 3.5 0.13 2
    place n nqw n 0.15 0.5 1
    place n nbk n 3.5 0.13 2
    place n nbd n 3.5 0.13 2
    place n nbw n 0.15 0.5 1
    set p 0.6
    place p pi p 0.6 0.13 1
    place p pqd p 4.6 0.13 2
    place p pqp p 4.6 0.13 2
    place p pqk p 0.3 0.13 1
    place p pbd p 4.6 0.13 2
    place p pbp p 4.6 0.13 2
    place p pbk p 0.3 0.13 1
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins ni {db vss}
    pins nqk {nq q nq}
    pins nqd {vss nq vss}
    pins nqw {vss nq}
    pins nbk {nb qb nb}
    pins nbd {vss nb vss}
    pins nbw {vss nb}
    pins pi {db vdd}
    pins pqd {vdd pq vdd}
    pins pqp {pq q pq}
    pins pqk {q vdd}
    pins pbd {vdd pb vdd}
    pins pbp {pb qb pb}
    pins pbk {qb vdd}
    gate ni d
    gate nqk qb
    gate nqd db
    gate nqw qb
    gate nbk q
    gate nbd d
    gate nbw q
    gate pi d
    gate pqd db
    gate pqp gb
    gate pqk qb
    gate pbd d
    gate pbp gb
    gate pbk q

    set ::anchor(relatch,q) [strip_x nqk 1]
    set ::anchor(relatch,qb) [strip_x nbk 1]
    set ::anchor(relatch,d) [gate_x ni]
    finish_cell $width {gb both} 0
    foreach net {gb d q qb} {
        lassign $::net_span($net) x0 x1
        label_track $net [expr {max($x0, 0.1)}]
    }
    label_rails 0.1
    return $width
}

# Coarse and fine latch
proc draw_clatch {} {
    begin_cell clatch {g 0 d 2 sb 4 s 6 gb 10 qb 13}
    set n 0.6
    place n ng n 0.8 0.13 1
    place n nk n 0.15 0.5 1
    place n ns n 0.3 0.13 1
    place n nq n 1.5 0.13 1
    set p 0.6
    place p pg p 2.4 0.13 2
    place p pk p 0.15 0.5 1
    place p ps p 0.6 0.13 1
    place p pq p 3.0 0.13 2
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins ng {d sb}
    pins pg {d sb d}
    pins nk {sb vss}
    pins pk {sb vdd}
    pins ns {s vss}
    pins ps {s vdd}
    pins nq {qb vss}
    pins pq {vdd qb vdd}
    gate ng g
    gate pg gb
    gate nk s
    gate pk s
    gate ns sb
    gate ps sb
    gate nq sb
    gate pq sb

    set ::anchor(clatch,qb) [strip_x nq 0]
    set ::anchor(clatch,d) [strip_x ng 0]
    finish_cell $width {g both gb both} 0
    foreach net {g gb d qb} {
        lassign $::net_span($net) x0 x1
        label_track $net [expr {max($x0, 0.1)}]
    }
    label_rails 0.1
    return $width
}

# Bench driver, a copy of the fine cell's output inverter behind a smaller one
proc draw_drv {} {
    begin_cell drv {in 4 n 6 out 8}
    set n 0.6
    place n n1 n 1.35 0.13 2
    place n n2 n 3.51 0.13 2
    set p 0.6
    place p p1 p 2.4 0.13 2
    place p p2 p 2.92 0.13 2
    place p p2b p 2.93 0.13 2
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins n1 {vss n vss}
    pins p1 {vdd n vdd}
    pins n2 {vss out vss}
    pins p2 {vdd out vdd}
    pins p2b {vdd out vdd}
    gate n1 in
    gate p1 in
    gate n2 n
    gate p2 n
    gate p2b n

    finish_cell $width {}
    foreach net {in out} {
        lassign $::net_span($net) x0 x1
        label_track $net $x0
    }
    label_rails 0.1
    return $width
}

# Stage
# Row A holds the delay path: the head, with unit 0, and range units 1 to 7.
# Row B above it is mirrored onto the shared vdd rail and holds the latches and the tap
# buffer, and a row of kit cells on row B's vss rail makes the load pulse. A latch output
# drops on metal4 to a metal5 jog between the rows and on to its load's track.

proc via4_at {x y} {
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc place_cell {name cell x y {flip 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
        move to [snap $x]um [snap $y]um
    }
    select clear
}

proc row_b_y {index} {
    global vdd_y
    return [expr {2 * $vdd_y - [track_y $index]}]
}

# Links are drawn once every link is known, after a check that no two metal4 columns of
# different links come within reach of each other
proc link {x_from y_from x_to y_to level} {
    lappend ::links [list $x_from $y_from $x_to $y_to $level]
}

# Two columns a link would join by a jog shorter than a via pitch
proc near {a b} {
    set d [expr {abs($a - $b)}]
    return [expr {$d > 0.01 && $d < 0.6}]
}

# A latch column within reach of another unit's load column
proc clash {x i} {
    upvar t_x t_x tb_x tb_x
    foreach j [array names t_x] {
        if {$j != $i && (abs($x - $t_x($j)) < 0.6 || abs($x - $tb_x($j)) < 0.6)} {
            return 1
        }
    }
    return 0
}

proc draw_links {} {
    set columns {}
    set index 0
    foreach item $::links {
        lassign $item x_from y_from x_to y_to level
        lappend columns [list $index $x_from [expr {min($y_from, $level)}] [expr {max($y_from, $level)}]]
        lappend columns [list $index $x_to [expr {min($y_to, $level)}] [expr {max($y_to, $level)}]]
        incr index
    }
    foreach a $columns {
        foreach b $columns {
            lassign $a ia xa a0 a1
            lassign $b ib xb b0 b1
            if {$ia < $ib && abs($xa - $xb) < 0.6 && $a0 < $b1 + 0.5 && $b0 < $a1 + 0.5} {
                error "links $ia and $ib meet at x $xa, $xb"
            }
        }
    }
    foreach item $::links {
        draw_link {*}$item
    }
}

proc draw_link {x_from y_from x_to y_to level} {
    via3_at $x_from $y_from
    rect metal4 [expr {$x_from - 0.1}] $y_from [expr {$x_from + 0.1}] $level
    via3_at $x_to $y_to
    rect metal4 [expr {$x_to - 0.1}] $y_to [expr {$x_to + 0.1}] $level
    if {abs($x_from - $x_to) > 0.01} {
        via4_at $x_from $level
        via4_at $x_to $level
        set x0 [expr {min($x_from, $x_to) - 0.145}]
        set x1 [expr {max(max($x_from, $x_to) + 0.145, $x0 + 0.72)}]
        rect metal5 $x0 [expr {$level - 0.1}] $x1 [expr {$level + 0.1}]
    }
}

proc top_label {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label_port $net $layer $x $y
}

# Kit cell pin: via1 on the pin, metal2 to a metal3 level
proc kit_pin {x y level} {
    set x [snap $x]
    set y [snap $y]
    set level [snap $level]
    if {abs($level - $y) < 0.45} {
        set end [expr {$level > $y ? $y - 0.45 : $y + 0.45}]
        rect metal2 [expr {$x - 0.1}] $end [expr {$x + 0.1}] $y
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level) - 0.145}] [expr {$x + 0.1}] \
        [expr {max($y, $level) + 0.145}]
    via2_at $x $level
}

proc kit_net {level xs} {
    set level [snap $level]
    set xs [lmap x $xs {snap $x}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x0 + 0.72)}]
    rect metal3 $x0 [expr {$level - 0.1}] $x1 [expr {$level + 0.1}]
}

proc draw_stage {} {
    global vdd_y vss_y anchor pdk_root

    set w_rdu [draw_rdu]
    set w_tap [draw_tapbuf]
    set w_relatch [draw_relatch]
    set w_clatch [draw_clatch]

    # The head is drawn twice: the first pass finds where out falls, and the second moves
    # the path east so that out rises straight into the tap buffer's input.
    set x_tap [expr {47.0 + 4 * $w_clatch + 0.2}]
    set w_head [draw_head]
    set shift [expr {$x_tap + $anchor(tapbuf,a) - $anchor(head,out)}]
    set w_head [draw_head [expr {max(0.0, $shift)}]]

    gds readonly true
    gds read $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

    load stage -silent
    select top cell
    erase *
    set ::links {}

    # Row A
    set row_a [expr {$vss_y - 0.3}]
    place_cell head head 0 $row_a
    for {set i 1} {$i < 8} {incr i} {
        set x_u($i) [expr {$w_head + ($i - 1) * $w_rdu}]
        place_cell unit$i rdu $x_u($i) $row_a
    }
    set x_end [expr {$w_head + 7 * $w_rdu}]

    # Row B
    # Row B leaves a gap between the coarse and fine latches, where both groups' pulse
    # lines come down from the kit row, and another east of the tap buffer for the range
    # group's.
    set row_b [expr {$vdd_y - 0.6}]
    for {set k 0} {$k < 4} {incr k} {
        set x_c($k) [expr {$k * $w_clatch}]
        place_cell latch_c$k clatch $x_c($k) $row_b 1
    }
    for {set k 0} {$k < 5} {incr k} {
        set x_f($k) [expr {$x_tap - 2.6 - ($k + 1) * $w_clatch}]
        place_cell latch_f$k clatch $x_f($k) $row_b 1
    }
    place_cell tap tapbuf $x_tap $row_b 1

    # Range latches are wider than the units, so each one sits as far west as its neighbour
    # allows. A latch's qb column must stay clear of its unit's t column, whose metal4 passes
    # the level of the qb jog, and of every other unit's load columns, and a jog shorter
    # than a via pitch cannot be drawn.
    set t_x(0) $anchor(head,t)
    set tb_x(0) $anchor(head,tb)
    for {set i 1} {$i < 7} {incr i} {
        set t_x($i) [expr {$x_u($i) + $anchor(rdu,t)}]
        set tb_x($i) [expr {$x_u($i) + $anchor(rdu,tb)}]
    }
    for {set i 0} {$i < 7} {incr i} {
        if {$i == 0} {
            set x [expr {$x_tap + $w_tap + 2.2}]
        } else {
            set x [expr {$x_r([expr {$i - 1}]) + $w_relatch + 0.2}]
        }
        set t $t_x($i)
        set tb $tb_x($i)
        while {abs($x + $anchor(relatch,qb) - $t) < 0.8
               || [near [expr {$x + $anchor(relatch,qb)}] $tb]
               || [near [expr {$x + $anchor(relatch,q)}] $t]
               || [clash [expr {$x + $anchor(relatch,q)}] $i]
               || [clash [expr {$x + $anchor(relatch,qb)}] $i]} {
            set x [expr {$x + 0.3}]
        }
        set x_r($i) $x
    }
    for {set i 0} {$i < 7} {incr i} {
        place_cell latch$i relatch $x_r($i) $row_b 1
    }
    set x_last [expr {$x_r(6) + $w_relatch}]
    rect nwell 0 [expr {$vdd_y - 0.6}] $x_last [expr {2 * $vdd_y - $::p_pad + 1.0}]

    # Latches to their loads
    # The range latches drift east of their units, so neighbours take their jogs at
    # alternate levels.
    for {set i 0} {$i < 7} {incr i} {
        set down [expr {0.5 * ($i % 2)}]
        link [expr {$x_r($i) + $anchor(relatch,q)}] [row_b_y 13] $t_x($i) [track_y 4] [expr {14.6 - $down}]
        link [expr {$x_r($i) + $anchor(relatch,qb)}] [row_b_y 11] $tb_x($i) [track_y 6] [expr {13.0 - $down}]
    }
    for {set k 0} {$k < 4} {incr k} {
        link [expr {$x_c($k) + $anchor(clatch,qb)}] [row_b_y 13] \
            $anchor(head,e$k) [track_y 13] [expr {12.5 + 0.5 * $k}]
    }
    for {set k 0} {$k < 5} {incr k} {
        link [expr {$x_f($k) + $anchor(clatch,qb)}] [row_b_y 13] \
            $anchor(head,fb$k) [track_y [expr {13 - $k}]] [expr {10.0 + 0.5 * $k}]
    }
    link $anchor(head,out) $anchor(head,out_y) [expr {$x_tap + $anchor(tapbuf,a)}] \
        [expr {2 * $vdd_y - $::p_bar_y}] 15.6

    draw_links

    # Last unit: forward enable off, exit enable on, return input high, tied just east of it
    set x [expr {$x_end + 0.4}]
    set t [expr {$x_u(7) + $anchor(rdu,t)}]
    set tb [expr {$x_u(7) + $anchor(rdu,tb)}]
    rect metal3 [expr {$t - 0.145}] [expr {[track_y 4] - 0.1}] [expr {$x + 0.145}] [expr {[track_y 4] + 0.1}]
    via2_at $x [track_y 4]
    rect metal2 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] [track_y 4]
    via1_at $x $vss_y
    rect metal3 [expr {$tb - 0.145}] [expr {[track_y 6] - 0.1}] [expr {$x + 0.145}] [expr {[track_y 6] + 0.1}]
    via2_at $x [track_y 6]
    rect metal3 [expr {$x_end - 0.5}] [expr {$::ret_y - 0.1}] [expr {$x + 0.145}] [expr {$::ret_y + 0.1}]
    via2_at $x $::ret_y
    rect metal2 [expr {$x - 0.1}] [track_y 6] [expr {$x + 0.1}] $vdd_y
    rect metal1 [expr {$x_end - 0.5}] [expr {$vdd_y - 0.3}] [expr {$x + 0.3}] [expr {$vdd_y + 0.3}]
    via1_at $x $vdd_y

    # Row B's vss rail runs across its gaps and joins row A's at the east end
    set strap [expr {max($x_end, $x_last) + 1.2}]
    set vss_b [expr {2 * $vdd_y - $vss_y}]
    rect metal1 [expr {$x_end - 0.5}] [expr {$vss_y - 0.3}] [expr {$strap + 0.3}] [expr {$vss_y + 0.3}]
    rect metal1 0 [expr {$vss_b - 0.3}] [expr {$strap + 0.3}] [expr {$vss_b + 0.3}]
    rect metal2 [expr {$strap - 0.3}] $vss_y [expr {$strap + 0.3}] $vss_b
    via1_at $strap $vss_y
    via1_at $strap $vss_b

    # Load pulse from kit cells, 0.9 um above row B's vss rail so that the kit cells' own
    # ties clear row B's, with metal1 joining the two rails. The row ends at the tap
    # buffer's early column, and each group's driver drops its two pulse lines into a gap
    # of row B beside its latches.
    set base [expr {2 * $vdd_y - $vss_y + 0.9}]
    set x_early [expr {$x_tap + $anchor(tapbuf,early)}]
    set kit_cells {
        pulse_b_coarse nand2_2 pulse_coarse and2_2 pulse_b_fine nand2_2 pulse_fine and2_2
        armed nor2_1 delay6 inv_1 delay5 inv_1 delay4 inv_1 delay3 inv_1 delay2 inv_1
        delay1 nand2_1 tap_copy inv_4 ld_b inv_1 ld_hold dlhq_1 tap_in inv_2
        pulse_on and2_2 pulse_b_range inv_8
    }
    set widths {inv_1 1.44 inv_2 1.92 inv_4 2.88 inv_8 4.8 dlhq_1 8.16 nor2_1 1.92 nand2_1 1.92 nand2_2 2.88 and2_2 2.88}
    set west 0
    foreach {name cell} $kit_cells {
        if {$name eq "tap_in"} break
        set west [expr {$west + [dict get $widths $cell]}]
    }
    set x0 [snap [expr {$x_early - 1.245 - $west}]]
    set x $x0
    foreach {name cell} $kit_cells {
        box [snap $x]um [snap $base]um [snap $x]um [snap $base]um
        getcell sg13g2_$cell child 0 0 parent [snap $x]um [snap $base]um
        identify $name
        set at($name) $x
        set x [expr {$x + [dict get $widths $cell]}]
    }
    set x_kit_end $x
    select clear
    rect metal1 [expr {$x0 - 0.3}] [expr {$base - 0.9}] [expr {$x_kit_end + 0.3}] $base

    set y0 $base
    proc level {offset} {
        return [expr {$::kit_y0 + $offset}]
    }
    set ::kit_y0 $y0

    # tap_b
    set xs [list [expr {$at(tap_in) + 1.23}] [expr {$at(ld_hold) + 6.74}] [expr {$at(tap_copy) + 1.24}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 1.685}] [level 4.3]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.785}] [level 4.3]
    kit_pin [lindex $xs 2] [expr {$y0 + 1.71}] [level 4.3]
    kit_net [level 4.3] $xs
    # ld_s
    set xs [list [expr {$at(ld_hold) + 7.6175}] [expr {$at(ld_b) + 0.4675}] [expr {$at(delay1) + 0.475}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.6}] [level 4.8]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] [level 4.8]
    kit_pin [lindex $xs 2] [expr {$y0 + 1.685}] [level 4.8]
    kit_net [level 4.8] $xs
    # ld_b runs low, since armed's output column stands above its B pin
    set xs [list [expr {$at(ld_b) + 0.97}] [expr {$at(armed) + 1.4125}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] [level 0.8]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] [level 0.8]
    kit_net [level 0.8] $xs
    # tap_d
    set xs [list [expr {$at(tap_copy) + 2.39}] [expr {$at(delay1) + 1.435}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 1.7}] [level 0.3]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] [level 0.3]
    foreach group {coarse fine} {
        set x [expr {$at(pulse_b_$group) + 1.98}]
        kit_pin $x [expr {$y0 + 1.855}] [level 0.3]
        lappend xs $x
        set x [expr {$at(pulse_$group) + 0.4425}]
        kit_pin $x [expr {$y0 + 0.6825}] [level 0.3]
        lappend xs $x
    }
    kit_net [level 0.3] $xs
    # delay chain, westward, its links on alternate levels since they overlap
    set chain {delay1 0.96 delay2 delay2 0.97 delay3 delay3 0.97 delay4 delay4 0.97 delay5 delay5 0.97 delay6}
    set k 0
    foreach {from out to} $chain {
        set lv [level [expr {$k % 2 ? 1.3 : 2.8}]]
        set xs [list [expr {$at($from) + $out}] [expr {$at($to) + 0.4675}]]
        kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] $lv
        kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] $lv
        kit_net $lv $xs
        incr k
    }
    set xs [list [expr {$at(delay6) + 0.97}] [expr {$at(armed) + 0.515}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] [level 1.3]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] [level 1.3]
    kit_net [level 1.3] $xs
    # armed
    set xs [list [expr {$at(armed) + 1.41}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.7}] [level 3.3]
    foreach group {coarse fine} {
        set x [expr {$at(pulse_b_$group) + 0.96}]
        kit_pin $x [expr {$y0 + 1.6675}] [level 3.3]
        lappend xs $x
        set x [expr {$at(pulse_$group) + 0.975}]
        kit_pin $x [expr {$y0 + 1.67}] [level 3.3]
        lappend xs $x
    }
    set x [expr {$at(pulse_on) + 0.975}]
    kit_pin $x [expr {$y0 + 1.67}] [level 3.3]
    lappend xs $x
    kit_net [level 3.3] $xs

    # Range pulse: the and2 into the inv_8, east of tap_b's level
    set xs [list [expr {$at(pulse_on) + 1.94}] [expr {$at(pulse_b_range) + 1.3}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.69}] [level 4.3]
    kit_pin [lindex $xs 1] [expr {$y0 + 1.7}] [level 4.3]
    kit_net [level 4.3] $xs

    # Pulse drivers: pulse_b from the gate down to track 10 of row B, pulse from the and2
    # down to track 0. The range latches take pulse_b alone, from the inv_8.
    set gap_west [expr {$x_c(3) + $w_clatch}]
    set gap_east $x_r(0)
    set drops [list \
        coarse [expr {$gap_west + 1.4}] [expr {$gap_west + 0.7}] 3.8 4.3 \
        fine [expr {$x_f(4) - 1.37}] [expr {$x_f(4) - 0.67}] 4.8 5.3]
    foreach {group drop_b drop level_b level_p} $drops {
        set gate_out [expr {$at(pulse_b_$group) + 1.44}]
        kit_pin $gate_out [expr {$y0 + 2.2}] [level $level_b]
        kit_net [level $level_b] [list $gate_out $drop_b]
        draw_link $drop_b [level $level_b] $drop_b [row_b_y 10] [level $level_b]
        set and_out [expr {$at(pulse_$group) + 1.94}]
        kit_pin $and_out [expr {$y0 + 2.69}] [level $level_p]
        kit_net [level $level_p] [list $and_out $drop]
        draw_link $drop [level $level_p] $drop [row_b_y 0] [level $level_p]
        set pulse_drop($group) [list $drop $drop_b]
    }
    set drop_b [expr {$gap_east - 1.5}]
    set gate_out [expr {$at(pulse_b_range) + 3.905}]
    kit_pin $gate_out [expr {$y0 + 2.7}] [level 3.8]
    kit_net [level 3.8] [list $gate_out $drop_b]
    draw_link $drop_b [level 3.8] $drop_b [row_b_y 9] [level 3.8]
    set pulse_drop(range) [list {} $drop_b]

    # Pulse lines of each group along its own latches, ten tracks apart, since they switch
    # against each other
    set spans [list coarse 0 $x_c(3) fine $x_f(4) [expr {$x_f(0) + $w_clatch}] range $x_r(0) $x_last]
    foreach {group x_a x_b} $spans {
        lassign $pulse_drop($group) drop drop_b
        set lines [list 0 $drop 10 $drop_b]
        if {$group eq "range"} {
            set lines [list 9 $drop_b]
        }
        foreach {index x_drop} $lines {
            set y [row_b_y $index]
            set x_from [expr {min($x_a, $x_drop - 0.145)}]
            set x_to [expr {max($x_b + ($group eq "coarse" ? $w_clatch : 0), $x_drop + 0.145)}]
            rect metal3 $x_from [expr {$y - 0.1}] $x_to [expr {$y + 0.1}]
        }
    }

    # tap_early rises from the tap buffer's own NMOS column to tap_in and the range and2
    set x_in [expr {$at(tap_in) + 0.445}]
    set x_range [expr {$at(pulse_on) + 0.4425}]
    kit_pin $x_in [expr {$y0 + 1.685}] [level 5.3]
    kit_pin $x_range [expr {$y0 + 0.6825}] [level 5.3]
    kit_net [level 5.3] [list $x_in $x_early $x_range]
    draw_link $x_early [row_b_y 2] $x_early [level 5.3] [level 5.3]

    # The kit row's supply is vdd_load, its own rail along the whole stage
    set kit_vdd [expr {$y0 + 3.78}]
    set x_east [expr {max($x_end, $x_last) + 1.5}]
    rect metal1 0 [expr {$kit_vdd - 0.22}] $x_east [expr {$kit_vdd + 0.22}]

    # Ports
    set x_tap_out [expr {$x_tap + $anchor(tapbuf,x)}]
    set top [expr {$kit_vdd + 2.0}]
    via3_at $x_tap_out [row_b_y 8]
    rect metal4 [expr {$x_tap_out - 0.1}] [row_b_y 8] [expr {$x_tap_out + 0.1}] $top
    top_label tap metal4 $x_tap_out [expr {$top - 0.15}]
    top_label in metal3 $anchor(head,in) $anchor(head,in_y)
    top_label out metal3 $anchor(head,out) [expr {$anchor(head,out_y) - 0.15}]
    top_label ld metal1 [expr {$at(ld_hold) + 0.55}] [expr {$y0 + 1.735}]
    top_label vdd_load metal1 0.2 $kit_vdd
    foreach k {0 1 2 3 4} {
        top_label f$k metal3 [expr {$x_f($k) + $anchor(clatch,d)}] [row_b_y 2]
    }
    foreach k {0 1 2 3} {
        top_label c$k metal3 [expr {$x_c($k) + $anchor(clatch,d)}] [row_b_y 2]
    }
    for {set i 0} {$i < 7} {incr i} {
        top_label r$i metal3 [expr {$x_r($i) + $anchor(relatch,d)}] [row_b_y 2]
    }
    top_label vdd metal1 0.2 $vdd_y
    top_label vss metal1 0.2 $vss_y
}

# Written to the working folder
set pdk_root $env(PDK_ROOT)
if {![info exists cells_only]} {
    draw_drv
    gds write drv.gds
    draw_stage
    load stage
    gds write stage.gds
    quit -noprompt
}
