* ---------------------------------------------------------------------------
* crila_ota.sp   Two-stage folded-cascode OTA with CMFB
* ---------------------------------------------------------------------------

.subckt crila_ota vdda vss inp inn outp outn senp senn vcm ibn_ota bias_en cm_en

* ---------------------------------------------------------------------------
* Enables
* ---------------------------------------------------------------------------

xmen_n   bias_en_b bias_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ static inverters, long for low leakage
xmen_p   bias_en_b bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcm_n   preset    cm_en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcm_p   preset    cm_en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* input diode, 5 uA from the bias block
xmdio1   ibn_ota ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ PMOS unit, 2.5 uA, sized for the folding sources
xmdio2   ibn_ota ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS reference
xmnref_p nbias   ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnref_n nbias   nbias   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ NMOS unit, 2.5 uA at 0.13 V overdrive for tail headroom

* output-stage load reference
xmpref_n vbp2    nbias   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpref_p vbp2    vbp2    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ 1/12 of an output load

* preset replica of one output stage
xmrep_p  vbn2    vbp2    vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrep_n  vbn2    vbn2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58                  $ under 1/12 of an output device, so preset errs low, the CMFB's fast direction

* PMOS cascode gate
* The drop across rbpc fixes the folding sources' Vsd at about 0.5 V at
* every corner, and the diode copies the cascode's Vsg below it.
xrbpc1   vdda    bpc1    vss  sky130_fd_pr__res_high_po w=0.69 l=215
xrbpc2   bpc1    bpc2    vss  sky130_fd_pr__res_high_po w=0.69 l=215   $ 200 kOhm at 2.5 uA
xmbpc_p  bpc2    vbpc    vbpc vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ cascode current density
xmbpc_n  vbpc    nbias   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate
* The drop across rbnc puts the sinks at about 0.25 V of Vds.
xmbnc_p  vbnc    ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbnc_n  vbnc    vbnc    bnc1 vss  sky130_fd_pr__nfet_01v8 w=32 l=1
+ ad=9.28 as=9.28 pd=64.58 ps=64.58                  $ cascode current density
xrbnc    bnc1    vss     vss  sky130_fd_pr__res_high_po w=0.69 l=215   $ 100 kOhm at 2.5 uA

* power-down clamps
xmoff1   ibn_ota bias_en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff2   vbp2    bias_en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff7   vctrl   bias_en_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff3   nbias   bias_en_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff4   vbn2    bias_en_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff5   stagep  bias_en_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff6   stagen  bias_en_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* tail, 15 uA
xmtail1  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail2  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail3  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail4  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail5  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail6  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two halves a side for a common centroid
xmin1a   foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4
+ ad=27.84 as=27.84 pd=192.58 ps=192.58              $ 384 um2 a half, 0.28 mV sigma for the pair
xmin1b   foldp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
xmin2a   foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
xmin2b   foldn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4
+ ad=27.84 as=27.84 pd=192.58 ps=192.58

* folding sources, 10 uA a side
xmfp1    foldp ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ 480 um2 a side at 0.4 V overdrive, 0.15 mV of offset
xmfp2    foldp ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfp3    foldp ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfp4    foldp ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn1    foldn ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn2    foldn ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn3    foldn ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn4    foldn ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes, 2.5 uA a side
xmcpp    stagep vbpc foldp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                  $ 16 um2, 0.07 mV of offset through the folding nodes
xmcpn    stagen vbpc foldn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcnp    stagep vbnc sinkp vss  sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ wide so the sinks can take 20 uA when the input pair is off
xmcnn    stagen vbnc sinkn vss  sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* sinks, the common-mode control
* Their gates can rise to vdda, so the CMFB can always sink whatever the
* folding sources push in. This keeps the outputs from latching low when the
* inputs fall far enough to turn the input pair off.
xmsinkp  sinkp vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ one unit at nbias, 0.23 mV of offset; small for a fast control node
xmsinkn  sinkn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------

* sense, mean of the pins
* The capacitors' bottom plates sit on the pins, which the output stage drives.
xrsp1    senp  rsp1 vss sky130_fd_pr__res_high_po w=0.69 l=215
xrsp2    rsp1  vcms vss sky130_fd_pr__res_high_po w=0.69 l=215   $ 200 kOhm a side
xrsn1    senn  rsn1 vss sky130_fd_pr__res_high_po w=0.69 l=215
xrsn2    rsn1  vcms vss sky130_fd_pr__res_high_po w=0.69 l=215
xcsp1    vcms  senp sky130_fd_pr__cap_mim_m3_1 w=27 l=27     $ 1.5 pF unit, two a side bypass the pair's gate capacitance
xcsp2    vcms  senp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcsn1    vcms  senn sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcsn2    vcms  senn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* error amplifier
* The cascodes give both halves of the pair the same drain voltage, whatever
* the control node needs, so drain-induced threshold shift adds no offset.
* The supply switch opens the path through the pair in power-down, when vcm
* and the sensed outputs may still sit near mid-rail.
xmcmsw   pcm   bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ long for low leakage when off
xmcma    cma   vcms tailcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ 64 um2 for 1 mV sigma, narrow for a high Vgs
xmcmb    cmb   vcm  tailcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcca    vctrl vcm   cma    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                  $ weak inversion, holds both pair drains 0.2 V above the tail
xmccb    dcm   vcm   cmb    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcmd    dcm   dcm   pcm  vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ weak so dcm sits near the sinks' gate, short for a fast mirror pole
xmcmm    vctrl dcm   pcm  vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcmt    tailcm nbias tailsw vss sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ 2.5 uA, for a control-node pole and mirror pole well above the crossing
xmcmen   tailsw cm_en vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ idles the amplifier in preset so the compensation network keeps its charge

* compensation network on the control node
* The error amplifier and the Miller capacitors make two integrators in the
* common-mode loop, so rcm sets the loop gain above the zero. The capacitor
* returns to a copy of nbias rather than to vss and is shorted in preset, so
* it starts with no charge and the loop closes without a slow tail. The
* array's bottom plate sits on vccm, which the diode holds.
xmccm_p  vccm  ibn_ota vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=20
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmccm_n  vccm  vccm    vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                    $ NMOS unit, sits at nbias
xrcm     vctrl rcm1 vss sky130_fd_pr__res_high_po w=0.69 l=150   $ 70 kOhm, common-mode crossing 0.5 to 0.7 MHz
xccm1    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30       $ 1.8 pF unit, nine make 16.2 pF, zero near 140 kHz
xccm2    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm3    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm4    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm5    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm6    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm7    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm8    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccm9    rcm1  vccm sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* preset switches
* Preset (bias_en high, cm_en low) holds both loops open. The cascodes are
* cut off and the first-stage outputs are tied to vbn2, the gate of a replica
* of one output stage, so each output stage carries about its 30 uA and the
* outputs stay within a few hundred mV of mid-rail whatever the first-stage
* currents are. vctrl is held at nbias, where the sinks carry their nominal
* current, the error amplifier idles and its compensation capacitor is
* shorted. Raising cm_en releases all of them at once.
xmpre_bpc vbpc  cm_en  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpre_bnc vbnc  preset vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpre_p  stagep preset vbn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum size for least charge at release
xmpre_n  stagen preset vbn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpre_c  vctrl  preset nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ holds the sinks at their nominal bias
xmpre_cm rcm1   preset vccm  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ keeps the compensation capacitor empty

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

xmoutp   outp stagep vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ 30 uA, about 450 uS for the 10 pF pad
xmoutn   outn stagen vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmloadp  outp vbp2   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58                  $ 12 times the reference, sources 6 uA into a flat filter
xmloadn  outn vbp2   vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

* compensation, bottom plates on the outputs
xrzp1    stagep zp1  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp2    zp1    zp2  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp3    zp2    zp3  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp4    zp3    zp4  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp5    zp4    zp5  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp6    zp5    zp6  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp7    zp6    zp7  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzp8    zp7    zp   vss sky130_fd_pr__res_high_po w=1.41 l=7.47   $ 16 kOhm, zero near 2 MHz, for the extracted core's common-mode margin
xrzn1    stagen zn1  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn2    zn1    zn2  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn3    zn2    zn3  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn4    zn3    zn4  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn5    zn4    zn5  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn6    zn5    zn6  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn7    zn6    zn7  vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xrzn8    zn7    zn   vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xccp1    zp outp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5   $ 1.5 pF unit, four make the 6 pF Miller capacitor
xccp2    zp outp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccp3    zp outp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccp4    zp outp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccn1    zn outn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccn2    zn outn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccn3    zn outn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xccn4    zn outn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

.ends crila_ota
