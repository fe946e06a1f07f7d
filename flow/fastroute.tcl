# Global routing layers

# Hold back 30 % of every layer in place of the platform's 5 %, so that the detailed router
# finds room on the tracks above.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
