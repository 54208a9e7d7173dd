# osc_core layout: the kit's device generators, placed in one row and wired for this cell
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/osc_core/osc_core.tcl
# Every device sits in its own guard ring. NMOS stand on the vss rail at the bottom and PMOS hang
# from the rail at the top (vring over the ring, vdd over the rest). Each source and drain strip
# carries a met2 strip and each gate a met1 spine with a met2 strip beside the device; the nets
# run along met3 tracks that cross the row, one level a net.

drc off
load osc_core
snap internal

# units are um; Magic's internal grid here is 5 nm
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc put_rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
proc put_via1 {x y} {
    put_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    put_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    put_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc put_via2 {x y} {
    put_rect metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    put_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Rails are 2 um of met2. vring carries 3 to 4 mA peak at 800 MHz; along the 55 um ring a 2 um rail
# is under 30 squares, about 3.5 ohm, so the far stage sees under 15 mV of drop at the peak.
set rail 2.0
set top 11.6
proc lev {k} { return [expr {2.6 + 0.7 * $k}] }

# Ring tracks run r3 r5 r2 r4 r1 so that each pair of neighbours is two stages apart (72 degrees),
# which keeps their coupling from slowing the ring; a vss shield closes each side. r1 and r2, which
# the shifter reads, sit high, so that its gate spines from above stay short.
# Above them the shifter's nets keep the in-phase pairs (outb diodea, diodeb outa) together and
# a tail between the pairs; past the ring, the complementary sharpa and sharpb are a level apart.
array set netlevel {
    shield_low 0 r3 1 r5 2 r2 3 r4 4 r1 5 shield_high 6
    outb 7 pbias 7 diodea 8 taila 9 diodeb 10 outa 11 tailb 12
    sharpa 1 sharpb 3 clk 4
}
set ring_nets {shield_low r1 r3 r5 r2 r4 shield_high}
array set taps {}

# a tap of net at (x, strip): its via2 is drawn with the net's track
proc add_tap {net x} {
    global taps
    lappend taps($net) $x
}

# Place one generated device in the slot starting at x, and draw its strips, spine and ring ties.
# kind is n (on vss) or p (under the top rail); each of d g s is a net, or "rail" for a source.
# band {lo hi} is the level range that the met2 strips must span whatever their own level, so
# that identical stages get identical wire.
proc put_device {name model w l nf x kind d g s {band {}}} {
    global top netlevel
    if {$nf > 1 && $l < 0.3} { set pitch 0.48; set alternate 1 } else { set pitch [expr {$l + 0.29}]; set alternate 0 }
    set xs [expr {$nf * $pitch / 2.0}]
    set cx [expr {$x + $xs + 1.02}]
    set half [expr {$w / 2.0}]
    if {$kind eq "n"} {
        set cy [expr {1.6 + $half + 0.785}]
        set params {viagb 100}
        set pad 0.275
        set side 1
    } else {
        set cy [expr {$top + 0.4 - $half - 0.83}]
        set params {viagt 100}
        set pad 0.32
        set side -1
    }

    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf {*}$params
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
    if {$dx >= 0} { move e [u $dx] } else { move w [u [expr {-$dx}]] }
    if {$dy >= 0} { move n [u $dy] } else { move s [u [expr {-$dy}]] }
    select clear

    set bottom [expr {$cy - $half}]
    set upper [expr {$cy + $half}]
    if {[llength $band] == 2} {
        set blo [expr {[lev [lindex $band 0]] - 0.25}]
        set bhi [expr {[lev [lindex $band 1]] + 0.25}]
    }

    # source and drain strips, met1 widened for via1 (outward at the ends) and met2 over them
    set nvia [expr {max(1, int(($w - 0.32) / 0.5) + 1)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i == 0} { set x0 [expr {$xi - 0.205}]; set x1 [expr {$xi + 0.115}] } \
        elseif {$i == $nf} { set x0 [expr {$xi - 0.115}]; set x1 [expr {$xi + 0.205}] } \
        else { set x0 [expr {$xi - 0.16}]; set x1 [expr {$xi + 0.16}] }
        set xc [expr {($x0 + $x1) / 2.0}]
        put_rect metal1 $x0 $bottom $x1 $upper
        for {set j 0} {$j < $nvia} {incr j} {
            set yv [expr {$cy + ($j - ($nvia - 1) / 2.0) * 0.5}]
            put_rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.13}] [expr {$xc + 0.13}] [expr {$yv + 0.13}]
        }
        if {$i % 2 == 0} { set net $s } else { set net $d }
        set y0 $bottom
        set y1 $upper
        if {$net eq "rail"} {
            if {$kind eq "n"} { set y0 0.3 } else { set y1 [expr {$top + 1.7}] }
        } else {
            set yl [lev $netlevel($net)]
            set y0 [expr {min($y0, $yl - 0.25)}]
            set y1 [expr {max($y1, $yl + 0.25)}]
            if {[llength $band] == 2} {
                set y0 [expr {min($y0, $blo)}]
                set y1 [expr {max($y1, $bhi)}]
            }
            add_tap $net $xc
        }
        put_rect metal2 $x0 $y0 $x1 $y1
        if {$kind eq "n" && $net eq "rail"} {
            # the low-side shields tie to every NMOS source that crosses them
            foreach shield {shield_low shield_high} {
                if {[llength $band] == 2} { add_tap $shield $xc }
            }
        }
    }

    # gate pads joined by met1 stubs to a spine left of the guard ring
    set xsp [expr {$cx - $xs - 0.86}]
    set inner [expr {$cy + $side * ($half + $pad)}]
    set ylist [list $inner]
    if {$alternate} {
        for {set f 0} {$f < $nf} {incr f} {
            set xf [expr {$cx + ($f - $nf / 2.0 + 0.5) * $pitch}]
            if {$f % 2 == 0} { set yf [expr {$cy - ($half + $pad)}] } else { set yf [expr {$cy + ($half + $pad)}] }
            put_rect metal1 [expr {$xsp - 0.16}] [expr {$yf - 0.115}] [expr {$xf + 0.1}] [expr {$yf + 0.115}]
            lappend ylist $yf
        }
    } else {
        # both ends of every finger are contacted; the outer pads are joined too, since a lone
        # pad is under met1's minimum area
        set xf [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
        foreach yf [list $inner [expr {$cy - $side * ($half + $pad)}]] {
            put_rect metal1 [expr {$xsp - 0.16}] [expr {$yf - 0.115}] [expr {$xf + 0.1}] [expr {$yf + 0.115}]
            lappend ylist $yf
        }
    }
    set ys0 [expr {min([tcl::mathfunc::min {*}$ylist] - 0.115, $inner - 0.2)}]
    set ys1 [expr {max([tcl::mathfunc::max {*}$ylist] + 0.115, $inner + 0.2)}]
    put_rect metal1 [expr {$xsp - 0.16}] $ys0 [expr {$xsp + 0.16}] $ys1
    put_via1 $xsp $inner
    set yl [lev $netlevel($g)]
    set y0 [expr {min($inner - 0.16, $yl - 0.25)}]
    set y1 [expr {max($inner + 0.16, $yl + 0.25)}]
    if {[llength $band] == 2} {
        set y0 [expr {min($y0, $blo)}]
        set y1 [expr {max($y1, $bhi)}]
    }
    put_rect metal2 [expr {$xsp - 0.16}] $y0 [expr {$xsp + 0.16}] $y1
    add_tap $g $xsp

    # guard ring tied to its rail: the generator's met1 side, widened, and a row of via1
    set reach [expr {$xs + 0.545}]
    if {$kind eq "n"} {
        set yg [expr {$cy - $half - 0.785}]
        put_rect metal1 [expr {$cx - $reach}] [expr {$yg - 0.4}] [expr {$cx + $reach}] [expr {$yg + 0.115}]
        set yv [expr {$yg - 0.2}]
    } else {
        set yg [expr {$cy + $half + 0.83}]
        put_rect metal1 [expr {$cx - $reach}] [expr {$yg - 0.115}] [expr {$cx + $reach}] [expr {$yg + 0.4}]
        set yv [expr {$yg + 0.2}]
    }
    set nring [expr {int((2 * $reach - 0.32) / 0.5) + 1}]
    for {set j 0} {$j < $nring} {incr j} {
        set xv [expr {$cx + ($j - ($nring - 1) / 2.0) * 0.5}]
        put_rect via1 [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
    }

    # the slot's right well edge, spine, centre, left well edge and well bottom for the caller
    set ybot [expr {$kind eq "p" ? $cy - $half - 1.095 : $cy - $half - 1.05}]
    return [list [expr {$cx + $xs + 0.835}] $xsp $cx [expr {$cx - $xs - 0.835}] $ybot]
}

# a PMOS next to one of the same well: close the gap in the nwell down to the shorter one
set gap 0.4
proc joinwell {left right} {
    set x0 [lindex $left 0]
    set x1 [lindex $right 3]
    set ylow [expr {max([lindex $left 4], [lindex $right 4])}]
    put_rect nwell $x0 $ylow $x1 [expr {$::top + 0.665}]
}

# ring: five identical stages, each N P Q, stage k driving r_k from r_(k-1)
set x 0.0
set ring_start $x
for {set k 1} {$k <= 5} {incr k} {
    set in r[expr {$k == 1 ? 5 : $k - 1}]
    set out r$k
    set n [put_device XR${k}N sky130_fd_pr__nfet_01v8_lvt 5 0.15 2 $x n $out $in rail {0 6}]
    set x [expr {[lindex $n 0] + $gap}]
    set p [put_device XR${k}P sky130_fd_pr__pfet_01v8 5 0.15 2 $x p $out $in rail {0 6}]
    set x [expr {[lindex $p 0] + $gap}]
    set q [put_device XR${k}Q sky130_fd_pr__pfet_01v8_lvt 6 0.35 2 $x p $out $in rail {0 6}]
    joinwell $p $q
    set x [expr {[lindex $q 0] + $gap}]
}
set ring_end [expr {$x - $gap + 0.3}]

# bias diode and tails, in the vdd well 1.6 um clear of the vring well; they sit before the
# shifter inputs so that the tails stay short, which costs each ring track 20 um alike
set x [expr {$x + 1.2}]
set vdd_start [expr {$x + 0.2}]
set bp [put_device XBP sky130_fd_pr__pfet_01v8_lvt 2 1 2 $x p pbias pbias rail]
set bias_spine [lindex $bp 1]
set x [expr {[lindex $bp 0] + $gap}]
set prev $bp
# then the tails, and the shifter inputs, the last devices under the ring tracks, whose spines
# reach only their own track; all in the one vdd well
foreach {name model w l nf d g s} {
    XAT sky130_fd_pr__pfet_01v8_lvt 4 1 4 taila pbias rail
    XBT sky130_fd_pr__pfet_01v8_lvt 4 1 4 tailb pbias rail
    XAD sky130_fd_pr__pfet_01v8_lvt 2 0.35 2 diodea r2 taila
    XAO sky130_fd_pr__pfet_01v8_lvt 1.2 0.35 2 outa r1 taila
    XBD sky130_fd_pr__pfet_01v8_lvt 1.2 0.35 2 diodeb r1 tailb
    XBO sky130_fd_pr__pfet_01v8_lvt 2 0.35 2 outb r2 tailb
} {
    set dev [put_device $name $model $w $l $nf $x p $d $g $s]
    joinwell $prev $dev
    set prev $dev
    set x [expr {[lindex $dev 0] + $gap}]
}
set ring_track_end [expr {[lindex $prev 1] + 0.3}]

# shifter loads
foreach {name d g} {XAM diodea diodea  XAN outa diodea  XBN outb diodeb  XBM diodeb diodeb} {
    set m [put_device $name sky130_fd_pr__nfet_01v8 1 0.15 1 $x n $d $g rail]
    set x [expr {[lindex $m 0] + $gap}]
}

# restoring inverters, keepers and the clock buffer, each NMOS under its PMOS in one column,
# where the two drains share one strip and the two gates one spine
set prev {}
foreach {name wn wp nf d g} {
    XSA 1 2 1 sharpa outa  XSB 1 2 1 sharpb outb  XKA 0.5 1 1 sharpa sharpb  XKB 0.5 1 1 sharpb sharpa
    XC 1.5 3 2 clk sharpa
} {
    set m [put_device ${name}N sky130_fd_pr__nfet_01v8 $wn 0.15 $nf $x n $d $g rail]
    set mp [put_device ${name}P sky130_fd_pr__pfet_01v8 $wp 0.15 $nf $x p $d $g rail]
    if {$prev ne {}} { joinwell $prev $mp }
    set prev $mp
    set x [expr {max([lindex $m 0], [lindex $mp 0]) + $gap}]
}
set cell_end [expr {$x + 0.2}]

# bias resistor under the vss rail, its pbias head under the bias diode's spine, met1 up to it
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XBR w 0.35 l 30 viagb 100
select cell XBR
rotate 90
set b [box values]
set rx [expr {$bias_spine - 16.0}]
set ry -1.305
set dx [expr {$rx - ([lindex $b 0] + [lindex $b 2]) / 400.0}]
set dy [expr {$ry - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
if {$dx >= 0} { move e [u $dx] } else { move w [u [expr {-$dx}]] }
if {$dy >= 0} { move n [u $dy] } else { move s [u [expr {-$dy}]] }
select clear
put_rect metal1 [expr {$bias_spine - 0.16}] [expr {$ry - 0.125}] [expr {$bias_spine + 0.16}] [lev $netlevel(pbias)]
put_via1 $bias_spine [lev $netlevel(pbias)]
# its vss head joins the ring's end side, which a via1 and met2 take up to the rail
set xe [expr {$rx - 17.645}]
put_rect metal1 [expr {$xe - 0.115}] [expr {$ry - 0.125}] [expr {$rx - 14.95}] [expr {$ry + 0.125}]
put_via1 $xe [expr {$ry + 0.45}]
put_rect metal2 [expr {$xe - 0.16}] [expr {$ry + 0.29}] [expr {$xe + 0.16}] 0.5
set cell_start [expr {min($ring_start, $rx - 18.3)}]

# rails
put_rect metal2 $cell_start 0 $cell_end $rail
put_rect metal2 $cell_start $top $ring_end [expr {$top + $rail}]
put_rect metal2 $vdd_start $top $cell_end [expr {$top + $rail}]

# tracks: the ring's five and their shields run one length, from the first stage to the
# shifter inputs, whatever their own taps
foreach net [array names taps] {
    set yl [lev $netlevel($net)]
    foreach xt $taps($net) { put_via2 $xt $yl }
    if {[lsearch $ring_nets $net] >= 0} {
        set x0 [expr {$ring_start + 0.1}]
        set x1 $ring_track_end
    } else {
        set x0 [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.18}]
        set x1 [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.18}]
    }
    # the clock leaves along its track to the cell's edge
    if {$net eq "clk"} { set x1 [expr {$cell_end - 0.2}] }
    put_rect metal3 $x0 [expr {$yl - 0.15}] $x1 [expr {$yl + 0.15}]
}

# ports
proc put_port {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}
put_port vring metal2 1.0 [expr {$top + 0.5}] 3.0 [expr {$top + 1.5}]
put_port clk metal3 [expr {$cell_end - 1.2}] [expr {[lev 4] - 0.15}] [expr {$cell_end - 0.2}] [expr {[lev 4] + 0.15}]
put_port vdd metal2 [expr {$cell_end - 3.0}] [expr {$top + 0.5}] [expr {$cell_end - 1.0}] [expr {$top + 1.5}]
put_port vss metal2 1.0 0.5 3.0 1.5

select top cell
set b [box values]
puts "osc_core: [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}] x [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}] um"
drc on
drc check
drc catchup
puts "osc_core: Magic DRC [drc list count total]"

file mkdir build/layout
gds write build/layout/osc_core.gds
quit -noprompt
