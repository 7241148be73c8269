# global routing layers
# Take more of Metal2 and Metal3 away from the global router than of Metal4
# and Metal5. Metal2 also carries every pin access, and with one adjustment
# of 0.3 on all layers the detailed router spent 14 minutes on shorts there.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
