# Magic script that draws the DCO ring core (dco_core) or one stage slice of
# it (dco_slice), for the SKY130 kit. Run from the project's root:
#   make layout     (Magic, with ::part set to core; slice draws one column)
# It writes build/layout/<cell>.gds, which stays out of git.
#
# Floor plan. One column a stage, columns side by side. A column holds, from
# the bottom: the proportional cell, the main inverter, one row with the two
# fine cells, and 26 rows of matrix cells, two a row (the last row one). Both
# cells of a row share their output diffusion. Rows are mirrored in turn so
# that neighbours share a supply rail (metal1, horizontal, the whole width).
# Each column carries two stage nets as vertical metal2 spines: the stage it
# drives (OUT spine, at the column's centre) and the stage it reads (IN
# spine, 1.5 um left of it), so that every stage net spans one pitch less
# 1.5 um and neighbouring nets share no x. Joints join each column's OUT spine
# to the next column's IN spine beside the main inverters, in four channels up
# the array and above it: a metal3 lane with a 2 x 2 via2 array on each spine,
# and for the wrap from the last column to the first a metal4 lane over the
# others. Enables run on metal3 to the left edge, one track a cell. VP runs on
# a metal3 bus under the array.
#
# Units are um. A cell is drawn in a local frame (lx, ly): lx = 0 is the
# column's centre line and ly = 0 the centre of the row's VSS rail; the frame
# is mirrored in x for the left cell of a pair and in y for every other row.

snap internal

# ---------------------------------------------------------------- frame
set FX 0.0 ; set FY 0.0 ; set SX 1 ; set SY 1
proc frame {x y sx sy} { set ::FX $x; set ::FY $y; set ::SX $sx; set ::SY $sy }
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
# paint a rectangle given in the local frame
proc R {layer x1 y1 x2 y2} {
    set a [expr {$::FX + $::SX * $x1}] ; set b [expr {$::FX + $::SX * $x2}]
    set c [expr {$::FY + $::SY * $y1}] ; set d [expr {$::FY + $::SY * $y2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$c > $d} { set t $c; set c $d; set d $t }
    box [q $a]um [q $c]um [q $b]um [q $d]um
    paint $layer
}
# paint a rectangle in absolute coordinates
proc A {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc L {layer x y text} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $text FreeSans 0.1um 0 0 0 c $layer
    port make
}

# ---------------------------------------------------------------- devices
# Contact column on diffusion from y1 to y2 (the strip), centred at x.
proc dcont {type x y1 y2} {
    set c [expr {$type eq "n" ? "ndc" : "pdc"}]
    R $c [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
}
# mcon with its metal1 pad, centred at (x, y)
proc mcon {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
# via1 with its pads, centred at (x, y); the pads reach 0.03 further along x
proc via1 {x y} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    R m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# via2 with its pads; metal2 reaches 0.045 further along y
proc via2 {x y} {
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    R m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# poly contact centred at (x, y): its poly pad reaches 0.08 further along y,
# and its li 0.08 further along x (dir h), along y (v), or not at all (n,
# where a li track already passes it on both sides)
proc pcont {x y {dir h}} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    R pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set ex [expr {$dir eq "h" ? 0.165 : 0.085}]
    set ey [expr {$dir eq "v" ? 0.165 : 0.085}]
    R li [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}
# Diffusion strip from y1 to y2. Items from left to right: {c} a contact
# column, {g L} a gate of length L. The strip starts at x0; returns the
# centre of each item.
proc strip {type x0 y1 y2 items} {
    set d [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set x $x0
    set centres {}
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "c"} {
            set lm [expr {$i == 0 ? 0.06 : 0.055}]
            set rm [expr {$i == $n - 1 ? 0.06 : 0.055}]
            set xc [expr {$x + $lm + 0.085}]
            lappend centres $xc
            set x [expr {$x + $lm + 0.17 + $rm}]
        } else {
            set l [lindex $it 1]
            lappend centres [expr {$x + $l / 2.0}]
            set x [expr {$x + $l}]
        }
    }
    R $d $x0 $y1 $x $y2
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "c"} { dcont $type [lindex $centres $i] $y1 $y2 }
    }
    return $centres
}

# ---------------------------------------------------------------- rows
# Heights in the local frame (ly = 0 at the VSS rail).
set GAP 1.2          ;# NMOS top to PMOS bottom: two poly bars and their contacts
set HROW 6.75        ;# a matrix or fine row: ten enable tracks at 0.64 um pitch

# Supply taps under both rails of a row, for the half width w of the column.
proc taps {H w} {
    R psd -$w -0.17 $w 0.17
    R psc [expr {-$w + 0.2}] -0.085 [expr {$w - 0.2}] 0.085
    R li  [expr {-$w + 0.2}] -0.165 [expr {$w - 0.2}] 0.165
    R mcon [expr {-$w + 0.3}] -0.085 [expr {$w - 0.3}] 0.085
    R nsd -$w [expr {$H - 0.17}] $w [expr {$H + 0.17}]
    R nsc [expr {-$w + 0.2}] [expr {$H - 0.085}] [expr {$w - 0.2}] [expr {$H + 0.085}]
    R li  [expr {-$w + 0.2}] [expr {$H - 0.165}] [expr {$w - 0.2}] [expr {$H + 0.165}]
    R mcon [expr {-$w + 0.3}] [expr {$H - 0.085}] [expr {$w - 0.3}] [expr {$H + 0.085}]
}

# The centre of a row of signal pairs: the IN gates at lx = +-0.215 run from
# below the NMOS strip to a poly bar above the PMOS strip, whose contact at
# lx = 0 goes on metal1 to the IN spine; the shared OUT diffusion at lx = 0 is
# joined on li and dropped to the OUT spine in the gap. Sides: "A", "B" or "AB".
proc centre {nb nt pb pt sides} {
    foreach s {A B} {
        if {[string first $s $sides] < 0} continue
        set k [expr {$s eq "A" ? -1 : 1}]
        R poly [expr {$k * 0.14}] [expr {$nb - 0.13}] [expr {$k * 0.29}] [expr {$pt + 0.195}]
        R poly 0 [expr {$pt + 0.165}] [expr {$k * 0.29}] [expr {$pt + 0.495}]
    }
    pcont 0 [expr {$pt + 0.33}]
    R mcon -0.085 [expr {$pt + 0.245}] 0.085 [expr {$pt + 0.415}]
    R m1 -1.66 [expr {$pt + 0.2}] 0.145 [expr {$pt + 0.46}]
    via1 -1.5 [expr {$pt + 0.33}]
    R li -0.085 [expr {$nb - 0.02}] 0.085 [expr {$pt + 0.02}]
    set gm [expr {($nt + $pb) / 2.0}]
    R mcon -0.085 [expr {$gm - 0.085}] 0.085 [expr {$gm + 0.085}]
    R m1 -0.15 [expr {$gm - 0.15}] 0.15 [expr {$gm + 0.15}]
    via1 0 $gm
}

# One tri-state cell (matrix or fine) in the frame's right half: a PMOS strip
# [OUT | IN | ps | en_b | VDD | en_b | ps] over an NMOS strip [OUT | IN | ns |
# EN | VSS | EN | ns], so the enable pairs are two fingers of the strip width;
# then the local EN inverter. ytrack is the local y of its enable track.
proc tri_half {hp hn H ytrack} {
    set nb 0.5 ; set nt [expr {$nb + $hn}]
    set pb [expr {$nt + $::GAP}] ; set pt [expr {$pb + $hp}]
    set items {{c} {g 0.15} {c} {g 0.7} {c} {g 0.7} {c}}
    strip n -0.145 $nb $nt $items
    strip p -0.145 $pb $pt $items
    # enable pair gates with their bars
    foreach x {0.57 1.55} {
        R poly $x [expr {$nb - 0.13}] [expr {$x + 0.7}] [expr {$nt + 0.175}]
        R poly $x [expr {$pb - 0.195}] [expr {$x + 0.7}] [expr {$pt + 0.13}]
    }
    set ye [expr {$nt + 0.31}] ; set yb [expr {$pb - 0.33}]
    R poly 0.57 [expr {$nt + 0.145}] 2.25 [expr {$nt + 0.475}]
    R poly 0.57 [expr {$pb - 0.495}] 2.25 [expr {$pb - 0.165}]
    pcont 1.41 $ye n
    pcont 1.41 $yb n
    # source straps on metal1, supplies on li to the rails
    set pm [expr {($pb + $pt) / 2.0}] ; set nm [expr {($nb + $nt) / 2.0}]
    foreach y [list $pm $nm] {
        mcon 0.43 $y ; mcon 2.39 $y
        R m1 0.285 [expr {$y - 0.145}] 2.535 [expr {$y + 0.145}]
    }
    R li 1.325 0 1.495 $nb
    R li 1.325 $pt 1.495 $H
    # EN inverter: M5 at the foot of the PMOS strip, M6 at the head of the NMOS one
    set inv {{c} {g 0.15} {c}}
    strip p 2.805 $pb [expr {$pb + 0.63}] $inv
    strip n 2.805 [expr {$nt - 0.42}] $nt $inv
    R poly 3.09 [expr {$nt - 0.55}] 3.24 [expr {$pb + 0.76}]
    pcont 2.955 $ye n
    R li 3.295 [expr {$nt - 0.44}] 3.465 [expr {$pb + 0.65}]
    R li 2.865 [expr {$pb - 0.02}] 3.035 $H
    R li 2.865 0 3.035 [expr {$nt - 0.4}]
    # en_b and EN on li across the gap
    R li 1.245 [expr {$yb - 0.085}] 3.465 [expr {$yb + 0.085}]
    R li 1.245 [expr {$ye - 0.085}] 3.12 [expr {$ye + 0.085}]
    # EN up to its metal3 track
    R mcon 2.415 [expr {$ye - 0.085}] 2.585 [expr {$ye + 0.085}]
    via1 2.5 $ye
    R m2 2.355 [expr {min($ye, $ytrack) - 0.145}] 2.645 [expr {max($ye, $ytrack) + 0.145}]
    via2 2.5 $ytrack
    R nwell -3.8 [expr {$pb - 0.18}] 3.8 [expr {$H + 0.35}]
}

proc ly {yabs} { return [expr {($yabs - $::FY) / double($::SY)}] }

# A row of two tri-state cells (matrix: hp 2.52, hn 1.68; fine: 0.63, 0.42)
# whose bottom rail is at Y, in the column at X; flip puts VDD at the bottom.
# tracks: absolute y of the A and B cells' enable tracks.
proc pair_row {X Y flip hp hn sides tracks} {
    set H $::HROW
    if {$flip} { set y0 [expr {$Y + $H}]; set sy -1 } else { set y0 $Y; set sy 1 }
    foreach s {A B} t $tracks {
        if {[string first $s $sides] < 0} continue
        frame $X $y0 [expr {$s eq "A" ? -1 : 1}] $sy
        tri_half $hp $hn $H [ly $t]
    }
    frame $X $y0 1 $sy
    set nt [expr {0.5 + $hn}] ; set pb [expr {$nt + $::GAP}]
    centre 0.5 $nt $pb [expr {$pb + $hp}] $sides
    taps $H 3.6
    return $H
}

# The main inverter: P 2 x 3.3 um and N 2 x 2.2 um, both fingers sharing OUT.
# Its gates are fed from a poly bar at each end, and its sources and drains
# are strapped on metal1, because it carries more current than any other
# cell of its stage.
proc inv_row {X Y flip} {
    set hn 2.2 ; set hp 3.3
    set nb 1.3 ; set nt [expr {$nb + $hn}] ; set pb [expr {$nt + $::GAP}] ; set pt [expr {$pb + $hp}]
    set H [expr {$pt + 0.85}]
    if {$flip} { set y0 [expr {$Y + $H}]; set sy -1 } else { set y0 $Y; set sy 1 }
    foreach k {-1 1} {
        frame $X $y0 $k $sy
        strip n -0.145 $nb $nt {{c} {g 0.15} {c}}
        strip p -0.145 $pb $pt {{c} {g 0.15} {c}}
        R li 0.345 0 0.9 $nb
        R li 0.345 $pt 0.9 $H
        # source straps; on the A side the IN bars leave them no way to the rails
        R mcon 0.345 [expr {$nb + 0.06}] 0.515 [expr {$nt - 0.06}]
        R mcon 0.345 [expr {$pb + 0.06}] 0.515 [expr {$pt - 0.06}]
        if {$k > 0} {
            R m1 0.29 0 0.575 $nt
            R m1 0.29 $pb 0.575 $H
        } else {
            R m1 0.29 $nb 0.575 $nt
            R m1 0.29 $pb 0.575 $pt
        }
        # the NMOS gate's own bar below the strip
        R poly 0.14 [expr {$nb - 0.665}] 0.29 [expr {$nb - 0.13}]
    }
    frame $X $y0 1 $sy
    centre $nb $nt $pb $pt AB
    set yg [expr {$nb - 0.5}]
    R poly -0.29 [expr {$yg - 0.165}] 0.29 [expr {$yg + 0.165}]
    pcont 0 $yg
    R mcon -0.085 [expr {$yg - 0.085}] 0.085 [expr {$yg + 0.085}]
    R m1 -1.66 [expr {$yg - 0.145}] 0.145 [expr {$yg + 0.145}]
    via1 -1.5 $yg
    # drains to the spine through a column of mcon and via1 cuts
    R mcon -0.085 [expr {$nb + 0.1}] 0.085 [expr {$pt - 0.1}]
    R m1 -0.15 $nb 0.15 $pt
    R via1 -0.13 [expr {$nb + 0.1}] 0.13 [expr {$pt - 0.1}]
    taps $H 3.6
    R nwell -3.8 [expr {$pb - 0.18}] 3.8 [expr {$H + 0.35}]
    set gm [expr {($nt + $pb) / 2.0}]
    return [list $H [expr {$flip ? $H - $gm : $gm}]]
}

# The proportional cell. NMOS strip [VSS VP ns IN OUT IN ns VP VSS VP ns IN OUT
# IN ns VP VSS]: M4 (VP) and M3 (IN), four fingers of 3.0 um each. Above it
# the PMOS M2 (IN, four fingers of 4.5 um) with OUT at lx = 0 and +-0.86, and
# over that M1 (pbias, four fingers of 3.5 um). The mirror M6 and its sink
# M5 sit at the right, M5 in the gap outside the well. ybus: absolute y of
# the VP bus under the array.
proc prop_row {X Y ybus} {
    set nb 1.2 ; set nt 4.2 ; set p2b 6.0 ; set p2t 10.5 ; set p1b 11.1 ; set p1t 14.6
    set H 15.45
    frame $X $Y 1 1
    set c {c} ; set g {g 0.15}
    strip n -1.865 $nb $nt [list $c $g $c $g $c $g $c $g $c $g $c $g $c $g $c $g $c]
    # gates: VP at -1.505 -0.215 0.215 1.505, IN at -1.075 -0.645 0.645 1.075
    foreach x {-1.505 -0.215 0.215 1.505} {
        R poly [expr {$x - 0.075}] [expr {$nb - 0.4}] [expr {$x + 0.075}] [expr {$nt + 0.13}]
    }
    foreach x {-1.075 -0.645 0.645 1.075} {
        R poly [expr {$x - 0.075}] [expr {$nb - 0.13}] [expr {$x + 0.075}] [expr {$nt + 0.77}]
    }
    R poly -1.58 [expr {$nb - 0.67}] 1.58 [expr {$nb - 0.34}]
    set yv [expr {$nb - 0.505}]
    pcont 0.43 $yv
    R mcon 0.345 [expr {$yv - 0.085}] 0.515 [expr {$yv + 0.085}]
    R m1 0.285 [expr {$yv - 0.145}] 2.66 [expr {$yv + 0.145}]
    via1 2.5 $yv
    # supplies and the ns strap
    foreach x {-1.72 0 1.72} { R li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $nb }
    set nm [expr {($nb + $nt) / 2.0}]
    foreach x {-1.29 -0.43 0.43 1.29} { mcon $x $nm }
    R m1 -1.435 [expr {$nm - 0.145}] 1.435 [expr {$nm + 0.145}]
    # OUT from the NMOS strip up to M2 on li
    foreach x {-0.86 0.86} { R li [expr {$x - 0.085}] [expr {$nb - 0.02}] [expr {$x + 0.085}] [expr {$p2t + 0.02}] }
    # IN bar in the gap, to the IN spine
    set yi [expr {$nt + 0.635}]
    R poly -1.15 [expr {$nt + 0.47}] 1.15 [expr {$nt + 0.8}]
    pcont 0 $yi
    R mcon -0.085 [expr {$yi - 0.085}] 0.085 [expr {$yi + 0.085}]
    R m1 -1.66 [expr {$yi - 0.145}] 0.145 [expr {$yi + 0.145}]
    via1 -1.5 $yi
    # M2
    strip p -1.005 $p2b $p2t [list $c $g $c $g $c $g $c $g $c]
    foreach x {-0.645 -0.215 0.215 0.645} {
        R poly [expr {$x - 0.075}] [expr {$nt + 0.5}] [expr {$x + 0.075}] [expr {$p2t + 0.13}]
    }
    set yo [expr {$p2b + 1.0}]
    foreach x {-0.86 0 0.86} { mcon $x $yo }
    R m1 -1.005 [expr {$yo - 0.145}] 1.005 [expr {$yo + 0.145}]
    via1 0 $yo
    # psource on li between M2 and M1
    foreach x {-0.43 0.43} { R li [expr {$x - 0.085}] $p2t [expr {$x + 0.085}] [expr {$p2t + 0.37}] }
    foreach x {-0.86 0 0.86} { R li [expr {$x - 0.085}] [expr {$p2t + 0.2}] [expr {$x + 0.085}] $p1b }
    R li -0.945 [expr {$p2t + 0.2}] 0.945 [expr {$p2t + 0.37}]
    # M1 with its pbias bar above
    strip p -1.005 $p1b $p1t [list $c $g $c $g $c $g $c $g $c]
    foreach x {-0.645 -0.215 0.215 0.645} {
        R poly [expr {$x - 0.075}] [expr {$p1b - 0.13}] [expr {$x + 0.075}] [expr {$p1t + 0.195}]
    }
    set yp [expr {$p1t + 0.33}]
    R poly -0.72 [expr {$p1t + 0.165}] 1.135 [expr {$p1t + 0.495}]
    pcont 1.0 $yp n
    foreach x {-0.43 0.43} { R li [expr {$x - 0.085}] $p1t [expr {$x + 0.085}] $H }
    # M6, the diode of the mirror, and M5, its sink
    strip p 1.4 [expr {$p1t - 0.84}] $p1t {{c} {g 0.34} {c}}
    R poly 1.685 [expr {$p1t - 0.97}] 2.025 [expr {$yp + 0.1}]
    pcont 1.77 $yp v
    R li 0.835 [expr {$yp - 0.085}] 1.855 [expr {$yp + 0.085}]
    R li 1.46 [expr {$yp - 0.165}] 1.855 [expr {$yp + 0.165}]
    R li 1.46 [expr {$p1t - 0.86}] 1.63 $yp
    R li 2.08 $p1t 2.25 $H
    set m5b [expr {$nt + 0.45}] ; set m5t [expr {$m5b + 0.42}]
    strip n 1.4 $m5b $m5t {{c} {g 0.34} {c}}
    R li 1.46 $m5t 1.63 [expr {$p1t - 0.84}]
    R li 2.08 0 2.25 $m5b
    set ym5 [expr {$m5t + 0.4}]
    R poly 1.685 [expr {$m5b - 0.13}] 2.025 [expr {$ym5 + 0.135}]
    pcont 1.94 $ym5 v
    R mcon 1.855 [expr {$ym5 - 0.085}] 2.025 [expr {$ym5 + 0.085}]
    via1 2.5 $ym5
    R m1 1.795 [expr {$ym5 - 0.145}] 2.66 [expr {$ym5 + 0.145}]
    R m2 2.355 [expr {[ly $ybus] - 0.15}] 2.645 [expr {$ym5 + 0.145}]
    via2 2.5 [ly $ybus]
    taps $H 3.6
    R nwell -3.8 [expr {$p2b - 0.18}] 3.8 [expr {$H + 0.35}]
    return $H
}

# ---------------------------------------------------------------- column
# Column c at X: rows from the bottom Y0. en: list of 51 matrix enable names,
# fen: the two fine enables; t0: this column's first enable track of a row
# (0 for a slice, 2c for column c of the core). Returns the rails (y and net),
# the joints' heights and the top of the column; labels the enable tracks at
# the left edge XL.
set CHANNEL 1.0      ;# gap in the enable tracks for a joint lane, at a VSS rail
set CHANNELS {5 11 17 23}  ;# rows below which a channel opens, a quarter of the array apart at most
proc column {X Y0 ybus XL t0 en fen} {
    set rails [list [list $Y0 VSS]]
    set y $Y0
    set y [expr {$y + [prop_row $X $y $ybus]}]
    lappend rails [list $y VDD]
    # the first joint beside the main inverter's drains
    lassign [inv_row $X $y 1] h drains
    set joints [list [expr {$y + $drains}]]
    set y [expr {$y + $h}]
    lappend rails [list $y VSS]
    # fine row, then 26 matrix rows; the flip alternates from here
    set rows [list [list fine $fen]]
    for {set p 0} {$p < 26} {incr p} {
        set names [list [lindex $en [expr {2 * $p}]]]
        if {2 * $p + 1 < 51} { lappend names [lindex $en [expr {2 * $p + 1}]] }
        lappend rows [list matrix $names]
    }
    set flip 0
    set k 0
    foreach row $rows {
        lassign $row kind names
        if {$kind eq "fine"} { set hp 0.63; set hn 0.42 } else { set hp 2.52; set hn 1.68 }
        set sides [expr {[llength $names] == 2 ? "AB" : "A"}]
        set tracks {}
        foreach i {0 1} { lappend tracks [expr {$y + 0.5 + 0.64 * ($t0 + $i)}] }
        pair_row $X $y $flip $hp $hn $sides $tracks
        foreach nm $names t $tracks s {A B} {
            if {$nm eq ""} continue
            set xs [expr {$X + ($s eq "A" ? -2.5 : 2.5)}]
            A m3 $XL [expr {$t - 0.15}] [expr {$xs + 0.165}] [expr {$t + 0.15}]
            L metal3 [expr {$XL + 0.2}] $t $nm
        }
        set y [expr {$y + $::HROW}]
        lappend rails [list $y [expr {$flip ? "VSS" : "VDD"}]]
        if {$k in $::CHANNELS} {
            lappend joints [expr {$y + $::CHANNEL / 2.0}]
            set y [expr {$y + $::CHANNEL}]
            lappend rails [list $y VSS]
        }
        set flip [expr {!$flip}]
        incr k
    }
    return [list $rails $joints $y]
}

# The supply straps' centres at both edges, VSS outermost: a list of net and x.
proc straps {XL XR} {
    return [list VSS [expr {$XL + 1.4}] VSS [expr {$XR - 1.4}] VDD [expr {$XL + 3.8}] VDD [expr {$XR - 3.8}]]
}
# the straps of one net
proc straps_of {straps net} {
    set xs {}
    foreach {n x} $straps { if {$n eq $net} { lappend xs $x } }
    return $xs
}

# Supply rails across the array, fed from vertical metal2 straps at both
# edges, each strap pinned at both ends.
proc supplies {rails straps XL XR ybot ytop} {
    foreach {net x} $straps {
        A m2 [expr {$x - 1.0}] $ybot [expr {$x + 1.0}] $ytop
        L metal2 $x [expr {$ytop - 0.5}] $net
        L metal2 $x [expr {$ybot + 0.5}] $net
    }
    set prev {}
    foreach r $rails {
        lassign $r y net
        A m1 $XL [expr {$y - 0.24}] $XR [expr {$y + 0.24}]
        foreach x [straps_of $straps $net] {
            A via1 [expr {$x - 0.9}] [expr {$y - 0.13}] [expr {$x + 0.9}] [expr {$y + 0.13}]
        }
        # a channel's two rails are one
        if {$prev ne "" && [lindex $prev 1] eq $net && $y - [lindex $prev 0] < 2.0} {
            A m1 $XL [lindex $prev 0] $XR $y
        }
        set prev $r
    }
}

# A metal4 ring for each supply: a strap over each metal2 strap, joined to it
# wherever metal3 is free at the edges (the proportional cells' row, the
# inverter row's buses and the channels), and a bus across the top and the
# bottom joining the two straps of a net. A deck that feeds the core at one
# pin then sees the straps of both edges, as the level above does.
proc supply_ring {straps ybot ytop levels buses} {
    set reach [dict create VDD 2.4 VSS 3.8]
    foreach {net x} $straps {
        set r [dict get $reach $net]
        A m4 [expr {$x - 1.0}] [expr {$ybot - $r}] [expr {$x + 1.0}] [expr {$ytop + $r + 0.8}]
        foreach y $levels {
            A m3 [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$y + 0.5}]
            A via2 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
            A via3 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
        }
        set y [dict get $buses $net]
        A via3 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
    }
    foreach net {VDD VSS} {
        set r [dict get $reach $net]
        lassign [straps_of $straps $net] left right
        A m4 [expr {$left - 1.0}] [expr {$ybot - $r}] [expr {$right + 1.0}] [expr {$ybot - $r + 1.0}]
        A m4 [expr {$left - 1.0}] [expr {$ytop + $r - 0.2}] [expr {$right + 1.0}] [expr {$ytop + $r + 0.8}]
    }
}

# Metal3 buses across the main inverters' row, one on each of its rails, so
# that the five main inverters, the cells that draw most of a stage's current,
# reach the straps at both edges on metal3 instead of along their metal1
# rails. Each column drops to both rails through a via1 and via2 stack in the
# metal2 free between its OUT spine and the next column's IN spine.
proc inverter_buses {vdd_rail vss_rail straps XL XR P ncol} {
    set windows {}
    for {set c 0} {$c < $ncol} {incr c} {
        set right [expr {$c == $ncol - 1 ? $c * $P + 3.3 : $c * $P + 5.1}]
        lappend windows [list [expr {$c * $P + 1.0}] $right]
    }
    # offsets from the rail into the row: VDD's row lies above it, VSS's below
    foreach {net rail d} [list VDD $vdd_rail 1 VSS $vss_rail -1] {
        set y [list]
        foreach o {0.6 0.24 0.5 0.25 1.75 0.75 1.65 0.18} { lappend y [expr {$rail + $d * $o}] }
        lassign $y m1_end via1_a via1_b bus_a bus_b via2_a via2_b pad_a
        A m3 $XL $bus_a $XR $bus_b
        foreach x [straps_of $straps $net] {
            A via2 [expr {$x - 0.9}] $via2_a [expr {$x + 0.9}] $via2_b
        }
        foreach w $windows {
            lassign $w xa xb
            A m1 $xa $rail $xb $m1_end
            A via1 [expr {$xa + 0.1}] $via1_a [expr {$xb - 0.1}] $via1_b
            A m2 $xa $pad_a $xb $bus_b
            A via2 [expr {$xa + 0.1}] $via2_a [expr {$xb - 0.1}] $via2_b
        }
    }
}

# ---------------------------------------------------------------- top
# Stage spines: OUT of column c at its centre, IN 1.5 um left, 1.2 um wide.
proc spine {x y1 y2} { A m2 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2 }
# A joint's via2 array on a spine: 2 x 2 cuts.
proc via2_array {x y} { A via2 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}] }
# A metal3 lane from the spine at x1 to the spine at x2 at height y.
proc lane {x1 x2 y} {
    A m3 [expr {min($x1, $x2) - 0.6}] [expr {$y - 0.5}] [expr {max($x1, $x2) + 0.6}] [expr {$y + 0.5}]
    via2_array $x1 $y
    via2_array $x2 $y
}
# The wrap's lane on metal4 over the others, with a metal3 pad and a 2 x 2
# via3 array on each spine.
proc wrap {x1 x2 y} {
    A m4 [expr {min($x1, $x2) - 0.6}] [expr {$y - 0.5}] [expr {max($x1, $x2) + 0.6}] [expr {$y + 0.5}]
    foreach x [list $x1 $x2] {
        A m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        via2_array $x $y
        A via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

set P 7.6                ;# column pitch
set Y0 0.0
set ybus -1.2
if {$::part eq "slice"} {
    set cell dco_slice ; set ncol 1
} else {
    set cell dco_core ; set ncol 5
}
load $cell -force
set XL [expr {-$P / 2.0 - 4.6}]
set XR [expr {($ncol - 0.5) * $P + 4.6}]
set allrails {}
for {set c 0} {$c < $ncol} {incr c} {
    set en {}
    for {set r 0} {$r < 51} {incr r} { lappend en CEN[expr {5 * $r + $c}] }
    set fen [list FEN$c FEN[expr {$c + 5}]]
    lassign [column [expr {$c * $P}] $Y0 $ybus $XL [expr {2 * $c}] $en $fen] rails joints ytop
    if {$c == 0} { set allrails $rails }
}
set straps [straps $XL $XR]
set vdd_rail [lindex $allrails 1 0] ; set vss_rail [lindex $allrails 2 0]
supplies $allrails $straps $XL $XR [expr {$Y0 - 0.24}] [expr {$ytop + 0.24}]
inverter_buses $vdd_rail $vss_rail $straps $XL $XR $P $ncol
if {$::part ne "slice"} {
    supply_ring $straps [expr {$Y0 - 0.24}] [expr {$ytop + 0.24}] \
        [concat [list [expr {$Y0 + 7.0}]] [lrange $joints 1 end]] \
        [dict create VDD [expr {$vdd_rail + 1.0}] VSS [expr {$vss_rail - 1.0}]]
}
A m3 $XL [expr {$ybus - 0.2}] $XR [expr {$ybus + 0.2}]
L metal3 [expr {$XL + 0.2}] $ybus VP

set yb [expr {$Y0 + 1.0}]
set yt [expr {$ytop + 1.2}]
lappend joints $yt
if {$::part eq "slice"} {
    spine 0 $yb [expr {$yt + 0.5}]
    spine -1.5 $yb [expr {$yt + 0.5}]
    L metal2 0 $yt OUT
    L metal2 -1.5 $yt IN
} else {
    # stage net c+1 runs on column c's OUT spine and column c+1's IN spine
    for {set c 0} {$c < 5} {incr c} {
        set xo [expr {$c * $P}]
        set xi [expr {(($c + 1) % 5) * $P - 1.5}]
        spine $xo $yb [expr {$yt + 0.5}]
        spine $xi $yb [expr {$yt + 0.5}]
        foreach y $joints {
            if {$c == 4} { wrap $xo $xi $y } else { lane $xo $xi $y }
        }
        if {$c == 4} {
            L metal3 $xi [expr {$yt + 0.45}] OUT
        } else {
            L metal3 [expr {($xo + $xi) / 2.0}] $yt stage[expr {$c + 1}]
        }
    }
}

select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
