* CONTROLLER IN D_COSIM
* The deck defines the model ctrl (the compiled controller) and the nodes clk, rst_s,
* cal, treq and mi3 to mi0. Every output comes back as a node of the same name.
ain [clk rst_s cal treq mi3 mi2 mi1 mi0 cmp mod]
+ [d_clk d_rst d_cal d_treq d_mi3 d_mi2 d_mi1 d_mi0 d_cmp d_mod] to_digital
actl [d_clk d_rst d_cal d_treq d_mi3 d_mi2 d_mi1 d_mi0 d_cmp d_mod]
+ [d_do11 d_do10 d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0
+  d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_valid d_ready d_err d_tdone d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_track d_rx d_ra d_sx d_sa d_sp d_ota d_p2 d_irst d_mstb d_cstb d_flip
+  d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0
+  d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] null ctrl
aout [d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_valid d_ready d_err d_tdone d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_track d_rx d_ra d_sx d_sa d_sp d_ota d_p2 d_irst d_mstb d_cstb d_flip
+  d_ca10 d_ca9 d_ca8 d_ca7 d_ca6 d_ca5 d_ca4 d_ca3 d_ca2 d_ca1 d_ca0
+  d_cb10 d_cb9 d_cb8 d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+  valid ready err tdone n6 n5 n4 n3 n2 n1 n0
+  track rx ra sx sa sp ota p2 irst mstb cstb flip
+  ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* OPERATING POINT
* The controller holds flip low through reset, so the core's C_f flip drive starts
* there. Without this guess no operating point was found at ss_cold.
.nodeset v(xcore.xpg.f1)=0 v(xcore.xpg.f2)=0 v(xcore.xpg.fln)=0 v(xcore.xpg.stb)=0 v(xcore.xpg.fl)=0
