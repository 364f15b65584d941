# Global routing layers
# The global router takes 70% of Metal2's tracks as blocked, because the detailed
# router needs Metal2 for the pin access of every cell. This lowers its Metal2
# violations and the passes it needs to clear them.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
