* ---------------------------------------------------------------------------
* transconductor_stand_in.inc   Net-level stand-in for the extracted transconductor
* ---------------------------------------------------------------------------
* Included by the transconductor cases after they set the case_* parameters.
* The output current of each side is case_cm +- (case_offset + (1 +
* case_gm_error) v + case_bend v^2 / vbend) / case_rdeg, where v is the pin
* difference and vbend is the bench's 2.46 mV step, so the error read at +v
* and at -v differs by twice case_bend. The stand-in is flat and its inner
* nets carry the extraction's names, so the bench's replicas copy them as
* they copy the drawn block's. The kit's devices are level-1 MOSFETs, so
* Vdsat = Vgs - Vto exactly and a margin Vds - Vdsat is Vdg + 0.5 V for the
* NMOS and Vgd + 0.5 V for the PMOS. Each side's boost loop runs from its
* sense port to its drain port with a gain of case_boost_dc_X and poles at
* case_boost_p1_X and case_boost_p2_X (case_boost_p2q_X while bias_en_q is
* high), driven stiffly and sensed at no current, so Tian's return ratio is
* that gain. The Q outputs follow bias_en_q with a gm error of case_gm_error_q
* and carry case_q_leak_X while it is low, and the I transfer grows by
* case_i_shift while it is high.

.model case_n nmos level=1 vto=0.5  kp=200u
.model case_p pmos level=1 vto=-0.5 kp=100u

* ---------------------------------------------------------------------------
* Kit devices
* ---------------------------------------------------------------------------
* The inner devices are named as the kit's, so @m.X.msky130_fd_pr__... finds
* them. The poly resistor is scaled so that the degeneration unit (7.47 by
* 1.41 um) is case_rdeg; the 69.8 um ladder stand-in is then 9.34 times that.

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b case_n w=1u l=1u
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b case_p w=1u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__res_high_po a b body w=1 l=1
rbody a b {case_rdeg * (l / w) / (7.47 / 1.41)}
.ends sky130_fd_pr__res_high_po

* ---------------------------------------------------------------------------
* Boost loop of one side
* ---------------------------------------------------------------------------
* The drain settles at level, where the loop gain acts on the difference.

.subckt case_loop sense drain vss q dc=100 p1=10k p2=1meg p2q=1meg level=1
b0 l0 vss v = -dc * (v(sense, vss) - level)
r1 l0 l1 1k
c1 l1 vss {1 / (6.283185307 * p1 * 1k)}
e2 l2a vss l1 vss 1
r2 l2a l2 1k
c2 l2 vss {1 / (6.283185307 * p2 * 1k)}
r2q l2a l2q 1k
c2q l2q vss {1 / (6.283185307 * p2q * 1k)}
bdrive drain vss v = level + (v(q, vss) > vdd / 2 ? v(l2q, vss) : v(l2, vss))
.ends case_loop

* ---------------------------------------------------------------------------
* Transconductor
* ---------------------------------------------------------------------------
* M1 runs at Vgs = 0.8 V and every PMOS gate sits 0.9 V below vdda. The nets
* are placed so that the PMOS source, M1 and the cascode of side X have the
* margins case_pmos_X, case_m1_X and case_cascode_X, and the plus side's DC
* source cascode and DC source case_high and case_source at every output
* level. The copy cascode's margin is outp_i - vcm_in + 0.5 V, set by the
* bench's own output level.

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
+ drainp sensep drainn sensen bias_en_q outqp_i outqn_i

* bias, held by the stand-in
bgate ibn_gm vss v = v(vdda, vss) - 0.9
bvcp  vcp    vss v = v(outp_i, vss) + case_high - 0.5

* followers 0.8 V below the pins
bsourcep source_p vss v = v(inp, vss) - 0.8
bsourcen source_n vss v = v(inn, vss) - 0.8
bmidp xplus_mid  vss v = v(source_p, vss) + 0.3 + case_m1_plus
bmidn xminus_mid vss v = v(source_n, vss) + 0.3 + case_m1_minus
bvcasp xplus_vcas  vss v = v(vdda, vss) + 0.1 - case_pmos_plus - case_cascode_plus
bvcasn xminus_vcas vss v = v(vdda, vss) + 0.1 - case_pmos_minus - case_cascode_minus

* boost loops, each drain 0.4 V plus the PMOS margin below vdda
xloopp sensep drainp vss bias_en_q case_loop dc={case_boost_dc_p} p1={case_boost_p1_p}
+ p2={case_boost_p2_p} p2q={case_boost_p2q_p} level={vdd - 0.4 - case_pmos_plus}
xloopn sensen drainn vss bias_en_q case_loop dc={case_boost_dc_n} p1={case_boost_p1_n}
+ p2={case_boost_p2_n} p2q={case_boost_p2q_n} level={vdd - 0.4 - case_pmos_minus}

* plus output devices
bcascode  xplus_cascode  vss v = v(vcm_in, vss) - 0.8
bhold_cut xplus_hold_cut vss v = v(vcp, vss) + 0.8
bhold     xplus_hold     vss v = v(ibn_gm, vss) + 0.5 - case_source

* plus Q output devices, the cascode gate case_vcm_q_drop below vcm_in
bqon      qon              vss v = v(bias_en_q, vss) > v(vdda, vss) / 2 ? 1 : 0
bvcm_q    vcm_q            vss v = v(qon, vss) * (v(vcm_in, vss) - case_vcm_q_drop)
bcascodeq xplus_cascode_q  vss v = v(vcm_q, vss) - 0.8
bhldcutq  xplus_hold_cut_q vss v = v(vcp, vss) + 0.8
bhold_q   xplus_hold_q     vss v = v(ibn_gm, vss) + 0.5 - case_source_q

* outputs follow bias_en through case_wake_tau
bon  on  vss v = v(bias_en, vss) > v(vdda, vss) / 2 ? 1 : 0
rlag on  lag 1k
clag lag vss {case_wake_tau / 1k}
blagq onq vss v = v(lag, vss) * v(qon, vss)
rlagq onq lagq 1k
clagq lagq vss {case_wake_tau / 1k}
bdiff diff vss v = case_offset + (1 + case_gm_error) * (1 + case_i_shift * v(qon, vss)) * v(inp, inn)
+ + case_bend * v(inp, inn) * v(inp, inn) / 2.46m
bdiffq diffq vss v = case_offset + (1 + case_gm_error_q) * v(inp, inn)
+ + case_bend * v(inp, inn) * v(inp, inn) / 2.46m
bop vss outp_i i = v(lag, vss) * (case_cm + v(diff, vss) / case_rdeg)
bon2 vss outn_i i = v(lag, vss) * (case_cm - v(diff, vss) / case_rdeg)
boqp vss outqp_i i = v(lagq, vss) * (case_cm + v(diffq, vss) / case_rdeg) + (1 - v(qon, vss)) * case_q_leak_p
boqn vss outqn_i i = v(lagq, vss) * (case_cm - v(diffq, vss) / case_rdeg) + (1 - v(qon, vss)) * case_q_leak_n
rop outp_i vcm_in {case_rout}
ron outn_i vcm_in {case_rout}
roqp outqp_i vcm_in {case_rout}
roqn outqn_i vcm_in {case_rout}

* supply: leakage, then the awake current of each pair
bsupply vdda vss i = case_leak + v(lag, vss) * case_supply + v(lagq, vss) * case_supply_q
.ends crila_transconductor
