* ---------------------------------------------------------------------------
* crila_transconductor.sp   gm-boosted source-degenerated transconductor
* ---------------------------------------------------------------------------
* Each side is a flipped-voltage follower. M1 and its replicas (M5, the shift
* follower) sit in their own p-wells over deep n-well with the body and the
* deep n-well tied to the source, because a grounded body makes the source
* follow the pin with a gain of 1/n and costs about 20 % of gm. Their deep
* n-well junctions, which Magic's extraction makes no device of, sit with the
* estimated wire loads in crila_transconductor_loads beside the schematic.

* ---------------------------------------------------------------------------
* Bias and power-down
* ---------------------------------------------------------------------------

.subckt crila_transconductor_bias vdda vss vbp bias_en vbn en_b vcp

* enable inverter
xinvn en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ static level, minimum size
xinvp en_b bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* PMOS diode for ibn_gm
xmp0a vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ PMOS unit, 2.5 uA, LVT for headroom at ss
xmp0b vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS sink reference
xmpna vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ two units, 5 uA
xmpnb vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn0a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ NMOS unit, 2.5 uA
xmn0b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* DC source cascode gate
xmcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ low W/L, leaves about 0.3 V across the DC source
xmcn vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ NMOS unit, 2.5 uA

* power-down clamps
xoffp vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ holds every PMOS source at Vgs = 0
xoffn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends crila_transconductor_bias

* ---------------------------------------------------------------------------
* One side
* ---------------------------------------------------------------------------
* Drain and sense are the follower drain, split so that a loop probe can be
* placed between the drain (M1 and the PMOS source) and the M3 gate.

.subckt crila_transconductor_half vdda vss pin vcm_in source drain sense vbp vbn vcp en_b out
+ en_q_b vcm_q outq

* input bias
xrb pin vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=1030   $ 1 MOhm, carries no DC

* precharge
* In power-down the pin is tied straight to vcm_in, so the keeper charges an
* empty coupling capacitor without the 0.1 s time constant of Rb. The switch is
* off whenever the block is enabled.
xpre pin en_b vcm_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ LVT, still on at VDD/2 at ss; 10 kOhm against 100 nF

* follower M1
xm1a mid pin source source sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ 4 x 48 um2 for 0.56 mV sigma across the pair
xm1b mid pin source source sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c mid pin source source sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1d mid pin source source sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* follower cascode gate
* A replica of M1 on the pin puts shift at the follower source, and 2.5 uA in
* 65 kOhm holds M1 at a Vds that follows the signal. A fixed cascode gate
* would let the signal modulate the M1 Vds and cost 0.8 % of gm. The lift
* splits the drain's room between M1 and its cascode; at 70 kOhm the
* cascode kept 47 mV at ff, 105 C, 1.98 V with the resistors high.
xmpg vcas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ PMOS unit, 2.5 uA
xmcr vcas vcas lift vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ one finger of the follower cascode
xrlifta lift lift_mid vss sky130_fd_pr__res_high_po w=0.35 l=32   $ two units as drawn, 65 kOhm with both heads
xrliftb lift_mid shift vss sky130_fd_pr__res_high_po w=0.35 l=32
xmr vdda pin shift shift sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ one finger of M1, own p-well
xmsa shift vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ two NMOS units, 5 uA
xmsb shift vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower cascode
xm1ca drain vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ M1 alone has too little gain; wide for 0.09 V of Vdsat at ff
xm1cb drain vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1cc drain vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1cd drain vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS source into the drain
xmpa drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ four units, 10 uA, no room for a cascode at ss
xmpb drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpd drain vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* boost loop compensation
* Five units inside the kit's 30 um MIM limit give 6.8 pF. The Q copies on
* M2's gate lift the loop gain's shelf between 3 and 10 MHz above unity with
* three units (44 deg at ff), so two more push the crossing below it. The
* bottom plates are on vss, so their capacitance to the substrate needs no
* wire load.
xcca drain vss sky130_fd_pr__cap_mim_m3_1 w=25.92 l=25.92   $ 1.36 pF unit, dominant pole
xccb drain vss sky130_fd_pr__cap_mim_m3_1 w=25.92 l=25.92
xccc drain vss sky130_fd_pr__cap_mim_m3_1 w=25.92 l=25.92
xccd drain vss sky130_fd_pr__cap_mim_m3_1 w=25.92 l=25.92
xcce drain vss sky130_fd_pr__cap_mim_m3_1 w=25.92 l=25.92

* level shift M3
xm3 vdda sense gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ wide for a low Vgs at ss
xm3sa gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ two NMOS units, 5 uA
xm3sb gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt M2
xm2a source gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=3
+ ad=8.7 as=8.7 pd=60.58 ps=60.58                    $ weak inversion for headroom at ss, long for a low gds
xm2b source gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=3
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2c source gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=3
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2d source gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=3
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* shunt copy
* The copy is 1.3 % wider than M2 to cancel the systematic loss of the finite
* boost gain and of the copy output conductance (-1.0 to -1.6 % over corners).
xm4a cascode gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38                $ M2 plus 1.3 %
xm4b cascode gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38
xm4c cascode gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38
xm4d cascode gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38

* copy cascode
* A replica of M1 with its gate at vcm_in puts the copy drain at the follower
* source, so the copy and M2 see the same Vds at every corner.
xm5a out vcm_in cascode cascode sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ same as M1, own p-well
xm5b out vcm_in cascode cascode sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5c out vcm_in cascode cascode sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5d out vcm_in cascode cascode sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* DC source
* Wider than the PMOS source into the drain by the copy ratio and by 0.6 %
* for its lower Vsd, so the common-mode residual is centered.
xmdca hold vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34              $ PMOS unit plus 1.9 %
xmdcb hold vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34
xmdcc hold vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34
xmdcd hold vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34

* power-down cut of the DC source
* The LVT DC source leaks about 9 nA a side at ff, 105 C with its gate at
* vdda, and the leakage would reach vcm_in through the mixer, the ladders and
* the dump. A regular-Vt switch in series stops it.
xmcut hold_cut en_b hold vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58                  $ long against leakage, wide for a 10 mV drop at ss

* DC source cascode
xm6a out vcp hold_cut vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ wide and short for swing up to VDD/2 + 0.3 V
xm6b out vcp hold_cut vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6c out vcp hold_cut vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6d out vcp hold_cut vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* Q copy
* The same copy, cascode and DC source again for the Q output. Its cascode
* gate is vcm_q, which follows vcm_in while the Q pair is enabled and sits
* at vss otherwise; the copy then rests in triode at zero current.
xm4qa cascode_q gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38                $ as the I copy
xm4qb cascode_q gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38
xm4qc cascode_q gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38
xm4qd cascode_q gate vss vss sky130_fd_pr__nfet_01v8 w=30.4 l=3
+ ad=8.816 as=8.816 pd=61.38 ps=61.38
xm5qa outq vcm_q cascode_q cascode_q sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ as the I copy cascode, own p-well
xm5qb outq vcm_q cascode_q cascode_q sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5qc outq vcm_q cascode_q cascode_q sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5qd outq vcm_q cascode_q cascode_q sky130_fd_pr__nfet_01v8_lvt w=16 l=3
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdcqa hold_q vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34              $ as the I DC source
xmdcqb hold_q vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34
xmdcqc hold_q vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34
xmdcqd hold_q vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.38 l=10
+ ad=5.9102 as=5.9102 pd=41.34 ps=41.34
xmcutq hold_cut_q en_q_b hold_q vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58                  $ as the I cut, opened by the Q enable
xm6qa outq vcp hold_cut_q vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ as the I DC source cascode
xm6qb outq vcp hold_cut_q vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6qc outq vcp hold_cut_q vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6qd outq vcp hold_cut_q vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down clamps
xoffd drain en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ holds M3 off
xoffg gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ holds M2 and its copy off
.ends crila_transconductor_half

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* Each follower drain (drainp, drainn) and the level-shift gate that senses it
* (sensep, sensen) are separate ports, joined in the level above, so a bench
* can open either boost loop on the flat extraction.

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i

xbias vdda vss ibn_gm bias_en vbn en_b vcp crila_transconductor_bias

xplus  vdda vss inp vcm_in source_p drainp sensep ibn_gm vbn vcp en_b outp_i
+ en_q_b vcm_q outqp_i crila_transconductor_half
xminus vdda vss inn vcm_in source_n drainn sensen ibn_gm vbn vcp en_b outn_i
+ en_q_b vcm_q outqn_i crila_transconductor_half

* Q enable
* bias_en_q is high only while bias_en is, so the Q pair needs no gating of
* its own by bias_en.
xinvqn en_q_b bias_en_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ static level, minimum size
xinvqp en_q_b bias_en_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* Q cascode gate switch
* The gates draw no current, so the pass pair only has to settle 4 pF of
* cascode gates. Long channels keep the keeper's vcm_in from leaking into
* the clamp in power-down.
xpassqn vcm_q bias_en_q vcm_in vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ long against leakage
xpassqp vcm_q en_q_b vcm_in vdda sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffq vcm_q en_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ holds the Q cascodes off

* degeneration
xrdeg source_p source_n vss sky130_fd_pr__res_high_po w=1.41 l=7.47   $ 2 kOhm, the unit of Rf

.ends crila_transconductor
