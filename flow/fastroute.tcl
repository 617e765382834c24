# Every pin is reached through met1. With the stock 0.2 on every layer the detailed router began with
# 1,830 shorts and spacing faults, 797 of them on met1. Less met1 for the global routes brought that to
# about 900 to 1,100, and fewer routing passes.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.1

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
