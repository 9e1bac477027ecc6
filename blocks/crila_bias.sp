* ---------------------------------------------------------------------------
* crila_bias.sp   Beta-multiplier bias, vcm references and keeper
* ---------------------------------------------------------------------------
.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota

* ---------------------------------------------------------------------------
* Enable buffers
* ---------------------------------------------------------------------------
* Every switch gate is driven from bias_en_b or bias_on rather than the pin, so
* the top and bottom switches of the vcm_in divider open within a nanosecond of
* each other. On a slow pin edge the bottom switch would open first and pull
* vcm_in well above VDD/2 just as the keeper takes over.
xinvp bias_en_b bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ about 100 fF of switch gates
xinvn bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ long enough to keep leakage low
xbufp bias_on bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ as xinvp
xbufn bias_on bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xinvn

* ---------------------------------------------------------------------------
* Beta-multiplier core
* ---------------------------------------------------------------------------
* diode
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, LVT and wide, Vgs 0.55 V at ss
* four units, K = 4
xm2a vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2b vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2c vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2d vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xrs nr vss vss sky130_fd_pr__res_high_po w=1 l=40                   $ 13 kOhm, sets 5 uA at tt
* mirror
xm3 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ LVT and wide, Vsg 0.81 V at ss
xm4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ matched to xm3

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
xsp1 st_a bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ weak pull-up, two in series
xsp2 st bias_en_b st_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ weak pull-up, two in series
xsn st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                   $ overrides the pull-up once vbn is up
xsk vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ pulls the PMOS gates down from the zero state
xso st bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ holds the kick off in power-down

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
xcp vbp bias_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ PMOS gates to vdda
xcn vbn bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ NMOS gates to vss

* ---------------------------------------------------------------------------
* Current outputs
* ---------------------------------------------------------------------------
xogm ibn_gm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, 1:1 with xm1
xoota ibn_ota vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, 1:1 with xm1

* ---------------------------------------------------------------------------
* vcm divider
* ---------------------------------------------------------------------------
* A switch at each end with about the same on-resistance keeps the ratio at
* one half. LVT switches would leak hundreds of nA at ff and 105 C.
xvs vcm_top bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                 $ about 1.4 kOhm at ss
xv1 vcm_top vcm_a vss sky130_fd_pr__res_high_po w=0.69 l=211        $ 100 kOhm unit
xv2 vcm_a vcm vss sky130_fd_pr__res_high_po w=0.69 l=211            $ 100 kOhm unit
xv3 vcm vcm_b vss sky130_fd_pr__res_high_po w=0.69 l=211            $ 100 kOhm unit
xv4 vcm_b vcm_bot vss sky130_fd_pr__res_high_po w=0.69 l=211        $ 100 kOhm unit
xvn vcm_bot bias_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ on-resistance of xvs
xvd vcm bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ holds vcm at vss in power-down

* ---------------------------------------------------------------------------
* vcm_in divider
* ---------------------------------------------------------------------------
xis vin_top bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                 $ as xvs
xi1 vin_top vcm_in vss sky130_fd_pr__res_high_po w=0.69 l=211       $ 100 kOhm unit
xi2 vcm_in vin_bot vss sky130_fd_pr__res_high_po w=0.69 l=211       $ 100 kOhm unit
xin vin_bot bias_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ as xvn, frees vcm_in for the keeper

* ---------------------------------------------------------------------------
* vcm_in keeper
* ---------------------------------------------------------------------------
* Each half is one long LVT PMOS diode, four devices in series, in a well of its
* own, so the halves are alike and split the supply evenly at every corner. The
* stack draws 3 nA at ss and 55 nA at ff.
xku1 keep_up1 vcm_in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xku2 keep_up2 vcm_in keep_up1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xku3 keep_up3 vcm_in keep_up2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xku4 vcm_in vcm_in keep_up3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkl1 keep_low1 vss vcm_in vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl2 keep_low2 vss keep_low1 vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl3 keep_low3 vss keep_low2 vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl4 vss vss keep_low3 vcm_in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_bias_en_b bias_en_b vss 10f
cw_bias_on   bias_on   vss 10f
cw_vbn       vbn       vss 20f
cw_vbp       vbp       vss 10f
cw_nr        nr        vss 5f
cw_st        st        vss 5f
cw_st_a      st_a      vss 5f
cw_vcm_top   vcm_top   vss 5f
cw_vcm_a     vcm_a     vss 5f
cw_vcm_b     vcm_b     vss 5f
cw_vcm_bot   vcm_bot   vss 5f
cw_vin_top   vin_top   vss 5f
cw_vin_bot   vin_bot   vss 5f
cw_keep_up1  keep_up1  vss 5f
cw_keep_up2  keep_up2  vss 5f
cw_keep_up3  keep_up3  vss 5f
cw_keep_low1 keep_low1 vss 5f
cw_keep_low2 keep_low2 vss 5f
cw_keep_low3 keep_low3 vss 5f
.ends crila_bias
