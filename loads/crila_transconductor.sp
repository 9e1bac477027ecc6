* ---------------------------------------------------------------------------
* crila_transconductor.sp   Wire loads and deep n-well junctions
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own wiring, and Magic's sky130 extraction
* makes no device of the deep n-well junctions.

.subckt crila_transconductor_loads vss
+ gate_p mid_p vcas_p lift_p shift_p cascode_p hold_p hold_cut_p source_p drain_p
+ gate_n mid_n vcas_n lift_n shift_n cascode_n hold_n hold_cut_n source_n drain_n
+ vbn en_b vcp
+ cascode_q_p hold_q_p hold_cut_q_p cascode_q_n hold_q_n hold_cut_q_n vcm_q en_q_b

* ---------------------------------------------------------------------------
* Deep n-well junctions
* ---------------------------------------------------------------------------
* Each deep n-well is tied to the p-well it holds, so only the deep n-well
* to substrate junction remains. With the deep n-well at vdda the p-well
* junction would need the kit's pw2dn model, whose few pOhm of series
* resistance make the matrix singular at a p-well node that is not driven
* stiffly. Each deep n-well spans the diffusion, 1 um of p-well and 1.5 um of
* n-well ring on every side.
xddn_source_p  vss source_p  sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9                               $ under the four 16/3 fingers of M1
xddn_cascode_p vss cascode_p sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9                               $ under the four 16/3 fingers of M5
xddn_shift_p   vss shift_p   sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=180.2 perim=59.2                               $ under the one 16/3 finger of xmr
xddn_cascode_q_p vss cascode_q_p sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9                               $ under the four 16/3 fingers of the Q M5
xddn_source_n  vss source_n  sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9
xddn_cascode_n vss cascode_n sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9
xddn_shift_n   vss shift_n   sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=180.2 perim=59.2
xddn_cascode_q_n vss cascode_q_n sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=387.5 perim=78.9

* ---------------------------------------------------------------------------
* Wires
* ---------------------------------------------------------------------------
cw_gate_p     gate_p     vss 10f
cw_mid_p      mid_p      vss 5f
cw_vcas_p     vcas_p     vss 5f
cw_lift_p     lift_p     vss 5f
cw_shift_p    shift_p    vss 5f
cw_cascode_p  cascode_p  vss 5f
cw_hold_p     hold_p     vss 5f
cw_hold_cut_p hold_cut_p vss 5f
cw_source_p   source_p   vss 10f
cw_drain_p    drain_p    vss 10f
cw_gate_n     gate_n     vss 10f
cw_mid_n      mid_n      vss 5f
cw_vcas_n     vcas_n     vss 5f
cw_lift_n     lift_n     vss 5f
cw_shift_n    shift_n    vss 5f
cw_cascode_n  cascode_n  vss 5f
cw_hold_n     hold_n     vss 5f
cw_hold_cut_n hold_cut_n vss 5f
cw_source_n   source_n   vss 10f
cw_drain_n    drain_n    vss 10f
cw_vbn        vbn        vss 20f
cw_en_b       en_b       vss 10f
cw_vcp        vcp        vss 20f
cw_cascode_q_p  cascode_q_p  vss 5f
cw_hold_q_p     hold_q_p     vss 5f
cw_hold_cut_q_p hold_cut_q_p vss 5f
cw_cascode_q_n  cascode_q_n  vss 5f
cw_hold_q_n     hold_q_n     vss 5f
cw_hold_cut_q_n hold_cut_q_n vss 5f
cw_vcm_q        vcm_q        vss 20f
cw_en_q_b       en_q_b       vss 10f
.ends crila_transconductor_loads
