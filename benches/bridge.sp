bridge: the bridge count through the test entry, with a static charge measurement of the same DAC

* BRIDGE COUNT
* Index 1100. The static window floats a with the x-vg node, as the count does, and
* steps b3 from vref to ground, so its charge reaches x through the bridge.
vmi3 mi3 0 {vdd}
vmi2 mi2 0 {vdd}
vmi1 mi1 0 0
vmi0 mi0 0 0
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bridge_static.vvp"]
.include selftest.inc
.end
