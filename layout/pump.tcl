# charge pump with error amplifier, replica, dac and dump follower
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc pump.tcl, run in an empty folder

drc off
snap internal
load pump
select top cell

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

# manhattan path of boxes through the given points
proc lay {layer width args} {
  set h [expr {$width / 2.0}]
  foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
    if {$x2 eq ""} break
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
  }
}
proc m1 {args} { lay metal1 0.23 {*}$args }
proc m2 {args} { lay metal2 0.3 {*}$args }
proc m3 {args} { lay metal3 0.4 {*}$args }
proc m4 {args} { lay metal4 0.4 {*}$args }

# vias from metal1 (1) up to metal4 (3), or the local interconnect contact (0); metal is added
# round each cut, longer along (v) or across (h) the lower layer
proc via {from to x y {dir v}} {
  set cut {viali via1 via2 via3}
  set size {0.17 0.26 0.4 0.4}
  set metal {{} metal1 metal2 metal3 metal4}
  for {set i $from} {$i < $to} {incr i} {
    set h [expr {[lindex $size $i] / 2.0}]
    rect [lindex $cut $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$i == 1} {
      set a [expr {$dir eq "v" ? 0.13 : 0.25}]
      set b [expr {$dir eq "v" ? 0.25 : 0.13}]
      rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
      rect metal2 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    }
    if {$i >= 2} {
      foreach layer [lrange $metal $i [expr {$i + 1}]] {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
      }
    }
  }
}

# devices, placed by the centre of their diffusion; the kit's generator draws source and drain
# strips on metal1 over the whole width, and a gate contact at each finger's top and bottom end
set placed 0
set ports [dict create]
proc mos {name model w l nf x y {bottom 1}} {
  global dev placed
  set pfet [string match *pfet* $model]
  # below 0.26 um the generator alternates the gate contacts and widens the strips
  set alternate [expr {$nf > 1 && $l < 0.26}]
  set pitch [expr {$l + ($alternate ? 0.33 : 0.29)}]
  set width [expr {0.29 + $nf * $pitch}]
  set well [expr {$pfet ? 0.18 : 0.0}]
  set half [expr {$w / 2.0 + ($pfet ? 0.5 : 0.44)}]
  set low $half
  # without its bottom gate contacts an nmos ends 0.13 um below its diffusion
  if {!$bottom} { set low [expr {$w / 2.0 + 0.13}] }
  set x1 [expr {$x - $width / 2.0 - $well}]
  set y1 [expr {$y - $low}]
  set p [sky130::${model}_defaults]
  set p [dict merge $p [dict create w $w l $l nf $nf guard 0 botc $bottom]]
  box [um $x1] [um $y1] [um $x1] [um $y1]
  magic::gencell sky130::$model $name {*}$p
  select cell $name
  lassign [box values] a b c d
  select clear
  if {abs($a * 0.005 - $x1) > 0.006 || abs(($c - $a) * 0.005 - $width - 2 * $well) > 0.006 || abs(($d - $b) * 0.005 - $half - $low) > 0.006} {
    error "$name is not where it was placed"
  }
  dict set dev $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch width $width pfet $pfet alternate $alternate bottom $bottom]
  incr placed
}

proc prop {name key} { global dev; return [dict get $dev $name $key] }

# x of strip k, counted from the left
proc strip {name k} { expr {[prop $name x] - [prop $name width] / 2.0 + 0.145 + $k * [prop $name pitch]} }

# one terminal sits on the even strips, the other on the odd ones
proc strips {name which} {
  set list {}
  for {set k [expr {$which eq "odd" ? 1 : 0}]} {$k <= [prop $name nf]} {incr k 2} { lappend list $k }
  return $list
}

# y of the gate contacts on the top (1) or bottom (-1) end
proc pad {name side} {
  expr {[prop $name y] + $side * ([prop $name w] / 2.0 + ([prop $name pfet] ? 0.32 : 0.275))}
}

# drop the even or odd strips to a metal2 track at y
proc land {name which y} {
  foreach k [strips $name $which] { via 1 2 [strip $name $k] $y }
}

# metal1 bar over the gate contacts of one end; the alternating kind gets both ends joined by a
# rail on its left (or right) side
proc gate {name {side 1} {rail left}} {
  set x1 [expr {[strip $name 0] + 0.12}]
  set x2 [expr {[strip $name [prop $name nf]] - 0.12}]
  if {[prop $name alternate]} {
    set rx [expr {$rail eq "left" ? [strip $name 0] - 0.42 : [strip $name [prop $name nf]] + 0.42}]
    set top [pad $name 1]
    set bottom [pad $name -1]
    m1 $rx $top $rx $bottom
    m1 [expr {min($x1, $rx)}] $top [expr {max($x2, $rx)}] $top
    m1 [expr {min($x1, $rx)}] $bottom [expr {max($x2, $rx)}] $bottom
    return
  }
  m1 $x1 [pad $name $side] $x2 [pad $name $side]
  # the unused end gets its bar too, as one contact alone is under the minimum metal1 area
  if {[prop $name bottom]} { m1 $x1 [pad $name [expr {-$side}]] $x2 [pad $name [expr {-$side}]] }
}

# gate tied to the first strip, for dummies
proc tie {name} {
  set y [pad $name 1]
  set x [strip $name 0]
  m1 $x [expr {[prop $name y] + [prop $name w] / 2.0 - 0.2}] $x $y [expr {[strip $name [prop $name nf]] - 0.12}] $y
}

# tap lines under metal1, n in a well for vdd and p for vss; the metal runs on to xm
proc tapline {kind x1 x2 y {xm ""}} {
  if {$xm eq ""} { set xm $x1 }
  rect $kind $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
  rect ${kind}c [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
  rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
  rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  m1 [expr {min($x1, $xm)}] $y $x2 $y
}

# rows: each device's strips go to metal2 tracks over the row, at offsets from the row's centre
# written for that row, and its gate bar goes to a track above or below the row; tracks are drawn
# at the end over the span of their vias and of the risers that land on them
set span [dict create]
proc reach {row net x} {
  global span
  set key [list $row $net]
  if {[dict exists $span $key]} {
    lassign [dict get $span $key] a b
    dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
  } else {
    dict set span $key [list $x $x]
  }
}
proc ty {row net} {
  global rows
  set r [dict get $rows $row]
  return [expr {[dict get $r y] + [dict get $r tracks $net]}]
}

# devices: {name model w l nf x source drain gate ?bottom?}; a gate of "tie" makes a dummy, "-"
# leaves a strip to its own wiring, a leading minus takes the gate from the bottom end, and
# bottom 0 leaves out the bottom gate contacts
proc row {row y tracks devices {rail left}} {
  global rows
  dict set rows $row [dict create y $y tracks $tracks]
  foreach d $devices {
    lassign $d name model w l nf x source drain gatenet bottom
    if {$bottom eq ""} { set bottom 1 }
    mos $name $model $w $l $nf $x $y $bottom
    foreach {which net} [list even $source odd $drain] {
      if {$net eq "-"} continue
      set yt [ty $row $net]
      if {abs($yt - $y) > $w / 2.0 - 0.23} { error "track $net of row $row misses the strips of $name" }
      land $name $which $yt
      foreach k [strips $name $which] { reach $row $net [strip $name $k] }
    }
    if {$gatenet eq "tie"} {
      tie $name
      continue
    }
    if {$gatenet in {bar -bar}} {
      gate $name [expr {$gatenet eq "bar" ? 1 : -1}] $rail
      continue
    }
    set side 1
    if {[string index $gatenet 0] eq "-"} {
      set side -1
      set gatenet [string range $gatenet 1 end]
    }
    gate $name $side $rail
    set gx [prop $name x]
    if {[prop $name alternate]} { set gx [expr {[strip $name 0] + [prop $name pitch] / 2.0}] }
    set yt [ty $row $gatenet]
    via 1 2 $gx [pad $name $side] h
    stub $gatenet $gx [pad $name $side] $yt
    reach $row $gatenet $gx
  }
}

# metal3 vertical at x joining tracks, each given as {row label}, and points given as bare y
proc riser {x args} {
  set ys {}
  foreach t $args {
    if {[llength $t] == 1} { lappend ys $t; continue }
    lassign $t row label
    set y [ty $row $label]
    lappend ys $y
    reach $row $label $x
    via 2 3 $x $y
  }
  set lo [tcl::mathfunc::min {*}$ys]
  set hi [tcl::mathfunc::max {*}$ys]
  global risers
  foreach other $risers {
    lassign $other ox olo ohi oargs
    if {$ox != $x && abs($ox - $x) < 0.75 && $lo < $ohi + 0.6 && $olo < $hi + 0.6} {
      error "risers at $x and $ox run into each other"
    }
  }
  lappend risers [list $x $lo $hi $args]
  m3 $x $lo $x $hi
}
set risers {}

# labels that name the same net as another label, for the overlap checks
set alias {
  vbpcg vbpc vrepg vrep vbncg vbnc vctrlg vctrl vssr vss vssd vss vddr vdd vssg vss vddg vdd
  up_gate_g up_gate up_gate_b_g up_gate_b up_dump_gate_g up_dump_gate up_dump_gate_b_g up_dump_gate_b
  dn_gate_g dn_gate dn_gate_b_g dn_gate_b dn_dump_gate_g dn_dump_gate dn_dump_gate_b_g dn_dump_gate_b
  dng dn dnbg dnb gb nb rdump dump rdumpr dump dumpq dump gd dump gv vctrl
}
proc net_of {label} {
  global alias
  if {[dict exists $alias $label]} { return [dict get $alias $label] }
  return $label
}

# vertical metal2 pieces, kept to check that none crosses a track of another net
set stubs {}
proc stub {label x y1 y2} {
  global stubs
  lappend stubs [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $label]
  m2 $x $y1 $x $y2
}

proc draw_tracks {} {
  global span
  set drawn {}
  dict for {key xs} $span {
    lassign $key row net
    lassign $xs a b
    set y [ty $row $net]
    foreach other $drawn {
      lassign $other oy oa ob okey
      if {[net_of [lindex $okey 1]] ne [net_of $net] && abs($oy - $y) < 0.44 && $a < $ob + 0.54 && $oa < $b + 0.54} {
        error "tracks $key and $okey run into each other"
      }
    }
    lappend drawn [list $y $a $b $key]
    global stubs
    foreach s $stubs {
      lassign $s sx sy1 sy2 slabel
      if {[net_of $slabel] ne [net_of $net] && $sx > $a - 0.45 && $sx < $b + 0.45 && $y > $sy1 - 0.45 && $y < $sy2 + 0.45} {
        error "stub $slabel at $sx crosses track $key at $y"
      }
    }
    lay metal2 0.26 [expr {$a - 0.05}] $y [expr {$b + 0.05}] $y
  }
}

# left bus, one metal3 line a net: rails, bias and the amplifier output
set bus [dict create vdd 1.0 vss 2.0 iref 3.0 nb 4.0 vbnc 5.0 vbpc 6.0 ng 7.0]
# right bus, the follower's bias from the arrays
set rbus [dict create dump_fa 183.0 dump_fb 184.0 dump_tp 185.0 dump_float_n 186.0 dump_float_p 187.0 dump_tn 188.0]
proc bx {net} { global bus; dict get $bus $net }
proc rx {net} { global rbus; dict get $rbus $net }

# source units in common centroid: each unit has its twin turned about the array's centre,
# ps grouped in the middle of the rows next to the middle one, to keep its tracks short; every row
# ends in a dummy
set pmap {
  {R 3 n R a 2 b R 3 x}
  {3 S S S S 1 S S S 3}
  {R 2 R f 0 i t R 2 R}
  {3 S S S 1 S S S S 3}
  {x 3 R b 2 a R v 3 R}
}
set punit {
  S {muf ps} R {mrp psr} 3 {mub3_ pb3} 2 {mub2_ pb2} 1 {mub1_ pb1} 0 {mub0_ pb0} i {mpr iref}
  n {mpb1 nb} v {mpb2 vbnc} f {mfbns dump_float_n} t {mfpt dump_tp} a {mfpfa dump_fa} b {mfpfb dump_fb}
}
set ptracks {
  vdd -4.2 psr -3.0 pb3 -1.8 pb0 -1.8 pb2 -0.6 pb1 -0.6 nb 0.6 vbnc 0.6 dump_float_n 0.6
  iref 1.8 dump_fa 1.8 ps 3.0 dump_tp 3.0 dump_fb 3.0 g 6.0
}
set count [dict create]
for {set r 0} {$r < 5} {incr r} {
  set y [expr {160.4 - 12.6 * $r}]
  set devices [list [list pdummy${r}_l pfet_01v8 10 3 4 16.0 vdd vdd tie]]
  set j 1
  foreach letter [lindex $pmap $r] {
    set x [expr {16.0 + 14.0 * $j}]
    if {$letter eq "x"} {
      lappend devices [list pspare$r pfet_01v8 10 3 4 $x vdd vdd tie]
    } else {
      lassign [dict get $punit $letter] prefix net
      dict incr count $letter
      set name $prefix[dict get $count $letter]
      if {$letter in {i n v f t}} { set name $prefix }
      lappend devices [list $name pfet_01v8 10 3 4 $x vdd $net g]
    }
    incr j
  }
  lappend devices [list pdummy${r}_r pfet_01v8 10 3 4 170.0 vdd vdd tie]
  row p$r $y $ptracks [string map {pfet_01v8 sky130_fd_pr__pfet_01v8} $devices]
  tapline ntap 9.3 176.8 [expr {$y - 6.3}] [bx vdd]
  via 1 3 [bx vdd] [expr {$y - 6.3}]
}
tapline ntap 9.3 176.8 166.7 [bx vdd]
via 1 3 [bx vdd] 166.7
rect nwell 8.9 103.25 177.2 167.05

# sink units, laid out in the same way about the array's centre column
set nmap {
  {R 3 2 S S S S b S S S 1 3 R R}
  {x R 3 2 R 3 p 0 t 3 R 2 3 R x}
  {R R 3 1 S S S c S S S S 2 3 R}
}
set nunit {
  S {mdf ns} R {mrn nsr} 3 {mdb3_ nb3} 2 {mdb2_ nb2} 1 {mdb1_ nb1} 0 {mdb0_ nb0}
  b {mnb1 nb} c {mnb3 vbpc} p {mfbps dump_float_p} t {mfnt dump_tn}
}
set ntracks {
  vss -3.3 nb -2.2 vbpc -2.2 dump_float_p -2.2 nsr -1.1 nb3 0.0 nb2 1.1 nb1 2.2 nb0 2.2 ns 3.3 dump_tn 3.3
  g 4.9 gb -4.9
}
set count [dict create]
for {set r 0} {$r < 3} {incr r} {
  set y [expr {27.3 - 10.4 * $r}]
  set devices [list [list ndummy${r}_l nfet_01v8 8 4 2 [expr {93.0 - 9.4 * 8}] vss vss tie]]
  set j 1
  foreach letter [lindex $nmap $r] {
    set x [expr {93.0 + 9.4 * ($j - 8)}]
    if {$letter eq "x"} {
      lappend devices [list nspare${r}_$j nfet_01v8 8 4 2 $x vss vss tie]
    } else {
      lassign [dict get $nunit $letter] prefix net
      dict incr count $letter
      set name $prefix[dict get $count $letter]
      set gatenet g
      if {$letter in {b c p t}} { set name $prefix; set gatenet -gb }
      lappend devices [list $name nfet_01v8 8 4 2 $x vss $net $gatenet]
    }
    incr j
  }
  lappend devices [list ndummy${r}_r nfet_01v8 8 4 2 [expr {93.0 + 9.4 * 8}] vss vss tie]
  row n$r $y $ntracks [string map {nfet_01v8 sky130_fd_pr__nfet_01v8} $devices]
  tapline ptap 13.0 173.0 [expr {$y - 5.2}] [bx vss]
  via 1 3 [bx vss] [expr {$y - 5.2}]
}
tapline ptap 13.0 173.0 32.5 [bx vss]
via 1 3 [bx vss] 32.5

# switch column: the up and down switches and their dump twins face each other across one channel
# that carries vctrl and dump on metal3; their drivers stand beside them, the up drivers' nmos
# halves above and the down drivers' pmos halves below, and the dac bits lie to their left
set chan_vctrl 83.4
set chan_dump 82.6

set p sky130_fd_pr__pfet_01v8
set n sky130_fd_pr__nfet_01v8

# dac bit slices: icb inverter, bit switch, dump switch, the same column in both rows
set bits {
  3 87.0 89.5 92.5 {8 4} {8 2}
  2 95.0 97.2 99.6 {8 2} {8 1}
  1 101.8 103.4 105.0 {8 1} {4 1}
  0 106.6 108.2 109.8 {4 1} {2 1}
}

set r3 {}
set r4 {}
lappend r3 [list mrsu $p 3.5 0.15 4 84.6 psr vrep vssg]
lappend r4 [list mrsd $n 3.5 0.15 2 84.6 nsr vrep -vddg]
foreach {k xi xs1 xd up dn} $bits {
  lassign $up wp nfp
  lassign $dn wn nfn
  lappend r3 [list ip$k $p 1 0.15 1 $xi - - -bar]
  lappend r3 [list sp$k $p $wp 0.15 $nfp $xs1 pb$k ps ib$k]
  lappend r3 [list spd$k $p $wp 0.15 $nfp $xd pb$k dump$k ic$k]
  lappend r4 [list in$k $n 0.5 0.15 1 $xi - - bar]
  lappend r4 [list sn$k $n $wn 0.15 $nfn $xs1 nb$k ns -ic$k]
  lappend r4 [list snd$k $n $wn 0.15 $nfn $xd nb$k dump$k -ib$k]
}

# left half of the quad and its mirror image
lappend r3 [list mgu1p $p 6 0.15 4 113.7 vdd up_gate_b upb]
lappend r3 [list mgu2p $p 6 0.15 18 120.035 vdd up_gate up_gate_b_g]
lappend r3 [list msu $p 5 0.15 8 127.535 ps vctrl up_gate_g]
lappend r4 [list mgd1n $n 4 0.15 2 113.7 vss dn_gate_b -dng]
lappend r4 [list mgd2n $n 2 0.15 9 120.035 vss dn_gate -dn_gate_b_g]
lappend r4 [list msd $n 4 0.15 4 128.495 ns vctrl -dn_gate_g]
set r2 [list \
  [list mgu1n $n 4 0.15 2 113.7 vss up_gate_b -upb] \
  [list mgu2n $n 4 0.15 9 120.035 vss up_gate -up_gate_b_g]]
set r5 [list \
  [list mgd1p $p 6 0.15 4 113.7 vdd dn_gate_b dng] \
  [list mgd2p $p 4.5 0.15 18 120.035 vdd dn_gate dn_gate_b_g]]
set r3r [list \
  [list msud $p 5 0.15 8 132.465 ps dumpq up_dump_gate_g] \
  [list mgud2p $p 6 0.15 18 139.965 vddr up_dump_gate up_dump_gate_b_g] \
  [list mgud1p $p 6 0.15 4 146.3 vddr up_dump_gate_b up]]
set r4r [list \
  [list msdd $n 4 0.15 4 131.505 ns dumpq -dn_dump_gate_g] \
  [list mgdd2n $n 2 0.15 9 139.965 vss dn_dump_gate -dn_dump_gate_b_g] \
  [list mgdd1n $n 4 0.15 2 146.3 vss dn_dump_gate_b -dnbg]]
set r2r [list \
  [list mgud2n $n 4 0.15 9 139.965 vss up_dump_gate -up_dump_gate_b_g] \
  [list mgud1n $n 4 0.15 2 146.3 vss up_dump_gate_b -up]]
set r5r [list \
  [list mgdd2p $p 4.5 0.15 18 139.965 vdd dn_dump_gate dn_dump_gate_b_g] \
  [list mgdd1p $p 6 0.15 4 146.3 vdd dn_dump_gate_b dnbg]]

# track offsets; gate tracks lie above r3 and below r4, away from the channel
set t3 {
  psr 1.5 ps 1.5 vrep -1.0 pb3 0 pb2 0 pb1 0 pb0 0
  dump3 -1.6 dump2 -1.6 dump1 -1.6 dump0 -1.6 vctrl -1.6 dumpq -1.6 vdd -2.5 vddr -2.5
  up_gate_b 2.5 up_gate 2.5 up_dump_gate 2.5 up_dump_gate_b 2.5
  vssg 5.1 ib3 5.1 ib2 5.1 ib1 5.1 ib0 5.1 upb 5.1 up_gate_b_g 5.1 up 5.1 up_dump_gate_b_g 5.1
  ic3 5.9 ic2 5.9 ic1 5.9 ic0 5.9 up_gate_g 5.9 up_dump_gate_g 5.9
}
set t4 {
  nsr 0 vrep 0.6 nb3 0 nb2 0 nb1 0 nb0 0
  ns -0.6 dump3 0.6 dump2 0.6 dump1 0.6 dump0 0.6 vctrl 0.6 dumpq 0.6 vss 0
  dn_gate_b 0.6 dn_gate 0.6 dn_dump_gate 0.6 dn_dump_gate_b 0.6
  vddg -5.0 ic3 -5.0 ic2 -5.0 ic1 -5.0 ic0 -5.0 dng -5.0 dn_gate_g -5.0 dn_dump_gate_g -5.0 dnbg -5.0
  ib3 -5.7 ib2 -5.7 ib1 -5.7 ib0 -5.7 dn_gate_b_g -5.7 dn_dump_gate_b_g -5.7
}
set t2 {
  vss -1.2 up_gate_b 1.2 up_gate 1.2 up_dump_gate 1.2 up_dump_gate_b 1.2
  upb -3.0 up_gate_b_g -3.0 up -3.0 up_dump_gate_b_g -3.0
}
set t5 {
  vdd -1.2 dn_gate_b 1.2 dn_gate 1.2 dn_dump_gate 1.2 dn_dump_gate_b 1.2
  dng 6.0 dnbg 6.0 dn_gate_b_g 5.3 dn_dump_gate_b_g 5.3
}

set y2 99.0
set y3 88.5
set y4 77.5
set y5 66.5
row r2 $y2 $t2 $r2 left
row r2 $y2 $t2 $r2r right
row r3 $y3 $t3 $r3 left
row r3 $y3 $t3 $r3r right
row r4 $y4 $t4 $r4 left
row r4 $y4 $t4 $r4r right
row r5 $y5 $t5 $r5 left
row r5 $y5 $t5 $r5r right

# taps and wells of the column
tapline ptap 82.8 148.8 102.5 82.3
tapline ntap 83.3 148.8 95.3
rect nwell 82.8 83.95 149.2 95.65
tapline ptap 82.8 148.8 71.0 82.3
tapline ntap 111.8 166.0 62.2 82.3
rect nwell 111.3 50.3 166.5 70.0

# icb inverters: supply strips out on metal1 to the tap lines
foreach k {3 2 1 0} {
  set s0 [strip ip$k 0]
  m1 $s0 $y3 [expr {$s0 - 0.5}] $y3 [expr {$s0 - 0.5}] 95.3
  set s0 [strip in$k 0]
  m1 $s0 $y4 [expr {$s0 - 0.5}] $y4 [expr {$s0 - 0.5}] 71.0
}

# dac gates on metal4 across the channel; icode comes from the top edge
foreach {k xi} {3 87.0 2 95.0 1 101.8 0 106.6} {
  set xc [expr {$xi - 0.7}]
  set xb [expr {[strip ip$k 1] + 0.4}]
  foreach {name y} [list ip$k $y3 in$k $y4] {
    m1 [strip $name 1] $y $xb $y
    via 1 4 $xb $y
  }
  foreach {r label} [list r3 ic$k r4 ic$k] { reach $r $label $xc; via 2 4 $xc [ty $r $label] }
  via 1 2 $xi [pad ip$k -1] h
  via 1 2 $xi [pad in$k 1] h
  stub ic$k $xi [pad ip$k -1] [pad in$k 1]
  m2 $xc 80.5 $xi 80.5
  via 2 4 $xc 80.5
  m4 $xc [ty r4 ic$k] $xc 167.5
  dict set ports icode$k $xc
  foreach {r label} [list r3 ib$k r4 ib$k] { reach $r $label $xb; via 2 4 $xb [ty $r $label] }
  m4 $xb [ty r4 ib$k] $xb [ty r3 ib$k]
}

# replica switch gates: up to vss above, down to vdd below
reach r3 vssg 82.5
riser 82.5 {r3 vssg} 102.5
via 1 3 82.5 102.5
reach r4 vddg 83.7
riser 83.7 {r4 vddg} 62.2
via 1 3 83.7 62.2

# driver outputs and switch gates
riser 115.0 {r3 up_gate_b} {r3 up_gate_b_g} {r2 up_gate_b} {r2 up_gate_b_g}
riser 124.9 {r3 up_gate} {r3 up_gate_g} {r2 up_gate}
riser 135.1 {r3 up_dump_gate} {r3 up_dump_gate_g} {r2 up_dump_gate}
riser 144.8 {r3 up_dump_gate_b} {r3 up_dump_gate_b_g} {r2 up_dump_gate_b} {r2 up_dump_gate_b_g}
riser 115.0 {r4 dn_gate_b} {r4 dn_gate_b_g} {r5 dn_gate_b} {r5 dn_gate_b_g}
riser 124.9 {r4 dn_gate} {r4 dn_gate_g} {r5 dn_gate}
riser 135.1 {r4 dn_dump_gate} {r4 dn_dump_gate_g} {r5 dn_dump_gate}
riser 144.8 {r4 dn_dump_gate_b} {r4 dn_dump_gate_b_g} {r5 dn_dump_gate_b} {r5 dn_dump_gate_b_g}

# detector inputs on metal4 from the top edge
foreach {net x landings} {
  upb 112.4 {r3 upb r2 upb}
  up 147.6 {r3 up r2 up}
  dn 113.3 {r4 dng r5 dng}
  dnb 146.7 {r4 dnbg r5 dnbg}
} {
  set ys {}
  foreach {r label} $landings { reach $r $label $x; via 2 4 $x [ty $r $label]; lappend ys [ty $r $label] }
  m4 $x [tcl::mathfunc::min {*}$ys] $x 167.5
  dict set ports $net $x
}

# channel: switch outputs drop onto vctrl and dump
m3 81.8 $chan_vctrl 150.5 $chan_vctrl
via 3 4 150.5 $chan_vctrl
m4 150.5 $chan_vctrl 189.5 $chan_vctrl
dict set ports vctrl right
m3 88.0 $chan_dump 150.5 $chan_dump
set drops [list r3 vctrl 127.535 $chan_vctrl r4 vctrl 128.495 $chan_vctrl r3 dumpq 132.465 $chan_dump r4 dumpq 131.505 $chan_dump]
foreach k {3 2 1 0} {
  lappend drops r3 dump$k [strip snd$k 1] $chan_dump r4 dump$k [strip snd$k 1] $chan_dump
}
foreach {r label x to} $drops {
  reach $r $label $x
  stub $label $x [ty $r $label] $to
  via 2 3 $x $to
}

# rails of the column rows
foreach x {112.3 148.0} {
  reach r2 vss $x
  stub vss $x [ty r2 vss] 102.5
  via 1 2 $x 102.5
}
reach r5 vdd 112.3
stub vdd 112.3 [ty r5 vdd] 62.2
via 1 2 112.3 62.2
riser 148.5 {r3 vddr} {p4 vdd}
riser 118.0 {r3 vdd} {p4 vdd}
via 1 3 118.0 95.3
riser 148.5 {r4 vss} 71.0
via 1 3 148.5 71.0

# source and sink arrays into the switch rows
riser 111.0 {p1 ps} {p3 ps} {r3 ps}
riser 89.5 {p0 pb3} {p1 pb3} {p3 pb3} {p4 pb3} {r3 pb3}
riser 97.2 {p0 pb2} {p2 pb2} {p4 pb2} {r3 pb2}
riser 103.4 {p1 pb1} {p3 pb1} {r3 pb1}
riser 108.2 {p2 pb0} {r3 pb0}
riser 85.3 {p0 psr} {p2 psr} {p4 psr} {r3 psr}
riser 111.0 {n0 ns} {n2 ns} {r4 ns}
riser 89.5 {n0 nb3} {n1 nb3} {n2 nb3} {r4 nb3}
riser 97.2 {n0 nb2} {n1 nb2} {n2 nb2} {r4 nb2}
riser 103.4 {n0 nb1} {n2 nb1} {r4 nb1}
riser 108.2 {n1 nb0} {r4 nb0}
riser 85.3 {n0 nsr} {n1 nsr} {n2 nsr} {r4 nsr}

# replica output to the amplifier
foreach r {r3 r4} { reach $r vrep 82.9; via 2 4 82.9 [ty $r vrep] }

# error amplifier inside its guard ring: folding sources and tail above, input pairs and cascodes
# in the middle, sink mirrors below, the miller capacitor over the pmos pair
set lp sky130_fd_pr__pfet_01v8_lvt
set units {
  a0 94.5 {adummy0_l - mpfa1 fa mpt tp mpfb1 fb adummy0_r -}
  a1 81.9 {adummy1_l - mpfb2 fb aspare1 - mpfa2 fa adummy1_r -}
}
set at {vdd -4.2 fa -3.0 fb -1.8 tp -0.6 g 5.7}
foreach {r y list} $units {
  set devices {}
  set j 0
  foreach {name net} $list {
    set x [expr {17.0 + 14.0 * $j}]
    if {$net eq "-"} {
      lappend devices [list $name $p 10 3 4 $x vdd vdd tie]
    } else {
      lappend devices [list $name $p 10 3 4 $x vdd $net g]
    }
    incr j
  }
  row $r $y $at $devices
}
row a2 69.3 {vdd -4.2 tp -3.0 ng -2.4 fc -1.8 fd -0.6 fa 0.6 x 1.8 fb 3.0 vbpc 4.2 vrepg 5.9 vbpcg 6.6 vctrlg -5.9} [list \
  [list mpb3 $p 10 3 1 13.0 vdd vbpc vbpcg] \
  [list mpc1 $p 8 0.5 2 17.0 fa x vbpcg] \
  [list mpc2 $p 8 0.5 2 20.0 fb ng vbpcg] \
  [list adummy2_l $lp 10 2 1 23.5 vdd vdd tie] \
  [list mp1a $lp 10 2 2 27.8 tp fc vrepg] \
  [list mp2a $lp 10 2 2 33.0 tp fd -vctrlg] \
  [list mp2b $lp 10 2 2 38.2 tp fd -vctrlg] \
  [list mp1b $lp 10 2 2 43.4 tp fc vrepg] \
  [list adummy2_r $lp 10 2 1 47.7 vdd vdd tie]]
row a5 59.0 {tn -2.1 fb -1.5 fc -0.9 fd -0.3 vbnc 0.3 ng 0.9 x 1.5 fa 2.1 vrepg 3.0 vbncg 3.7 vctrlg -3.3} [list \
  [list mnb2 $n 2 4 1 13.5 - vbnc vbncg 0] \
  [list mnc1 $n 4 0.5 2 17.5 fc x vbncg] \
  [list mnc2 $n 4 0.5 2 20.0 fd ng vbncg] \
  [list adummy5_l $n 5 1 1 24.6 - - tie 0] \
  [list mn1a $n 5 1 1 26.5 tn fa vrepg] \
  [list mn2a $n 5 1 1 28.4 tn fb -vctrlg] \
  [list mn2b $n 5 1 1 30.3 tn fb -vctrlg] \
  [list mn1b $n 5 1 1 32.2 tn fa vrepg] \
  [list adummy5_r $n 5 1 1 34.1 - - tie 0]]
set devices {}
set j 0
foreach {name net gatenet} {adummy3_l - - mnfa1 fc g mnfb1 fd g mnt tn -gb mnfb2 fd g mnfa2 fc g adummy3_r - -} {
  set x [expr {14.5 + 9.4 * $j}]
  if {$net eq "-"} {
    lappend devices [list $name $n 8 4 2 $x vss vss tie]
  } else {
    lappend devices [list $name $n 8 4 2 $x vss $net $gatenet]
  }
  incr j
}
row a3 49.0 {vss -3.3 fc -2.2 fd -1.1 tn 0.0 g 4.9 gb -4.9} $devices

# the pair's dummies and the diode's source go down to the tap on their strips
foreach name {adummy5_l adummy5_r mnb2} {
  foreach k [strips $name even] { m1 [strip $name $k] 59.0 [strip $name $k] 54.2 }
}
foreach name {adummy5_l adummy5_r} { m1 [strip $name 1] 59.0 [strip $name 1] 54.2 }

# zero resistor of the miller compensation, vrep at its top end
set pp [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
set pp [dict merge $pp [dict create l 4 guard 0]]
box [um 22.125] [um 54.92] [um 22.125] [um 54.92]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rz {*}$pp
incr placed

# wells and taps
rect nwell 9.9 63.6 80.5 101.15
foreach y {100.8 88.2 75.6} {
  tapline ntap 10.3 80.1 $y
  via 1 2 10.5 $y
  m2 [bx vdd] $y 10.5 $y
  via 2 3 [bx vdd] $y
}
tapline ptap 13.0 80.5 54.2 11.0
foreach {x1 y1 x2 y2} {9.0 43.3 81.4 43.8  9.0 101.3 81.4 101.8  9.0 43.3 9.5 101.8  80.9 43.3 81.4 101.8} {
  rect ptap $x1 $y1 $x2 $y2
  rect locali $x1 $y1 $x2 $y2
  rect metal1 $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    rect ptapc [expr {$x1 + 0.3}] [expr {$y1 + 0.165}] [expr {$x2 - 0.3}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.4}] [expr {$y1 + 0.165}] [expr {$x2 - 0.4}] [expr {$y2 - 0.165}]
  } else {
    rect ptapc [expr {$x1 + 0.165}] [expr {$y1 + 0.9}] [expr {$x2 - 0.165}] [expr {$y2 - 0.9}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 1.0}] [expr {$x2 - 0.165}] [expr {$y2 - 1.0}]
  }
}

# ring tied to vss on every side: the bus, the column's taps and the sink array's top tap
rect metal1 9.0 101.3 82.8 102.645
m1 80.4 54.2 81.4 54.2
m1 81.4 71.0 82.8 71.0
foreach y {50.0 96.0} { m1 [bx vss] $y 9.0 $y; via 1 3 [bx vss] $y }
foreach x {40.0 70.0} { m1 $x 32.5 $x 43.3 }

# amplifier nets between its rows
riser 51.0 {a0 fa} {a1 fa} {a2 fa} {a5 fa}
riser 52.2 {a0 fb} {a1 fb} {a2 fb} {a5 fb}
riser 53.4 {a0 tp} {a2 tp}
riser 54.6 {a3 fc} {a2 fc} {a5 fc}
riser 55.8 {a3 fd} {a2 fd} {a5 fd}
riser 57.0 {a3 g} {a2 x} {a5 x}
riser 58.2 {a2 ng} {a5 ng} 99.5
riser 59.4 {a3 tn} {a5 tn}
riser 60.6 {a2 vbpc} {a2 vbpcg}
riser 8.2 {a5 vbnc} {a5 vbncg}

# vctrl and vrep come down the gap beside the column on metal4
m3 81.8 $chan_vctrl 84.0 $chan_vctrl
via 3 4 81.8 $chan_vctrl
foreach {r label} {a2 vctrlg a5 vctrlg} { reach $r $label 81.8; via 2 4 81.8 [ty $r $label] }
m4 81.8 $chan_vctrl 81.8 [ty a5 vctrlg]
foreach {r label} {a2 vrepg a5 vrepg} { reach $r $label 82.9; via 2 4 82.9 [ty $r $label] }
m4 82.9 [ty r3 vrep] 82.9 [ty a5 vrepg]
reach a5 vrepg 22.3
via 1 2 22.3 [ty a5 vrepg]

# miller capacitor: four squares, top plates (ng) joined on metal4 above them, bottom plates (vrz)
# taken down to the resistor
set cc {cc1 10.0 64.6 cc2 29.26 64.6 cc3 10.0 82.4 cc4 29.26 82.4}
foreach {name x y} $cc {
  set pp [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  set pp [dict merge $pp [dict create w 16 l 16]]
  box [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$pp
  incr placed
}
# bottom plates joined through their metal4 strips, which keep the wiring clear of the mim edges
foreach x {27.6 46.86} { m4 $x 63.0 $x 98.0 }
m4 27.6 63.0 46.86 63.0
foreach x {18.93 38.19} { m4 $x 72.8 $x 99.5 }
m4 [bx ng] 99.5 58.2 99.5
via 3 4 [bx ng] 99.5
via 3 4 58.2 99.5
via 3 4 27.6 63.0
m3 27.6 63.0 22.3 63.0 22.3 56.6
via 1 3 22.3 56.6

# dump follower below the column: folded pmos pair with its class ab stage above, nmos pair below,
# bias and output devices at the bottom
row f1 55.9 {
  vdd -2.4 dump_drive_p -1.8 dump_stack_p -1.2 dump_float_p -0.6 dump_drive_n 0.0 dump_fa 0.6
  dump_mirror 1.2 dump_tp 1.8 dump 2.4 dump_fb 3.0 dump_fc -3.0 dump_fd -3.6
  gsp 5.9 gfp 5.9 gd 5.9 gvb 6.5 gq -6.5 gv -5.9
} [list \
  [list mfbp2 $lp 6 0.5 1 114.2 vdd dump_stack_p gsp] \
  [list mfbp1 $lp 4 0.5 2 116.0 dump_stack_p dump_float_p gfp] \
  [list mffp $lp 6 0.5 1 117.9 dump_drive_p dump_drive_n gfp] \
  [list mfpc1 $p 8 0.5 2 119.8 dump_fa dump_mirror gvb] \
  [list fdummy1_l $lp 10 2 1 122.6 vdd vdd tie] \
  [list mfp1a $lp 10 2 2 126.7 dump_tp dump_fc gd] \
  [list mfp2a $lp 10 2 2 131.9 dump_tp dump_fd -gv] \
  [list mfp2b $lp 10 2 2 137.1 dump_tp dump_fd -gv] \
  [list mfp1b $lp 10 2 2 142.3 dump_tp dump_fc gd] \
  [list fdummy1_r $lp 10 2 1 146.4 vdd vdd tie] \
  [list mfpc2 $p 8 0.5 2 149.3 dump_fb dump_drive_p gvb] \
  [list mfq $lp 6 0.5 4 152.8 vdd dump -gq]]
row f2 44.8 {
  vss -3.0 vssr -3.0 dump_fc -2.4 dump_tn -1.2 dump_fa 0.0 dump_fb 1.2 dump_fd 2.4 vssd -1.8 rdumpr 3.0
  gd 4.1 gm -5.5 gv -4.9
} [list \
  [list mfnfa $n 8 2 2 116.0 vss dump_fc -gm] \
  [list fdummy2_l $n 5 2 1 120.3 vssd vssd tie] \
  [list mfn1a $n 5 2 2 124.3 dump_tn dump_fa gd] \
  [list mfn2a $n 5 2 2 129.5 dump_tn dump_fb -gv] \
  [list mfn2b $n 5 2 2 134.7 dump_tn dump_fb -gv] \
  [list mfn1b $n 5 2 2 139.9 dump_tn dump_fa gd] \
  [list fdummy2_r $n 5 2 1 144.2 vssd vssd tie] \
  [list mfnfb $n 8 2 2 148.5 vssr dump_fd -gm]]
set ln sky130_fd_pr__nfet_01v8_lvt
row f3 36.4 {
  dump_fc -1.2 dump_drive_p -1.2 dump_fd -0.6 vss -0.6 dump_float_n -0.6 dump_mirror 0.0 dump 0.0
  dump_stack_n 0.6 dump_drive_n 1.2 gvbn -3.5 gdn -2.9 gsn -2.9 gfn -2.9
} [list \
  [list mfnc1 $n 4 0.5 2 116.0 dump_fc dump_mirror -gvbn] \
  [list mfnc2 $n 4 0.5 2 119.0 dump_fd dump_drive_n -gvbn] \
  [list mfo $n 4 0.5 2 122.0 vss dump -gdn] \
  [list mfbn2 $n 2 0.5 1 125.0 vss dump_stack_n -gsn] \
  [list mffn $ln 3 0.5 1 127.5 dump_drive_n dump_drive_p -gfn] \
  [list mfbn1 $ln 4 0.5 1 130.0 dump_stack_n dump_float_n -gfn]]

# output zeros, dump at their top ends
foreach {name x label} {rf1 152.5 rdumpr rf2 154.5 rdumpr} {
  set pp [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
  set pp [dict merge $pp [dict create l 4 guard 0]]
  box [um [expr {$x - 0.175}]] [um 40.72] [um [expr {$x - 0.175}]] [um 40.72]
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$pp
  incr placed
  reach f2 $label $x
  via 1 2 $x [ty f2 $label]
  via 1 3 $x 41.8
}

# taps of the follower
tapline ptap 112.8 160.0 39.6
m1 112.9 32.5 112.9 39.6
riser 182.0 {p4 vdd} {f1 vdd} 62.2
via 1 3 182.0 62.2
m1 166.0 62.2 182.0 62.2
foreach {label x} {vss 113.0 vssr 151.5} { reach f2 $label $x; stub vss $x [ty f2 $label] 39.6; via 1 2 $x 39.6 }
riser 119.4 {f2 vss} {f2 vssd}
reach f3 vss 123.8
stub vss 123.8 [ty f3 vss] 32.8
via 1 2 123.8 32.8

# follower nets between its rows
riser 114.2 {f1 dump_stack_p} {f1 gsp}
riser 116.95 {f1 dump_float_p} {f1 gfp}
riser 151.0 {f1 dump_drive_p} {f1 gq}
riser 128.5 {f1 dump_drive_p} {f3 dump_drive_p} 30.8
riser 120.5 {f1 dump_drive_n} {f3 dump_drive_n} {f3 gdn}
riser 158.43 {f1 dump_drive_n} 31.7
riser 114.9 {f1 dump_fc} {f2 dump_fc} {f3 dump_fc}
riser 117.7 {f1 dump_mirror} {f2 gm} {f3 dump_mirror}
riser 123.2 {f1 dump} {f1 gd} {f2 gd} {f3 dump} $chan_dump
riser 152.0 {f2 rdumpr} {f1 dump}
riser 126.0 {f3 dump_stack_n} {f3 gsn}
riser 131.0 {f3 dump_float_n} {f3 gfn}
riser 145.0 {f1 dump_fd} {f2 dump_fd}
riser 118.6 {f3 dump_fd} 38.5
via 2 3 118.6 38.5
m2 118.6 38.5 145.0 38.5
via 2 3 145.0 38.5
m3 145.0 38.5 145.0 [ty f2 dump_fd]
riser 132.6 {f1 gv} {f2 gv} 81.6
via 3 4 132.6 81.6
m4 132.6 81.6 132.6 $chan_vctrl
via 3 4 132.6 $chan_vctrl

# cascode bias from the amplifier
riser 60.6 {a2 vbpc} 52.0
m2 60.6 52.0 113.0 52.0
via 2 3 60.6 52.0
via 2 3 113.0 52.0
riser 113.0 {f1 gvb} 52.0
riser 8.2 {a5 vbnc} 38.0
m2 8.2 38.0 114.0 38.0
via 2 3 8.2 38.0
via 2 3 114.0 38.0
riser 114.0 {f3 gvbn} 38.0

# follower capacitors over the sink array's right half, the dump decoupling beside the column
foreach {name size x y} {cf1 27 113.5 2.0 cf2 27 144.0 2.0 cfd 15 156.5 62.6} {
  set pp [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  set pp [dict merge $pp [dict create w $size l $size]]
  box [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$pp
  incr placed
}
via 3 4 128.5 30.8
m4 128.5 30.8 128.5 28.0
via 3 4 158.43 31.7
m4 158.43 31.7 158.43 28.0
m4 142.1 28.0 142.1 33.0 152.5 33.0
via 3 4 152.5 33.0
m3 152.5 33.0 152.5 41.8
m4 172.6 28.0 172.6 34.0 154.5 34.0
via 3 4 154.5 34.0
m3 154.5 34.0 154.5 41.8
m4 164.93 77.0 164.93 $chan_dump
via 3 4 164.93 $chan_dump
m3 150.0 $chan_dump 165.2 $chan_dump
m4 173.1 71.0 175.0 71.0
via 1 4 175.0 71.0
m1 148.8 71.0 175.0 71.0

# buses: left for rails, bias and the amplifier output, right for the follower's bias
riser [bx vdd] {p0 vdd} {p1 vdd} {p2 vdd} {p3 vdd} {p4 vdd} {a0 vdd} {a1 vdd} {a2 vdd} 166.7 63.0
riser [bx vss] {n0 vss} {n1 vss} {n2 vss} {a3 vss} 1.3 167.5
riser [bx iref] {p0 g} {p1 g} {p2 g} {p3 g} {p4 g} {p2 iref} {a0 g} {a1 g}
riser [bx nb] {p0 nb} {n0 nb} {a3 gb}
riser 93.0 {n0 nb} {n0 gb} {n1 gb} {n2 gb}
riser [bx vbnc] {p4 vbnc} {a5 vbncg}
riser [bx vbpc] {n2 vbpc} {a2 vbpc}
riser [bx ng] {n0 g} {n1 g} {n2 g} 99.5
riser [rx dump_fa] {p0 dump_fa} {p4 dump_fa} {f1 dump_fa} {f2 dump_fa}
riser [rx dump_fb] {p0 dump_fb} {p4 dump_fb} {f1 dump_fb} {f2 dump_fb}
riser [rx dump_tp] {p2 dump_tp} {f1 dump_tp}
riser [rx dump_float_n] {p2 dump_float_n} {f3 dump_float_n}
riser [rx dump_float_p] {n1 dump_float_p} {f1 dump_float_p}
riser [rx dump_tn] {n1 dump_tn} {f2 dump_tn}

draw_tracks

# ports on metal at the block's edge
set top 167.5
foreach net {vdd iref} {
  m3 [bx $net] 166.0 [bx $net] $top
}
set n 1
foreach net {up upb dn dnb icode0 icode1 icode2 icode3 iref vctrl vdd vss} {
  if {$net eq "vctrl"} {
    box [um 189.1] [um 83.2] [um 189.5] [um 83.6]
    set layer metal4
  } else {
    if {$net in {vdd vss iref}} { set x [bx $net]; set layer metal3 } else { set x [dict get $ports $net]; set layer metal4 }
    box [um [expr {$x - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$x + 0.2}]] [um $top]
  }
  label $net FreeSans 0.1um 0 0 0 c $layer
  port make $n
  incr n
}

# every device and dummy is an instance of its own
if {[llength [cellname list childinst pump]] != $placed} {
  error "pump holds [llength [cellname list childinst pump]] instances where $placed were placed"
}

select top cell
save pump
gds write pump.gds
quit -noprompt
