# ==============================================================================
# chain.tcl  Magic layout of the six-stage limiting chain
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
#                      kind  w     l
set size(pair)       {nfet  4     1}
set size(dummy_pair) {nfet  4     1}
set size(tail)       {nfet  2     4}
set size(dummy_tail) {nfet  2     4}
set size(load)       {pfet  4     0.5}
set size(bleed_s1)   {pfet  2     16.8}
set size(bleed)      {pfet  2     16}
set size(bleed_s56)  {pfet  2     16}
set size(sense)       {nfet  0.5   1}
set size(sense_tail)  {nfet  2     4}
set size(mirror)     {pfet  4     2}
set size(detector)   {pfet  2     2}
set size(wref)       {pfet  4     1}
set size(wide)       {pfet  4     1}
set size(sink)       {nfet  2     4}
set size(replica)    {pfet  2     16}
set size(resistor)   {0.35  152.5}

# Each stage draws its units with the bleed of its kind: bleed_s1 for S1,
# bleed for S2 to S4 and bleed_s56 for S5 and S6. The row height follows the
# longest bleed.

# legs of one resistor snake
set resistor_legs    7

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc w {key} { return [lindex $::size($key) 1] }
proc l {key} { return [lindex $::size($key) 2] }

# Painting goes through a row transform: x offset, y offset, mirror about the
# row's middle. Cells are drawn with the identity.
set transform {0 0 0}
proc row_x {x} { return [expr {$x + [lindex $::transform 0]}] }
proc row_y {y} {
    lassign $::transform dx dy mirror
    if {$mirror} { return [expr {$dy + $::H - $y}] }
    return [expr {$dy + $y}]
}
proc set_box {x1 y1 x2 y2} {
    set a [row_x $x1]; set b [row_x $x2]; set c [row_y $y1]; set d [row_y $y2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$c > $d} { lassign [list $d $c] c d }
    box values [on_grid $a]um [on_grid $c]um [on_grid $b]um [on_grid $d]um
}
proc rect {layer x1 y1 x2 y2} { set_box $x1 $y1 $x2 $y2; paint $layer }
proc via1 {x y} { set_box [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc via2 {x y} { set_box [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc via3 {x y} { set_box [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }
proc horizontal {layer x1 x2 y {width 0.3}} { rect $layer $x1 [expr {$y-$width/2}] $x2 [expr {$y+$width/2}] }
proc vertical {layer x y1 y2 {width 0.3}} { rect $layer [expr {$x-$width/2}] $y1 [expr {$x+$width/2}] $y2 }

# metal3 jumper between two metal2 points on one vertical
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vertical m3 $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]
}

# substrate and well tap strips under the rails
proc ptap {x1 x2 yc} {
    set_box $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]; sky130::subconn_draw
    set_box [expr {$x1+0.1}] [expr {$yc-0.085}] [expr {$x2-0.1}] [expr {$yc+0.085}]; paint mcon
}
proc ntap {x1 x2 yc} {
    rect nsc $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
    rect li [expr {$x1-0.08}] [expr {$yc-0.085}] [expr {$x2+0.08}] [expr {$yc+0.085}]
    rect nsd [expr {$x1-0.12}] [expr {$yc-0.085}] [expr {$x2+0.12}] [expr {$yc+0.085}]
    rect mcon [expr {$x1+0.1}] [expr {$yc-0.085}] [expr {$x2-0.1}] [expr {$yc+0.085}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One cell per size and contact set, drawn by the kit's generator. Placement is
# by channel centre. A gate contact on one side only moves the channel off the
# cell origin by the amount in offset().
set offset(nfet) 0.155
set offset(pfet) 0.18

proc device {key {pads both}} {
    lassign $::size($key) kind w l
    set name [string map {. p} "${kind}_w${w}_l${l}_$pads"]
    if {[contact $key] < 100} { append name _c[contact $key] }
    if {[lsearch -exact $::drawn $name] < 0} {
        lappend ::drawn $name
        set top [expr {$pads ne "bottom"}]
        set bottom [expr {$pads ne "top"}]
        load $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_01v8_draw [dict create \
            w $w l $l m 1 nf 1 guard 0 topc $top botc $bottom \
            full_metal 1 viasrc [contact $key] viadrn [contact $key] viagate 100 \
            diffcov [contact $key] polycov 100 tbcov 100 rlcov 100 \
            poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 \
            glc 1 grc 1 gtc 1 gbc 1 viagb 0 viagr 0 viagl 0 viagt 0]
    }
    return $name
}
set drawn {}

# The input pairs' source and drain contacts cover only the middle 20 % of the
# channel width, with metal1 over them alone, so that the drain stripe stays
# clear of the gate pad and the input track. The stage gain multiplies that
# gate to drain wiring. The tails' drain stripes under the inn track are
# halved for the same reason.
set contact(pair)       20
set contact(tail)       50
set contact(sense_tail) 50

# The S1 dummies tie their terminals at the stripe ends, so their devices keep
# full contacts (dummy_pair, dummy_tail).
proc contact {key} { return [expr {[info exists ::contact($key)] ? $::contact($key) : 100}] }

# place a device with its channel centre at (x, y); a turned device lies with
# its gate horizontal
proc place {key x y {pads both} {turned 0}} {
    set kind [lindex $::size($key) 0]
    set dy 0
    if {$pads eq "top"}    { set dy [expr {-$::offset($kind)}] }
    if {$pads eq "bottom"} { set dy $::offset($kind) }
    set orient [expr {$turned ? "90" : "0"}]
    set px [on_grid $x]
    set py [on_grid [expr {$y - $dy}]]
    getcell [device $key $pads] $orient child 0 0 parent ${px}um ${py}um
}

# Terminal geometry, relative to the channel centre
#   stripe centre   l/2 + 0.145 beside the gate, 0.23 wide, as tall as w
#   gate pad centre w/2 + pad_offset beyond the channel, 0.23 tall
set pad_offset(nfet) 0.275
set pad_offset(pfet) 0.32
proc stripe {key} { return [expr {[l $key]/2.0 + 0.145}] }
proc gate {key}   { return [expr {[w $key]/2.0 + $::pad_offset([lindex $::size($key) 0])}] }

# ------------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------------
# Every cell of a row shares the rails (vss below, vdd above on the n-well),
# the taps under them and the tracks below. Rows alternate in orientation so
# that neighbours share a rail and a well.
proc round_up {v} { return [expr {ceil($v*20.0 - 1e-6)/20.0}] }
proc longest {args} {
    set m 0
    foreach key $args { set m [expr {max($m, [l $key])}] }
    return $m
}

set lbleed [longest bleed bleed_s1 bleed_s56 replica]
set Y(vss)    0.3
set Y(sum)    1.9
set Y(vbn)    [round_up [expr {0.78 + [l tail]/2.0 + 0.29}]]
set Y(tailA)  [expr {$Y(vbn) + [stripe tail]}]
set Y(inn)    [expr {$Y(tailA) + 0.58}]
set Y(pair)   [expr {$Y(inn) + [gate pair]}]
set Y(inp)    [expr {$Y(pair) + [gate pair]}]
set Y(tailB)  [expr {$Y(pair) - 0.3}]
set Y(drain)  [expr {$Y(pair) + 0.3}]
set Y(well)   [expr {$Y(inp) + 0.425}]
set Y(bleed)  [round_up [expr {$Y(well) + 0.46 + $lbleed/2.0 + 0.29}]]
set Y(loadlo) [expr {$Y(bleed) - $lbleed/2.0 - 0.3}]
set Y(wg)     [expr {$Y(loadlo) - $pad_offset(pfet)}]
set Y(well)   [expr {min($Y(well), $Y(loadlo) - 0.55)}]
set Y(outp)   [expr {$Y(loadlo) + 0.5}]
set Y(outn)   [expr {$Y(loadlo) + 2.05}]
set Y(vbl)    [expr {$Y(outn) + 1.6}]
set H [round_up [expr {max($Y(bleed) + $lbleed/2.0 + 0.26, $Y(loadlo) + [w load]) + 0.79}]]
set Y(vdd)    [expr {$H - 0.3}]

# The bleeds make the well taller than the 15 um that a tap under the vdd rail
# reaches (LU.3), so the loads and the bias cell's mirror and reference have a
# second tap over them, on their sources.
set Y(tap)    [expr {$Y(loadlo) + [w load] + 1.5}]

# rail vias sit off the rail's middle, so that those of two facing rows keep
# their metal3 apart
set Y(vddvia) [expr {$H - 0.36}]
set Y(vssvia) 0.36

proc template {x0 x1 tracks {well 1}} {
    global Y H
    rect m1 $x0 0 $x1 0.48
    rect m1 $x0 [expr {$H-0.48}] $x1 $H
    ptap [expr {$x0+0.4}] [expr {$x1-0.4}] $Y(vss)
    if {$well} {
        rect nwell $x0 $Y(well) $x1 $H
        ntap [expr {$x0+0.4}] [expr {$x1-0.4}] $Y(vdd)
    }
    foreach t $tracks { horizontal [track_layer $t] $x0 $x1 $Y($t) [track $t] }
}

# well tap between x1 and x2 at Y(tap), with a metal1 bar over it
proc well_tap {x1 x2} {
    global Y
    ntap $x1 $x2 $Y(tap)
    rect m1 [expr {$x1-0.32}] [expr {$Y(tap)-0.15}] [expr {$x2+0.32}] [expr {$Y(tap)+0.15}]
}

# signal tracks are drawn narrow to keep the stage outputs light
proc track {net} { return [expr {$net in {inp inn outp} ? 0.14 : 0.3}] }

# The outn track runs on metal3 over the metal2 outp, so that the two halves
# of a stage output never lie side by side on one layer. Below them inp meets
# outp, which is in phase with it.
proc track_layer {net} { return [expr {$net eq "outn" ? "m3" : "m2"}] }

# ------------------------------------------------------------------------------
# Gain stage unit
# ------------------------------------------------------------------------------
set tail_pitch  [expr {[w tail] + 1.2}]
set bleed_pitch [expr {[w bleed] + 1.2}]
set load_half   [expr {[l load]/2.0 + 0.75}]
set pair_half   [expr {[l pair]/2.0 + 0.6}]
set UW [round_up [expr {max(3*$tail_pitch, 2*($bleed_pitch + 0.38 + [stripe load] + $load_half))}]]
set DW [round_up [expr {max($tail_pitch, $bleed_pitch) + 0.4}]]

# A lean unit stands alone in its stage, takes its inputs from the left and
# gives its outputs to the right, so its signal tracks stop where they are
# last used. A head unit leads a row of its stage and gives its outputs to
# the right, so only its output tracks stop.
proc unit_cell {name bleed {tracks full}} {
    global Y H UW tail_pitch bleed_pitch load_half pair_half
    load $name
    set xm [expr {$UW/2.0}]
    set xl [expr {$xm - $pair_half}]
    set xr [expr {$xm + $pair_half}]
    set sp [stripe pair]
    set sl [stripe load]
    switch $tracks {
        full { template 0 $UW {sum vbn inn inp outn outp vbl} }
        head { template 0 $UW {sum vbn inn inp vbl} }
        lean {
            template 0 $UW {sum vbn vbl}
            horizontal m2 0 [expr {$xr+0.13}] $Y(inp) [track inp]
            horizontal m2 0 [expr {$xl+0.13}] $Y(inn) [track inn]
        }
    }
    if {$tracks ne "full"} {
        horizontal m2 [expr {min($xm-$load_half-$sl, $xl-$sp)-0.13}] $UW $Y(outp) [track outp]
        horizontal m3 [expr {min($xr+$sp, $xm+$load_half+$sl)-0.13}] $UW $Y(outn) [track outn]
    }

    # tails
    set st [stripe tail]
    set xs {}
    foreach k {-1 0 1} {
        set x [expr {$xm + $k*$tail_pitch}]
        lappend xs $x
        place tail $x $Y(vbn) both 1
        rect m1 [expr {$x-0.5}] 0.4 [expr {$x+0.5}] [expr {$Y(vbn)-$st+0.05}]
        via1 [expr {$x-[gate tail]}] $Y(vbn)
        via1 $x $Y(tailA)
    }
    horizontal m2 [lindex $xs 0] [lindex $xs end] $Y(tailA)

    # Input pair, sources to the tails, drains up to the loads. Minn lies on
    # the left under the outp load and Minp on the right under the outn load,
    # so that no drain crosses the unit to its load. Each gate is contacted
    # on the side of its own input track only.
    place pair $xl $Y(pair) bottom
    place pair $xr $Y(pair) top
    via1 $xl $Y(inn)
    via1 $xr $Y(inp)
    via1 [expr {$xl+$sp}] $Y(tailB)
    via1 [expr {$xr-$sp}] $Y(tailB)
    horizontal m2 [expr {$xl+$sp}] [expr {$xm+0.75}] $Y(tailB)
    riser [expr {$xm+0.6}] $Y(tailA) $Y(tailB)
    via1 [expr {$xl-$sp}] $Y(drain)
    riser [expr {$xl-$sp}] $Y(drain) $Y(outp)

    # The outn drain rises on metal4, clear of the metal3 outp riser.
    set xo [expr {$xr+$sp}]
    via1 $xo $Y(drain)
    via2 $xo $Y(drain)
    via3 $xo $Y(drain)
    horizontal m3 [expr {$xo-0.4}] [expr {$xo+0.4}] $Y(drain) 0.32
    vertical m4 $xo $Y(drain) $Y(outn)
    via2 $xo $Y(outn)
    via3 $xo $Y(outn)

    # diode loads and bleeds
    set sb [stripe $bleed]
    set lc [expr {$Y(loadlo) + [w load]/2.0}]
    set yb [expr {$Y(bleed) - $sb}]
    foreach side {-1 1} out {outp outn} {
        set x [expr {$xm + $side*$load_half}]
        set xd [expr {$x + $side*$sl}]
        set xs [expr {$x - $side*$sl}]
        set xb [expr {$xm + $side*($xm - $bleed_pitch/2.0)}]
        place load $x $lc bottom
        rect m1 [expr {$xd-0.115}] [expr {$Y(wg)-0.13}] [expr {$xd+0.115}] [expr {$Y(loadlo)+0.1}]
        rect m1 [expr {min($xd,$x)-0.115}] [expr {$Y(wg)-0.13}] [expr {max($xd,$x)+0.115}] [expr {$Y(wg)+0.13}]
        rect m1 [expr {$xs-0.115}] [expr {$Y(loadlo)+[w load]-0.1}] [expr {$xs+0.115}] [expr {$H-0.4}]
        set xriser [expr {$xm + $side*($pair_half + $sp)}]
        via1 $xd $Y($out)
        rect m2 [expr {min($xd,$xriser)-0.23}] [expr {$Y($out)-0.23}] [expr {max($xd,$xriser)+0.23}] [expr {$Y($out)+0.23}]
        place $bleed $xb $Y(bleed) both 1
        rect m1 [expr {$xb-0.5}] [expr {$Y(bleed)+$sb-0.05}] [expr {$xb+0.5}] [expr {$H-0.4}]
        via1 [expr {$xb-[gate $bleed]}] $Y(vbl)
        rect m1 [expr {$xb-0.2}] [expr {$Y(wg)-0.13}] [expr {$xb+0.2}] $yb
        rect m1 [expr {min($xb,$xd)-0.2}] [expr {$Y(wg)-0.13}] [expr {max($xb,$xd)+0.115}] [expr {$Y(wg)+0.13}]
    }

    # well tap between the load sources
    well_tap [expr {$xm-0.4}] [expr {$xm+0.4}]
}

# ------------------------------------------------------------------------------
# Dummy column at the ends of the S1 rows
# ------------------------------------------------------------------------------
# The bleed place of a dummy holds either a dummy bleed or a rail replica, so
# that the replicas lie in line with the S1 bleeds that they set. A right
# dummy passes the S1 output on to its bus, and the one that passes the chain
# input on to the input rectifiers carries its tracks as well. A left dummy
# holds the chain input bus and no signal track.
set dummy_tracks(left)  {sum vbn vbl}
set dummy_tracks(right) {sum vbn outn outp vbl}
set dummy_tracks(input) {sum vbn inn inp outn outp vbl}
proc dummy_name {replica side} {
    return "dummy[expr {$replica ? "_replica" : ""}]_$side"
}
proc dummy_cell {name bleed replica side} {
    global Y H DW
    load $name
    template 0 $DW $::dummy_tracks($side)
    set x [expr {$DW/2.0}]

    # tail, every terminal to vss
    set g [gate dummy_tail]
    set s [stripe dummy_tail]
    place dummy_tail $x $Y(vbn) both 1
    rect m1 [expr {$x-0.5}] 0.4 [expr {$x+0.5}] [expr {$Y(vbn)-$s+0.05}]
    rect m1 [expr {$x-$g-0.115}] 0.4 [expr {$x-$g+0.115}] [expr {$Y(vbn)+$s+0.115}]
    rect m1 [expr {$x-$g-0.115}] [expr {$Y(vbn)+$s-0.115}] [expr {$x-0.5}] [expr {$Y(vbn)+$s+0.115}]

    # pair device, stripes into the tail's, gate to the left stripe on metal1
    set sp [stripe pair]
    set yv [expr {$Y(pair) + [w pair]/2.0 - 0.3}]
    place dummy_pair $x $Y(pair) top
    foreach d {-1 1} {
        rect m1 [expr {$x+$d*$sp-0.115}] [expr {$Y(vbn)+$s}] [expr {$x+$d*$sp+0.115}] $Y(pair)
    }
    rect m1 [expr {$x-$sp-0.115}] $yv $x [expr {$Y(inp)+0.115}]

    # Bleed place, source up to vdd. A dummy bleed has its gate and drain on
    # vdd as well; a replica has its drain tied to its gate on vbl.
    set key [expr {$replica ? "replica" : $bleed}]
    set g [gate $key]
    set s [stripe $key]
    place $key $x $Y(bleed) both 1
    rect m1 [expr {$x-0.5}] [expr {$Y(bleed)+$s-0.05}] [expr {$x+0.5}] [expr {$H-0.4}]
    rect m1 [expr {$x-$g-0.115}] [expr {$Y(bleed)-$s-0.115}] [expr {$x-0.5}] [expr {$Y(bleed)-$s+0.115}]
    if {$replica} {
        rect m1 [expr {$x-$g-0.115}] [expr {$Y(bleed)-$s-0.115}] [expr {$x-$g+0.115}] $Y(bleed)
        via1 [expr {$x-$g}] $Y(vbl)
    } else {
        rect m1 [expr {$x-$g-0.115}] [expr {$Y(bleed)-$s-0.115}] [expr {$x-$g+0.115}] [expr {$H-0.4}]
    }
}

# ------------------------------------------------------------------------------
# Rectifier
# ------------------------------------------------------------------------------
# Two rows of small devices. The upper row takes its gates from inp and runs
# its stripes down, the lower row from inn and runs them up, to four metal2
# collectors between the rows. The rows are offset by one stripe pitch so that
# the stripes never meet.
set sense_step  [expr {4*[stripe sense]}]
set RW [round_up [expr {1.2 + 4*$sense_step + 2*[stripe sense] + 1.0}]]

proc rectifier_cell {name} {
    global Y H RW sense_step
    load $name
    template 0 $RW {sum vbn inn inp vbl}
    set s [stripe sense]
    set yt [expr {$Y(inp) - [gate sense]}]
    set yl [expr {$Y(inn) + [gate sense]}]
    set collector(vdd)   [expr {$yt - 1.0}]
    set collector(tailA) [expr {$yt - 1.6}]
    set collector(sum)   [expr {$yt - 2.2}]
    set collector(tailB) [expr {$yt - 2.8}]
    foreach net {vdd tailA sum tailB} { set span($net) {} }

    # upper row wideA1 to wideA4 and narrowB, lower row wideB1 to wideB4 and narrowA
    set upper {{vdd tailA} {tailA vdd} {vdd tailA} {tailA vdd} {sum tailB}}
    set lower {{vdd tailB} {tailB vdd} {vdd tailB} {tailB vdd} {sum tailA}}
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {1.2 + $k*$sense_step}]
        place sense $x $yt top
        via1 $x $Y(inp)
        foreach d {-1 1} net [lindex $upper $k] {
            set xs [expr {$x + $d*$s}]
            rect m1 [expr {$xs-0.115}] [expr {$collector($net)-0.1}] [expr {$xs+0.115}] $yt
            via1 $xs $collector($net)
            lappend span($net) $xs
        }
        set x [expr {$x + $s}]
        place sense $x $yl bottom
        via1 $x $Y(inn)
        foreach d {-1 1} net [lindex $lower $k] {
            set xs [expr {$x + $d*$s}]
            rect m1 [expr {$xs-0.115}] $yl [expr {$xs+0.115}] [expr {$collector($net)+0.1}]
            via1 $xs $collector($net)
            lappend span($net) $xs
        }
    }

    # tails
    set st [stripe sense_tail]
    foreach net {tailA tailB} x [list 3.0 9.0] {
        place sense_tail $x $Y(vbn) both 1
        rect m1 [expr {$x-0.5}] 0.4 [expr {$x+0.5}] [expr {$Y(vbn)-$st+0.05}]
        via1 [expr {$x-[gate sense_tail]}] $Y(vbn)
        via1 $x $Y(tailA)
        horizontal m2 $x [expr {$x+0.6}] $Y(tailA)
        riser [expr {$x+0.6}] $Y(tailA) $collector($net)
        lappend span($net) [expr {$x+0.6}]
    }

    # sum down to its track, vdd up to the rail
    set xv [expr {$RW - 0.7}]
    riser 6.0 $collector(sum) $Y(sum)
    lappend span(sum) 6.0
    via1 $xv $Y(vddvia)
    riser $xv $collector(vdd) $Y(vddvia)
    lappend span(vdd) $xv
    foreach net {vdd tailA sum tailB} {
        set xs [lsort -real $span($net)]
        horizontal m2 [lindex $xs 0] [lindex $xs end] $collector($net)
    }
}

# ------------------------------------------------------------------------------
# Bleed rail generator and RSSI mirror
# ------------------------------------------------------------------------------
# The sinks sit on the tail row. The p side holds the RSSI mirror with the
# carrier detector's half copy, the Widlar reference and the Widlar devices,
# which have a well of their own tied to ws.
# The replicas are drawn in the S1 array's dummy columns (see the floorplan).
set replicas      8
set replica_sinks 12
set wrefs         4
set wref_sinks    4
set wides         32

set mirror_pitch  [expr {[l mirror] + 1.0}]
set wide_pitch    [expr {[l wide] + 1.1}]
set x_wref        [expr {3*$mirror_pitch + 1.6 + [stripe wref]}]
set x_vddwell     [expr {$x_wref + ($wrefs - 1)*$wide_pitch + [l wref]/2.0 + 0.9}]
set x_wswell      [expr {$x_vddwell + 1.4}]
set x_wide        [expr {$x_wswell + 1.0}]
set BW [round_up [expr {max($x_wide + ($wides - 1)*$wide_pitch + [l wide]/2.0 + 1.0, ($replica_sinks + $wref_sinks + 1)*$tail_pitch)}]]

proc bias_cell {name} {
    global Y H BW tail_pitch mirror_pitch wide_pitch
    global x_wref x_vddwell x_wswell x_wide replica_sinks wrefs wref_sinks wides
    load $name
    template 0 $BW {vbn vbl} 0
    rect nwell 0 $Y(well) $x_vddwell $H
    ntap 0.4 [expr {$x_vddwell-0.4}] $Y(vdd)
    well_tap 0.4 [expr {$x_vddwell-0.4}]

    # The ws well stops just over its strap, to keep ws light.
    rect nwell $x_wswell $Y(well) $BW [expr {$Y(loadlo) + [w wide] + 1.04}]

    # sinks for the replicas, then, one pitch on, those for the reference
    set st [stripe sink]
    set xs {}
    set ks {}
    for {set k 0} {$k < $replica_sinks} {incr k} { lappend ks $k }
    for {set k 0} {$k < $wref_sinks} {incr k} { lappend ks [expr {$replica_sinks + 1 + $k}] }
    foreach k $ks {
        set x [expr {$tail_pitch/2.0 + $k*$tail_pitch}]
        lappend xs $x
        place sink $x $Y(vbn) both 1
        rect m1 [expr {$x-0.5}] 0.4 [expr {$x+0.5}] [expr {$Y(vbn)-$st+0.05}]
        via1 [expr {$x-[gate sink]}] $Y(vbn)
        via1 $x $Y(tailA)
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs [expr {$replica_sinks - 1}]]
    set x3 [lindex $xs $replica_sinks]
    set x4 [lindex $xs end]
    horizontal m2 $x1 [expr {$x2+0.6}] $Y(tailA)
    riser [expr {$x2+0.6}] $Y(tailA) $Y(vbl)
    horizontal m2 $x3 [expr {$x4+0.6}] $Y(tailA)
    riser [expr {$x4+0.6}] $Y(tailA) $Y(wg)

    # RSSI mirror and detector copy, gates on a sum segment that drops to the
    # sum track
    set sm [stripe mirror]
    set xsum [expr {$mirror_pitch/2.0 + 0.1}]
    set xrssi [expr {$xsum + $mirror_pitch}]
    set xdetector [expr {$xrssi + $mirror_pitch}]
    foreach key {mirror mirror detector} x [list $xsum $xrssi $xdetector] {
        place $key $x [expr {$Y(loadlo) + [w $key]/2.0}] bottom
        via1 $x $Y(wg)
        rect m1 [expr {$x+$sm-0.115}] [expr {$Y(loadlo)+[w $key]-0.1}] [expr {$x+$sm+0.115}] [expr {$H-0.4}]
    }
    set xd [expr {$xsum-$sm}]
    rect m1 [expr {$xd-0.115}] [expr {$Y(wg)-0.13}] [expr {$xd+0.115}] [expr {$Y(loadlo)+0.1}]
    rect m1 [expr {$xd-0.115}] [expr {$Y(wg)-0.13}] $xsum [expr {$Y(wg)+0.13}]
    horizontal m2 $xsum $xdetector $Y(wg)
    riser [expr {($xsum+$xrssi)/2.0}] $Y(wg) $Y(sum)

    # The sum track stops at the mirror, to keep the RSSI node light.
    horizontal m2 0 [expr {($xsum+$xrssi)/2.0 + 0.3}] $Y(sum)
    via1 [expr {$xrssi-$sm}] $Y(outp)
    via1 [expr {$xdetector-$sm}] $Y(outp)

    # Widlar reference diodes, drains outward, sources up to vdd
    set sr [stripe wref]
    for {set k 0} {$k < $wrefs} {incr k} {
        set x [expr {$x_wref + $k*$wide_pitch}]
        set d [expr {$k % 2 ? 1 : -1}]
        set xd [expr {$x+$d*$sr}]
        set xsrc [expr {$x-$d*$sr}]
        place wref $x [expr {$Y(loadlo) + [w wref]/2.0}] bottom
        rect m1 [expr {$xd-0.115}] [expr {$Y(wg)-0.13}] [expr {$xd+0.115}] [expr {$Y(loadlo)+0.1}]
        rect m1 [expr {min($xd,$x)-0.115}] [expr {$Y(wg)-0.13}] [expr {max($xd,$x)+0.115}] [expr {$Y(wg)+0.13}]
        rect m1 [expr {$xsrc-0.115}] [expr {$Y(loadlo)+[w wref]-0.1}] [expr {$xsrc+0.115}] [expr {$H-0.4}]
        via1 $x $Y(wg)
    }

    # Widlar devices in the ws well, drains on vbl, sources up to the ws strap
    set sw [stripe wide]
    set top [expr {$Y(loadlo) + [w wide]}]
    set yws [expr {$top + 0.54}]
    for {set k 0} {$k < $wides} {incr k} {
        set x [expr {$x_wide + $k*$wide_pitch}]
        set d [expr {$k % 2 ? 1 : -1}]
        place wide $x [expr {$Y(loadlo) + [w wide]/2.0}] bottom
        via1 $x $Y(wg)
        via1 [expr {$x+$d*$sw}] $Y(vbl)
        rect m1 [expr {$x-$d*$sw-0.115}] [expr {$top-0.1}] [expr {$x-$d*$sw+0.115}] $yws
    }
    set xlast [expr {$x_wide + ($wides - 1)*$wide_pitch}]
    horizontal m2 $x_wref [expr {max($xlast, $x4+0.6)}] $Y(wg)
    ntap [expr {$x_wswell+0.6}] [expr {$BW-0.6}] $yws
    rect m1 [expr {$x_wswell+0.3}] [expr {$yws-0.24}] [expr {$BW-0.3}] [expr {$yws+0.24}]
    via1 [expr {$BW-0.6}] $yws
}

# ------------------------------------------------------------------------------
# Widlar resistor segment
# ------------------------------------------------------------------------------
# A snake of n legs extracts 4.29 - 0.13 n um shorter than its drawn legs add
# up to (measured for 3 to 11 legs: 3.38 um for 7). The generator spaces the
# legs 0.83 apart. The leg is rounded to 0.01 um, because the generator snaps
# its poly there but extracts a finer l as drawn plus about 0.8 um.
set resistor_leg  [format %.2f [expr {([lindex $size(resistor) 1] + 4.29 - 0.13*$resistor_legs) / $resistor_legs}]]
set resistor_half [expr {($resistor_legs - 1)*0.83/2.0 + [lindex $size(resistor) 0]/2.0}]

proc resistor_cell {name} {
    global size resistor_legs resistor_leg
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict create \
        w [lindex $size(resistor) 0] l $resistor_leg m 1 nx $resistor_legs snake 1 \
        guard 0 full_metal 1 vias 1 endcov 100 glc 1 grc 1 gtc 1 gbc 1 \
        n_guard 0 hv_guard 0 viagb 0 viagt 0 viagl 0 viagr 0 dummy 0 \
        wmin 0.35 lmin 0.5 rho 319.8 term 194.82 sterm 0 caplen 0]
}

# ==============================================================================
# Assembly
# ==============================================================================
foreach key {tail dummy_tail bleed bleed_s1 bleed_s56 sense_tail sink replica} { device $key both }
device pair top
device pair bottom
device dummy_pair top
device sense top
device sense bottom
foreach key {load mirror detector wref wide} { device $key bottom }
unit_cell unit_s1 bleed_s1
unit_cell unit bleed
unit_cell unit_head bleed head
unit_cell unit_lean bleed lean
unit_cell unit_lean_s56 bleed_s56 lean
foreach replica {0 1} {
    foreach side {left right input} { dummy_cell [dummy_name $replica $side] bleed_s1 $replica $side }
}
rectifier_cell rectifier
bias_cell bias
resistor_cell widlar_r

load chain
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows 1 to 4 hold the S1 array with its dummies and the rail replicas. Beside
# it, row 1 holds the two input rectifiers, rows 3 and 4 S2, row 2 the rest of
# the chain, and past S2 row 3 holds the bleed rail generator and row 4 the
# Widlar resistor. Even rows are mirrored, and row 1 starts at the origin.
set SW   2.4
set XL   4.6
set XS1  [expr {$XL + 2*$DW + 4*$UW}]
set XR   [expr {$XS1 + $SW}]
set XE2  [expr {$XR + $RW + 3*$UW}]
set XT   [expr {$XE2 + $SW}]

proc row {r} {
    set ::transform [list 0 [expr {($r-1)*$::H}] [expr {$r % 2 == 0}]]
}
proc absolute {} { set ::transform {0 0 0} }
proc track_y {r track} { row $r; set y [row_y $::Y($track)]; absolute; return $y }

# place a cell of the row template at x in row r, mirrored across if flip
proc put {cell r x width {flip 0}} {
    set mirror [expr {$r % 2 == 0}]
    set orient [lindex {0 h v 180} [expr {$flip + 2*$mirror}]]
    set px [expr {$flip ? $x + $width : $x}]
    set py [expr {$mirror ? $r*$::H : ($r-1)*$::H}]
    getcell $cell $orient child 0 0 parent [on_grid $px]um [on_grid $py]um
    return [expr {$x + $width}]
}

# filler of the row template between x0 and x1
proc filler {r x0 x1 {tracks {sum vbn vbl}}} {
    row $r
    template $x0 $x1 $tracks
    absolute
}

# stub from x0 to a vertical at x on metal3 or metal4, on one track of row r
proc stub {r track x0 x {layer m3}} {
    row $r
    set y $::Y($track)
    horizontal [track_layer $track] $x0 $x $y [track $track]
    if {[track_layer $track] eq "m2"} {
        via2 $x $y
    } else {
        rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    }

    # metal3 landing drawn out to the minimum area
    if {$layer eq "m4"} {
        via3 $x $y
        horizontal m3 [expr {$x-0.4}] [expr {$x+0.4}] $y 0.32
    }
    absolute
}

# vertical through rows, over the span of the listed row and track pairs
proc bus {layer x args} {
    set ys {}
    foreach {r t} $args { lappend ys [track_y $r $t] }
    set ys [lsort -real $ys]
    vertical $layer $x [lindex $ys 0] [lindex $ys end]
}

# ------------------------------------------------------------------------------
# S1 array, four rows of four units between dummies
# ------------------------------------------------------------------------------
# Units alternate in orientation along a row and down a column, so each half
# of the input pair has its centroid at the array's centre. The rail replicas
# take the bleed places of the dummy columns, half on each side, the right
# column's rows the left's turned about the array's centre, so that the
# replicas share the S1 bleeds' centroid and lie in line with them. The right
# dummy of row 1 passes the chain input on to the input rectifiers.
if {$replicas % 2 || $replicas > 8} { error "the dummy columns hold an even number of replicas up to 8" }
set left_rows [lrange {2 3 1 4} 0 [expr {$replicas/2 - 1}]]
for {set r 1} {$r <= 4} {incr r} {
    set left  [dummy_name [expr {$r in $left_rows}] left]
    set right [dummy_name [expr {(5 - $r) in $left_rows}] [expr {$r == 1 ? "input" : "right"}]]
    filler $r 0 $XL
    set x [put $left $r $XL $DW]
    for {set c 0} {$c < 4} {incr c} {
        set x [put unit_s1 $r $x $UW [expr {($r + $c) % 2}]]
    }
    put $right $r $x $DW 1
}

# Chain input and S1 output buses. The n half of each bus runs on metal4,
# clear of the metal3 p half, and lies on the side that the metal3 outn
# stubs come from.
set xinp [expr {$XL + $DW - 1.6}]
set xinn [expr {$XL + $DW - 0.4}]
for {set r 1} {$r <= 4} {incr r} {
    stub $r inp [expr {$XL + $DW}] $xinp
    stub $r inn [expr {$XL + $DW}] $xinn m4
}
bus m3 $xinp 1 inp 4 inp
bus m4 $xinn 1 inn 4 inn

set xs1n [expr {$XS1 + 0.6}]
set xs1p [expr {$XS1 + 1.8}]
for {set r 1} {$r <= 4} {incr r} {
    filler $r $XS1 $XR [expr {$r == 1 ? {sum vbn inn inp vbl} : {sum vbn vbl}}]
    stub $r outp $XS1 $xs1p
    stub $r outn $XS1 $xs1n m4
}
foreach r {3 4} {
    stub $r inp $XR $xs1p
    stub $r inn $XR $xs1n m4
}
bus m3 $xs1p 1 outp 4 outp 4 inp
bus m4 $xs1n 1 outn 4 outn 4 inn

# ------------------------------------------------------------------------------
# Input rectifiers R0 and R0B, on the chain input of row 1
# ------------------------------------------------------------------------------
set x [put rectifier 1 $XR $RW]
put rectifier 1 $x $RW

# ------------------------------------------------------------------------------
# S2 and S3 with their rectifiers
# ------------------------------------------------------------------------------
set x [put rectifier 4 $XR $RW]
foreach cell {unit_head unit unit} { set x [put $cell 4 $x $UW] }
filler 3 $XR [expr {$XR + $RW}] {sum vbn inn inp vbl}
set x [expr {$XR + $RW}]
foreach cell {unit_head unit unit} { set x [put $cell 3 $x $UW] }
filler 2 $XR [expr {$XR + $UW}]
set x [put rectifier 2 [expr {$XR + $UW}] $RW]
foreach cell {unit_head unit} { set x [put $cell 2 $x $UW] }

set xs2n [expr {$XE2 + 0.6}]
set xs2p [expr {$XE2 + 1.8}]
for {set r 2} {$r <= 4} {incr r} { filler $r $XE2 $XT }
foreach r {3 4} {
    stub $r outp $XE2 $xs2p
    stub $r outn $XE2 $xs2n m4
}
stub 2 inp $XE2 $xs2p
stub 2 inn $XE2 $xs2n m4
bus m3 $xs2p 2 inp 4 outp 3 outp
bus m4 $xs2n 2 inn 4 outn 3 outn
row 2
foreach net {outp outn} { horizontal [track_layer $net] $XE2 $XT $Y($net) [track $net] }
absolute

# ------------------------------------------------------------------------------
# S4 to S6 along row 2, each behind a jumper from the stage before
# ------------------------------------------------------------------------------
proc jumper {r x} {
    set xp [expr {$x + 0.6}]
    set xn [expr {$x + 1.8}]
    set x1 [expr {$x + $::SW}]
    filler $r $x $x1
    stub $r outp $x $xp
    stub $r outn $x $xn m4
    stub $r inp $x1 $xp
    stub $r inn $x1 $xn m4
    bus m3 $xp $r outp $r inp
    bus m4 $xn $r outn $r inn
    return [list $xp $xn]
}
set x $XT
foreach stage {S4 S5 S6} cell {unit_lean unit_lean_s56 unit_lean_s56} {
    set xjumper($stage) [jumper 2 $x]
    set x [put rectifier 2 [expr {$x + $SW}] $RW]
    set x [put $cell 2 $x $UW]
}
set xout [jumper 2 $x]
set XEND2 [put rectifier 2 [expr {$x + $SW}] $RW]

# ------------------------------------------------------------------------------
# Row 3 past S2: the bleed rail generator
# ------------------------------------------------------------------------------
set XB $XT
put bias 3 $XB $BW

# ------------------------------------------------------------------------------
# Supply and bias straps at the left edge
# ------------------------------------------------------------------------------
array set xstrap {vss 0.6 vdd 1.4 vbn 2.2 vbl 3.0 sum 3.8}
for {set r 1} {$r <= 4} {incr r} {
    foreach net {vbn vbl sum} { via2 $xstrap($net) [track_y $r $net] }
    foreach net {vss vdd} {
        set y [track_y $r ${net}via]
        via1 $xstrap($net) $y
        via2 $xstrap($net) $y
    }
}

# ------------------------------------------------------------------------------
# Widlar resistor, in one bank in row 4 past S2
# ------------------------------------------------------------------------------
# Segment 1 at the bank's left end runs down to the vdd rail that the bias cell
# and row 4 share, and segment 10 at its right end takes ws from the bias
# cell's strap below. Both ends are at the bottom of the bank, and the bank
# sits in a substrate ring tied to vss, whose upper side lies on row 4's vss
# rail.
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$b == $d} {
            ptap [expr {$a-0.2}] [expr {$c+0.2}] $b
            rect m1 [expr {$a-0.24}] [expr {$b-0.24}] [expr {$c+0.24}] [expr {$b+0.24}]
        } else {
            set_box [expr {$a-0.085}] [expr {$b-0.2}] [expr {$a+0.085}] [expr {$d+0.2}]; sky130::subconn_draw
            set_box [expr {$a-0.085}] [expr {$b+0.4}] [expr {$a+0.085}] [expr {$d-0.4}]; paint mcon
            rect m1 [expr {$a-0.24}] [expr {$b-0.24}] [expr {$a+0.24}] [expr {$d+0.24}]
        }
    }
}

# bank of snakes right of x0, the outer edge of its ring, centred on yc. It
# returns the ring's extent, its first and last terminal and their height.
# An odd snake ends at its top right, so every second one is drawn upside
# down and neighbours are joined at their top and bottom ends in turn.
proc bank {x0 yc count} {
    global resistor_half resistor_leg resistor_legs
    set margin 1.24
    set pitch [expr {2*$resistor_half + 2.0}]
    set yb [expr {$yc - $resistor_leg/2.0}]
    set yt [expr {$yb + 1.08}]
    set odd [expr {$resistor_legs % 2}]
    set terminals {}
    for {set k 0} {$k < $count} {incr k} {
        set xc [expr {$x0 + $margin + $resistor_half + $k*$pitch}]
        set flip [expr {$odd && $k % 2}]
        getcell widlar_r [expr {$flip ? "v" : "0"}] child 0 0 parent [on_grid $xc]um [on_grid $yc]um
        foreach d {-1 1} {
            set xt [expr {$xc + $d*($resistor_half - 0.175)}]
            set top [expr {$odd && ($d > 0) != $flip}]
            terminal $xt $yb $yc $top mcon 0.085 0.2 1.96
            terminal $xt $yb $yc $top m1 0.145 0.14 2.02
            lappend terminals $xt
        }
        if {$k > 0} {
            set xl [lindex $terminals end-2]
            set xr [lindex $terminals end-1]
            set top [expr {$odd && $k % 2}]
            set_terminal_box [expr {$xl-0.145}] [expr {$xr+0.145}] $yb $yc $top 0.6 1.56
            paint m1
        }
    }
    set x1 [expr {[lindex $terminals end] + 0.175 + $margin}]
    set y0 [expr {$yb - $margin}]
    set y1 [expr {$yc + $resistor_leg/2.0 + $margin}]
    ring [expr {$x0+0.24}] [expr {$y0+0.24}] [expr {$x1-0.24}] [expr {$y1-0.24}]
    return [list $x0 $y0 $x1 $y1 [lindex $terminals 0] [lindex $terminals end] $yt]
}

# box from x1 to x2 between heights a and b above the snake's lower end, or
# as far below its upper end
proc set_terminal_box {x1 x2 yb yc top a b} {
    set ya [expr {$yb + $a}]
    set yz [expr {$yb + $b}]
    if {$top} { lassign [list [expr {2*$yc - $yz}] [expr {2*$yc - $ya}]] ya yz }
    set_box $x1 $ya $x2 $yz
}
proc terminal {xt yb yc top layer half a b} {
    set_terminal_box [expr {$xt-$half}] [expr {$xt+$half}] $yb $yc $top $a $b
    paint $layer
}

set x_bank [expr {$XT + 1.0}]
# The ring's taps reach 0.2 past its metal, so the ring is kept 0.25 under the
# block's edge, where its metal still overlaps the rail.
set y_bank [expr {4*$H - 0.25 - 1.24 - $resistor_leg/2.0}]
lassign [bank $x_bank $y_bank 10] ax0 ay0 ax1 ay1 avdd aws ayt
if {$ax1 > $XEND2} { error "the bank reaches past row 2" }
if {$ay0 < 3*$H + 1.0} { error "the bank reaches down to the bias cell" }

# segment 1 down to the vdd rail on top of the bias cell
set yvdd [expr {3*$H - 0.24}]
if {$avdd < $XB + 0.5 || $avdd > $XB + $BW - 0.5} { error "the bank's vdd end is not over the bias cell" }
via1 $avdd $ayt
vertical m2 $avdd $yvdd $ayt
via1 $avdd $yvdd

# ws from the bias cell's strap, along the strap and up to the bank's right end
row 3
set yws [row_y [expr {$Y(loadlo) + [w wide] + 0.54}]]
absolute
set xws [expr {$XB + $BW - 0.6}]
horizontal m2 [expr {min($xws, $aws)}] [expr {max($xws, $aws)}] $yws
vertical m2 $aws $yws $ayt
via1 $aws $ayt

# ring to the vss rail of row 4, which its upper side continues
rect m1 [expr {$XT - 0.1}] [expr {4*$H - 0.48}] [expr {$ax0 + 0.48}] [expr {4*$H}]

foreach net {vss vdd vbn vbl sum} {
    set track [expr {$net in {vss vdd} ? "${net}via" : $net}]
    vertical m3 $xstrap($net) [track_y 1 $track] [track_y 4 $track]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc name_net {name layer x y} {
    set_box [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
}
proc pin {name layer x y index} {
    name_net $name $layer $x $y
    paint $layer
    port make $index
}
set ymid [track_y 3 vbl]
pin vdd  m3 $xstrap(vdd) $ymid 1
pin vss  m3 $xstrap(vss) $ymid 2
pin vbn  m3 $xstrap(vbn) $ymid 3
pin inp  m3 $xinp $ymid 4
pin inn  m4 $xinn $ymid 5
pin s1p  m3 $xs1p $ymid 6
pin s1n  m4 $xs1n $ymid 7
set youtp [expr {([track_y 2 outp] + [track_y 2 inp])/2.0}]
set youtn [expr {([track_y 2 outn] + [track_y 2 inn])/2.0}]
pin outp m3 [lindex $xout 0] $youtp 8
pin outn m4 [lindex $xout 1] $youtn 9
row 3
set xrssi     [row_x [expr {$XB + $mirror_pitch*1.5 + 0.1 - [stripe mirror]}]]
set xdetector [row_x [expr {$XB + $mirror_pitch*2.5 + 0.1 - [stripe detector]}]]
set yrssi     [row_y $Y(outp)]
absolute
pin rssi    m2 $xrssi     $yrssi 10
pin rssi_cd m2 $xdetector $yrssi 11

# The bleed rail and the stage outputs are named in the top cell, so that
# benches can probe them, and are no ports.
name_net vbl m3 $xstrap(vbl) $ymid
name_net s2p m3 $xs2p $ymid
name_net s2n m4 $xs2n $ymid
foreach stage {S4 S5 S6} net {s3 s4 s5} {
    lassign $xjumper($stage) xp xn
    name_net ${net}p m3 $xp $youtp
    name_net ${net}n m4 $xn $youtn
}

# bounding box, for the build log
select top cell
units microns
lassign [box size] bw bh
puts [format "chain area: %.2f um x %.2f um = %.0f um2" $bw $bh [expr {$bw*$bh}]]

gds write chain.gds
quit -noprompt
