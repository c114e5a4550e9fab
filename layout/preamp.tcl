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

# fingers of 11.5 um keep the schematic's model bin (w above 7 um), so the pair is two
# fingers a side
device pair_strip $nfet {w 11.5 l 0.35 nf 2 guard 0 topc 1 botc 1}
device pair_dummy $nfet {w 11.5 l 0.35 nf 1 guard 0 topc 1 botc 1}
device tail_cascode $nfet {w 4 l 0.5 nf 6 guard 0 topc 1 botc 0}
device tail_mirror $nfet {w 1 l 2 nf 6 guard 0 topc 1 botc 0}
device equaliser_n $nfet {w 6 l 0.15 nf 1 guard 0 topc 1 botc 0}
device equaliser_p $pfet {w 6 l 0.15 nf 1 guard 0 topc 1 botc 0}
device inverter_n $nfet {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device inverter_p $pfet {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
# loads in fingers of 2.8 and 2.4 um, the model bin that the schematic takes with nf=4
device diode_load $pfet {w 2.8 l 0.3 nf 4 guard 0 topc 1 botc 0}
device cross_load $pfet {w 2.4 l 0.3 nf 4 guard 0 topc 1 botc 0}
device output_cap sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}

load preamp

# input pair in common centroid, A B B A across two strips (xm1 outside, xm2 inside), so a
# gradient across the row shifts both sides alike. The end dummies have their own diffusion
# and sit wholly on VSSA, because a dummy sharing an output's diffusion would have to carry
# that output on its gate.
place pair_strip -2.2 0
place pair_strip 2.2 0
foreach x {-3.75 -0.65 0.65 3.75} { place pair_dummy $x 0 }

# tail units side by side, six cascodes over six mirrors
place tail_cascode 0 -9.9
place tail_mirror 0 -13.6

# equaliser on the axis between OUTP and OUTN, loads mirrored about it with the diodes
# inside the cross-coupled pair, inverter at the edge
place equaliser_n 0 11.0
place inverter_n -6.2 10.5
place equaliser_p 0 19.0
place inverter_p -7.3 17.0
place cross_load -4.95 17.0
place diode_load -2.0 17.0
place diode_load 2.0 17.0
place cross_load 4.95 17.0

# output capacitors the same distance above and below the pair
place output_cap 0 30.8
place output_cap 0 -30.8

# taps
rect psd -7.5 -15.3 9.0 -14.8
rect psc -7.3 -15.135 8.8 -14.965
rect li -7.38 -15.135 8.88 -14.965
rect mcon -7.2 -15.135 8.7 -14.965
rect metal1 -7.5 -15.2 9.0 -14.9
rect psd -7.5 6.8 9.0 7.3
rect psc -7.3 6.965 8.8 7.135
rect li -7.38 6.965 8.88 7.135
rect mcon -7.2 6.965 8.7 7.135
rect metal1 -7.5 6.9 9.0 7.2
rect nwell -8.2 14.45 7.0 23.0
rect nsd -7.9 14.65 6.8 15.1
rect nsc -7.7 14.79 6.6 14.96
rect li -7.78 14.79 6.68 14.96
rect mcon -7.6 14.79 6.5 14.96
rect metal1 -7.9 14.725 6.8 15.025

# pair drains and tail
foreach x {-2.84 2.84} { via1 $x 2.0 }
foreach x {-1.56 1.56} { via1 $x 3.5 }
foreach x {-2.2 2.2} { via1 $x -3.0 }
track 2.0 -3.3 6.185
track 3.5 -1.72 6.185
via2 6.0 2.0
via2 6.0 3.5
track -3.0 -2.36 2.36

# dummies to the tap above the pair
foreach x {-3.75 -0.65 0.65 3.75} {
  rect metal1 [expr {$x - 0.155}] 6.0 [expr {$x + 0.155}] 7.0
  rect metal1 [expr {$x - 0.45}] 6.6 [expr {$x + 0.45}] 7.0
  rect metal1 [expr {$x - 0.155}] -6.21 [expr {$x + 0.155}] -5.91
  foreach column {-0.32 0.32} {
    via1 [expr {$x + $column}] 5.2
    via1 [expr {$x + $column}] 7.05
    rect metal2 [expr {$x + $column - 0.16}] 5.07 [expr {$x + $column + 0.16}] 7.18
  }
}

# inputs, with the unused top pads of the pair grown to the minimum metal area
foreach x {-2.52 -1.88 1.88 2.52} { rect metal1 [expr {$x - 0.155}] 5.91 [expr {$x + 0.155}] 6.21 }
foreach x {-1.88 1.88} {
  rect metal1 [expr {$x - 0.13}] -6.49 [expr {$x + 0.13}] -6.0
  via1 $x -6.33
}
track -6.33 -2.04 2.04
foreach x {-2.52 2.52} { rect metal1 [expr {$x - 0.1}] -7.15 [expr {$x + 0.1}] -6.0 }
rect metal1 -2.62 -7.15 2.62 -6.85

# cascode row
rect metal1 -2.205 -7.895 2.205 -7.665
foreach x {-1.58 0 1.58} { via1 $x -9.0 }
foreach x {-2.37 -0.79 0.79 2.37} { via1 $x -11.2 }
track -9.0 -1.74 1.74
track -11.2 -2.53 2.53
via2 0.4 -9.0
via2 0.4 -3.0
riser 0.4 -9.0 -3.0

# mirror row
rect metal1 -6.705 -13.095 6.705 -12.865
foreach x {-4.58 0 4.58} { via1 $x -13.755 }
track -13.755 -4.74 4.74
foreach x {-6.87 -2.29 2.29 6.87} { rect metal1 [expr {$x - 0.115}] -15.0 [expr {$x + 0.115}] -14.2 }
via2 1.2 -13.755
via2 1.2 -11.2
riser 1.2 -13.755 -11.2

# outputs up to the equaliser and the loads
via1 0.22 9.0
via1 -0.22 12.0
track 9.0 -3.185 3.185
track 12.0 -1.385 1.385
via1 0.22 16.0
via1 -0.22 17.2
foreach x {-5.54 -4.36 -2.59 -1.41} { via1 $x 16.0 }
foreach x {1.41 2.59 4.36 5.54} { via1 $x 17.2 }
track 17.2 -5.135 5.7

# OUTN runs on under the eqb riser, and a VDDA strip lies between it and the EQ line, so
# that EQ and eqb couple equally to both outputs (within 0.01 fF, extracted). An imbalance
# of 0.1 fF each doubled comparator_memory and comparator_recovery at ff_hot.
track 16.0 -7.1 5.135
track 15.25 -6.95 -2.1
foreach x {-6.13 -4.95 -3.77 -3.18} {
  rect metal1 [expr {$x - 0.13}] 15.0 [expr {$x + 0.13}] 15.41
  via1 $x 15.25
}
foreach x {-3.0 3.0} {
  via2 $x 2.0
  via2 $x 9.0
  via2 $x 16.0
  riser $x 2.0 16.0
}
foreach x {-1.2 1.2} {
  via2 $x 3.5
  via2 $x 12.0
  via2 $x 17.2
  riser $x 3.5 17.2
}

# load gates: diodes joined to their drains, cross-coupled gates over met3
foreach x {-2.0 2.0} {
  rect metal1 [expr {$x - 1.03}] 18.425 [expr {$x + 1.03}] 18.655
  foreach column {-0.59 0.59} {
    rect metal1 [expr {$x + $column - 0.115}] 18.2 [expr {$x + $column + 0.115}] 18.5
  }
}
foreach x {-4.95 4.95} {
  rect metal1 [expr {$x - 1.03}] 18.225 [expr {$x + 1.03}] 18.455
  rect metal1 [expr {$x - 0.145}] 18.4 [expr {$x + 0.145}] 18.5
  via1 $x 18.64
  rect metal2 [expr {$x - 0.15}] 18.5 [expr {$x + 0.15}] 19.3
  via2 $x 19.2
}
via2 -4.95 17.2
riser -4.95 17.2 19.2
via2 4.95 16.0
riser 4.95 16.0 19.2

# sources to the taps
foreach x {-6.13 -4.95 -3.77 -3.18 -2.0 -0.82 0.82 2.0 3.18 3.77 4.95 6.13} {
  rect metal1 [expr {$x - 0.115}] 15.0 [expr {$x + 0.115}] 15.7
}
rect metal1 -7.635 15.0 -7.405 16.0
rect metal1 -6.535 7.0 -6.305 10.0

# equaliser drive
via1 0 14.4
rect metal1 -0.145 14.1 0.145 14.4
track 14.4 -7.985 0.16
via1 -6.2 11.4
rect metal1 -6.345 11.2 -6.055 11.3
track 11.4 -7.985 -6.04
via1 -7.3 18.42
rect metal1 -7.445 18.2 -7.155 18.3
track 18.42 -7.985 -7.14
foreach y {11.4 14.4 18.42} { via2 -7.8 $y }
riser -7.8 11.4 18.42
via1 -5.98 10.1
track 10.1 -7.185 -5.82
via1 -7.08 16.6
track 16.6 -7.24 -6.815
via1 0 22.42
rect metal1 -0.145 22.2 0.145 22.3
track 22.42 -7.185 0.16
rect metal2 -7.185 21.9 -6.815 22.57
foreach y {10.1 16.6 22.1} { via2 -7.0 $y }
riser -7.0 10.1 22.1

# capacitor top plates
foreach sign {1 -1} {
  via3 6.0 [expr {$sign * 22.1}]
  via2 6.0 [expr {$sign * 21.45}]
  rect metal3 5.7 [expr {$sign * 21.15}] 6.3 [expr {$sign * 22.4}]
  rect metal4 5.7 [expr {$sign * 22.3}] 6.05 [expr {$sign * 24.2}]
}
riser 6.0 3.5 21.45
riser 6.0 -21.45 2.0

# bottom plates and the two taps on one VSSA riser
rect metal3 8.5 -30.8 8.9 30.8
foreach y {-30.8 30.8} {
  via3 8.7 $y
  rect metal4 7.6 [expr {$y - 0.3}] 9.0 [expr {$y + 0.3}]
}
foreach y {-15.05 7.05} {
  via1 8.7 $y
  rect metal2 8.515 [expr {$y - 0.13}] 8.885 [expr {$y + 0.55}]
  via2 8.7 [expr {$y + 0.55}]
}

pin INP metal1 0 -7.0
pin INN metal2 0 -6.33
pin OUTP metal2 0 3.5
pin OUTN metal2 0 2.0
pin EQ metal2 -5.0 14.4
pin VBN metal1 -5.0 -12.98
pin VBC metal1 -1.0 -7.78
pin VDDA metal1 -5.0 15.0
pin VSSA metal1 -5.0 -15.05

select top cell
drc check
drc catchup
puts "drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why [lrange $boxes 0 2]" }
gds write $::env(GDS)
quit -noprompt
