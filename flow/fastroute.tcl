# Global routing layers

set routing_layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Reserve 30 % of every layer's capacity. With the platform's 5 % the guides are too crowded for
# the detailed router, which has been seen to take about three times as long on this kit.
set_global_routing_layer_adjustment $routing_layers 0.3
set_routing_layers -signal $routing_layers
