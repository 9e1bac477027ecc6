* ---------------------------------------------------------------------------
* startup_stand_in.inc   Consumer devices of the startup bench
* ---------------------------------------------------------------------------
* Test input only. The consumers' diodes, mirror gates and CMFB gates draw
* nothing here, so each bias output sees only its clamp, the 100 kOhm
* pfet_01v8 of ideal_macro.sp, and keeps the closed-form answers.

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r d s 1e12
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r d s 1e12
.ends sky130_fd_pr__nfet_01v8_lvt
