# Global routing set-up for sg13g2

# Reserve most of Metal2 and Metal3 for pin access
# Each Metal1 pin lands on Metal2 through Via1 with a min-area patch that
# global routing does not count, so the vertical wires are pushed up to
# Metal4. With 30% on every layer, detailed routing began with 1400
# violations.
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
