Compact reference switch driver without a delay element
=======================================================

The first compact drivers dropped the delay chains and took each path's clearance
straight from the other paths' gate nodes, in series stacks with a single pull-up. In
the refsw bench (schematic) they broke before make by as little as 0.03 ns at ff_hot.
A series device turns on once its gate passes a threshold voltage from the off side,
which is well before the bench counts the other path as off at half supply, and the
new gate then crossed half supply within 40 to 80 ps. Weakening the VREFP pull-down
to stretch that edge raised the gap by only 0.05 ns while the moves onto VREFP settled
0.25 ns later at ss_cold, because the whole edge slowed, not just its first half.

A VCM gate driven straight from a stack of three small pfets gave enough gap, but the
40 um nfet's gate then rose so slowly that a plate took 17.8 to 18.1 ns to return from
VREFP to VCM at ss_cold, against 16.9 ns before.

Each turn-on now waits for a node that follows the other paths' real gates through one
slow stage. The VREFP gate waits for a nor of mgate and ngate with a long pull-up, the
VCM pfet's gate waits for a slow copy of ngate, and the VREFN gate has a slow pull-up of
its own. The VCM request is drawn from pgate and the VREFN stack ends on mgate, so
neither can start before the other gate has moved. The turn-off edges stay fast, and a
long channel on the VCM request keeps the return from VREFP as it was. The least gap is now
0.319 ns at ff_hot.

Lengthening the ngate inverter's pulldown to delay the return from VREFN did not work,
because its gate load slowed the VREFN turn-on instead, and the moves onto VREFN settled
in 2.3 ns at ff_hot against 2.2 ns before.
