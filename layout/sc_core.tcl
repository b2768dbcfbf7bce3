# run by make layout; writes build/layout/sc_core.gds, coordinates in um from the generator's device origins

set out build/layout
file mkdir $out

# unit array plan, top row first: group of each unit (6 = the extra unit X)
# point-symmetric about the array centre, so every binary group has its centroid there
set plan {
    35453545
    52545254
    45354535
    54565451
    15450545
    53545354
    45254525
    54535453
}
set units {1 2 4 8 16 32 1}
# groups' cascodes and steering pairs, left to right
set order {5 4 3 2 1 0 6}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with 0.05 um of metal around it on both layers
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $type]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $type]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# larger metal around a lone via of a stack, for the minimum-area rules
proc pad {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# draw a device once with the kit's generator and return its cell; it is placed with put
proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type tmpdev {*}$args topc 1 botc 0 viasrc 100 viadrn 100 viagate 0
    select cell tmpdev
    set def [instance list celldef tmpdev]
    delete
    return $def
}

proc put {def x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
}

# strips of an nf-finger device: x of each source/drain strip, pitch l + 0.38
proc strips {x nf l} {
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf / 2.0) * $p}] }
    return $xs
}

# metal2 stub from a device strip's pad to y
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# n-well tie of a steering pair, strapped up to its common-source bus
proc welltap {x ys yc} {
    rect nsd [expr {$x - 0.25}] [expr {$ys - 0.5}] [expr {$x + 0.25}] [expr {$ys + 0.3}]
    rect nsc [expr {$x - 0.15}] [expr {$ys - 0.4}] [expr {$x + 0.15}] [expr {$ys + 0.2}]
    via via1 $x [expr {$ys - 0.1}]
    stub $x [expr {$ys - 0.1}] [expr {$yc - 0.75}]
}

load sc_core -silent

# unit cell: one source, drawn once and stepped over the array; its source stub reaches the row's vdda rail
load sc_unit -silent
set unitdev [device sg13_lv_pmos w 0.5 l 1.0 nf 1 m 1]
put $unitdev 0 0
stub 0.69 -0.315 1.15
load sc_core

# array: 8 x 8 units in a ring of dummies; each row's drains drop onto metal3 tracks below it,
# one track per group in the row, 0.6 um apart
set tracks [tcl::mathfunc::max {*}[lmap row $plan {llength [lsort -unique [split $row ""]]}]]
# 1.68 um of diffusion and 0.72 um between units
set px 2.4
set py [expr {2.35 + ($tracks - 1) * 0.6}]
set ncol 10
set nrow 10
set xright [expr {($ncol - 1) * $px}]
set ytop [expr {($nrow - 1) * $py}]
set xcoll [expr {$xright + 2.5}]
foreach g {0 1 2 3 4 5 6} { set collx($g) [expr {$xcoll + [lsearch $order $g] * 0.8}] }
# cascode row just below the seven metal3 jogs
set yc -8.7

for {set r 0} {$r < $nrow} {incr r} {
    set y0 [expr {$r * $py}]
    # vdda rail; the gate line VBP joins the eight units of a row and reaches the spine on metal3
    rect metal2 -3.4 [expr {$y0 + 0.75}] [expr {$xright + 0.9}] [expr {$y0 + 1.15}]
    set row {}
    if {$r >= 1 && $r <= 8} {
        set row [lindex $plan [expr {8 - $r}]]
        rect metal1 1.05 [expr {$y0 + 0.295}] [expr {8 * $px + 0.48}] [expr {$y0 + 0.455}]
        via via1 1.2 [expr {$y0 + 0.35}]
        via via2 1.2 [expr {$y0 + 0.35}]
        rect metal2 1.0 [expr {$y0 + 0.16}] 1.4 [expr {$y0 + 0.54}]
        rect metal3 -2.4 [expr {$y0 + 0.2}] 1.35 [expr {$y0 + 0.5}]
    }
    set groups [lsort -unique [split $row ""]]
    for {set c 0} {$c < $ncol} {incr c} {
        set x [expr {$c * $px}]
        put sc_unit $x $y0
        set xd [expr {$x - 0.69}]
        if {$row eq "" || $c == 0 || $c == $ncol - 1} {
            # dummy: gate and drain tied to its source on metal1, a shorted device
            stub $xd [expr {$y0 - 0.315}] [expr {$y0 + 1.15}]
            rect metal1 [expr {$x - 0.84}] [expr {$y0 + 0.295}] [expr {$x + 0.84}] [expr {$y0 + 0.455}]
            rect metal1 [expr {$x - 0.84}] [expr {$y0 + 0.085}] [expr {$x - 0.54}] [expr {$y0 + 0.455}]
            rect metal1 [expr {$x + 0.54}] [expr {$y0 + 0.085}] [expr {$x + 0.84}] [expr {$y0 + 0.455}]
            continue
        }
        set g [string index $row [expr {$c - 1}]]
        set k [lsearch $groups $g]
        set yk [expr {$y0 - 0.75 - $k * 0.6}]
        stub $xd [expr {$y0 + 0.125}] [expr {$yk - 0.15}]
        via via2 $xd $yk
    }
    foreach g $groups {
        set k [lsearch $groups $g]
        set yk [expr {$y0 - 0.75 - $k * 0.6}]
        rect metal3 [expr {$px - 0.9}] [expr {$yk - 0.15}] [expr {$collx($g) + 0.15}] [expr {$yk + 0.15}]
        via via3 $collx($g) $yk
        if {![info exists colltop($g)] || $yk > $colltop($g)} { set colltop($g) $yk }
    }
}

# spines: VBP on metal3 and vdda on metal2 at the left edge, the groups' collectors on metal4 at the right
rect metal3 -2.4 [expr {$py + 0.2}] -2.0 [expr {8 * $py + 0.5}]
rect metal2 -3.4 [expr {$yc + 1.35}] -2.9 [expr {$ytop + 1.9}]

# n-well and its vdda taps below and above the array
rect nwell -1.8 -2.2 [expr {$xright + 1.8}] [expr {$ytop + 2.5}]
foreach yt [list -1.5 [expr {$ytop + 1.75}]] {
    rect nsd -1.3 [expr {$yt - 0.25}] [expr {$xright + 1.3}] [expr {$yt + 0.25}]
    rect nsc -1.2 [expr {$yt - 0.15}] [expr {$xright + 1.2}] [expr {$yt + 0.15}]
    rect metal2 -3.4 [expr {$yt - 0.15}] [expr {$xright + 0.9}] [expr {$yt + 0.15}]
    for {set c 0} {$c < $ncol - 1} {incr c} { via via1 [expr {$c * $px + 1.2}] $yt }
}

# cascodes in a row below the array, each group's steering pair in its own n-well below its cascode
# metal3 jogs carry each collector to its group's cascode source
# 1.9 um of p-well between the vdda well and the steering wells (NW.b1, 1.8 um)
set ys [expr {$yc - 3.8}]
set x0 -3.0
foreach g $order {
    set m [lindex $units $g]
    set idx [lsearch $order $g]
    set yj [expr {-2.6 - $idx * 0.6}]
    set capx [expr {$x0 + 1.8}]
    set capstrips [strips [expr {$capx + $m * 0.255}] $m 0.13]
    set dumpx [expr {[lindex $capstrips end] + 2.0}]
    set dumpstrips [strips [expr {$dumpx + $m * 0.255}] $m 0.13]
    set xm [expr {([lindex $capstrips 0] + [lindex $dumpstrips end]) / 2.0}]
    set cascstrips [strips $xm $m 0.13]
    set wellright [expr {[lindex $dumpstrips end] + 1.7}]

    # cascode: sources up to the src bus, drains down to the common-source bus
    put [device sg13_lv_pmos w 0.5 l 0.13 nf $m m 1] $xm $yc
    set i 0
    foreach x $cascstrips {
        if {$i % 2 == 0} { stub $x [expr {$yc - 0.315}] [expr {$yc + 1.05}] } else { stub $x [expr {$yc + 0.125}] [expr {$yc - 1.05}] }
        incr i
    }
    rect metal2 [expr {[lindex $cascstrips 0] - 0.1}] [expr {$yc + 0.75}] [expr {[lindex $cascstrips end] + 0.1}] [expr {$yc + 1.05}]
    set xs [lindex $cascstrips 0]
    stub $xs [expr {$yc + 1.05}] [expr {$yj - 0.15}]
    via via2 $xs $yj
    rect metal3 [expr {min($xs, $collx($g)) - 0.15}] [expr {$yj - 0.15}] [expr {max($xs, $collx($g)) + 0.15}] [expr {$yj + 0.15}]
    via via3 $collx($g) $yj
    rect metal4 [expr {$collx($g) - 0.15}] [expr {$yj - 0.15}] [expr {$collx($g) + 0.15}] [expr {$colltop($g) + 0.15}]
    rect metal2 [expr {$x0 + 0.45}] [expr {$yc - 1.05}] [expr {[lindex $dumpstrips end] + 1.15}] [expr {$yc - 0.75}]

    # steering pair: CAP side gate SB, DUMP side gate S, sources on the common-source bus;
    # each gate line comes down on metal2 to a pin at the core's lower edge
    put [device sg13_lv_pmos w 1.0 l 0.13 nf $m m 1] [expr {$capx + $m * 0.255}] $ys
    put [device sg13_lv_pmos w 1.0 l 0.13 nf $m m 1] [expr {$dumpx + $m * 0.255}] $ys
    foreach side {cap dump} {
        set sx [set ${side}strips]
        set i 0
        foreach x $sx {
            if {$i % 2 == 0} { stub $x [expr {$ys + 0.375}] [expr {$yc - 1.05}] } else { stub $x [expr {$ys - 0.565}] [expr {$ys - 1.3}] }
            incr i
        }
        set ybus [expr {$side eq "cap" ? $ys - 2.25 : $ys - 4.25}]
        set ytrunk [expr {$side eq "cap" ? $ys - 2.05 : $ys - 4.05}]
        rect metal2 [expr {[lindex $sx 1] - 0.15}] $ybus [expr {[lindex $sx end-[expr {$m % 2 == 0}]] + 0.15}] [expr {$ys - 1.3}]
        via via2 [lindex $sx 1] $ytrunk
        rect metal1 [expr {[lindex $sx 0] - 0.65}] [expr {$ys + 0.545}] [expr {[lindex $sx end] + 0.175}] [expr {$ys + 0.705}]
        set xpin [expr {[lindex $sx 0] - 0.5}]
        via via1 $xpin [expr {$ys + 0.625}]
        stub $xpin [expr {$ys + 0.625}] [expr {$ys - 8.3}]
        set gateline($g,$side) $xpin
    }

    # the pair's own n-well, tied to its common source at both ends and between the two sides
    rect nwell $x0 [expr {$ys - 1.2}] $wellright [expr {$ys + 1.0}]
    welltap [expr {$x0 + 0.6}] $ys $yc
    welltap [expr {[lindex $capstrips end] + 1.0}] $ys $yc
    welltap [expr {[lindex $dumpstrips end] + 1.0}] $ys $yc

    set blockx($g) [list $x0 $capx]
    set x0 [expr {$wellright + 2.0}]
}
set xend [expr {$x0 - 2.0}]

# VBPC line, vdda well over the cascodes; CAP and DUMP trunks 2 um apart, to keep their coupling off CAP
rect metal1 -3.0 [expr {$yc + 0.295}] $xend [expr {$yc + 0.455}]
rect nwell -3.8 [expr {$yc - 0.9}] [expr {$xend + 0.5}] -2.2
rect metal3 -3.0 [expr {$ys - 2.2}] $xend [expr {$ys - 1.9}]
rect metal3 -3.0 [expr {$ys - 4.2}] $xend [expr {$ys - 3.9}]

# vdda tie above the cascodes, fed from the spine
rect nsd -3.3 [expr {$yc + 1.25}] $xend [expr {$yc + 1.75}]
rect nsc -3.2 [expr {$yc + 1.35}] [expr {$xend - 0.1}] [expr {$yc + 1.65}]
via via1 -3.15 [expr {$yc + 1.5}]

# reset switch under group 5's CAP-side drains: its drains rise into that bus, its sources fall to vssa,
# its gate comes down to a pin at the lower edge
set xr [expr {[lindex $blockx(5) 1] + 4.0}]
set yr [expr {$ys - 5.6}]
put [device sg13_lv_nmos w 2.0 l 0.13 nf 10 m 1] $xr $yr
set rststrips [strips $xr 10 0.13]
set i 0
foreach x $rststrips {
    if {$i % 2 == 1} { stub $x [expr {$yr + 0.875}] [expr {$ys - 1.9}] } else { stub $x [expr {$yr - 1.065}] [expr {$yr - 1.5}] }
    incr i
}
rect metal1 [expr {$xr - 3.35}] [expr {$yr + 1.045}] [expr {[lindex $rststrips end] - 0.125}] [expr {$yr + 1.205}]
via via1 [expr {$xr - 3.2}] [expr {$yr + 1.125}]
stub [expr {$xr - 3.2}] [expr {$yr + 1.125}] [expr {$yr - 2.7}]

# substrate tie to vssa below the switch
set xl [expr {$xr - 2.75}]
set xtab [expr {$xr + 4.5}]
rect psd $xl [expr {$yr - 2.7}] [expr {$xr + 3.0}] [expr {$yr - 2.2}]
rect psc [expr {$xl + 0.1}] [expr {$yr - 2.6}] [expr {$xr + 2.9}] [expr {$yr - 2.3}]
rect metal2 $xl [expr {$yr - 2.6}] [expr {$xtab + 0.3}] [expr {$yr - 1.5}]
for {set x [expr {$xl + 0.5}]} {$x < $xr + 2.8} {set x [expr {$x + 1.0}]} { via via1 $x [expr {$yr - 2.45}] }

# integrating capacitor right of the collectors, top plate up through a via stack from the CAP trunk,
# bottom plate down to vssa on metal5
set xcap [expr {$collx(6) + 1.5 + 12.82}]
set ycap [expr {-1.5 + 12.82}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim tmpcap w 24.44 l 24.44
select cell tmpcap
set capdef [instance list celldef tmpcap]
delete
put $capdef $xcap $ycap
set yt [expr {$ys - 2.05}]
via via3 $xcap $yt
pad metal4 $xcap $yt 0.25
via via4 $xcap $yt
pad metal5 $xcap $yt 0.4
rect via5 [expr {$xcap - 0.31}] [expr {$yt - 0.31}] [expr {$xcap + 0.31}] [expr {$yt + 0.31}]
rect metal6 [expr {$xcap - 0.9}] [expr {$yt - 0.9}] [expr {$xcap + 0.9}] [expr {$ycap - 11.0}]
set yb [expr {$yr - 2.05}]
rect metal5 $xtab [expr {$yb - 0.4}] [expr {$xcap - 11.82}] [expr {$yb + 0.4}]
rect metal5 [expr {$xcap - 12.82}] [expr {$yb - 0.4}] [expr {$xcap - 11.82}] [expr {$ycap - 12.3}]
via via2 $xtab $yb
pad metal3 $xtab $yb 0.25
via via3 $xtab $yb
pad metal4 $xtab $yb 0.25
via via4 $xtab $yb

# substrate ring to vssa around the core, strapped to the vssa bus below the reset switch
set rl -5.6
set rr [expr {$xend + 2.3}]
set rb [expr {$yr - 4.5}]
set rt [expr {$ytop + 4.3}]
foreach {layer e} {psd 0 psc 0.15} {
    rect $layer [expr {$rl + $e}] [expr {$rb + $e}] [expr {$rr - $e}] [expr {$rb + 0.6 - $e}]
    rect $layer [expr {$rl + $e}] [expr {$rt - 0.6 + $e}] [expr {$rr - $e}] [expr {$rt - $e}]
    rect $layer [expr {$rl + $e}] [expr {$rb + $e}] [expr {$rl + 0.6 - $e}] [expr {$rt - $e}]
    rect $layer [expr {$rr - 0.6 + $e}] [expr {$rb + $e}] [expr {$rr - $e}] [expr {$rt - $e}]
}
via via1 [expr {$xr + 1.5}] [expr {$rb + 0.3}]
stub [expr {$xr + 1.5}] [expr {$rb + 0.3}] [expr {$yr - 2.6}]

# ports, in the order of the schematic
set y1 [expr {$ytop + 1.0}]
pin VDDA metal2 -3.15 $y1
pin VSSA metal2 [expr {$xl + 0.2}] [expr {$yr - 2.0}]
pin VBP metal3 -2.2 [expr {8 * $py + 0.45}]
pin VBPC metal1 -2.8 [expr {$yc + 0.375}]
foreach g {6 5 4 3 2 1 0} { pin S$g metal2 $gateline($g,dump) [expr {$ys - 8.1}] }
foreach g {6 5 4 3 2 1 0} { pin SB$g metal2 $gateline($g,cap) [expr {$ys - 8.1}] }
pin RST metal2 [expr {$xr - 3.2}] [expr {$yr - 2.5}]
pin CAP metal3 -2.8 [expr {$ys - 2.05}]
pin DUMP metal3 -2.8 [expr {$ys - 4.05}]

select top cell
gds write $out/sc_core.gds
quit -noprompt
