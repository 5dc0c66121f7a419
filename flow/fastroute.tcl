# Global-route capacities for hf_ctrl (sky130hd's own file with met1 set apart). The cells' li1
# pins reach the routes through met1, and the 25 % run's detailed route drew 70 mm of met1 where
# the global route had counted it 26 % full; met1 at 0.5 keeps half of it for pin access (first
# pass 1,473 violations against 2,353 with the padding in config.mk).
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
