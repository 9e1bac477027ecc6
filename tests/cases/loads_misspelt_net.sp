CRILA loads slip: a misspelt inner net of the divider
* Test input for tests/loads_paths.py, which must report it.
xdut vdda 0 in out dump gain2 gain1 gain0 crila_divider
xdut_loads 0 in xdut.n1 xdut.n0 xdut.t0 xdut.xleg2.tap xdut.xleg1.tap
+ xdut.xleg0.tapp xdut.b2 xdut.b2_n xdut.b1 xdut.b1_n xdut.b0 xdut.b0_n
+ crila_divider_loads
.end
