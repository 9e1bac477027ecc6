* ---------------------------------------------------------------------------
* crila_divider.sp   3-bit CMOS M-2M current divider
* ---------------------------------------------------------------------------
* Every unit is an nfet_01v8_lvt and a pfet_01v8_lvt in parallel with their
* gates at the rails. A unit's current is then F(Va) - F(Vb) for one function
* F, so the ladder divides exactly by 2 at each node in any region, and the
* PMOS half carries the current that the NMOS half pinches off. Out and dump
* must sit at the same potential.

.subckt crila_divider_unit a b gn gp vdda vss
xn a gn b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2.2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58                  $ 16 kOhm with the PMOS at tt, 2.2 um long for 0.7 % match
xp a gp b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2.2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ about 1.3 times the NMOS width so both halves share the current
.ends crila_divider_unit

.subckt crila_divider_leg node out dump bit bit_n vdda vss
* fixed half of the 2M leg
xfixed node tap vdda vss vdda vss crila_divider_unit
* steering half, one unit to each side
xout  tap out  bit   bit_n vdda vss crila_divider_unit
xdump tap dump bit_n bit   vdda vss crila_divider_unit
.ends crila_divider_leg

.subckt crila_gate_driver in out out_n vdda vss
* A minimum-length pfet_01v8 held off leaks about 90 nA per um at ff, 105 C,
* and one PMOS of each driver is always off, so both are 0.35 um long. The
* bits are static, so the weak pull-up costs nothing.
xn1 out_n in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ static level, minimum size
xp1 out_n in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                  $ long for leakage, 10 pA off
xn2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out out_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends crila_gate_driver

.subckt crila_divider vdda vss in out dump gain2 gain1 gain0

* gate drivers
xdrive2 gain2 b2 b2_n vdda vss crila_gate_driver
xdrive1 gain1 b1 b1_n vdda vss crila_gate_driver
xdrive0 gain0 b0 b0_n vdda vss crila_gate_driver

* ladder, MSB at the input
xleg2    in out dump b2 b2_n vdda vss crila_divider_leg
xseries2 in n1 vdda vss vdda vss crila_divider_unit
xleg1    n1 out dump b1 b1_n vdda vss crila_divider_leg
xseries1 n1 n0 vdda vss vdda vss crila_divider_unit
xleg0    n0 out dump b0 b0_n vdda vss crila_divider_leg

* 2M termination to the dump
xterm1 n0 t0 vdda vss vdda vss crila_divider_unit
xterm2 t0 dump vdda vss vdda vss crila_divider_unit
.ends crila_divider
