units microns
box 0 0 0 0
load topswitch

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
proc stub {channel net x y0} {
  global track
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
# Devices are laid left to right along their row. Like devices share 0.08 um of ring, unlike
# ones keep 0.1 um apart.
proc device {name kind w l rowname gate left right ring {turn 0}} {
  global rows rowx rowkind center
  lassign $rows($rowname) y below above flip
  set flip [expr {$flip ^ $turn}]
  box 0 0 0 0
  # The 2 um delay gates take a 0.5 um poly contact, not one along the whole gate.
  magic::gencell sky130::sky130_fd_pr__$kind $name \
    {*}[dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list w $w l $l nf 1 botc 0 viagl 100 \
      polycov [expr {min(100, 100 * 0.5 / $l)}]]]
  select cell $name
  if {$flip} {upsidedown}
  lassign [box values] x1 y1 x2 y2
  if {$rowkind($rowname) eq ""} {
    set gap 0
  } elseif {$rowkind($rowname) eq $kind} {
    set gap -0.08
  } else {
    set gap 0.1
  }
  set xleft [expr {$rowx($rowname) + $gap}]
  set x [expr {$xleft + ($x2 - $x1) / 2.0}]
  set rowx($rowname) [expr {$xleft + $x2 - $x1}]
  set rowkind($rowname) $kind
  set center($name) $x
  move to $xleft [expr {$y - ($y2 - $y1) / 2.0}]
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

proc start {rowname x} {
  global rowx rowkind
  set rowx($rowname) $x
  set rowkind($rowname) ""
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

# switches at the bottom, then the join and hold inverters, the gates, and the delay chain
# The delay stages and the gates that read them share mixed n and p rows, so sd1 and sd each
# stay on one short track with no trunk.
channel ports {VSSA VDDA VTH INP TOP}
row switches 1.92 ports gates3 0
channel gates3 {VSSA VDDA joinb hold holdb join}
row inverters 1.42 gates3 gates2 0
channel gates2 {VSSA holdb join jmid hmid VDDA}
row gates 1.42 gates2 gates1 0
channel gates1 {sd SAMPLE VSSA VDDA}
row second 1.34 gates1 late 0
channel late {sd1 VSSA VDDA}
row first 1.34 late top 0
channel top {SAMPLE}

# TOP to INP transmission gate at the TOP port, hold switch beside it
start switches 8.145
device xmhp pfet_01v8 0.84 0.15 switches holdb VTH INP VDDA
device xmhn nfet_01v8 0.42 0.15 switches hold VTH INP VSSA
device xmjn nfet_01v8 1 0.15 switches join INP TOP VSSA
device xmjp pfet_01v8 2 0.15 switches joinb INP TOP VDDA

start inverters 7.445
device xh6 nfet_01v8 0.42 0.15 inverters holdb VSSA hold VSSA
device xh5 pfet_01v8 0.84 0.15 inverters holdb VDDA hold VDDA
device xj5 pfet_01v8 0.84 0.15 inverters join VDDA joinb VDDA
device xj6 nfet_01v8 0.42 0.15 inverters join VSSA joinb VSSA

# the four gates on sd sit in the middle, under the second stage
start gates 2.5
device xh1 pfet_01v8 0.84 0.15 gates SAMPLE VDDA holdb VDDA
device xh3 nfet_01v8 0.84 0.15 gates SAMPLE holdb hmid VSSA
device xh4 nfet_01v8 0.84 0.15 gates sd hmid VSSA VSSA
device xh2 pfet_01v8 0.84 0.15 gates sd VDDA holdb VDDA
device xj2 pfet_01v8 1 0.15 gates sd jmid join VDDA
device xj4 nfet_01v8 0.42 0.15 gates sd join VSSA VSSA
device xj3 nfet_01v8 0.42 0.15 gates SAMPLE join VSSA VSSA
device xj1 pfet_01v8 1 0.15 gates SAMPLE jmid VDDA VDDA

# the two delay stages face each other across sd1, the second stage above the gates it drives
start second 6.85
device xd2n nfet_01v8 0.42 1.5 second sd1 VSSA sd VSSA
device xd2p pfet_01v8 0.84 1.5 second sd1 sd VDDA VDDA
start first 5.845
device xd1n nfet_01v8 0.42 1.5 first SAMPLE VSSA sd1 VSSA
device xd1p pfet_01v8 0.84 1.5 first SAMPLE sd1 VDDA VDDA

# supply trunks at the row ends, the join and hold trunks beside their inverters
# The first stage's supplies drop beside it, so no supply runs along sd1.
trunk 1.0 {ports:VSSA gates3:VSSA gates2:VSSA gates1:VSSA}
trunk 1.7 {ports:VDDA gates3:VDDA gates2:VDDA gates1:VDDA}
trunk [expr {$center(xd1n) - 1.8}] {gates1:VSSA late:VSSA}
trunk [expr {$center(xd1n) - 2.5}] {gates1:SAMPLE top:SAMPLE}
trunk [expr {$center(xd1p) + 1.8}] {gates1:VDDA late:VDDA}
trunk [expr {$center(xmhp) - 0.6}] {gates2:holdb gates3:holdb}
trunk [expr {$center(xj6) - 1.0}] {gates2:join gates3:join}

# ports, TOP and the preamplifier side at the switches' right end
set right [expr {$rowx(switches) + 0.1}]
foreach name {TOP INP VTH} {
  reach ports $name $right
}
foreach {channel name} {gates1 SAMPLE gates1 VDDA gates1 VSSA} {
  reach $channel $name 0
}
tracks

set index 1
foreach name {TOP INP VTH} {
  set y $track(ports,$name)
  pin $name metal2 [expr {$right - 0.3}] [expr {$y - 0.14}] $right [expr {$y + 0.14}] $index
  incr index
}
foreach {name channel} {SAMPLE gates1 VDDA gates1 VSSA gates1} {
  set y $track($channel,$name)
  pin $name metal2 0 [expr {$y - 0.14}] 0.3 [expr {$y + 0.14}] $index
  incr index
}

# inner nets named for probes
foreach {name channel} {sd gates1 join gates2 joinb gates3 holdb gates2 hold gates3 sd1 late} {
  lassign $span($channel,$name) x1 x2
  set y $track($channel,$name)
  pin $name metal2 $x1 [expr {$y - 0.14}] [expr {$x1 + 0.3}] [expr {$y + 0.14}]
}

select top cell
gds write $::env(GDS)
quit -noprompt
