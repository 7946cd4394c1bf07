# -----------------------------------------------------------------------------
# bank.tcl             rotating-capacitor bank on the kit's device generators
# -----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/bank.tcl            (from the project root; make layout)
#
# Array: 32 unit MIMs (cap_mim_m3_1, 11.03 um) in 4 rows of 8 columns, in a
# ring of 28 dummies whose top plates are tied to VSS. Row r, column j holds
# capacitor ORDER(r)(j); rows 3 and 2 are rows 0 and 1 turned by 180 degrees,
# so every capacitor's four units share the array's centre, and every
# capacitor has one unit in each row.
# Bottom plates (metal3) form one VSS sheet. Each unit's top plate (metal4)
# leaves to the left into the channel beside its column, where four metal4
# wires run down over the VSS sheet, row 0 nearest the column, so that no
# wire crosses another, with a VSS shield between neighbours. A wire starts at its own row; each capacitor has one
# unit in every row and therefore one wire of each length. Below the array
# eight metal3 buses of equal length, with VSS shields between them, collect
# each capacitor's four wires,
# and a metal4 drop takes bus k to slice k of the switch row under column k.
# A slice holds, left to right, ROT (w 12), RD, PRE (w 2) and the three trim
# switches (w 1), with the capacitor's 10, 20 and 40 fF trim MIMs above them.
# Rails on metal2 join CH, CB, VPRE and the local nodes; gates leave
# downwards on metal1. A p-tap strip under the rails ties the substrate to
# VSS in every slice, and a metal4 strap takes the trims' VSS to the array.
# Coordinates in um; Magic's internal unit is 5 nm.

set out [expr {[info exists env(BANK_OUT)] ? $env(BANK_OUT) : "build/bank"}]
file mkdir $out
snap internal
# the kit's search path holds an SRAM cell called bank: search here only
path search .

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
# contacts, centred, with their metals around them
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
# gate contact at the bottom only, no guard ring (the slice has its own tap)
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
# channel wire of row r, 0.4 wide, 1.3 apart, 0.45 clear of the plate, with
# a 0.3 um VSS shield between wires r and r + 1
proc wirex {j r} { expr {[colx $j] + $::PLATEL - 0.65 - 1.3 * $r} }

for {set r -1} {$r <= 4} {incr r} {
    for {set j -1} {$j <= 8} {incr j} {
        place $unit [colx $j] [rowy $r]
        if {$r < 0 || $r > 3 || $j < 0 || $j > 7} {
            # dummy: top plate to its own bottom-plate contact (VSS)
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
# metal3 buses 2 um apart with a VSS shield under each; the slices' VSS
# straps (metal4) cross and tie every shield
set BUS0 [- $ARRAYB 2.0]
proc busy {k} { expr {$::BUS0 - 2.0 * $k} }
proc shieldy {k} { expr {[busy $k] - 1.0} }
set BUSB [- [busy 7] 0.35]          ;# wires end here
set BUSL [- [wirex 0 3] 0.5]
set BUSR [+ [colx 7] -3.0]
# the sheet reaches down over the bus field's width to shield bus 0 as the
# shields do the others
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
        # the wire itself is the via's metal4
        rect m3 [- $x 0.19] [- [busy [order $r $j]] 0.25] [+ $x 0.19] [+ [busy [order $r $j]] 0.25]
        rect via3 [- $x 0.16] [- [busy [order $r $j]] 0.16] [+ $x 0.16] [+ [busy [order $r $j]] 0.16]
        if {$r < 3} {
            set xs [- $x 0.65]
            rect m4 [- $xs 0.15] [shieldy 7] [+ $xs 0.15] [- $y 1.0]
            via3 $xs [shieldy 7]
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

# trim stack, 40 fF on top
set YT2 [expr {[shieldy 7] - 0.25 - 1.5 - 4.32 / 2 - 0.2}]
set YT1 [expr {$YT2 - 4.32 / 2 - 1.2 - 3.02 / 2}]
set YT0 [expr {$YT1 - 3.02 / 2 - 1.2 - 2.09 / 2}]
set YTRIM [list $YT0 $YT1 $YT2]
set TRIMB [expr {$YT0 - 2.09 / 2 - 0.2}]
# metal2 lines: local ck, t0, t1, t2, then rails VPRE, CB, CH
set YL0 [- $TRIMB 2.0]
proc liney {n} { expr {$::YL0 - 1.0 * $n} }
set YTAP [- [liney 6] 1.2]
set YDT  [- $YTAP 1.0]             ;# top of every source/drain stripe
set YRD  [- $YDT 14.0]             ;# gate rails
set YPRE [- $YDT 15.0]
set YPIN [- $YDT 16.5]             ;# bottom edge: ROT and T pins

set SL0 [- [colx 0] 6.0]
set SR7 [+ [colx 7] 8.0]
set RAILL [- $SL0 1.5]
foreach n {4 5 6} { rect m2 $RAILL [- [liney $n] 0.25] $SR7 [+ [liney $n] 0.25] }
foreach y [list $YRD $YPRE] { rect m2 $RAILL [- $y 0.25] $SR7 [+ $y 0.25] }

for {set k 0} {$k < 8} {incr k} {
    set x0 [- [colx $k] 6.0]
    # drop: bus k to the local ck line
    set xd [+ $x0 $DROP]
    via3 $xd [busy $k]
    # every drop reaches up to bus 0, so all have one length
    rect m4 [- $xd 0.3] [liney 0] [+ $xd 0.3] [+ [busy 0] 0.3]
    via3 $xd [liney 0]
    via2 $xd [liney 0]
    rect m2 [+ $x0 0.5] [- [liney 0] 0.25] [+ $x0 13.0] [+ [liney 0] 0.25]
    # inner net named as in the schematic, for probes such as xbanka.c0
    box values [um [+ $x0 0.5]] [um [- [liney 0] 0.25]] [um [+ $x0 0.9]] [um [+ [liney 0] 0.25]]
    label c$k c m2
    # trim capacitors, bottom plates joined into one VSS sheet
    for {set b 0} {$b < 3} {incr b} {
        set size [lindex $TRIMS $b]
        set y [lindex $YTRIM $b]
        place $trimcell($size) [expr {$x0 + $CAPL + $size / 2 - $CAPX}] $y
        # top plate to its stub through metal4, stub down to line t_b
        set xs [+ $x0 [lindex $STUBS $b]]
        rect m4 [- $xs 0.3] [- $y 0.3] [expr {$x0 + $CAPL + 0.6}] [+ $y 0.3]
        via3 $xs $y
        rect m3 [- $xs 0.25] [liney [+ $b 1]] [+ $xs 0.25] $y
        via2 $xs [liney [+ $b 1]]
        set xr [expr {$x0 + [lindex $DEV [+ $b 3]] + $SDX}]
        rect m2 [- $xs 0.3] [- [liney [+ $b 1]] 0.25] [+ $xr 0.3] [+ [liney [+ $b 1]] 0.25]
    }
    rect m3 [expr {$x0 + $CAPL - 0.2}] $TRIMB [expr {$x0 + $CAPL + 4.32 + 1.66}] \
        [expr {$YT2 + 4.32 / 2 + 0.2}]
    # VSS strap: 40 fF trim's bottom contact up to the dummy above the column
    rect m4 [+ $x0 [lindex $STRAP 0]] [- $YT2 2.0] [+ $x0 [lindex $STRAP 1]] [rowy -1]
    if {$k < 7} {
        for {set n 0} {$n < 8} {incr n} { via3 [+ $x0 12.4] [shieldy $n] }
    }
    # substrate tap to the trims' VSS sheet
    set xv [+ $x0 13.0]
    rect mcon [- $xv 0.085] [- $YTAP 0.085] [+ $xv 0.085] [+ $YTAP 0.085]
    rect m1 [- $xv 0.2] [- $YTAP 0.2] [+ $xv 0.2] [+ $YTAP 0.2]
    via1 $xv $YTAP
    via2 $xv $YTAP
    rect m3 [- $xv 0.25] $YTAP [+ $xv 0.25] [+ $TRIMB 0.5]
    rect m3 [+ $x0 12.3] $TRIMB [+ $xv 0.25] [+ $TRIMB 0.5]
    # switches: stripes up to their lines, gates down
    # line of each stripe: 0 ck, 1-3 t0-t2, 4 VPRE, 5 CB, 6 CH
    set targets {{6 0} {0 5} {0 4} {0 1} {0 2} {0 3}}
    for {set d 0} {$d < 6} {incr d} {
        set w [lindex $WID $d]
        set x [+ $x0 [lindex $DEV $d]]
        place $fet($w) $x [expr {$YDT - $w / 2.0 - $SDUP}]
        foreach side {-1 1} line [lindex $targets $d] {
            set xs [expr {$x + $side * $SDX}]
            rect m1 [- $xs 0.115] [- $YDT 0.1] [+ $xs 0.115] [liney $line]
            via1 $xs [liney $line]
        }
        set yg [expr {$YDT - $w - 0.3}]
        switch $d {
            1 { rect m1 [- $x 0.145] $YRD [+ $x 0.145] $yg; via1 $x $YRD }
            2 { rect m1 [- $x 0.145] $YPRE [+ $x 0.145] $yg; via1 $x $YPRE }
            default {
                rect m1 [- $x 0.145] $YPIN [+ $x 0.145] $yg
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
pin CH   m2 $RAILL [- [liney 6] 0.25] [+ $RAILL 0.5] [+ [liney 6] 0.25]
pin CB   m2 $RAILL [- [liney 5] 0.25] [+ $RAILL 0.5] [+ [liney 5] 0.25]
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
