* ---------------------------------------------------------------------------
* crila_mixer.sp   Wire loads of the mixer's schematic
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own.

.subckt crila_mixer_loads vss ref_b phi phi_n inp_i inn_i
cw_ref_b ref_b vss 5f
cw_phi   phi   vss 20f
cw_phi_n phi_n vss 20f
cw_inp_i inp_i vss 10f
cw_inn_i inn_i vss 10f
.ends crila_mixer_loads
