CRILA loads slip: a port named through the divider
* Test input for tests/loads_paths.py, which must report it. The divider's
* in is flattened to the net outside it, so xdut.in is a new floating node.
xdut vdda 0 in out dump gain2 gain1 gain0 crila_divider
xdut_loads 0 xdut.in xdut.n1 xdut.n0 xdut.t0 xdut.xleg2.tap xdut.xleg1.tap
+ xdut.xleg0.tap xdut.b2 xdut.b2_n xdut.b1 xdut.b1_n xdut.b0 xdut.b0_n
+ crila_divider_loads
.end
