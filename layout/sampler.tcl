# layout/sampler.tcl: the data sampler of one lane (cells/sampler.sch: Xpre, Xlate, Xlato)
# drawn in Magic. `make layout` runs it in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
# and it writes build/layout/sampler.gds (and each cell's .mag beside it).
#
# Every device is the kit's own (sky130::<device>_draw, the generators of Magic's PDK
# menu, guard 0), sized as the schematic says, its fingers split into units where matching
# asks for it (the preamp's W=34 nf=8 pair devices: two units of two 8.5 um fingers each).
# This script only places them, draws the guard rings with the kit's ring procedure, and
# paints the wires.
#
# Floorplan. Two cells, sampler_preamp and sampler_latch; the top cell places latch_e and
# latch_o (latch_e mirrored) side by side, their input pairs 2 um either side of one axis,
# and the preamp above them on that axis, its outputs leaving at its foot. Between them
# runs a short bus: VP/VN reach both latches over equal lengths, and CKL (latch_e's CK,
# latch_o's CKB) and CKLB (the other two) are mirror images, so each clock net carries one
# CK and one CKB over the same length. Inside a cell, devices stand in rows, each row in a
# guard ring of its own (p+ taps to VSS, n+ in the n-well to VDD), with a wiring channel
# between two rows: a terminal rises on metal 2 from its contact to its net's metal 3
# track in the channel above or below; nets that pass between channels, and the ports,
# run on metal 4 ("risers"). One net a track (two where their wires do not overlap), so
# no wire needs a detour; where two rows share a channel, either their devices stand in
# columns (a pfet above the nfet it shares drains or gates with) or the channel has a half
# for each row.
# Matching: the input pairs (the preamp's two OTAs, each latch's) are split into equal
# units placed ABBA (the preamp's OTA2 mirrors OTA1 about the axis) with a dummy at each
# end (all pins on the rail, which LVS drops); the latch's cross pair likewise, and its
# loads R85/R86 side by side. One ground: VSS ties every p+ tap.
# The price of one track a net is wiring capacitance: the extracted sampler (signoff/
# sampler.toml) decides later and the preamp's outputs settle slower than the schematic's;
# the nets that set the sampler's speed (the set-reset stage SA/SB, the converters' X1/X2,
# the core's LON/LOP, VP/VN) are kept short, on tracks with no near neighbour.
# The preamp's input pairs take their sizes from the schematic's netlist (make netlists), so
# that the layout follows cells/preamp.sch where the pairs' width is the design's main
# trade (bandwidth against offset); every other size below is the schematic's as written
# here, and the sampler's lvs holds all of them to the schematic.
proc readnet {file} {
    set f [open $file]; set text [string map {"\n+" " "} [read $f]]; close $f
    foreach line [split $text \n] {
        if {![regexp {^X(\S+) .* (sky130_fd_pr__\S+) (.*)$} $line -> dev model pars]} continue
        set sz [dict create model $model m 1]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $pars] {dict set sz $k $v}
        set ::SZ($dev) $sz
    }
}
readnet build/netlists/preamp.spice
# {gen wf l nf}: schematic device DEV as UNITS units of NF fingers each
proc fing {dev nf {units 1}} {
    set sz $::SZ($dev)
    set wf [expr {[dict get $sz W] * [dict get $sz m] / double($nf * $units)}]
    return [list [dict get $sz model] [g $wf] [dict get $sz L] $nf]
}
file mkdir build/layout
foreach f [glob -nocomplain build/layout/*] {file delete $f}
cd build/layout
drc off
snap internal
set R $sky130::ruleset
namespace path {::tcl::mathop ::tcl::mathfunc}
set PITCH 0.8
# A channel's tracks reach OVER um into each neighbouring row, over its devices (metal 3
# is free there: devices wire on metal 1, rises on metal 2), so that the rises, most of the
# wiring of the latch's regenerative nets, are short.
set OVER 2.0

# ---------------------------------------------------------------- primitives (um)
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc B {x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
proc P {layer x1 y1 x2 y2} {B $x1 $y1 $x2 $y2; paint $layer}
# via stacks centred on (x, y); metal landings stretched along y for vertical stubs
proc v1 {x y} {P via1 [- $x .13] [- $y .13] [+ $x .13] [+ $y .13]
    P m1 [- $x .13] [- $y .18] [+ $x .13] [+ $y .18]; P m2 [- $x .14] [- $y .18] [+ $x .14] [+ $y .18]}
proc v2 {x y} {P via2 [- $x .14] [- $y .14] [+ $x .14] [+ $y .14]
    P m2 [- $x .14] [- $y .19] [+ $x .14] [+ $y .19]; P m3 [- $x .19] [- $y .165] [+ $x .19] [+ $y .165]}
proc v3 {x y} {P via3 [- $x .16] [- $y .16] [+ $x .16] [+ $y .16]
    P m4 [- $x .2] [- $y .2] [+ $x .2] [+ $y .2]; P m3 [- $x .21] [- $y .16] [+ $x .21] [+ $y .16]}

# A device cell from the kit's generator, drawn once; its contacts read back from the
# .mag: STRIP (source/drain contacts, left to right), GATE (poly contacts), END
# (resistor heads, bottom to top), BOX (outline).
proc devcell {gen pars} {
    set name [string map {sky130_fd_pr__ "" . p} ${gen}_[join [dict values $pars] _]]
    if {[info exists ::BOX($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $pars {guard 0 topc 1 botc 0}]
    save $name
    load $::CELL -silent
    box values 0 0 0 0
    set f [open $name.mag]; set layer ""
    foreach k {STRIP GATE END} {set ::${k}($name) {}}
    set bb {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        lassign [lmap v [list $a $b $c $d] {expr {$v * 0.005}}] a b c d
        set xc [expr {($a + $c) / 2.0}]
        switch $layer {
            ndiffc - pdiffc {lappend ::STRIP($name) [list $xc $b $d]}
            polycont {lappend ::GATE($name) [list $xc [expr {($b + $d) / 2.0}]]}
            xpolycontact {lappend ::END($name) [list $xc $b $d]}
        }
        if {$layer ne "checkpaint"} {
            set bb [list [min [lindex $bb 0] $a] [min [lindex $bb 1] $b] [max [lindex $bb 2] $c] [max [lindex $bb 3] $d]]
        }
    }
    close $f
    set ::STRIP($name) [lsort -real -index 0 $::STRIP($name)]
    set ::END($name) [lsort -real -index 1 $::END($name)]
    set ::BOX($name) $bb
    return $name
}

# The stack of a cell, bottom to top:
#   {channel NAME NETS}       one set of tracks that both neighbouring rows reach (so their
#                             devices stand in columns: rises of two nets never meet; checked)
#   {channel NAME LOW HIGH}   LOW tracks for the row below, HIGH for the row above; a net in
#                             both halves is joined on metal 2 where neither row rises
#   {row NAME h RING [ALIGN]} devices up to h um tall, centred (or against its top, t, or
#                             its foot, b), in a guard ring 0.6 um clear (p: p+ taps to VSS;
#                             n: n+ in an n-well, to VDD)
# Tracks are 0.4 um of metal 3 at a 0.8 um pitch, listed bottom to top, the first and
# the last OVER um inside the rows that the channel serves; "A|B" is one track
# for two nets whose wires do not overlap (checked); "-" leaves a track empty, so that the
# nets that the sampler's speed rests on (VP/VN, LON/LOP) have no near neighbour.
proc stack {items} {
    set y 0.0; set below ""; set open {}; set prev ""; set k 0
    foreach it $items {
        lassign $it kind name a b al
        incr k
        if {$kind eq "channel"} {
            # tracks reach OVER um over a neighbouring row (metal 3 passes over its devices)
            set ovl [expr {$prev eq "row" ? $::OVER : 0.0}]
            set ovh [expr {[lindex $items $k 0] eq "row" ? $::OVER : 0.0}]
            set ::SPLIT($name) [expr {[llength $it] == 4}]
            set halves [expr {$::SPLIT($name) ? [list u $a d $b] : [list s $a]}]
            set i 0
            foreach {half nets} $halves {
                foreach slot $nets {
                    if {$slot ne "-"} {
                        foreach n [split $slot |] {set ::TY($name,$half,$n) [+ $y 0.5 [- $ovl] [* $::PITCH $i]]}
                    }
                    incr i
                }
            }
            if {$::SPLIT($name)} {
                foreach n [split [join $a |] |] {if {$n ne "-" && $n in [split [join $b |] |]} {lappend ::JOIN [list $name $n]}}
            }
            foreach r $open {set ::UPCH($r) $name}
            set open {}; set below $name
            set y [max $y [+ $y [- 1.0 $::PITCH] [* $::PITCH $i] [- $ovl] [- $ovh]]]
        } else {
            set ::ROW($name) [list [+ $y 0.3] [+ $y 0.9] [+ $y 0.9 $a] [+ $y 1.5 $a] $b]
            set ::DNCH($name) $below; set ::UPCH($name) ""
            set ::ALIGN($name) [expr {$al eq "" ? "c" : $al}]
            set ::XL($name) 1e9; set ::XR($name) -1e9
            lappend open $name
            set y [+ $y 1.8 $a]
        }
        set prev $kind
    }
    set ::TOP $y
}

# A terminal at (x, y) on metal 1 to NET's track in the channel above (u) or below (d).
proc term {x y net dir} {
    set ch [expr {$dir eq "u" ? $::UPCH($::RW) : $::DNCH($::RW)}]
    set k $ch,[expr {$::SPLIT($ch) ? $dir : "s"}],$net
    if {![info exists ::TY($k)]} {error "no track $net in channel $ch for row $::RW"}
    set ty $::TY($k)
    v1 $x $y
    P m2 [- $x .14] $y [+ $x .14] $ty
    v2 $x $ty
    lappend ::EXT($k) $x
    lappend ::STUBS($ch) [list $x [min $y $ty] [max $y $ty] $net]
}

# The free x nearest x0 for a vertical wire from y1 to y2: no wire taken ({x ylo yhi})
# within d of it.
proc free {x0 taken d {y1 -1e9} {y2 1e9}} {
    for {set i 0} {$i < 1000} {incr i} {
        foreach x [list [+ $x0 [* 0.05 $i]] [- $x0 [* 0.05 $i]]] {
            set ok 1
            foreach t $taken {
                lassign $t tx ta tb
                if {$tb eq ""} {set ta -1e9; set tb 1e9}
                if {abs($tx - $x) < $d && $ta < $y2 + 0.4 && $tb > $y1 - 0.4} {set ok 0; break}
            }
            if {$ok} {return [g $x]}
        }
    }
    error "no room near $x0"
}

# Place cell C at x in row RW (centred, or DY above; ROT 1/2: turned a quarter right/left)
# and wire it: a MOSFET's source/drain contacts (even: D, odd: S; each rises from its end
# nearer its channel) and its gate, each {net u|d}; a resistor's heads (D bottom or left,
# S top or right; OFF moves the via along a turned head). The gate contacts are tied by a
# metal-1 bar above the fingers, which reaches 0.55 um beyond the last contact to its via;
# where the kit alternates them above and below (L < 0.26 um, several fingers) the two
# bars meet at the left instead, where no drain rises. Returns the right edge.
proc put {rw c x d g s {rot 0} {dy 0} {off 0}} {
    set ::RW $rw
    lassign $::BOX($c) bx1 by1 bx2 by2
    if {$rot == 1} {lassign [list $by1 [- $bx2] $by2 [- $bx1]] bx1 by1 bx2 by2}
    if {$rot == 2} {lassign [list [- $by2] $bx1 [- $by1] $bx2] bx1 by1 bx2 by2}
    lassign $::ROW($rw) yb a0 a1 yt kind
    if {$by2 - $by1 > $a1 - $a0 + 0.001} {error "$c ([- $by2 $by1] um) is taller than row $rw"}
    set x [g $x]
    switch $::ALIGN($rw) {
        t {set y [g [+ [- $a1 $by2] $dy]]}
        b {set y [g [+ [- $a0 $by1] $dy]]}
        default {set y [g [+ [- [/ [+ $a0 $a1] 2.0] [/ [+ $by1 $by2] 2.0]] $dy]]}
    }
    if {$y + $by1 < $a0 - 0.001 || $y + $by2 > $a1 + 0.001} {error "$c leaves row $rw"}
    box position ${x}um ${y}um
    getcell $c [lindex {0 90 270} $rot] child 0 0
    set r [+ $x $bx2]
    if {[llength $::END($c)]} {
        foreach e $::END($c) t [list $d $s] {
            lassign $e ex y1 y2
            if {$rot} {
                set sg [expr {$rot == 1 ? 1 : -1}]
                term [+ $x [* $sg [/ [+ $y1 $y2] 2.0]] $off] [- $y [* $sg $ex]] {*}$t
            } else {
                term [+ $x $ex] [+ $y [expr {[lindex $t 1] eq "u" ? $y2 - 0.12 : $y1 + 0.12}]] {*}$t
            }
        }
    } else {
        set i 0
        foreach st $::STRIP($c) {
            lassign $st sx y1 y2
            if {$i % 2} {lassign $s net dir} else {lassign $d net dir}
            term [+ $x $sx] [+ $y [expr {$dir eq "u" ? $y2 - 0.12 : $y1 + 0.12}]] $net $dir
            incr i
        }
        set top {}; set bot {}
        foreach gc $::GATE($c) {
            lassign $gc gx gy
            if {$gy > 0} {lappend top [+ $x $gx]; set ytg [+ $y $gy]} else {lappend bot [+ $x $gx]; set ybg [+ $y $gy]}
        }
        if {[llength $bot]} {
            # contacts above and below: both bars meet at the left, where no drain rises
            set xg [+ $x [lindex $::STRIP($c) 0 0] -0.55]
            P m1 [- $xg .13] [- $ytg .115] [max {*}$top] [+ $ytg .115]
            P m1 [- $xg .13] [- $ybg .115] [max {*}$bot] [+ $ybg .115]
            P m1 [- $xg .13] $ybg [+ $xg .13] $ytg
            set yv [expr {[lindex $g 1] eq "d" ? $ybg : $ytg}]
            set bx1 [min $bx1 [- $xg $x .13]]
        } else {
            set xg [+ $x [lindex $::STRIP($c) end 0] 0.55]
            P m1 [min {*}$top] [- $ytg .115] [+ $xg .13] [+ $ytg .115]
            set yv $ytg
            set r [max $r [+ $xg .13]]
        }
        term $xg $yv {*}$g
    }
    set ::XL($rw) [min $::XL($rw) [+ $x $bx1]]
    set ::XR($rw) [max $::XR($rw) $r]
    return $r
}

# A MOSFET of nf fingers of wf um (or a resistor w by l), placed at the row's cursor, GAP
# after the previous device.
proc mos {gen wf l nf d g s {gap 0.35}} {
    set c [devcell $gen [list w $wf l $l nf $nf]]
    set x [- $::CUR [lindex $::BOX($c) 0]]
    foreach gc $::GATE($c) {
        if {[lindex $gc 1] < 0} {set x [max $x [- $::CUR [lindex $::STRIP($c) 0 0] -0.68]]}
    }
    set ::CUR [+ [put $::RW $c $x $d $g $s] $gap]
}
proc res {w l bot top {gap 1.2}} {
    set c [devcell sky130_fd_pr__res_high_po_0p35 [list w $w l $l]]
    set ::CUR [+ [put $::RW $c [- $::CUR [lindex $::BOX($c) 0]] $bot {} $top] $gap]
}
# A column: a pfet in row PR above an nfet in row NR on one axis, so that the terminals
# they share (an inverter's drains and gates) line up across the channel between; either
# may be {}. Each is {gen wf l nf D G S}.
proc col {p n {gap 0.35}} {
    set x $::CUR; set cs {}
    foreach dv [list $p $n] {
        if {$dv eq ""} {lappend cs ""; continue}
        lassign $dv gen wf l nf
        set c [devcell $gen [list w $wf l $l nf $nf]]
        lappend cs $c
        set x [max $x [- $::CUR [lindex $::BOX($c) 0]]]
        foreach gc $::GATE($c) {
            if {[lindex $gc 1] < 0} {set x [max $x [- $::CUR [lindex $::STRIP($c) 0 0] -0.68]]}
        }
    }
    set r $::CUR
    foreach dv [list $p $n] c $cs rw [list $::PR $::NR] {
        if {$c eq ""} continue
        set r [max $r [put $rw $c $x {*}[lrange $dv 4 6]]]
    }
    set ::CUR [+ $r $gap]
}
proc row {name {x0 1.5}} {set ::RW $name; set ::CUR $x0}

# The row's guard ring around its devices, tied near both ends to its rail's track (p+
# taps: VSS; n+ in the n-well: VDD) in the channel below (d) or above (u).
proc ring {rw dir} {
    set ::RW $rw
    lassign $::ROW($rw) yb a0 a1 yt kind
    set x1 [- $::XL($rw) 0.6]; set x2 [+ $::XR($rw) 0.6]
    set p [dict merge $::R {full_metal 1 viagt 100 viagb 100 viagl 0 viagr 0}]
    if {$kind eq "p"} {
        set p [dict merge $p {plus_diff_type psd plus_contact_type psc sub_type psub}]
        set net VSS
    } else {
        set p [dict merge $p {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        set net VDD
    }
    box position [g [/ [+ $x1 $x2] 2.0]]um [g [/ [+ $yb $yt] 2.0]]um
    sky130::guard_ring [g [- $x2 $x1]] [g [- $yt $yb]] $p
    foreach x [list [+ $x1 0.25] [- $x2 0.25]] {term $x [expr {$dir eq "u" ? $yt : $yb}] $net $dir}
    lappend ::ENDS $x2
}

# NET's metal-4 riser through the channels given (a via to each track), at x or else at
# the free place nearest the middle of its rises there; with EDGE (top or bot) on to that
# edge of the cell, where the top cell takes it on.
proc riser {net chans {edge ""} {x ""}} {
    set keys [lmap ch $chans {lindex [array names ::TY $ch,?,$net] 0}]
    if {$x eq ""} {
        set xs {}
        foreach k $keys {if {[info exists ::EXT($k)]} {lappend xs {*}$::EXT($k)}}
        set x [free [/ [+ {*}$xs] [llength $xs]] $::RISERS 0.8]
    }
    lappend ::RISERS $x
    set ys {}
    foreach k $keys {
        v3 $x $::TY($k)
        lappend ::EXT($k) $x
        lappend ys $::TY($k)
    }
    if {$edge ne ""} {
        lappend ys [expr {$edge eq "top" ? $::TOP : 0.0}]
        lappend ::PORT($::CELL) [list $net $x]
    }
    P m4 [- $x .2] [min {*}$ys] [+ $x .2] [max {*}$ys]
}

# The channels' tracks, each as long as its connections need; a net in both halves of a
# channel joined where neither row rises. Checks that no two nets' rises meet in a shared
# channel and that nets sharing a track do not overlap.
proc tracks {} {
    foreach j $::JOIN {
        lassign $j ch net
        set a $::EXT($ch,u,$net); set b $::EXT($ch,d,$net)
        set lo [max [min {*}$a] [min {*}$b]]; set hi [min [max {*}$a] [max {*}$b]]
        set y1 $::TY($ch,u,$net); set y2 $::TY($ch,d,$net)
        set x [free [/ [+ $lo $hi] 2.0] $::STUBS($ch) 0.6 [min $y1 $y2] [max $y1 $y2]]
        lappend ::STUBS($ch) [list $x [min $y1 $y2] [max $y1 $y2] $net]
        v2 $x $y1; v2 $x $y2
        P m2 [- $x .14] $y1 [+ $x .14] $y2
        lappend ::EXT($ch,u,$net) $x; lappend ::EXT($ch,d,$net) $x
    }
    foreach ch [array names ::STUBS] {
        if {$::SPLIT($ch)} continue
        set st $::STUBS($ch)
        for {set i 0} {$i < [llength $st]} {incr i} {
            lassign [lindex $st $i] x a b n
            foreach t [lrange $st [+ $i 1] end] {
                lassign $t x2 a2 b2 n2
                if {$n ne $n2 && abs($x - $x2) < 0.43 && $a < $b2 + 0.4 && $a2 < $b + 0.4} {
                    error "channel $ch: rises of $n and $n2 meet at x=$x"
                }
            }
        }
    }
    set seen {}
    foreach k [lsort [array names ::EXT]] {
        set xs $::EXT($k)
        if {[max {*}$xs] - [min {*}$xs] < 0.5} {lappend xs [+ [min {*}$xs] 0.5]}
        set x1 [- [min {*}$xs] .25]; set x2 [+ [max {*}$xs] .25]
        lassign [split $k ,] ch half net
        set yk [list $ch $::TY($k)]
        foreach o [lsearch -all -inline -index 0 $seen $yk] {
            lassign $o - ox1 ox2 onet
            if {$x1 < $ox2 + 0.4 && $ox1 < $x2 + 0.4} {error "$net and $onet overlap on one track in $ch"}
        }
        lappend seen [list $yk $x1 $x2 $net]
        P m3 $x1 [- $::TY($k) .2] $x2 [+ $::TY($k) .2]
    }
}

proc begin {cell} {
    foreach a {TY EXT ROW UPCH DNCH STUBS SPLIT XL XR ALIGN} {array unset ::$a}
    set ::ENDS {}; set ::JOIN {}; set ::RISERS {}
    set ::CELL $cell
    load $cell -silent
    box values 0 0 0 0
}

set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set PH sky130_fd_pr__pfet_01v8_hvt

# ================================================================ the latch
# cells/latch.sch. Rows, bottom to top: RB the tail M8B and its bias; RD the nfets and RP
# the pfets of the converters and of the set-reset stage, in columns (each pfet above the
# nfet it shares a drain or a gate with), so that SA, SB, X1, X2, R1, R2 stay in the one
# channel CA between them; RN the core: clock pair M88/M87, loads R86/R85 (turned a
# quarter, stacked), cross pair M83/M84 and input pair M81/M82, whose outputs LON/LOP meet
# the converters' gates in CN. The input pair stands at the top right, under the ports:
# the right edge faces the preamp in latch_e (latch_o is its mirror image). RD and RP are
# 2.9 um tall, their devices drawn against CA (RD's top, RP's foot), so that the rises of
# SA, SB, X1, X2, R1 and R2 to it are short; QP leaves at the cell's foot, straight down
# from CA, which halves its riser.
# In CN the tail T runs between the core's LOP and LON tracks (their coupling is a load
# of twice its size on the regenerating pair, a grounded neighbour one of its size).
begin sampler_latch
stack {
    {channel C0 {VSS}}
    {row RB 5.8 p}
    {channel CB {T NL PB NBIAS} {CKB CK SAN|SBN VSS}}
    {row RD 2.9 p t}
    {channel CA {R1|QP|R2 SA X1|QN|X2 SB}}
    {row RP 2.9 n b}
    {channel CN {VDD CK PB NL LON - LOP} {LOP T LON}}
    {row RN 4.0 p}
    {channel CC {DP - DN - SI SX CK VDD CKB VSS}}
}
row RB 1.5
mos $N 5 0.5 24 {T u} {NL u} {VSS d}           ;# M8B  W=5 x24: the 300 uA tail
mos $N 5 0.5 4 {NL u} {NL u} {VSS d}           ;# M8D  W=5 x4: its diode
mos $N 2 0.5 1 {PB u} {NBIAS u} {VSS d}        ;# M8R
ring RB d

set PR RP; set NR RD
set CUR 1.5
# Left to right: X1's converter, the set-reset stage, X2's converter (its mirror image).
# Each converter's output devices (M813 over M814) stand in one column beside the input
# stack it drives (M862 over M853), so X1 and X2 are a column long and share one track;
# SB's four terminals fill the stage's left half and SA's its right half, QN between
# them on that track; M854 and M852 (the stage's clock switches) stand under the bias
# pfets M8P/M8Q, next to the stacks whose sources SBN and SAN they are. Devices wider
# than 2 um are split into two fingers about one shared drain (one rise, half the drain
# junction), so both rows are 2.9 um tall and every rise from them to CA is short.
col [list $PL 1.5 0.35 2 {VDD u} {LON u} {R1 d}] [list $N 1 0.15 1 {R1 u} {R1 u} {VSS d}]       ;# M811 M812
col [list $PH 2 0.15 1 {LON u} {CK u} {VDD u}] [list $NL 2 0.15 1 {R1 u} {CKB d} {VSS d}]     ;# M8S1 M815
col [list $PL 1.5 0.35 2 {VDD u} {LOP u} {X1 d}] [list $N 2 0.15 2 {VSS d} {R1 u} {X1 u}]     ;# M813 M814
col [list $P 1.5 0.15 1 {SB d} {X1 d} {VDD u}] [list $NL 1.5 0.15 1 {SB u} {X1 u} {SBN d}]    ;# M862 M853
col [list $P 2 0.5 2 {VDD u} {PB u} {PB u}] [list $NL 1.5 0.15 2 {VSS d} {CK d} {SBN d}]      ;# M8P M854
col [list $P 0.42 0.3 1 {SB d} {SA d} {VDD u}] [list $N 0.42 0.15 1 {SB u} {SA u} {VSS d}]    ;# M857 M858
col [list $P 2 0.15 1 {QN d} {SB d} {VDD u}] [list $N 1 0.15 1 {QN u} {SB u} {VSS d}]         ;# M841 M842
col [list $P 2 0.15 1 {QP d} {SA d} {VDD u}] [list $N 1 0.15 1 {QP u} {SA u} {VSS d}]         ;# M831 M832
col [list $P 0.42 0.3 1 {SA d} {SB d} {VDD u}] [list $N 0.42 0.15 1 {SA u} {SB u} {VSS d}]    ;# M855 M856
col [list $P 2 0.5 2 {VDD u} {PB u} {NL u}] [list $NL 1.5 0.15 2 {VSS d} {CK d} {SAN d}]      ;# M8Q M852
col [list $P 1.5 0.15 1 {SA d} {X2 d} {VDD u}] [list $NL 1.5 0.15 1 {SA u} {X2 u} {SAN d}]    ;# M861 M851
col [list $PL 1.5 0.35 2 {VDD u} {LON u} {X2 d}] [list $N 2 0.15 2 {VSS d} {R2 u} {X2 u}]     ;# M823 M824
col [list $PH 2 0.15 1 {LOP u} {CK u} {VDD u}] [list $NL 2 0.15 1 {R2 u} {CKB d} {VSS d}]     ;# M8S2 M825
col [list $PL 1.5 0.35 2 {VDD u} {LOP u} {R2 d}] [list $N 1 0.15 1 {R2 u} {R2 u} {VSS d}]       ;# M821 M822
ring RD d
ring RP u

# R86 below R85, both turned a quarter (VDD heads at the left, LOP and LON at the right,
# next to the pairs), their vias 1.2 um apart along the heads so that the two rises pass
# each other; M88 and M87 between the cross pair and the input pair, each beside the pair
# it steers, taking their tail T down (to CN) and their drains up (to CC); the input pair
# at the right, under its ports, in units of two fingers about a shared drain.
row RN 1.5
set c [devcell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 6}]
set x [- $CUR [- [lindex $BOX($c) 3]]]
put RN $c $x {LOP d} {} {VDD u} 2 -0.8 0.6      ;# R86 6.5 kohm
set CUR [+ [put RN $c $x {LON d} {} {VDD u} 2 0.8 -0.6] 0.8]   ;# R85
foreach u {A B B A} {                          ;# M83 (A), M84 (B): W=3 nf=2 each, two units
    if {$u eq "A"} {mos $N 1.5 0.15 1 {LON d} {LOP d} {SX u}} else {mos $N 1.5 0.15 1 {LOP d} {LON d} {SX u}}
}
set CUR [+ $CUR 0.3]
mos $NL 3 0.15 8 {SX u} {CK u} {T d}           ;# M88  W=24: eight fingers of 3 um
mos $NL 2.5 0.15 8 {SI u} {CKB u} {T d}        ;# M87  W=20: eight fingers of 2.5 um
set dum {{VSS u} {VSS u} {VSS u}}
mos $NL 2 0.15 2 {*}$dum                       ;# dummy
foreach u {A B B A} {                          ;# M81 (A), M82 (B): W=8 each, two units
    if {$u eq "A"} {mos $NL 2 0.15 2 {SI u} {DP u} {LON d}} else {mos $NL 2 0.15 2 {SI u} {DN u} {LOP d}}
}
mos $NL 2 0.15 2 {*}$dum                       ;# dummy
ring RN u

set x [+ [max {*}$ENDS] 0.6]
foreach {net chans} {CKB {CB CC} VSS {C0 CB CC} CK {CB CN CC} VDD {CN CC} NBIAS CB} {
    riser $net $chans top $x
    set x [+ $x 0.8]
}
riser DP CC top
riser DN CC top [- [lindex $RISERS end] 1.6]
riser QP CA bot
foreach net {T NL PB} {riser $net {CB CN}}
riser VSS {C0 CB CC} top 0
riser VDD {CN CC} top 0.8
tracks
save sampler_latch
set LTOP $TOP

# ================================================================ the preamp
# cells/preamp.sch. Rows, bottom to top: RP the pfet mirrors and the CMFB's pfets; RI
# the two OTAs' input pairs with the loads RL1/RL2 between them; RT the tails MT1/MT2 and
# the CMFB's nfets; RR the CMFB's sense and divider resistors (RS/RB, one 20 kohm unit).
# The outputs OUTP/OUTN (VP/VN) and the rails leave at the bottom, on the pairs' axis,
# toward the latches below; INP/INN leave at the top.
begin sampler_preamp
set HRI [+ [lindex [fing M1 2 2] 1] 1.1]
stack [subst {
    {channel Q0 {VDD}}
    {row RP 5.9 n}
    {channel Q1 {OUTP D1 VM ED EO D2 OUTN} {OUTN D2 D1 OUTP}}
    {row RI $HRI p}
    {channel Q2 {VSS INP INN T1 T2 VM} {VM T2 T1 NBIAS ED EO}}
    {row RT 4.6 p}
    {channel Q3 {VSS VS TE} {OUTP OUTN VB1|VB3}}
    {row RR 23.4 p}
    {channel QB {VSS VS VB2}}
}]
# OTA1's pair M1 (A) and M2 (B), then OTA2's M6 (A) and M5 (B) mirrored about the row's
# middle, where the loads RL1/RL2 stand; each device W=34 as two units of two 8.5 um
# fingers about a shared drain (half the drain junction of single fingers), which leaves
# downward while the gate leaves at the left, and a dummy at each end.
row RI 1.5
set dum {{VSS u} {VSS u} {VSS u}}
mos {*}[fing M1 2 2] {*}$dum
foreach u {A B B A} {
    if {$u eq "A"} {mos {*}[fing M1 2 2] {T1 u} {INP u} {D1 d}} else {mos {*}[fing M2 2 2] {T1 u} {INN u} {OUTP d}}
}
set CUR [+ $CUR 0.6]
res 1 2.2 {OUTP d} {VM u} 1.0                  ;# RL1  1.1 kohm
set PXM [- $CUR 0.5]
res 1 2.2 {OUTN d} {VM u} 1.0                  ;# RL2
foreach u {B A A B} {
    if {$u eq "A"} {mos {*}[fing M6 2 2] {T2 u} {INP u} {OUTN d}} else {mos {*}[fing M5 2 2] {T2 u} {INN u} {D2 d}}
}
mos {*}[fing M5 2 2] {*}$dum
ring RI u

row RP [- $PXM 12.0]
mos $PL 2 0.5 1 {ED u} {ED u} {VDD d}          ;# ME3
mos $PL 2 0.5 1 {EO u} {ED u} {VDD d}          ;# ME4
mos $PL 5 0.35 4 {D1 u} {D1 u} {VDD d}         ;# M3   W=20: OTA1's mirror
mos $PL 5 0.35 4 {OUTP u} {D1 u} {VDD d}       ;# M4
mos $PL 5 0.35 4 {OUTN u} {D2 u} {VDD d}       ;# M8   OTA2's, mirrored
mos $PL 5 0.35 4 {D2 u} {D2 u} {VDD d}         ;# M7
mos $PL 4 0.5 4 {VM u} {EO u} {VDD d}          ;# MCS  W=16
ring RP d

row RT [- $PXM 9.0]
mos $N 4 0.5 5 {T1 d} {NBIAS d} {VSS u}        ;# MT1  W=4 x5: 500 uA
mos $N 4 0.5 5 {T2 d} {NBIAS d} {VSS u} 1.0    ;# MT2
mos $N 2 0.5 1 {TE u} {NBIAS d} {VSS u}        ;# MTE
mos $NL 2 0.5 1 {ED d} {VS u} {TE u}           ;# ME1
mos $NL 2 0.5 1 {EO d} {NBIAS d} {TE u} 1.0    ;# ME2
mos $N 3 0.5 1 {VM d} {VM d} {VSS u}           ;# MD
ring RT u

row RR [- $PXM 5.0]
res 0.35 19.1 {VB1 d} {VS u}                   ;# RB1  (the divider: 4 units of 20 kohm)
res 0.35 19.1 {VB1 d} {VB2 u}                  ;# RB2
res 0.35 19.1 {OUTP d} {VS u}                  ;# RS1  (the sense: the same unit)
res 0.35 19.1 {OUTN d} {VS u}                  ;# RS2
res 0.35 19.1 {VB3 d} {VB2 u}                  ;# RB3
res 0.35 19.1 {VB3 d} {VSS u} 0.7              ;# RB4
ring RR u

foreach {net chans x} [list OUTP {Q1 Q3} [- $PXM 0.9] OUTN {Q1 Q3} [+ $PXM 0.9] VSS {Q2 Q3 QB} [- $PXM 10.0] \
        VDD Q0 [+ $PXM 10.0] NBIAS Q2 [+ $PXM 10.8]] {
    riser $net $chans bot $x
}
riser INP Q2 top
riser INN Q2 top
foreach {net chans} {VS {Q3 QB} VM {Q1 Q2} ED {Q1 Q2} EO {Q1 Q2}} {riser $net $chans}
tracks
save sampler_preamp
set PTOP $TOP

# ================================================================ the sampler
# latch_e and latch_o (its mirror image) side by side, their inner edges 2 um either side
# of the preamp's axis; the preamp above them on that axis; between them the bus,
# bottom to top: VSS, VP, VN, CKL, CKLB, NBIAS, VDD, the signals two tracks apart (two
# grounded neighbours would add more to VP/VN than the other's coupling does). The latches' ports rise to it,
# the preamp's come down to it, on metal 4; QE and QO end at the latches' feet, INP and INN
# at the preamp's top edge.
proc cellbb {c} {
    load $c -silent
    select top cell
    set bb [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $bb
}
set bl [cellbb sampler_latch]
begin sampler
set xe [g [- -2.0 [lindex $bl 2]]]
set xo [g [+ 2.0 [lindex $bl 2]]]
box position ${xe}um 0um; getcell sampler_latch child 0 0
box position ${xo}um 0um; getcell sampler_latch h child 0 0
set i 0
foreach n {VSS - VP - - VN - CKL - CKLB - NBIAS VDD} {set TY(BUS,u,$n) [+ $LTOP 1.0 [* $PITCH $i]]; incr i}
set yp [+ $LTOP 1.6 [* $PITCH $i]]
box position [g [- $PXM]]um [g $yp]um; getcell sampler_preamp child 0 0
set VSS {VSS}
# A port of a placed cell, from its edge y0 on to its bus tracks; or a label at its end.
proc up {x y0 tracks} {
    set ys $y0
    foreach t $tracks {v3 $x $::TY(BUS,u,$t); lappend ::EXT(BUS,u,$t) $x; lappend ys $::TY(BUS,u,$t)}
    P m4 [- $x .2] [min {*}$ys] [+ $x .2] [max {*}$ys]
}
proc pin {x y name} {B [- $x .1] [- $y .1] [+ $x .1] [+ $y .1]; label $name c metal4}
foreach {cell x0 sx y0 map} [list \
        sampler_latch $xe 1 $LTOP [list VSS $VSS VDD VDD NBIAS NBIAS DP VP DN VN CK CKL CKB CKLB QP =QE] \
        sampler_latch $xo -1 $LTOP [list VSS $VSS VDD VDD NBIAS NBIAS DP VP DN VN CK CKLB CKB CKL QP =QO] \
        sampler_preamp [- $PXM] 1 $yp [list VSS $VSS VDD VDD NBIAS NBIAS OUTP VP OUTN VN INP =INP INN =INN]] {
    foreach p $PORT($cell) {
        lassign $p net x
        set x [g [+ $x0 [* $sx $x]]]
        if {![dict exists $map $net]} continue
        set to [dict get $map $net]
        if {[string index $to 0] ne "="} {up $x $y0 $to; continue}
        set y [expr {$net in {INP INN} ? $yp + $PTOP - 0.2 : 0.2}]
        pin $x $y [string range $to 1 end]
    }
}
tracks
foreach n {VDD NBIAS VSS VP VN CKL CKLB} {
    set x [min {*}$EXT(BUS,u,$n)]
    B $x [- $TY(BUS,u,$n) .1] [+ $x .2] [+ $TY(BUS,u,$n) .1]
    label $n c metal3
}
save sampler
gds write sampler

# While drawing: SAMPLER_DRC=1 make layout prints Magic's full DRC in build/layout.log
# (signoff's drc check runs it and the kit's KLayout deck on the GDS).
if {[info exists env(SAMPLER_DRC)]} {
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    puts "DRC [drc list count total]"
    foreach w [drc listall why] {puts $w}
}
quit -noprompt
