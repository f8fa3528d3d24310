# Global routing takes Metal2 at 0.9, so that it carries little beyond the pins' Via1 landings and the
# long vertical runs go to Metal4. Placement keeps the floorplan's 0.3 on every layer.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
