# Global routing layers
# Metal2 carries the pin access of every cell, so the global router leaves it more
# room than the layers above, which lowers the detailed router's Metal2 violations.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
