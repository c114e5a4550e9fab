units microns
box 0 0 0 0
load sampler

set pitch 0.5
set edge 0.35

proc rect {layer x1 y1 x2 y2} {
  box $x1 $y1 $x2 $y2
  paint $layer
}

# rows and channels, bottom up
proc channel {name nets} {
  global cursor pitch edge track
  set k 0
  foreach net $nets {
    set track($name,$net) [expr {$cursor + $edge + $k * $pitch}]
    incr k
  }
  set cursor [expr {$cursor + 2 * $edge + ($k - 1) * $pitch}]
}

proc row {name half below above flip {margin 0}} {
  global cursor rows
  set y [expr {$cursor + $margin + $half}]
  set rows($name) [list $y $below $above $flip]
  set cursor [expr {$y + $half + $margin}]
}

proc reach {channel net x} {
  global span
  if {[info exists span($channel,$net)]} {
    lassign $span($channel,$net) x1 x2
    set span($channel,$net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
  } else {
    set span($channel,$net) [list $x $x]
  }
}

# m1 stub from inside a device to its net's track, via1 on the track
# a net with no track in the channel is wired by hand
proc stub {channel net x y0} {
  global track
  if {![info exists track($channel,$net)]} {
    return
  }
  set y $track($channel,$net)
  if {$y > $y0} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + 0.16}]
  } else {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y0
  }
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  reach $channel $net [expr {$x - 0.16}]
  reach $channel $net [expr {$x + 0.16}]
}

# one transistor in its own guard ring, gate out on one side and the rest on the other
proc device {name kind w l x rowname gate left right ring} {
  global rows
  lassign $rows($rowname) y below above flip
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$kind $name \
    {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list w $w l $l nf 1 botc 0 viagl 100]]
  select cell $name
  if {$flip} {upsidedown}
  lassign [box values] x1 y1 x2 y2
  move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
  select clear
  if {$flip} {
    set gatechannel $below
    set otherchannel $above
    set gatey [expr {$y - $w / 2.0 - 0.1}]
  } else {
    set gatechannel $above
    set otherchannel $below
    set gatey [expr {$y + $w / 2.0 + 0.1}]
  }
  set offset [expr {$l / 2.0 + 0.145}]
  stub $gatechannel $gate $x $gatey
  stub $otherchannel $left [expr {$x - $offset}] $y
  stub $otherchannel $right [expr {$x + $offset}] $y
  stub $otherchannel $ring [expr {$x - $l / 2.0 - 0.79}] $y
}

# m3 trunk over the tracks it joins
proc trunk {x keys {ends {}}} {
  global track
  set ys $ends
  foreach key $keys {
    lassign [split $key :] channel name
    set y $track($channel,$name)
    lappend ys $y
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    reach $channel $name [expr {$x - 0.2}]
    reach $channel $name [expr {$x + 0.2}]
  }
  set bottom [tcl::mathfunc::min {*}$ys]
  set top [tcl::mathfunc::max {*}$ys]
  rect metal3 [expr {$x - 0.165}] [expr {$bottom - 0.165}] [expr {$x + 0.165}] [expr {$top + 0.165}]
}

proc tracks {} {
  global span track
  foreach key [array names span] {
    lassign $span($key) x1 x2
    set y $track($key)
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
  }
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
  box $x1 $y1 $x2 $y2
  label $name c $layer
  if {$index > 0} {
    port make $index
  }
}

set cursor 0.0

# gate logic away from TOP
channel gates1 {SAMPLE samplem samplel release sampleb}
row logicn 1.92 gates1 outputs 1
# mid and boost swing hardest and float at times, so grounded tracks run beside them
channel outputs {VSSA relmid capb VSSA2 mid VSSA3 sampleb samplem samplel release pgate capt boost VDDA}
row logicp 1.92 outputs gates2 0
channel gates2 {SAMPLE samplem samplel VSSA4 boost VSSA5 pgate sampleb SAMPLE_}
row switches 2.92 gates2 signal 1
channel signal {VSSA VDDA VCM TOPL VIN capb mid VSSA6 boost VSSA7 pgate}
# the boosted devices sit 1.43 um inside the n-well ring over the deep n-well
row boosted 1.67 signal boostgates 0 1.43
channel boostgates {sampleb boost VDDA}

# inverter and delay pairs share x so their outputs meet on one track
device xminvn nfet_01v8 1 0.15 1.055 logicn SAMPLE VSSA sampleb VSSA
device xmdly1n nfet_01v8 0.42 1 3.59 logicn SAMPLE VSSA samplem VSSA
device xmdly2n nfet_01v8 0.42 1 6.55 logicn samplem VSSA samplel VSSA
device xmrelna nfet_01v8 1 0.15 9.085 logicn SAMPLE relmid release VSSA
device xmrelnb nfet_01v8 1 0.15 11.195 logicn samplel VSSA relmid VSSA
device xmpgon nfet_01v8 0.42 0.15 13.305 logicn SAMPLE capb pgate VSSA
device xmbot nfet_01v8 2 0.15 15.415 logicn release VSSA capb VSSA
device xmoff nfet_01v8 0.42 0.15 17.525 logicn sampleb VSSA mid VSSA

device xminvp pfet_01v8 2 0.15 1.055 logicp SAMPLE VDDA sampleb VDDA
device xmdly1p pfet_01v8 0.42 1 3.59 logicp SAMPLE VDDA samplem VDDA
device xmdly2p pfet_01v8 0.42 1 6.55 logicp samplem VDDA samplel VDDA
device xmrelpa pfet_01v8 1 0.15 9.085 logicp SAMPLE VDDA release VDDA
device xmrelpb pfet_01v8 1 0.15 11.195 logicp samplel VDDA release VDDA
device xmpgoff pfet_01v8 0.42 0.15 13.305 logicp samplel VDDA pgate VDDA
# the capacitor's own n-well, 1.27 um clear of the VDDA well
device xmchg pfet_01v8 1 0.15 16.685 logicp boost VDDA capt capt
device xmtop pfet_01v8 0.42 0.15 18.795 logicp pgate capt boost capt

# TOPL pair, 8 um as two 4 um devices
device xmlpa pfet_01v8 4 0.15 3.165 switches sampleb TOPL VCM VDDA
device xmlpb pfet_01v8 4 0.15 5.275 switches sampleb TOPL VCM VDDA
device xmlna nfet_01v8 4 0.15 7.385 switches SAMPLE_ TOPL VCM VSSA
device xmlnb nfet_01v8 4 0.15 9.495 switches SAMPLE_ TOPL VCM VSSA

# the TOP pmos sits in the ring's n-well beside the TOP nmos, so TOP is one short metal2 strap
# with no track
set topp 1.7
set topn 4.485
device xmtp pfet_01v8 0.42 0.15 $topp boosted sampleb VIN TOP VDDA
device xmtn nfet_01v8 1.5 0.15 $topn boosted boost TOP VIN capb
device xmin nfet_01v8 1 0.15 6.595 boosted boost VIN capb capb
device xmpg nfet_01v8 0.42 0.15 8.705 boosted boost pgate capb capb
device xmcas nfet_01v8 1 0.15 10.815 boosted VDDA boost mid capb

# isolated p-well on capb over deep n-well, n-well ring on VDDA
# The ring's n-well runs on into the switch pmos well below it, so no other n-well comes within
# 4.5 um of the deep n-well. Its left side is 3.43 um wide and holds the TOP pmos.
lassign $rows(boosted) yb
set inner [list 3.43 [expr {$yb - 1.67}] 11.87 [expr {$yb + 1.67}]]
lassign $inner ix1 iy1 ix2 iy2
rect dnwell [expr {$ix1 - 3.03}] [expr {$iy1 - 1.03}] [expr {$ix2 + 1.03}] [expr {$iy2 + 1.03}]
rect pwell $ix1 $iy1 $ix2 $iy2
set ox1 [expr {$ix1 - 3.43}]
set oy1 [expr {$iy1 - 1.43}]
set ox2 [expr {$ix2 + 1.43}]
set oy2 [expr {$iy2 + 1.43}]
rect nwell $ox1 $oy1 $ix1 $oy2
rect nwell $ix2 $oy1 $ox2 $oy2
rect nwell $ix1 $oy1 $ix2 $iy1
rect nwell $ix1 $iy2 $ix2 $oy2
lassign $rows(switches) ys
rect nwell 0 $ys 6.33 $oy1
set tapx [expr {$ix2 + 0.7}]
rect nsubdiff [expr {$tapx - 0.2}] [expr {$yb - 1.0}] [expr {$tapx + 0.2}] [expr {$yb + 1.0}]
rect nsubdiffcont [expr {$tapx - 0.085}] [expr {$yb - 0.9}] [expr {$tapx + 0.085}] [expr {$yb + 0.9}]
rect locali [expr {$tapx - 0.085}] [expr {$yb - 0.98}] [expr {$tapx + 0.085}] [expr {$yb + 0.98}]
rect viali [expr {$tapx - 0.085}] [expr {$yb - 0.5}] [expr {$tapx + 0.085}] [expr {$yb + 0.5}]
rect metal1 [expr {$tapx - 0.13}] [expr {$yb - 0.56}] [expr {$tapx + 0.13}] [expr {$yb + 0.56}]
stub signal VDDA $tapx $yb

# TOP strap between the facing drains, the port on it
# The strap sits 0.12 um low to keep its via clear of the pmos gate contact.
set topy [expr {$yb - 0.12}]
set topx1 [expr {$topp + 0.22 - 0.18}]
set topx2 [expr {$topn - 0.22 + 0.18}]
foreach x [list [expr {$topp + 0.22}] [expr {$topn - 0.22}]] {
  rect metal1 [expr {$x - 0.13}] [expr {$topy - 0.16}] [expr {$x + 0.13}] [expr {$topy + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$topy - 0.13}] [expr {$x + 0.13}] [expr {$topy + 0.13}]
}
rect metal2 $topx1 [expr {$topy - 0.14}] $topx2 [expr {$topy + 0.14}]

# boost capacitor beside the boosted devices
# Both plates leave on metal4 and drop to metal3 1.34 um below the capacitor, the clearance that
# unrelated metal3 needs from it. The capacitor overlaps the outer edge of the ring's n-well by
# 0.25 um to keep the block inside the 20 um column.
set capx 16.48
box [expr {$capx - 3.43}] [expr {$yb - 2.7}] [expr {$capx - 3.43}] [expr {$yb - 2.7}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcboost \
  {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5 l 5}]
select cell xcboost
lassign [box values] x1 y1 x2 y2
move to [expr {$capx - 3.43}] [expr {$yb - ($y2 - $y1) / 2.0}]
select clear
set dropy [expr {$yb - 2.5 - 1.34 - 0.35}]
set captx 14.03
set capbx [expr {$capx + 3.17}]
rect metal4 [expr {$captx - 0.2}] [expr {$dropy - 0.2}] [expr {$captx + 0.2}] [expr {$yb - 2.0}]
rect metal4 [expr {$capbx - 0.2}] [expr {$dropy - 0.2}] [expr {$capbx + 0.2}] [expr {$yb - 2.4}]
foreach x [list $captx $capbx] {
  rect metal3 [expr {$x - 0.2}] [expr {$dropy - 0.2}] [expr {$x + 0.2}] [expr {$dropy + 0.2}]
  rect via3 [expr {$x - 0.16}] [expr {$dropy - 0.16}] [expr {$x + 0.16}] [expr {$dropy + 0.16}]
}

# trunks
trunk 1.0 {outputs:VSSA signal:VSSA}
trunk 0.3 {gates2:sampleb boostgates:sampleb}
trunk 1.7 {gates1:SAMPLE gates2:SAMPLE gates2:SAMPLE_}
trunk 2.4 {gates1:sampleb outputs:sampleb gates2:sampleb}
trunk 3.1 {gates1:samplem outputs:samplem gates2:samplem}
trunk 3.8 {gates1:samplel outputs:samplel gates2:samplel}
trunk 4.5 {gates1:release outputs:release}
trunk 7.2 {outputs:pgate gates2:pgate signal:pgate}
trunk 7.9 {outputs:VSSA outputs:VSSA2 outputs:VSSA3 gates2:VSSA4 gates2:VSSA5 signal:VSSA6 signal:VSSA7}
trunk 8.6 {outputs:mid signal:mid}
trunk 9.3 {outputs:VDDA signal:VDDA boostgates:VDDA}
trunk 10.0 {outputs:boost gates2:boost signal:boost boostgates:boost}
trunk $captx {outputs:capt} [list $dropy]
trunk $capbx {outputs:capb signal:capb} [list $dropy]

# grounded tracks beside the boosted gate, mid and pgate
foreach {channel name x} {outputs VSSA2 17.95 outputs VSSA3 17.95 gates2 VSSA4 16.9 gates2 VSSA5 16.9 signal VSSA6 11.3 signal VSSA7 11.3} {
  reach $channel $name $x
}

# ports on the left edge
foreach {channel name} {signal VIN signal TOPL signal VCM gates1 SAMPLE outputs VDDA outputs VSSA} {
  reach $channel $name 0
}
tracks

set index 1
foreach {name channel} {VIN signal VCM signal TOP {} TOPL signal SAMPLE gates1 VDDA outputs VSSA outputs} {
  if {$name eq "TOP"} {
    pin TOP metal2 $topx1 [expr {$topy - 0.14}] $topx2 [expr {$topy + 0.14}] $index
  } else {
    set y $track($channel,$name)
    pin $name metal2 0 [expr {$y - 0.14}] 0.3 [expr {$y + 0.14}] $index
  }
  incr index
}

# inner nets named for probes
foreach {name x} {sampleb 2.4 samplem 3.1 samplel 3.8 release 4.5 pgate 7.2 mid 8.6 boost 10.0} {
  set y $track(outputs,$name)
  pin $name metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
foreach {name x} [list capt $captx capb $capbx] {
  pin $name metal3 [expr {$x - 0.165}] [expr {$dropy - 0.165}] [expr {$x + 0.165}] [expr {$dropy + 0.165}]
}

select top cell
gds write $::env(GDS)
quit -noprompt
