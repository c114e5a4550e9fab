# The column's vertical tracks run short beside the met4 straps, and the platform's
# 20 % reserve left global routing congested there. 10 % overflowed by one track beside
# the clock pin once the half unit's controls were added, and 8 % routes clean.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.08

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
