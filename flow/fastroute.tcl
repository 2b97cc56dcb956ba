# Global routing layers of the hilock logic

# Hold the router off met1 and met2
# The kit's cells take much of met1 and met2 for their own pins and pin access, which the global router does not
# see, so at the platform's 0.2 on every layer the detailed router began with thousands of met1 shorts.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
