CRILA loads slip: a divider simulated without its wire loads
* Test input for tests/loads_paths.py, which must report it.
xdut vdda 0 in out dump gain2 gain1 gain0 crila_divider
.end
