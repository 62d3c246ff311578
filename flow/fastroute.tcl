# Global routing layers for dq_logic
#
# Every cell pin lands on M2 through V1, and M2 carries the kit's end-of-line keep-out. With the
# stock 25 % adjustment on every layer the global router laid nearly all horizontal wire on M2 and
# left M4 to M7 almost empty, and most of the detailed router's first-pass violations were
# end-of-line keep-out on M2. M2 is therefore derated to 30 % of its tracks, so that horizontal
# runs go up to M4 and M2 is left mostly to pin access.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.7
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
