* ---------------------------------------------------------------------------
* crila_core.sp   Wire loads of the core's schematic
* ---------------------------------------------------------------------------
* Instanced beside the schematic only, on its nets by their flattened names.
* An extracted layout brings its own.

.subckt crila_core_loads vss mixp mixn tiap tian dump outp outn

* signal path
cw_mixp mixp vss 20f
cw_mixn mixn vss 20f
cw_tiap tiap vss 30f
cw_tian tian vss 30f
cw_dump dump vss 30f

* Cf bottom plates, two 22.4 um units a side at 12.4 aF/um2 and 41 aF/um
cb_cfp  outn vss 20f
cb_cfn  outp vss 20f
.ends crila_core_loads
