# Metal2 at 0.45, Metal3 at 0.3 and Metal4-Metal5 at 0.1 left 2193 router violations against
# 2438, but an antenna repair then routed again, 22.3 CPU minutes against 21.0 (flow bench,
# branch ci-flowcpu at ca70ddc)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal5 carries little, but with Metal4 on top the router left 938 violations after its
# second pass against 811, at 3.7 CPU minutes a pass against 3.3 (same branch)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
