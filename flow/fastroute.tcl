# ==============================================================================
# fastroute.tcl  global routing layers for rx_logic
# ==============================================================================
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# Most of the detailed router's shorts were on met1, which also holds the rails
# and the landing pad of every cell pin. Its global capacity is cut to 40% of
# the tracks, which moves horizontal routes up to met3. The placer's
# routability mode reads these capacities too, so a change here also moves
# the placement.
set_global_routing_layer_adjustment met1 0.6

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
