* ---------------------------------------------------------------------------
* crila_mixer.sp   Reference buffer and current-steering commutator
* ---------------------------------------------------------------------------
* The complementary phase lags the true one by an inverter delay. At mid-rail
* signal nodes a transmission gate stays on through its slower device, so the
* incoming pair is on before the outgoing pair is off at both edges.
* The buffer's PMOS are 0.35 um long because a minimum-length pfet_01v8 held
* off leaks about 0.1 uA per um at ff, 105 C, and with the reference static
* one or two of them are off.

.subckt crila_mixer_inverter in out vdda vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                  $ edges under 1 ns into four gates
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.35
+ ad=0.974 as=0.974 pd=7.3 ps=7.3                    $ long for leakage, twice as wide to keep the rising edge
.ends crila_mixer_inverter

.subckt crila_mixer_switch a b gn gp vdda vss
xn a gn b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ minimum size for least charge; its drop is under 1 mV
xp a gp b vdda sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68                    $ minimum LVT length, keeps the gate on through the NMOS edge
.ends crila_mixer_switch

.subckt crila_mixer vdda vss ref inp_i inn_i outp_i outn_i

* reference buffer
xbuf1 ref   ref_b vdda vss crila_mixer_inverter
xbuf2 ref_b phi   vdda vss crila_mixer_inverter
xbuf3 phi   phi_n vdda vss crila_mixer_inverter

* straight pair, on while ref is high
xs1 inp_i outp_i phi phi_n vdda vss crila_mixer_switch
xs2 inn_i outn_i phi phi_n vdda vss crila_mixer_switch

* crossed pair, on while ref is low
xs3 inp_i outn_i phi_n phi vdda vss crila_mixer_switch
xs4 inn_i outp_i phi_n phi vdda vss crila_mixer_switch
.ends crila_mixer
