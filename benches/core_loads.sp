* ---------------------------------------------------------------------------
* core_loads.sp   Schematic wire loads of the macro's core
* ---------------------------------------------------------------------------
* The macro benches include this while the core is simulated from its
* schematic. The loads reach the core's inner nets by their flattened names
* (xdut.xcore.xota.stagep), so the block files hold kit devices only.

.include loads/crila_core.sp
.include loads/crila_mixer.sp
.include loads/crila_divider.sp
.include loads/crila_ota.sp

* core
xloads_core 0 xdut.xcore.mixp xdut.xcore.mixn xdut.xcore.tiap xdut.xcore.tian
+ xdut.xcore.dump outp outn crila_core_loads

* mixer
xloads_mixer 0 xdut.xcore.xmixer.ref_b xdut.xcore.xmixer.phi
+ xdut.xcore.xmixer.phi_n xdut.outp_i xdut.outn_i crila_mixer_loads

* plus divider
xloads_divp 0 xdut.xcore.mixp xdut.xcore.xdivp.n1 xdut.xcore.xdivp.n0
+ xdut.xcore.xdivp.t0 xdut.xcore.xdivp.xleg2.tap xdut.xcore.xdivp.xleg1.tap
+ xdut.xcore.xdivp.xleg0.tap xdut.xcore.xdivp.b2 xdut.xcore.xdivp.b2_n
+ xdut.xcore.xdivp.b1 xdut.xcore.xdivp.b1_n xdut.xcore.xdivp.b0
+ xdut.xcore.xdivp.b0_n crila_divider_loads

* minus divider
xloads_divn 0 xdut.xcore.mixn xdut.xcore.xdivn.n1 xdut.xcore.xdivn.n0
+ xdut.xcore.xdivn.t0 xdut.xcore.xdivn.xleg2.tap xdut.xcore.xdivn.xleg1.tap
+ xdut.xcore.xdivn.xleg0.tap xdut.xcore.xdivn.b2 xdut.xcore.xdivn.b2_n
+ xdut.xcore.xdivn.b1 xdut.xcore.xdivn.b1_n xdut.xcore.xdivn.b0
+ xdut.xcore.xdivn.b0_n crila_divider_loads

* OTA
xloads_ota 0 outp outn outp outn xdut.xcore.xota.bias_en_b
+ xdut.xcore.xota.preset xdut.xcore.xota.nbias xdut.xcore.xota.vbp2
+ xdut.xcore.xota.vbn2 xdut.xcore.xota.vbpc xdut.xcore.xota.bpc1
+ xdut.xcore.xota.bpc2 xdut.xcore.xota.vbnc xdut.xcore.xota.bnc1
+ xdut.xcore.xota.tail xdut.xcore.xota.foldp xdut.xcore.xota.foldn
+ xdut.xcore.xota.stagep xdut.xcore.xota.stagen xdut.xcore.xota.sinkp
+ xdut.xcore.xota.sinkn xdut.xcore.xota.zp1 xdut.xcore.xota.zn1
+ xdut.xcore.xota.zp2 xdut.xcore.xota.zn2 xdut.xcore.xota.zp3
+ xdut.xcore.xota.zn3 xdut.xcore.xota.zp4 xdut.xcore.xota.zn4
+ xdut.xcore.xota.zp5 xdut.xcore.xota.zn5 xdut.xcore.xota.zp xdut.xcore.xota.zn
+ xdut.xcore.xota.rsp1 xdut.xcore.xota.rsn1 xdut.xcore.xota.vcms
+ xdut.xcore.xota.tailcm xdut.xcore.xota.cma xdut.xcore.xota.cmb
+ xdut.xcore.xota.tailsw xdut.xcore.xota.dcm xdut.xcore.xota.pcm
+ xdut.xcore.xota.vctrl xdut.xcore.xota.rcm1 xdut.xcore.xota.vccm
+ crila_ota_loads
