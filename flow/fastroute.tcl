# Global routing capacity held back for the detailed router, most on the lower layers. The
# cells' pins sit on Metal1 and are reached through Metal2, where a uniform 30 % left the
# global router putting nine tenths of the wire on Metal2 and Metal3; the detailed router
# then met 5 030 violations in its first pass and took 50 CPU minutes (flow note, section
# Experiments). Holding back more of Metal2 and Metal3 moves wire up to Metal4 and Metal5.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4 0.4
set_global_routing_layer_adjustment Metal5 0.4
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
