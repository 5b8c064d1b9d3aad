# ============================================================================
# fastroute.tcl          Global routing layers and capacities
# ============================================================================
# The kit cells' own met1 and the rails leave far fewer met1 tracks than
# the global router counts, so met1 keeps about a third of its tracks and
# the detailed router meets fewer shorts there.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.65

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
