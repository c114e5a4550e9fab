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

proc pin {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}

set nfet sky130_fd_pr__nfet_01v8
device gate_switch $nfet {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device reference_cascode $nfet {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
device reference_mirror $nfet {w 1 l 2 nf 1 guard 0 topc 1 botc 0}
device decoupling sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}

load bias

# reference branch between its gate switches
place gate_switch 1.0 0.655
place reference_cascode 3.0 2.155
place reference_mirror 6.0 0.655
place gate_switch 9.0 0.655

# substrate tap
rect psd 0.0 -2.85 9.9 -2.35
rect psc 0.2 -2.685 9.7 -2.515
rect li 0.12 -2.685 9.78 -2.515
rect mcon 0.3 -2.685 9.6 -2.515
rect metal1 0.0 -2.75 9.9 -2.45

# IBIAS and mid
rect metal1 0.665 -0.76 0.895 0.01
rect metal1 2.49 -0.76 2.72 0.01
via1 0.78 -0.6
via1 2.605 -0.6
rect metal2 0.62 -0.75 2.765 -0.45
rect metal1 3.28 -0.76 3.51 0.01
rect metal1 4.74 -0.76 4.97 0.01
via1 3.395 -0.6
via1 4.855 -0.6
rect metal2 3.235 -0.75 5.015 -0.45

# VBN: switch, mirror gate, cascode switch
rect metal1 1.105 -1.36 1.335 0.01
rect metal1 5.9 -1.36 6.1 1.2
rect metal1 8.665 -1.36 8.895 0.01
via1 1.22 -1.2
via1 6.0 -1.2
via1 8.78 -1.2
via1 11.0 -1.2
rect metal2 1.06 -1.35 11.16 -1.05

# VBC: cascode gate and switch
rect metal1 2.9 -1.96 3.1 4.2
rect metal1 9.105 -1.96 9.335 0.01
via1 3.0 -1.8
via1 9.22 -1.8
via1 12.0 -1.8
rect metal2 2.84 -1.95 12.16 -1.65

# VDDA on the switch gates
rect metal1 0.9 1.3 1.1 2.16
rect metal1 8.9 1.3 9.1 2.16
via1 1.0 2.0
via1 9.0 2.0
rect metal2 0.84 1.85 9.16 2.15

# VSSA from the mirror source
rect metal1 7.03 -2.75 7.26 0.01

# decoupling, bottom plates joined on met3
place decoupling 3.5 8.9
place decoupling 11.0 8.9
rect metal3 6.9 6.2 7.6 11.6
rect metal1 7.12 0.9 7.4 6.66
via1 7.26 6.5
rect metal2 7.07 6.3 7.45 7.2
via2 7.26 7.0

# top plates down to the gate lines
rect metal1 10.9 -1.36 11.1 4.46
via1 11.0 4.3
rect metal2 3.815 4.15 11.16 4.45
via2 4.0 4.3
rect metal3 3.7 4.0 4.3 5.0
via3 4.0 4.7
rect metal4 3.7 4.4 4.3 6.8
rect metal1 11.9 -1.96 12.1 4.46
via1 12.0 4.3
rect metal2 11.84 4.15 12.79 4.45
via2 12.6 4.3
rect metal3 12.3 4.0 12.9 5.0
via3 12.6 4.7
rect metal4 12.3 4.4 12.9 6.8

pin IBIAS metal2 1.7 -0.6
pin VBN metal2 2.0 -1.2
pin VBC metal2 6.0 -1.8
pin VDDA metal2 5.0 2.0
pin VSSA metal1 5.0 -2.6

select top cell
drc check
drc catchup
puts "drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why [lrange $boxes 0 1]" }
gds write $::env(GDS)
quit -noprompt
