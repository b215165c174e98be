# Global routing layers

# The kit takes a fifth off every layer, which left met1 and met2 at 52 and 55% use and met3 and
# met4 at 10 and 16%, and the detailed router's first pass ended in thousands of met1 shorts. We
# keep most of met1 and half of met2 away from global routing so that wires climb to met3 and met4
# and met1 stays free for pin access.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3 0.1
set_global_routing_layer_adjustment met4 0.1
set_global_routing_layer_adjustment met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
