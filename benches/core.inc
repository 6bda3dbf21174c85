* CONVERTER CORE
* Driven by the controller's nodes of benches/ctrl.inc.
xvcm vdd vcm 0 vcm_gen
xcore vin vref vcm track rx ra sx sa sp ota p2 irst mstb cstb flip
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ cmp mod vdd 0 thusar_core
.include ../cells/thusar_core.spice
