* ---------------------------------------------------------------------------
* transconductor_stand_in.inc   Device-level stand-in for the transconductor
* ---------------------------------------------------------------------------
* Included by the transconductor cases after they set the case_* parameters.
* The output current of each side is case_cm +- (case_offset + (1 +
* case_gm_error) v + case_bend v^2 / vbend) / case_rdeg, where v is the pin
* difference and vbend is the bench's 2.46 mV step, so the error read at +v
* and at -v differs by twice case_bend. The headroom devices are level-1
* MOSFETs held by fixed sources, so Vdsat = Vgs - Vto exactly.

.model case_n nmos level=1 vto=0.5  kp=200u
.model case_p pmos level=1 vto=-0.5 kp=100u

.subckt case_nfet vgs=0.8 vds=0.5
vg g 0 {vgs}
vd d 0 {vds}
msky130_fd_pr__nfet_01v8_lvt d g 0 0 case_n w=1u l=1u
.ends case_nfet

.subckt case_pfet vgs=0.8 vds=0.5
vg g 0 {-vgs}
vd d 0 {-vds}
msky130_fd_pr__pfet_01v8_lvt d g 0 0 case_p w=1u l=1u
.ends case_pfet

.subckt case_resistor a b r=2k
rbody a b {r}
.ends case_resistor

.subckt case_half pmos_vds=0.7 m1_vds=0.5 low_vds=0.5 high_vds=0.7 source_vds=0.7
xmpa  case_pfet vgs=0.9 vds={pmos_vds}
xm1a  case_nfet vgs=0.8 vds={m1_vds}
xm1ca case_nfet vgs=0.8 vds=0.6
xm5a  case_nfet vgs=0.8 vds={low_vds}
xm6a  case_pfet vgs=0.9 vds={high_vds}
xmdca case_pfet vgs=0.9 vds={source_vds}
.ends case_half

.subckt crila_transconductor vdda vss inp inn vcm_in ibn_gm bias_en outp_i outn_i
ribn ibn_gm vss 100k

* followers 0.6 V below the pins, Rdeg between the sources
bsourcep source_p vss v = v(inp, vss) - 0.6
bsourcen source_n vss v = v(inn, vss) - 0.6
xrdeg    source_p source_n case_resistor r={case_rdeg}
vdrain   drain_p vss 1.2

* outputs follow bias_en through case_wake_tau
bon  on  vss v = v(bias_en, vss) > v(vdda, vss) / 2 ? 1 : 0
rlag on  lag 1k
clag lag vss {case_wake_tau / 1k}
bdiff diff vss v = case_offset + (1 + case_gm_error) * v(inp, inn)
+ + case_bend * v(inp, inn) * v(inp, inn) / 2.46m
bop vss outp_i i = v(lag, vss) * (case_cm + v(diff, vss) / case_rdeg)
bon2 vss outn_i i = v(lag, vss) * (case_cm - v(diff, vss) / case_rdeg)
rop outp_i vcm_in {case_rout}
ron outn_i vcm_in {case_rout}

* supply: leakage, then the awake current
bsupply vdda vss i = case_leak + v(lag, vss) * case_supply

xplus  case_half pmos_vds={case_pmos_plus} m1_vds={case_m1_plus}
+ low_vds={case_low} high_vds={case_high} source_vds={case_source}
xminus case_half pmos_vds={case_pmos_minus} m1_vds={case_m1_minus}
.ends crila_transconductor
