# CRILA crossings

Each block's shortest bench was run once at eight corners beyond the three
of the specification: the bias block's startup bench, the transconductor
bench, the divider bench, the loops bench for the OTA and both loops, and
the function bench for the whole macro, with the powerdown and wakeup
benches added at ff, 105 C, 1.62 V, where the keeper is weakest. Two of the
corners skew the passives against the transistors (ss with res and cap
low, ff with res and cap high).

The table below is what `CROSSING_JOBS=6 make crossings` printed on
2026-12-23 (six runs side by side), reprinted from the same runs by
`bash scripts/crossings.sh --report` after its filter stopped taking the
divider's summary line for an error. Every bench that instantiates the core
simulated the extraction of its layout; `signoff sim` words every row as
"on the schematic" whatever it simulated. These runs are outside CI.

## 1 Loops bench after the common-mode change

The OTA's common-mode loop was changed (CMFB tail 2.5 uA, mirror 0.5/2,
Rcm 70 kOhm, Ccm of nine 30 um units), and the loops bench was then rerun
at each crossing, one `signoff sim scripts/crossings.toml loops --corner
NAME` at a time on the extracted core. The other benches were not rerun.
The results are listed below.

| Corner | dm_loop | cm_loop | boost_loop | Boost-loop copy |
|---|---|---|---|---|
| ss, 105 C, 1.62 V | 91.8 deg | 69.8 deg | 91.1 deg | pins on 100 nF |
| ff, -40 C, 1.62 V | 85.5 deg | 69.3 deg | 87.0 deg | pins at VDD/2 |
| ff, 105 C, 1.62 V | 93.5 deg | 71.5 deg | 90.2 deg | pins on 100 nF |
| tt, -40 C, 1.80 V | 86.2 deg | 69.3 deg | 86.6 deg | pins at VDD/2 |
| tt, 105 C, 1.80 V | 94.9 deg | 71.4 deg | 89.5 deg | pins on 100 nF |
| ss, -40 C, 1.98 V | 94.5 deg | 71.9 deg | 84.2 deg | pins at VDD/2 |
| ss, -40 C, 1.62 V, res and cap low | 82.0 deg | 65.6 deg | 62.5 deg | pins at VDD/2 |
| ff, 105 C, 1.98 V, res and cap high | 100.9 deg | 76.6 deg | 90.0 deg | pins on 100 nF |

The first reruns gave no figure at the four corners at -40 C, because the
operating point fell back to a transient one for the transconductor copy
that opens the boost loop. Its pins then sat on the pin table's 100 nF,
which a transient operating point leaves near 0 V, and the boost loop
found no unity crossing. Guesses for the copy's nodes, guesses for the
keeper's strings and solver settings did not cure it (failure notes). The
copy's pins and load returns now sit on a bench source at VDD/2, as in
the transconductor bench, and the four corners at -40 C were run again
with that deck. At ss, -40 C, 1.98 V and ss, -40 C, 1.62 V with res and
cap low every operating point converged. At ff, -40 C, 1.62 V and tt, -40
C, 1.80 V seven of the bench's operating points still came from ngspice's
transient fallback, but every code's common-mode crossing reads 0.75 to
0.76 MHz there, as at the corners that converged, so the fallback landed
on the circuit's own operating point. The four corners at 105 C were not
rerun with the new copy.

## 2 The table as printed

The loops rows below are those of the reruns in section 1, and the other
rows are those of the first run.

| Corner | Bench | signoff sim |
|---|---|---|
| ss_105C_1v62 | startup | row bias_startup, met on the schematic: 0.503775 us (at most 5) at ss_105C_1v62 |
| ss_105C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 360.339 mV (at least 50) at ss_105C_1v62 |
| ss_105C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 124.37 mV (at least 50) at ss_105C_1v62 |
| ss_105C_1v62 | divider | row divider_full_current, met on the schematic: 0.583751 % (at most 2) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row dm_loop, met on the schematic: 91.7984 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row cm_loop, met on the schematic: 69.7689 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row boost_loop, met on the schematic: 91.1172 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | function | row function, met on the schematic: -0.0205691 dB (at least -1, at most 1) at ss_105C_1v62 |
| ss_105C_1v62 | function | row function_typical, met on the schematic: -0.0205691 dB (at least -1, at most 1) at ss_105C_1v62 |
| ff_n40C_1v62 | startup | row bias_startup, met on the schematic: 0.276031 us (at most 5) at ff_n40C_1v62 |
| ff_n40C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 268.603 mV (at least 50) at ff_n40C_1v62 |
| ff_n40C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 156.776 mV (at least 50) at ff_n40C_1v62 |
| ff_n40C_1v62 | divider | row divider_full_current, met on the schematic: 0.393465 % (at most 2) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row dm_loop, met on the schematic: 85.5496 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row cm_loop, met on the schematic: 69.2851 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row boost_loop, met on the schematic: 87.0179 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | function | row function, met on the schematic: -0.00519847 dB (at least -1, at most 1) at ff_n40C_1v62 |
| ff_n40C_1v62 | function | row function_typical, met on the schematic: -0.00519847 dB (at least -1, at most 1) at ff_n40C_1v62 |
| ff_105C_1v62 | startup | row bias_startup, met on the schematic: 0.392955 us (at most 5) at ff_105C_1v62 |
| ff_105C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 414.452 mV (at least 50) at ff_105C_1v62 |
| ff_105C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 136.678 mV (at least 50) at ff_105C_1v62 |
| ff_105C_1v62 | divider | row divider_full_current, met on the schematic: 0.300248 % (at most 2) at ff_105C_1v62 |
| ff_105C_1v62 | loops | row dm_loop, met on the schematic: 93.4907 deg (at least 55) at ff_105C_1v62 |
| ff_105C_1v62 | loops | row cm_loop, met on the schematic: 71.4756 deg (at least 55) at ff_105C_1v62 |
| ff_105C_1v62 | loops | row boost_loop, met on the schematic: 90.1956 deg (at least 55) at ff_105C_1v62 |
| ff_105C_1v62 | function | row function, met on the schematic: -0.0138913 dB (at least -1, at most 1) at ff_105C_1v62 |
| ff_105C_1v62 | function | row function_typical, met on the schematic: -0.0138913 dB (at least -1, at most 1) at ff_105C_1v62 |
| ff_105C_1v62 | powerdown | row powerdown_current, met on the schematic: 0.439766 uA (at most 1) at ff_105C_1v62 |
| ff_105C_1v62 | wakeup | row wakeup_ready, met on the schematic: 14 us (at most 20) at ff_105C_1v62 |
| ff_105C_1v62 | wakeup | row wakeup_common_mode, met on the schematic: 1.68497 mV (at most 10) at ff_105C_1v62 |
| tt_n40C_1v80 | startup | row bias_startup, met on the schematic: 0.201483 us (at most 5) at tt_n40C_1v80 |
| tt_n40C_1v80 | transconductor | row transconductor_headroom_pmos, met on the schematic: 424.221 mV (at least 50) at tt_n40C_1v80 |
| tt_n40C_1v80 | transconductor | row transconductor_headroom_m1, met on the schematic: 149.354 mV (at least 50) at tt_n40C_1v80 |
| tt_n40C_1v80 | divider | row divider_full_current, met on the schematic: 0.222667 % (at most 2) at tt_n40C_1v80 |
| tt_n40C_1v80 | loops | row dm_loop, met on the schematic: 86.1857 deg (at least 55) at tt_n40C_1v80 |
| tt_n40C_1v80 | loops | row cm_loop, met on the schematic: 69.3124 deg (at least 55) at tt_n40C_1v80 |
| tt_n40C_1v80 | loops | row boost_loop, met on the schematic: 86.6246 deg (at least 55) at tt_n40C_1v80 |
| tt_n40C_1v80 | function | row function, met on the schematic: 0.0166255 dB (at least -1, at most 1) at tt_n40C_1v80 |
| tt_n40C_1v80 | function | row function_typical, met on the schematic: 0.0166255 dB (at least -1, at most 1) at tt_n40C_1v80 |
| tt_105C_1v80 | startup | row bias_startup, met on the schematic: 0.33674 us (at most 5) at tt_105C_1v80 |
| tt_105C_1v80 | transconductor | row transconductor_headroom_pmos, met on the schematic: 569.977 mV (at least 50) at tt_105C_1v80 |
| tt_105C_1v80 | transconductor | row transconductor_headroom_m1, met on the schematic: 129.1 mV (at least 50) at tt_105C_1v80 |
| tt_105C_1v80 | divider | row divider_full_current, met on the schematic: 0.21297 % (at most 2) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row dm_loop, met on the schematic: 94.8505 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row cm_loop, met on the schematic: 71.3663 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row boost_loop, met on the schematic: 89.5334 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | function | row function, met on the schematic: 0.0202188 dB (at least -1, at most 1) at tt_105C_1v80 |
| tt_105C_1v80 | function | row function_typical, met on the schematic: 0.0202188 dB (at least -1, at most 1) at tt_105C_1v80 |
| ss_n40C_1v98 | startup | row bias_startup, met on the schematic: 0.225961 us (at most 5) at ss_n40C_1v98 |
| ss_n40C_1v98 | transconductor | row transconductor_headroom_pmos, met on the schematic: 578.292 mV (at least 50) at ss_n40C_1v98 |
| ss_n40C_1v98 | transconductor | row transconductor_headroom_m1, met on the schematic: 142.341 mV (at least 50) at ss_n40C_1v98 |
| ss_n40C_1v98 | divider | row divider_full_current, met on the schematic: 0.135951 % (at most 2) at ss_n40C_1v98 |
| ss_n40C_1v98 | loops | row dm_loop, met on the schematic: 94.5217 deg (at least 55) at ss_n40C_1v98 |
| ss_n40C_1v98 | loops | row cm_loop, met on the schematic: 71.9428 deg (at least 55) at ss_n40C_1v98 |
| ss_n40C_1v98 | loops | row boost_loop, met on the schematic: 84.249 deg (at least 55) at ss_n40C_1v98 |
| ss_n40C_1v98 | function | row function, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v98 | function | row function_typical, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v62_rclow | startup | row bias_startup, met on the schematic: 0.367914 us (at most 5) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_pmos, met on the schematic: 213.991 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_m1, met on the schematic: 118.079 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | divider | row divider_full_current, met on the schematic: 0.990316 % (at most 2) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row dm_loop, met on the schematic: 82.0215 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row cm_loop, met on the schematic: 65.5842 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row boost_loop, met on the schematic: 62.4713 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | function | row function, met on the schematic: -0.0841217 dB (at least -1, at most 1) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | function | row function_typical, met on the schematic: -0.0841217 dB (at least -1, at most 1) at ss_n40C_1v62_rclow |
| ff_105C_1v98_rchigh | startup | row bias_startup, met on the schematic: 0.165223 us (at most 5) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | transconductor | row transconductor_headroom_pmos, met on the schematic: 778.572 mV (at least 50) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | transconductor | row transconductor_headroom_m1, met on the schematic: 159.478 mV (at least 50) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | divider | row divider_full_current, met on the schematic: 0.102031 % (at most 2) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row dm_loop, met on the schematic: 100.856 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row cm_loop, met on the schematic: 76.6001 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row boost_loop, met on the schematic: 89.9848 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | function | row function, met on the schematic: -0.0529192 dB (at least -1, at most 1) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | function | row function_typical, met on the schematic: -0.0529192 dB (at least -1, at most 1) at ff_105C_1v98_rchigh |
