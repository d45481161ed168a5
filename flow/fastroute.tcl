# Global routing set-up for sg13g2

# Keep most of Metal2 and Metal3 free for pin access
# Every Metal1 pin lands on a Metal2 track through Via1 with a min-area
# patch, which global routing does not count. Left at 30% on every layer,
# Metal2 carried half the wire and detailed routing began with 1400 Metal2
# spacing and short violations, so vertical wires are pushed to Metal4.
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
