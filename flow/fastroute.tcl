# GLOBAL ROUTING CAPACITY
# M2 carries the cell pins' end-of-line rules, which set most of detailed routing's first-pass
# violations, so global routing leaves more of it free than of the layers above.
set_global_routing_layer_adjustment M2 0.7
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
