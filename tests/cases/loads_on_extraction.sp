CRILA loads slip: wire loads beside a block that is simulated extracted
* Test input for tests/loads_paths.py, which must report it. The core is
* simulated from its extraction in the macro's configuration, so its
* schematic loads would count the wiring twice.
xcore vdda 0 ref inp_i inn_i drvp drvn outp outn gain2 gain1 gain0
+ vcm vcm_in ibn_ota bias_en cm_en crila_core
xcore_loads 0 xcore.xota.vctrl crila_ota_loads
.end
