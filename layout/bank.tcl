# -----------------------------------------------------------------------------
# bank.tcl             rotating-capacitor bank on the kit's device generators
# -----------------------------------------------------------------------------
# The floorplan is described in the design notes, section 7. Lengths are in
# um; Magic's internal unit is 5 nm.

set out build/bank
file mkdir $out
snap internal

# The kit's search path holds an SRAM cell named bank, which load would
# open and extend, so only the output folder is searched.
path search .

# ------------------------------------------------------------- drawing -----
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# centred contacts with their metals
proc via1 {x y} { rect m1 [- $x 0.16] [- $y 0.2] [+ $x 0.16] [+ $y 0.2]
                  rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
                  rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13] }
proc via2 {x y} { rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
                  rect m3 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
                  rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14] }
proc via3 {x y} { rect m3 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
                  rect m4 [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3]
                  rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16] }
proc - {a b} { expr {$a - $b} }
proc + {a b args} { expr {$a + $b + [tcl::mathop::+ {*}$args]} }

# ------------------------------------------------------------ devices ------
set UNIT 11.03
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $UNIT l $UNIT]
set TRIMS {2.09 3.02 4.32}
foreach size $TRIMS {
    set trimcell($size) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                             w $size l $size]
}
# gate contact below, no guard ring
foreach w {12 2 1} {
    set fet($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
                     w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
}
load bank
select top cell
delete

# generator geometry, relative to each cell's origin
set CAPX   -0.73     ;# capacitor centre; plate w + 1.86 wide, centred on the origin
set SDX    0.22      ;# source/drain stripes at -SDX and +SDX, 0.23 wide
set SDUP   0.155     ;# stripes span -w/2+SDUP .. w/2+SDUP; gate pad below at -w/2-0.12

# ------------------------------------------------------------- array -------
set P 18.0           ;# column pitch: a unit and its wiring channel
set Q 13.0           ;# row pitch
proc colx {j} { expr {$::P * ($j + 1)} }
proc rowy {r} { expr {$::Q * ($r + 1)} }
proc order {r j} {
    lindex [list $j [expr {($j + 4) % 8}] [expr {(11 - $j) % 8}] [expr {7 - $j}]] $r
}
set HALF [expr {$UNIT / 2 + 0.93}]  ;# half width of a unit's metal3 plate
set PLATEY [expr {$UNIT / 2 + 0.2}]
set PLATEL -6.05                    ;# top plate's left edge from the unit's origin
# channel wire of row r, with a 0.3 um VSS shield to the next
proc wirex {j r} { expr {[colx $j] + $::PLATEL - 0.65 - 1.3 * $r} }

for {set r -1} {$r <= 4} {incr r} {
    for {set j -1} {$j <= 8} {incr j} {
        place $unit [colx $j] [rowy $r]
        if {$r < 0 || $r > 3 || $j < 0 || $j > 7} {
            # dummy top plate to VSS
            set x [colx $j]; set y [rowy $r]
            rect m4 [+ $x 4.4] [- $y 1.0] [+ $x 6.2] [+ $y 1.0]
        }
    }
}
set ARRAYL [- [colx -1] $HALF]
set ARRAYR [+ [colx 8] $HALF]
set ARRAYB [- [rowy -1] $PLATEY]
set ARRAYT [+ [rowy 4] $PLATEY]
rect m3 $ARRAYL $ARRAYB $ARRAYR $ARRAYT

# ------------------------------------------------------- wires and buses ---
set BUS0 [- $ARRAYB 2.0]
proc busy {k} { expr {$::BUS0 - 2.0 * $k} }
proc shieldy {k} { expr {[busy $k] - 1.0} }
set BUSB [- [busy 7] 0.35]          ;# wires end here
set BUSL [- [wirex 0 3] 0.5]
set BUSR [+ [colx 7] -3.0]
# sheet over bus 0, as a shield
rect m3 $BUSL [+ [busy 0] 0.75] $BUSR $ARRAYB
for {set k 0} {$k < 8} {incr k} {
    rect m3 $BUSL [- [busy $k] 0.25] $BUSR [+ [busy $k] 0.25]
    rect m3 $BUSL [- [shieldy $k] 0.25] $BUSR [+ [shieldy $k] 0.25]
}
for {set j 0} {$j < 8} {incr j} {
    for {set r 0} {$r < 4} {incr r} {
        set x [wirex $j $r]
        set y [rowy $r]
        rect m4 [- $x 0.2] $BUSB [+ $x 0.2] [+ $y 0.4]
        rect m4 [- $x 0.2] [- $y 0.4] [+ [colx $j] $PLATEL 0.3] [+ $y 0.4]
        # via to the bus, the wire as its metal4
        rect m3 [- $x 0.19] [- [busy [order $r $j]] 0.25] [+ $x 0.19] [+ [busy [order $r $j]] 0.25]
        rect via3 [- $x 0.16] [- [busy [order $r $j]] 0.16] [+ $x 0.16] [+ [busy [order $r $j]] 0.16]
        if {$r < 3} {
            set xshield [- $x 0.65]
            rect m4 [- $xshield 0.15] [shieldy 7] [+ $xshield 0.15] [- $y 1.0]
            via3 $xshield [shieldy 7]
        }
    }
}
# -------------------------------------------------------------- slices -----
# x inside a slice, from its left edge (column centre - 6)
set DROP 1.0                        ;# metal4 drop from bus k
set STUBS {2.2 3.4 4.6}             ;# metal3 stubs of the trim nodes
set CAPL 6.6                        ;# left edge of the trim capacitors
set DEV  {2.0 4.0 6.0 8.0 10.0 12.0} ;# ROT RD PRE TR0 TR1 TR2
set WID  {12 2 2 1 1 1}
set STRAP {12.1 12.7}               ;# metal4 VSS strap, on the 40 fF trim's contact

# trim stack
set YT2 [expr {[shieldy 7] - 0.25 - 1.5 - 4.32 / 2 - 0.2}]
set YT1 [expr {$YT2 - 4.32 / 2 - 1.2 - 3.02 / 2}]
set YT0 [expr {$YT1 - 3.02 / 2 - 1.2 - 2.09 / 2}]
set YTRIM [list $YT0 $YT1 $YT2]
set TRIMB [expr {$YT0 - 2.09 / 2 - 0.2}]
# metal2 lines ck, t0, t1, t2, VPRE, VSS, CB, VSS, CH: CB is the output
# sample, so VSS lines keep CH (9.4 fF beside it) and VPRE off it
set YL0 [- $TRIMB 2.0]
proc liney {n} { expr {$::YL0 - 1.0 * $n} }
set YTAP [- [liney 8] 1.2]
set YDT  [- $YTAP 1.0]             ;# top of every source/drain stripe
set YRD  [- $YDT 14.0]             ;# gate rails
set YPRE [- $YDT 15.0]
set YPIN [- $YDT 16.5]             ;# bottom edge: ROT and T pins

set SL0 [- [colx 0] 6.0]
set SR7 [+ [colx 7] 8.0]
set RAILL [- $SL0 1.5]
foreach n {4 5 6 7 8} { rect m2 $RAILL [- [liney $n] 0.25] $SR7 [+ [liney $n] 0.25] }
foreach y [list $YRD $YPRE] { rect m2 $RAILL [- $y 0.25] $SR7 [+ $y 0.25] }

for {set k 0} {$k < 8} {incr k} {
    set x0 [- [colx $k] 6.0]
    # drop from bus k to the ck line
    set xdrop [+ $x0 $DROP]
    via3 $xdrop [busy $k]
    # every drop reaches bus 0, for one length
    rect m4 [- $xdrop 0.3] [liney 0] [+ $xdrop 0.3] [+ [busy 0] 0.3]
    via3 $xdrop [liney 0]
    via2 $xdrop [liney 0]
    rect m2 [+ $x0 0.5] [- [liney 0] 0.25] [+ $x0 13.0] [+ [liney 0] 0.25]
    # inner net label for probes
    box values [um [+ $x0 0.5]] [um [- [liney 0] 0.25]] [um [+ $x0 0.9]] [um [+ [liney 0] 0.25]]
    label c$k c m2
    # trim units on one VSS sheet
    for {set b 0} {$b < 3} {incr b} {
        set size [lindex $TRIMS $b]
        set y [lindex $YTRIM $b]
        place $trimcell($size) [expr {$x0 + $CAPL + $size / 2 - $CAPX}] $y
        # top plate to its line
        set xstub [+ $x0 [lindex $STUBS $b]]
        rect m4 [- $xstub 0.3] [- $y 0.3] [expr {$x0 + $CAPL + 0.6}] [+ $y 0.3]
        via3 $xstub $y
        rect m3 [- $xstub 0.25] [liney [+ $b 1]] [+ $xstub 0.25] $y
        via2 $xstub [liney [+ $b 1]]
        set xright [expr {$x0 + [lindex $DEV [+ $b 3]] + $SDX}]
        rect m2 [- $xstub 0.3] [- [liney [+ $b 1]] 0.25] [+ $xright 0.3] [+ [liney [+ $b 1]] 0.25]
    }
    rect m3 [expr {$x0 + $CAPL - 0.2}] $TRIMB [expr {$x0 + $CAPL + 4.32 + 1.66}] \
        [expr {$YT2 + 4.32 / 2 + 0.2}]
    # VSS strap to the dummy above, tying the shields
    rect m4 [+ $x0 [lindex $STRAP 0]] [- $YT2 2.0] [+ $x0 [lindex $STRAP 1]] [rowy -1]
    if {$k < 7} {
        for {set n 0} {$n < 8} {incr n} { via3 [+ $x0 12.4] [shieldy $n] }
    }
    # tap strip to the trim sheet
    set xtap [+ $x0 13.0]
    rect mcon [- $xtap 0.085] [- $YTAP 0.085] [+ $xtap 0.085] [+ $YTAP 0.085]
    rect m1 [- $xtap 0.2] [- $YTAP 0.2] [+ $xtap 0.2] [+ $YTAP 0.2]
    via1 $xtap $YTAP
    via2 $xtap $YTAP
    rect m3 [- $xtap 0.25] $YTAP [+ $xtap 0.25] [+ $TRIMB 0.5]
    # the shield lines beside CB, to VSS on the same strap
    foreach n {5 7} { via2 $xtap [liney $n] }
    rect m3 [+ $x0 12.3] $TRIMB [+ $xtap 0.25] [+ $TRIMB 0.5]
    # switches, stripe lines 0 ck, 1-3 t0-t2, 4 VPRE, 6 CB, 8 CH
    set targets {{8 0} {0 6} {0 4} {0 1} {0 2} {0 3}}
    for {set d 0} {$d < 6} {incr d} {
        set w [lindex $WID $d]
        set x [+ $x0 [lindex $DEV $d]]
        place $fet($w) $x [expr {$YDT - $w / 2.0 - $SDUP}]
        foreach side {-1 1} line [lindex $targets $d] {
            set xstripe [expr {$x + $side * $SDX}]
            rect m1 [- $xstripe 0.115] [- $YDT 0.1] [+ $xstripe 0.115] [liney $line]
            via1 $xstripe [liney $line]
        }
        set ygate [expr {$YDT - $w - 0.3}]
        switch $d {
            1 { rect m1 [- $x 0.145] $YRD [+ $x 0.145] $ygate; via1 $x $YRD }
            2 { rect m1 [- $x 0.145] $YPRE [+ $x 0.145] $ygate; via1 $x $YPRE }
            default {
                rect m1 [- $x 0.145] $YPIN [+ $x 0.145] $ygate
                if {$d == 0} { set name ROT$k } else { set name T[expr {3 * $k + $d - 3}] }
                pin $name m1 [- $x 0.145] $YPIN [+ $x 0.145] [+ $YPIN 0.5]
            }
        }
    }
}

# substrate tap strip under the rails
set TAPL [- $SL0 0.5]
rect psd $TAPL [- $YTAP 0.3] $SR7 [+ $YTAP 0.3]
rect psc [+ $TAPL 0.2] [- $YTAP 0.085] [- $SR7 0.2] [+ $YTAP 0.085]
rect li $TAPL [- $YTAP 0.3] $SR7 [+ $YTAP 0.3]

# --------------------------------------------------------------- ports -----
pin VSS  m3 $ARRAYL $ARRAYB [+ $ARRAYL 2.0] [+ $ARRAYB 2.0]
pin CH   m2 $RAILL [- [liney 8] 0.25] [+ $RAILL 0.5] [+ [liney 8] 0.25]
pin CB   m2 $RAILL [- [liney 6] 0.25] [+ $RAILL 0.5] [+ [liney 6] 0.25]
pin VPRE m2 $RAILL [- [liney 4] 0.25] [+ $RAILL 0.5] [+ [liney 4] 0.25]
pin RD   m2 $RAILL [- $YRD 0.25] [+ $RAILL 0.5] [+ $YRD 0.25]
pin PRE  m2 $RAILL [- $YPRE 0.25] [+ $RAILL 0.5] [+ $YPRE 0.25]

select top cell
puts "bank: [box width] x [box height] internal units"
cd $out
save bank
writeall force
gds write bank.gds
quit -noprompt
