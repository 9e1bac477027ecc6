* ---------------------------------------------------------------------------
* crila_divider.sp   Wire loads of the divider's schematic
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own.

.subckt crila_divider_loads vss in n1 n0 t0 tap2 tap1 tap0
+ b2 b2_n b1 b1_n b0 b0_n

* ladder
cw_in   in   vss 20f
cw_n1   n1   vss 5f
cw_n0   n0   vss 5f
cw_t0   t0   vss 5f
cw_tap2 tap2 vss 5f
cw_tap1 tap1 vss 5f
cw_tap0 tap0 vss 5f

* gate drivers
cw_b2   b2   vss 10f
cw_b2_n b2_n vss 5f
cw_b1   b1   vss 10f
cw_b1_n b1_n vss 5f
cw_b0   b0   vss 10f
cw_b0_n b0_n vss 5f
.ends crila_divider_loads
