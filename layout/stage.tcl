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

# Wire from a track to another track's row at one column, and on along that row
proc jog {from_net to_y x x_end} {
    global net_track
    set fy [track_y $net_track($from_net)]
    set ty [track_y $to_y]
    via2_at $x $fy
    via2_at $x $ty
    rect metal2 [expr {$x - 0.1}] $fy [expr {$x + 0.1}] $ty
    rect metal3 $x [expr {$ty - 0.1}] $x_end [expr {$ty + 0.1}]
    span $from_net $x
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

# Range unit
# The return and exit gates sit at the west end, next to the coarse node, and the forward
# gate at the east end.
proc draw_rdu {} {
    begin_cell rdu {nr 0 nf 1 nx 2 fo 3 t 4 fi 5 tb 6 ri 8 ro 11 x 13}

    set p 1.5
    place p pr2 p 3.9 0.13 4
    place p pr1 p 3.9 0.13 4
    place p px1 p 4.0 0.13 4
    place p px2 p 0.3 0.13 1
    place p pf1 p 4.0 0.13 4
    place p pf2 p 1.0 0.13 1
    set n 1.5
    place n nr2 n 3.4 0.13 2
    place n nr1 n 3.4 0.13 2
    place n nx1 n 2.6 0.13 2
    place n nx2 n 3.9 0.13 4
    place n nf1 n 2.6 0.13 2
    place n nf2 n 3.9 0.13 4
    set width [snap [expr {max($p, $n) + 1.0}]]

    pins pr2 {vdd ro vdd ro vdd}
    pins pr1 {vdd ro vdd ro vdd}
    pins px1 {vdd x vdd x vdd}
    pins px2 {x vdd}
    pins pf1 {vdd fo vdd fo vdd}
    pins pf2 {fo vdd}
    pins nr2 {vss nr vss}
    pins nr1 {nr ro nr}
    pins nx1 {nx x nx}
    pins nx2 {vss nx vss nx vss}
    pins nf1 {nf fo nf}
    pins nf2 {vss nf vss nf vss}

    gate pr2 ri
    gate pr1 x
    gate px1 fi
    gate px2 tb
    gate pf1 fi
    gate pf2 t
    gate nr2 ri
    gate nr1 x
    gate nx1 fi
    gate nx2 tb
    gate nf1 fi
    gate nf2 t

    # Neighbours meet on the fi and ri rows
    jog fo 5 [expr {$width - 0.75}] $width
    jog ro 8 0.75 0

    set ::anchor(rdu,t) [gate_x nf2]
    set ::anchor(rdu,tb) [gate_x nx2]
    finish_cell $width {fi w ri e t w tb w}
    label_track fi 0.1
    label_track ri [expr {$width - 0.1}]
    label_port fo metal3 [expr {$width - 0.1}] [track_y 5]
    label_port ro metal3 0.1 [track_y 8]
    label_track t 0.1
    label_track tb 0.1
    label_rails 0.1
    return $width
}

# Fine cell
# A width that halves off the 5 nm grid is drawn as two devices of unequal fingers, so the
# merged width stays exact (the output PMOS, 2 x 2.925 um, as 2.92 plus 2.93 um).
# Both inverters sit at the east end, where the coarse node arrives, and the 31 switched
# loads run west from them in groups that share one gate bar.
proc draw_fine {} {
    begin_cell fine {n 0 on0 2 on1 3 on2 4 on3 5 on4 6 fb4 7 in 8 fb3 9 fb2 10 fb1 11 fb0 12 out 13}

    set n 0.6
    foreach {name m} {nd4 16 nd3 8 nd2 4 nd1 2 nd0 1} {
        place n $name n [expr {0.15 * $m}] 0.13 $m
    }
    set groups {on4 8 on3 4 on2 2 on1 1}
    set load 0
    foreach {net pairs} $groups {
        place n ml_$net n 0.66 0.5 2 1
        for {set k 1} {$k < $pairs} {incr k} {
            place_next n ml_${net}_$k n 0.66 0.5 2 1
        }
    }
    place n ml_on0 n 0.33 0.5 1 1
    place n n2 n 3.51 0.13 2
    place n n1 n 2.86 0.13 2

    set p_length 0
    foreach nf {16 8 4 2 1 2 2 4} {
        set p_length [expr {$p_length + 0.86 + $nf * 0.51}]
    }
    set p [expr {$n - $p_length}]
    foreach {name m} {pd4 16 pd3 8 pd2 4 pd1 2 pd0 1} {
        place p $name p [expr {1.0 * $m}] 0.13 $m
    }
    place p p2 p 2.92 0.13 2
    place p p2b p 2.93 0.13 2
    place p p1 p 4.68 0.13 4
    set width [snap [expr {$n + 0.6}]]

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
    }
    foreach {net pairs} $groups {
        pins ml_$net {- n -}
        set bar_end [gate ml_$net $net]
        for {set k 1} {$k < $pairs} {incr k} {
            pins ml_${net}_$k {- n -}
            set bar_end [gate ml_${net}_$k $net $bar_end]
        }
    }
    pins ml_on0 {n -}
    gate ml_on0 on0
    pins n2 {vss out vss}
    pins n1 {vss n vss}
    pins p2 {vdd out vdd}
    pins p2b {vdd out vdd}
    pins p1 {vdd n vdd n vdd}
    gate n2 n
    gate n1 in
    gate p2 n
    gate p2b n
    gate p1 in

    foreach i {0 1 2 3 4} {
        set ::anchor(fine,fb$i) [gate_x nd$i]
    }
    set ::anchor(fine,out) [strip_x n2 1]
    finish_cell $width {in e}
    label_track in [expr {$width - 0.1}]
    foreach net {out fb0 fb1 fb2 fb3 fb4} {
        lassign $::net_span($net) x0 x1
        label_track $net $x0
    }
    label_rails 0.1
    return $width
}

# Coarse load
proc draw_cdu {} {
    begin_cell cdu {on 0 s 3 a 8 enb 13}
    set n 0.6
    place n mnd n 0.71 0.13 1
    place n mnd2 n 0.715 0.13 1
    place n mc n 3.12 0.5 2
    set p 0.6
    place p mpd p 9.5 0.13 4
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins mnd {on vss}
    pins mnd2 {on vss}
    pins mc {s a s}
    pins mpd {vdd on vdd on vdd}
    gate mnd enb
    gate mnd2 enb
    gate mpd enb
    gate mc on

    set ::anchor(cdu,enb) [gate_x mnd]
    finish_cell $width {a both}
    label_track a 0.1
    lassign $::net_span(enb) x0 x1
    label_track enb $x0
    label_rails 0.1
    return $width
}

# Tap buffer
proc draw_tapbuf {} {
    begin_cell tapbuf {early 2 xb 4 ab 6 x 8 a 13}
    set n 0.6
    place n n0 n 0.64 0.13 1
    place n n1 n 1.48 0.13 4
    place n n2 n 2.4 0.13 4
    place n n3 n 3.6 0.13 6
    set p 0.6
    place p p0 p 1.0 0.13 1
    place p p1 p 2.24 0.13 4
    place p p2 p 3.6 0.13 4
    place p p3 p 5.4 0.13 6
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins n0 {ab vss}
    pins p0 {ab vdd}
    pins n1 [alternate vss early 4]
    pins p1 [alternate vdd early 4]
    pins n2 [alternate vss xb 4]
    pins p2 [alternate vdd xb 4]
    pins n3 [alternate vss x 6]
    pins p3 [alternate vdd x 6]
    gate n0 a
    gate p0 a
    gate n1 ab
    gate p1 ab
    gate n2 early
    gate p2 early
    gate n3 xb
    gate p3 xb

    set ::anchor(tapbuf,a) [gate_x n0]
    set ::anchor(tapbuf,early) [strip_x n1 1]
    set ::anchor(tapbuf,x) [strip_x n3 1]
    finish_cell $width {} 0
    foreach net {a x early} {
        lassign $::net_span($net) x0 x1
        label_track $net $x0
    }
    label_rails 0.1
    return $width
}

# Range latch
proc draw_relatch {} {
    begin_cell relatch {g 0 d 2 sb 4 s 6 nq 8 gb 10 qb 12 q 13}
    set n 0.6
    place n ng n 0.5 0.13 1
    place n nk n 0.15 0.5 1
    place n ns n 0.6 0.13 1
    place n nq n 0.5 0.13 1
    place n nqb n 0.3 0.13 1
    place n nqa n 0.3 0.13 1
    set p 0.6
    place p pg p 0.5 0.13 1
    place p pk p 0.15 0.5 1
    place p ps p 0.9 0.13 2
    place p pq p 1.5 0.13 2
    place p pqb p 1.5 0.13 2
    place p pqa p 1.5 0.13 2
    set width [snap [expr {max($p, $n) + 0.6}]]

    pins ng {d sb}
    pins pg {d sb}
    pins nk {sb vss}
    pins pk {sb vdd}
    pins ns {s vss}
    pins ps {vdd s vdd}
    pins nq {q vss}
    pins pq {vdd q vdd}
    pins nqb {vss nq}
    pins nqa {nq qb}
    pins pqb {vdd qb vdd}
    pins pqa {vdd qb vdd}
    gate ng g
    gate pg gb
    gate nk s
    gate pk s
    gate ns sb
    gate ps sb
    gate nq s
    gate pq s
    gate nqb q
    gate nqa sb
    gate pqb q
    gate pqa sb

    set ::anchor(relatch,q) [strip_x nq 0]
    set ::anchor(relatch,qb) [strip_x nqa 1]
    set ::anchor(relatch,d) [strip_x ng 0]
    finish_cell $width {g both gb both} 0
    foreach net {g gb d q qb} {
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
# Row A holds the delay path: the fine cell, the coarse loads and the eight range units.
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
    set w_fine [draw_fine]
    set w_cdu [draw_cdu]
    set w_tap [draw_tapbuf]
    set w_relatch [draw_relatch]
    set w_clatch [draw_clatch]

    gds readonly true
    gds read $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

    load stage -silent
    select top cell
    erase *
    set ::links {}

    # Row A
    set row_a [expr {$vss_y - 0.3}]
    set x_cdu $w_fine
    set x_rdu [expr {$w_fine + 4 * $w_cdu}]
    place_cell fine fine 0 $row_a
    for {set k 0} {$k < 4} {incr k} {
        place_cell coarse$k cdu [expr {$x_cdu + $k * $w_cdu}] $row_a
    }
    for {set i 0} {$i < 8} {incr i} {
        place_cell unit$i rdu [expr {$x_rdu + $i * $w_rdu}] $row_a
    }
    set x_end [expr {$x_rdu + 8 * $w_rdu}]

    # Row B
    set row_b [expr {$vdd_y - 0.6}]
    set x_tap [expr {$w_fine - $w_tap}]
    for {set k 0} {$k < 5} {incr k} {
        set x_f($k) [expr {(4 - $k) * $w_clatch}]
        place_cell latch_f$k clatch $x_f($k) $row_b 1
    }
    place_cell tap tapbuf $x_tap $row_b 1
    for {set k 0} {$k < 4} {incr k} {
        set x_c($k) [expr {$x_cdu + $k * $w_clatch}]
        place_cell latch_c$k clatch $x_c($k) $row_b 1
    }

    # A range latch's qb column must stay clear of its unit's t column, whose metal4
    # passes the level of the qb jog.
    set offset [expr {$x_c(3) + $w_clatch + 0.2 - $x_rdu}]
    while {abs($offset + $anchor(relatch,qb) - $anchor(rdu,t)) < 0.8} {
        set offset [expr {$offset + 0.3}]
    }
    for {set i 0} {$i < 7} {incr i} {
        set x_r($i) [expr {$x_rdu + $i * $w_rdu + $offset}]
        place_cell latch$i relatch $x_r($i) $row_b 1
    }
    set x_last [expr {$x_r(6) + $w_relatch}]
    rect nwell 0 [expr {$vdd_y - 0.6}] $x_last [expr {2 * $vdd_y - $::p_pad + 1.0}]

    # Latches to their loads
    # A coarse latch sits east of its load, so the jog levels fall from west to east and a
    # latch's column never passes the level of a load column further east.
    for {set i 0} {$i < 7} {incr i} {
        set unit_x [expr {$x_rdu + $i * $w_rdu}]
        link [expr {$x_r($i) + $anchor(relatch,q)}] [row_b_y 13] \
            [expr {$unit_x + $anchor(rdu,t)}] [track_y 4] 14.6
        link [expr {$x_r($i) + $anchor(relatch,qb)}] [row_b_y 12] \
            [expr {$unit_x + $anchor(rdu,tb)}] [track_y 6] 13.0
    }
    for {set k 0} {$k < 4} {incr k} {
        link [expr {$x_c($k) + $anchor(clatch,qb)}] [row_b_y 13] \
            [expr {$x_cdu + $k * $w_cdu + $anchor(cdu,enb)}] [track_y 13] [expr {12.5 - 0.5 * $k}]
    }
    for {set k 0} {$k < 5} {incr k} {
        link [expr {$x_f($k) + $anchor(clatch,qb)}] [row_b_y 13] \
            $anchor(fine,fb$k) [track_y [dict get {0 12 1 11 2 10 3 9 4 7} $k]] \
            [expr {10.2 + 0.5 * $k}]
    }
    link $anchor(fine,out) [track_y 13] [expr {$x_tap + $anchor(tapbuf,a)}] [row_b_y 13] 15.6

    draw_links

    # Load pulse lines along row B, ten tracks apart, since they switch against each other
    foreach index {0 10} {
        set y [row_b_y $index]
        rect metal3 0 [expr {$y - 0.1}] $x_last [expr {$y + 0.1}]
    }

    # Last unit: forward enable off, exit enable on, return input high
    set unit7 [expr {$x_rdu + 7 * $w_rdu}]
    set x [expr {$unit7 - 0.3}]
    via2_at $x [track_y 4]
    rect metal3 [expr {$x - 0.145}] [expr {[track_y 4] - 0.1}] [expr {$unit7 + 0.3}] [expr {[track_y 4] + 0.1}]
    rect metal2 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] [track_y 4]
    via1_at $x $vss_y
    set x [expr {$unit7 + 0.3}]
    via2_at $x [track_y 6]
    rect metal2 [expr {$x - 0.1}] [track_y 6] [expr {$x + 0.1}] $vdd_y
    via1_at $x $vdd_y
    set x [expr {$x_end + 0.4}]
    rect metal3 [expr {$x_end - 0.5}] [expr {[track_y 8] - 0.1}] $x [expr {[track_y 8] + 0.1}]
    via2_at $x [track_y 8]
    rect metal2 [expr {$x - 0.1}] [track_y 8] [expr {$x + 0.1}] $vdd_y
    rect metal1 [expr {$x_end - 0.5}] [expr {$vdd_y - 0.3}] [expr {$x + 0.3}] [expr {$vdd_y + 0.3}]
    via1_at $x $vdd_y

    # Row B's vss rail runs across its gaps and joins row A's at the east end
    set strap [expr {$x_end + 1.2}]
    set vss_b [expr {2 * $vdd_y - $vss_y}]
    rect metal1 [expr {$x_end - 0.5}] [expr {$vss_y - 0.3}] [expr {$strap + 0.3}] [expr {$vss_y + 0.3}]
    rect metal1 0 [expr {$vss_b - 0.3}] [expr {$strap + 0.3}] [expr {$vss_b + 0.3}]
    rect metal2 [expr {$strap - 0.3}] $vss_y [expr {$strap + 0.3}] $vss_b
    via1_at $strap $vss_y
    via1_at $strap $vss_b

    # Load pulse from kit cells, 0.9 um above row B's vss rail so that the kit cells' own
    # ties clear row B's, with metal1 joining the two rails
    set base [expr {2 * $vdd_y - $vss_y + 0.9}]
    set x0 7.28
    set kit_cells {
        tap_in inv_2 ld_hold dlhq_1 ld_b inv_1 tap_copy nor2_2
        delay1 inv_1 delay2 inv_1 delay3 inv_1 delay4 inv_1 delay5 inv_1 delay6 inv_1 delay7 inv_1
        gate nand2_2 pulse inv_4 pulse_n inv_2 pulse_b inv_8
    }
    set widths {inv_1 1.44 inv_2 1.92 inv_4 2.88 inv_8 4.8 dlhq_1 8.16 nor2_2 2.88 nand2_2 2.88}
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
    set high [expr {$y0 + 3.3}]
    set higher [expr {$y0 + 3.8}]
    set mid [expr {$y0 + 2.8}]
    set low [expr {$y0 + 0.3}]

    # tap_b
    set xs [list [expr {$at(tap_in) + 1.23}] [expr {$at(ld_hold) + 6.74}] [expr {$at(tap_copy) + 0.94}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 1.685}] $high
    kit_pin [lindex $xs 1] [expr {$y0 + 1.785}] $high
    kit_pin [lindex $xs 2] [expr {$y0 + 1.685}] $high
    kit_net $high $xs
    # ld_s
    set xs [list [expr {$at(ld_hold) + 7.6175}] [expr {$at(ld_b) + 0.4675}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.6}] $higher
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] $higher
    kit_net $higher $xs
    # ld_b
    set xs [list [expr {$at(ld_b) + 0.97}] [expr {$at(tap_copy) + 1.96}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] $mid
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] $mid
    kit_net $mid $xs
    # tap_d
    set xs [list [expr {$at(tap_copy) + 1.9575}] [expr {$at(delay1) + 0.4675}] [expr {$at(gate) + 1.98}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 0.915}] $low
    kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] $low
    kit_pin [lindex $xs 2] [expr {$y0 + 1.855}] $low
    kit_net $low $xs
    # delay chain
    foreach {from to} {delay1 delay2 delay2 delay3 delay3 delay4 delay4 delay5 delay5 delay6 delay6 delay7} {
        set xs [list [expr {$at($from) + 0.97}] [expr {$at($to) + 0.4675}]]
        kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] $mid
        kit_pin [lindex $xs 1] [expr {$y0 + 1.685}] $mid
        kit_net $mid $xs
    }
    set xs [list [expr {$at(delay7) + 0.97}] [expr {$at(gate) + 0.96}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.4}] $mid
    kit_pin [lindex $xs 1] [expr {$y0 + 1.6675}] $mid
    kit_net $mid $xs
    # gate_b
    set xs [list [expr {$at(gate) + 1.44}] [expr {$at(pulse) + 1.24}] [expr {$at(pulse_n) + 0.445}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 2.2}] $high
    kit_pin [lindex $xs 1] [expr {$y0 + 1.71}] $high
    kit_pin [lindex $xs 2] [expr {$y0 + 1.685}] $high
    kit_net $high $xs
    # pulse_n
    set xs [list [expr {$at(pulse_n) + 1.23}] [expr {$at(pulse_b) + 1.24}]]
    kit_pin [lindex $xs 0] [expr {$y0 + 1.685}] $mid
    kit_pin [lindex $xs 1] [expr {$y0 + 1.7}] $mid
    kit_net $mid $xs

    # pulse and pulse_b drop through the empty stretch of row B to its pulse lines
    set x_pulse [expr {$at(pulse) + 2.39}]
    set x_pulse_b [expr {$at(pulse_b) + 3.4}]
    kit_pin $x_pulse [expr {$y0 + 1.7}] $higher
    set drop [expr {$x_kit_end + 0.6}]
    kit_net $higher [list $x_pulse $drop]
    draw_link $drop $higher $drop [row_b_y 0] $higher
    set level [expr {$y0 + 4.3}]
    kit_pin $x_pulse_b [expr {$y0 + 1.685}] $level
    set drop_b [expr {$x_kit_end + 1.2}]
    kit_net $level [list $x_pulse_b $drop_b]
    draw_link $drop_b $level $drop_b [row_b_y 10] $level

    # tap_early rises from the tap buffer's own NMOS column
    set level [expr {$y0 + 4.8}]
    set x_early [expr {$x_tap + $anchor(tapbuf,early)}]
    set x_in [expr {$at(tap_in) + 0.445}]
    kit_pin $x_in [expr {$y0 + 1.685}] $level
    kit_net $level [list $x_in $x_early]
    draw_link $x_early [row_b_y 2] $x_early $level $level

    # Kit row supply: vss is row B's rail, vdd comes down a strap beside the row
    set strap [expr {$x_kit_end + 2.0}]
    set kit_vdd [expr {$y0 + 3.78}]
    rect metal1 [expr {$x_kit_end - 0.5}] [expr {$kit_vdd - 0.22}] [expr {$strap + 0.3}] [expr {$kit_vdd + 0.22}]
    via1_at $strap $kit_vdd
    via1_at $strap $vdd_y
    rect metal2 [expr {$strap - 0.3}] $vdd_y [expr {$strap + 0.3}] $kit_vdd

    # Ports
    set x_tap_out [expr {$x_tap + $anchor(tapbuf,x)}]
    set top [expr {$kit_vdd + 2.0}]
    via3_at $x_tap_out [row_b_y 8]
    rect metal4 [expr {$x_tap_out - 0.1}] [row_b_y 8] [expr {$x_tap_out + 0.1}] $top
    top_label tap metal4 $x_tap_out [expr {$top - 0.15}]
    top_label in metal3 [expr {$x_rdu + 0.2}] [track_y 5]
    top_label out metal3 $anchor(fine,out) [track_y 13]
    top_label ld metal1 [expr {$at(ld_hold) + 0.55}] [expr {$y0 + 1.735}]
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
