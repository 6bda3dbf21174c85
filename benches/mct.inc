* MCT 5 (index 0101), precharge code b9 and step code b8 to b4, b3 at its track code
vmi3 mi3 0 0
vmi2 mi2 0 {vdd}
vmi1 mi1 0 0
vmi0 mi0 0 {vdd}
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mct_static.vvp"]
.include selftest.inc
