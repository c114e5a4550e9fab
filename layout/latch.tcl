box values 0 0 0 0

proc device {cell kind params} {
  load $cell
  box values 0 0 0 0
  sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

proc place {cell x y} {
  box values 0 0 0 0
  getcell $cell child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
  rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
  rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
  rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc pin {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

proc stack {x y} {
  via1 $x $y
  via2 $x $y
}

proc drop {x y1 y2} {
  rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# 8 um fingers keep the schematic's model bin (w above 7 um) for the pair and the tail
device pair_row $nfet {w 8 l 0.15 nf 6 guard 0 topc 1 botc 1}
device cross_n $nfet {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
device cross_p $pfet {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}
device reset_p $pfet {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device logic_n $nfet {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device logic_p $pfet {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}

# buffers, set-reset stage and DONE, drawn as one cell above the core and mirrored where
# the circuit is, each gate column an nfet under a pfet
load latch_logic
foreach x {-5.85 -4.55 -3.25 -1.95 -0.65 0.65 1.95 3.25 4.55 5.85} {
  place logic_n $x 18.865
  place logic_p $x 21.03
  rect metal1 [expr {$x - 0.145}] 19.1 [expr {$x + 0.145}] 20.78
}
rect psd -9.0 16.0 9.0 16.4
rect psc -8.8 16.115 8.8 16.285
rect li -8.88 16.115 8.88 16.285
rect mcon -8.7 16.115 8.7 16.285
rect metal1 -9.0 16.05 9.0 16.35
rect nwell -9.2 20.2 9.2 23.45
rect nsd -9.0 22.8 9.0 23.25
rect nsc -8.8 22.94 8.8 23.11
rect li -8.88 22.94 8.88 23.11
rect mcon -8.7 22.94 8.7 23.11
rect metal1 -9.0 22.88 9.0 23.17
foreach x {-6.07 -4.77 -1.73 0.87 1.73 4.77 6.07} { drop $x 16.2 18.6 }
foreach x {-6.07 -4.77 -3.47 -1.73 -0.87 0.87 1.73 3.47 4.77 6.07} { drop $x 21.3 23.0 }

# logic nets below the nfets
foreach {left right} {-3.47 -2.17 -0.87 0.43 2.17 3.47} {
  foreach x [list $left $right] { drop $x 17.84 18.6; via1 $x 18.0 }
  track 18.0 [expr {$left - 0.16}] [expr {$right + 0.16}]
}
foreach {x lane y} {-5.63 -5.2 17.45 -3.03 -2.6 17.45 -0.43 0 17.45 3.03 2.6 17.45 5.63 5.2 17.45 -4.33 -3.9 16.9 4.33 3.9 16.9} {
  drop $x [expr {$y - 0.16}] 18.6
  via1 $x $y
  via2 $lane $y
  track $y [expr {min($x, $lane)}] [expr {max($x, $lane)}]
}

# logic nets above the pfets
foreach {x lane y} {-5.63 -5.2 21.9 -3.03 -2.6 21.9 -2.17 -2.6 21.9 -0.43 0 21.9 0.43 0 21.9 2.17 2.6 21.9 3.03 2.6 21.9 5.63 5.2 21.9 -4.33 -3.9 22.45 4.33 3.9 22.45} {
  drop $x 21.3 [expr {$y + 0.16}]
  via1 $x $y
  via2 $lane $y
  track $y [expr {min($x, $lane) - 0.16}] [expr {max($x, $lane) + 0.16}]
}

# gate lines between the rows
foreach {lane y ends} {-5.2 19.45 {-5.2 -4.55} -2.6 19.45 {-2.6 1.95} 5.2 19.45 {4.55 5.2} -3.9 19.97 {-3.9 -3.25 -0.65} 3.9 19.97 {0.65 3.25 3.9} 2.6 20.5 {-1.95 2.6}} {
  via2 $lane $y
  foreach x $ends { if {$x != $lane} { via1 $x $y } }
  track $y [expr {[tcl::mathfunc::min {*}$ends] - 0.16}] [expr {[tcl::mathfunc::max {*}$ends] + 0.16}]
}
foreach {lane bottom top} {-5.2 17.45 21.9 -3.9 16.9 22.45 -2.6 17.45 21.9 0 17.45 21.9 2.6 17.45 21.9 3.9 16.9 22.45 5.2 17.45 21.9} {
  riser $lane $bottom $top
}

load latch

# one row mirrored about the axis: clocked tail, xm1, xm1, xm2, xm2, clocked tail, so dp and
# dn see the same surroundings. Their capacitances must agree to a few hundredths of a
# femtofarad, because the latch resolves within about 0.1 ns of the clock edge.
place pair_row 0 4.0

# cross-coupled pairs and resets mirrored about the axis, with the pfet gates facing the
# nfet gates across the gap that carries the clock and the crossing
place cross_n -1.5 11.175
place cross_n 1.5 11.175
place cross_p -1.5 15.24
place cross_p 1.5 15.24
foreach x {-4.5 -3.0 3.0 4.5} { place reset_p $x 15.03 }
place latch_logic 0 2.5

# taps and wells
rect psd -9.0 -2.75 9.0 -2.25
rect psc -8.8 -2.585 8.8 -2.415
rect li -8.88 -2.585 8.88 -2.415
rect mcon -8.7 -2.585 8.7 -2.415
rect metal1 -9.0 -2.65 9.0 -2.35
rect nwell -9.2 14.4 9.2 17.8
rect nsd -9.0 17.0 9.0 17.4
rect nsc -8.8 17.115 8.8 17.285
rect li -8.88 17.115 8.88 17.285
rect mcon -8.7 17.115 8.7 17.285
rect metal1 -9.0 17.05 9.0 17.35

# pair and tail drains, VSSA down beside the row
foreach x {-0.96 0 0.96} { via1 $x 2.5 }
track 2.5 -1.12 1.12
foreach sign {-1 1} {
  via1 [expr {$sign * 1.44}] 4.0
  via1 [expr {$sign * 1.9}] 4.0
  track 4.0 [expr {min($sign * 1.44, $sign * 1.9)}] [expr {max($sign * 1.44, $sign * 1.9)}]
  drop [expr {$sign * 1.9}] -2.5 4.16
  via1 [expr {$sign * 0.48}] 6.0
  via2 [expr {$sign * 3.75}] 6.0
  track 6.0 [expr {min($sign * 0.48, $sign * 3.75)}] [expr {max($sign * 0.48, $sign * 3.75)}]
}

# inputs from both ends of the row on lanes at its sides, clock on the axis
foreach {x lane} {-0.24 -2.7 0.72 2.7} {
  rect metal1 [expr {$x - 0.13}] -1.26 [expr {$x + 0.13}] -0.3
  via1 $x -1.1
  via2 $lane -1.1
  track -1.1 [expr {min($x, $lane)}] [expr {max($x, $lane)}]
}
foreach {x lane} {-0.72 -2.7 0.24 2.7} {
  rect metal1 [expr {$x - 0.13}] 8.3 [expr {$x + 0.13}] 9.26
  via1 $x 9.1
  via2 $lane 9.1
  track 9.1 [expr {min($x, $lane)}] [expr {max($x, $lane)}]
}
foreach lane {-2.7 2.7} { riser $lane -1.1 9.1 }
rect metal1 -1.33 -0.76 -1.07 -0.3
via1 -1.2 -0.6
track -0.6 -1.36 1.36
rect metal1 1.07 8.3 1.33 8.76
via1 1.2 8.6
track 8.6 -1.36 1.36
foreach y {-0.6 8.6 13.4} { via2 0 $y }
riser 0 -0.6 14.05
track 13.4 -4.66 4.66
foreach x {-4.5 -3.0 3.0 4.5} {
  rect metal1 [expr {$x - 0.13}] 13.24 [expr {$x + 0.13}] 14.7
  via1 $x 13.4
}

# xp, xn, dp and dn mirrored about the axis, except where xp and xn cross to the far gates
# on two lines equally far below and above the clock. The lines sit nearer the pfet gates
# than the nfet gates because the n-well adds to the upper line, and there the extracted
# loads of xp and xn came out equal.
foreach {sign cross} {-1 12.85 1 13.95} {
  set lane [expr {$sign * 3.75}]
  riser $lane 6.0 16.6
  drop [expr {$sign * 1.28}] 10.04 10.61
  via1 [expr {$sign * 1.28}] 10.2
  via2 $lane 10.2
  track 10.2 [expr {min($lane, $sign * 1.28)}] [expr {max($lane, $sign * 1.28)}]
  drop [expr {$sign * 4.28}] 15.41 16.76
  via1 [expr {$sign * 4.28}] 16.6
  via2 $lane 16.6
  track 16.6 [expr {min($lane, $sign * 4.28)}] [expr {max($lane, $sign * 4.28)}]

  set near [expr {$sign * 1.72}]
  drop $near 9.44 10.61
  stack $near 9.6
  drop $near 15.83 16.26
  stack $near 16.1
  riser $near 9.6 16.1
  drop [expr {$sign * 2.78}] 15.41 16.26
  via1 [expr {$sign * 2.78}] 16.1
  set outer [expr {$sign * 6.6}]
  via2 $outer 16.1
  track 16.1 [expr {min($outer, $near)}] [expr {max($outer, $near)}]
  riser $outer 16.1 21.95
  via2 $outer 21.95
  via1 [expr {$sign * 5.85}] 21.95
  track 21.95 [expr {min($outer, $sign * 5.85)}] [expr {max($outer, $sign * 5.85)}]

  rect metal1 [expr {$sign * 1.5 - 0.145}] 11.6 [expr {$sign * 1.5 + 0.145}] 14.795
  via2 $near $cross
  via1 [expr {-$sign * 1.5}] $cross
  track $cross [expr {min($near, -$sign * 1.5)}] [expr {max($near, -$sign * 1.5)}]
}

# supplies of the core
foreach x {-4.72 -3.22 3.22 4.72} { drop $x 15.41 17.2 }
foreach x {-1.28 1.28} { drop $x 15.83 17.2 }

# VSSA and VDDA lanes join the taps
foreach {x tap end} {-8.8 -2.5 -1.95 -8.8 18.7 18.15 8.8 17.2 17.75 8.8 25.52 24.97} {
  via1 $x $tap
  rect metal2 [expr {$x - 0.185}] [expr {min($tap, $end) - 0.13}] [expr {$x + 0.185}] [expr {max($tap, $end) + 0.13}]
  via2 $x $end
}
riser -8.8 -1.95 18.15
riser 8.8 17.75 24.97

foreach {x y} {-2.6 24.4 2.6 24.4 0 24.4} { rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}] }
pin INP metal2 -1.5 -1.1
pin INN metal2 1.5 9.1
pin CLK metal2 -1.0 13.4
pin Q metal2 -2.6 24.4
pin QB metal2 2.6 24.4
pin DONE metal2 0 24.4
pin VDDA metal1 -3.0 17.2
pin VSSA metal1 -3.0 -2.5

select top cell
drc check
drc catchup
puts "drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why [lrange $boxes 0 2]" }
gds write $::env(GDS)
quit -noprompt
