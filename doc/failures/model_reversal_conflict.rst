Both references flagged at the reversal
=======================================

The logic bench (Icarus, ideal model) flagged up and dn high together on 578 of 619
conversions, with every code right, once the model's dn requests went to the switches
through a vector that joined the delayed MSB request to dn[8:0]. That extra continuous
assignment put each dn a step behind its up within one time step. A plate that swaps
references at the reversal then showed its new up beside its old dn, and the switch
model flagged the zero-time overlap.

The plain requests now reach their switches directly, and only the MSB request goes
through the delay. The MSB plate never swaps references in one edge, and the bench
flags no conflict.
