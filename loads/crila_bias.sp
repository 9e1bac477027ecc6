* ---------------------------------------------------------------------------
* crila_bias.sp   Wire loads and well junctions of the bias block
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own wiring, but Magic makes no device of an
* n-well to substrate junction, so the extraction lacks both well diodes.

.subckt crila_bias_loads vss vdda bias_en_b bias_on vbn vbp nr st st_a
+ vcm_top vcm_a vcm_b vcm_bot vin_top vin_bot
+ keep_mid keep_up keep_down keep_ref keep_top keep_bottom

* wires
* Each net's total capacitance in the extraction of the drawn block, lumped
* to vss.
cw_bias_en_b   bias_en_b   vss 150f
cw_bias_on     bias_on     vss 139f
cw_vbn         vbn         vss 165f
cw_vbp         vbp         vss 169f
cw_nr          nr          vss 27f
cw_st          st          vss 96f
cw_st_a        st_a        vss 1f
cw_vcm_top     vcm_top     vss 96f
cw_vcm_a       vcm_a       vss 5f
cw_vcm_b       vcm_b       vss 4f
cw_vcm_bot     vcm_bot     vss 108f
cw_vin_top     vin_top     vss 113f
cw_vin_bot     vin_bot     vss 108f
* The series units of the keeper share their diffusions, so the nodes between
* them carry no wire load. keep_mid holds the gate straps of five string rows.
cw_keep_mid    keep_mid    vss 523f
cw_keep_up     keep_up     vss 159f
cw_keep_down   keep_down   vss 94f
cw_keep_ref    keep_ref    vss 162f
cw_keep_top    keep_top    vss 10f
cw_keep_bottom keep_bottom vss 13f

* n-well junctions
* Areas and perimeters of the drawn wells. The lower half of the keeper
* string sits in a well of its own at keep_mid.
xdwell_mid vss keep_mid sky130_fd_pr__model__parasitic__diode_pd2nw
+ area=784.9 perim=497.0                                            $ lower half of the string
xdwell_top vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw
+ area=3158.8 perim=724.8                                           $ strings' well and the PMOS row's
.ends crila_bias_loads
