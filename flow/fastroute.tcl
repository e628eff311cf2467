set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# metal2 is kept for the pin vias, so that the long vertical runs go up to metal4
set_global_routing_layer_adjustment Metal2 0.8

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
