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

## 1 Results that fail

Three runs fail, all of the loops bench, and they stand as open items in
`signoff/pending`.

| Corner | Row | Result |
|---|---|---|
| tt, -40 C, 1.80 V | dm_loop, cm_loop, boost_loop | no figure: the operating point falls back to a transient one at most codes, and the boost loop and one code find no unity crossing |
| ss, -40 C, 1.98 V | dm_loop, cm_loop, boost_loop | no figure, as above |
| ss, -40 C, 1.62 V, res and cap low | cm_loop | 54.3 deg, under the 55 deg limit |

At -40 C the bias block's keeper strings carry far less than a pA. The
loops bench's gmin of 1e-15 cures the operating point at the ss corner of
the specification, but not at these two; 1e-17 and 1e-19 did not cure it
either (operating point of tt, -40 C by hand under signoff's settings).

## 2 The table as printed

| Corner | Bench | signoff sim |
|---|---|---|
| ss_105C_1v62 | startup | row bias_startup, met on the schematic: 0.503775 us (at most 5) at ss_105C_1v62 |
| ss_105C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 360.339 mV (at least 50) at ss_105C_1v62 |
| ss_105C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 124.37 mV (at least 50) at ss_105C_1v62 |
| ss_105C_1v62 | divider | row divider_full_current, met on the schematic: 0.583751 % (at most 2) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row dm_loop, met on the schematic: 91.7991 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row cm_loop, met on the schematic: 59.7798 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | loops | row boost_loop, met on the schematic: 91.1172 deg (at least 55) at ss_105C_1v62 |
| ss_105C_1v62 | function | row function, met on the schematic: -0.0205691 dB (at least -1, at most 1) at ss_105C_1v62 |
| ss_105C_1v62 | function | row function_typical, met on the schematic: -0.0205691 dB (at least -1, at most 1) at ss_105C_1v62 |
| ff_n40C_1v62 | startup | row bias_startup, met on the schematic: 0.276031 us (at most 5) at ff_n40C_1v62 |
| ff_n40C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 268.603 mV (at least 50) at ff_n40C_1v62 |
| ff_n40C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 156.776 mV (at least 50) at ff_n40C_1v62 |
| ff_n40C_1v62 | divider | row divider_full_current, met on the schematic: 0.393465 % (at most 2) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row dm_loop, met on the schematic: 89.8615 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row cm_loop, met on the schematic: 60.1411 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | loops | row boost_loop, met on the schematic: 86.5849 deg (at least 55) at ff_n40C_1v62 |
| ff_n40C_1v62 | function | row function, met on the schematic: -0.00519847 dB (at least -1, at most 1) at ff_n40C_1v62 |
| ff_n40C_1v62 | function | row function_typical, met on the schematic: -0.00519847 dB (at least -1, at most 1) at ff_n40C_1v62 |
| ff_105C_1v62 | startup | row bias_startup, met on the schematic: 0.392955 us (at most 5) at ff_105C_1v62 |
| ff_105C_1v62 | transconductor | row transconductor_headroom_pmos, met on the schematic: 414.452 mV (at least 50) at ff_105C_1v62 |
| ff_105C_1v62 | transconductor | row transconductor_headroom_m1, met on the schematic: 136.678 mV (at least 50) at ff_105C_1v62 |
| ff_105C_1v62 | divider | row divider_full_current, met on the schematic: 0.300248 % (at most 2) at ff_105C_1v62 |
| ff_105C_1v62 | loops | row dm_loop, met on the schematic: 93.4914 deg (at least 55) at ff_105C_1v62 |
| ff_105C_1v62 | loops | row cm_loop, met on the schematic: 61.6955 deg (at least 55) at ff_105C_1v62 |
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
| tt_n40C_1v80 | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/tt_n40C_1v80/loops/spec/loops/tt_n40C_1v80/run.log |
| tt_n40C_1v80 | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/tt_n40C_1v80/loops/spec/loops/tt_n40C_1v80/run.log |
| tt_n40C_1v80 | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/tt_n40C_1v80/loops/spec/loops/tt_n40C_1v80/run.log |
| tt_n40C_1v80 | function | row function, met on the schematic: 0.0166255 dB (at least -1, at most 1) at tt_n40C_1v80 |
| tt_n40C_1v80 | function | row function_typical, met on the schematic: 0.0166255 dB (at least -1, at most 1) at tt_n40C_1v80 |
| tt_105C_1v80 | startup | row bias_startup, met on the schematic: 0.33674 us (at most 5) at tt_105C_1v80 |
| tt_105C_1v80 | transconductor | row transconductor_headroom_pmos, met on the schematic: 569.977 mV (at least 50) at tt_105C_1v80 |
| tt_105C_1v80 | transconductor | row transconductor_headroom_m1, met on the schematic: 129.1 mV (at least 50) at tt_105C_1v80 |
| tt_105C_1v80 | divider | row divider_full_current, met on the schematic: 0.21297 % (at most 2) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row dm_loop, met on the schematic: 94.849 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row cm_loop, met on the schematic: 61.6209 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | loops | row boost_loop, met on the schematic: 89.5334 deg (at least 55) at tt_105C_1v80 |
| tt_105C_1v80 | function | row function, met on the schematic: 0.0202188 dB (at least -1, at most 1) at tt_105C_1v80 |
| tt_105C_1v80 | function | row function_typical, met on the schematic: 0.0202188 dB (at least -1, at most 1) at tt_105C_1v80 |
| ss_n40C_1v98 | startup | row bias_startup, met on the schematic: 0.225961 us (at most 5) at ss_n40C_1v98 |
| ss_n40C_1v98 | transconductor | row transconductor_headroom_pmos, met on the schematic: 578.292 mV (at least 50) at ss_n40C_1v98 |
| ss_n40C_1v98 | transconductor | row transconductor_headroom_m1, met on the schematic: 142.341 mV (at least 50) at ss_n40C_1v98 |
| ss_n40C_1v98 | divider | row divider_full_current, met on the schematic: 0.135951 % (at most 2) at ss_n40C_1v98 |
| ss_n40C_1v98 | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/ss_n40C_1v98/loops/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/ss_n40C_1v98/loops/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/crossings/ss_n40C_1v98/loops/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | function | row function, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v98 | function | row function_typical, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v62_rclow | startup | row bias_startup, met on the schematic: 0.367914 us (at most 5) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_pmos, met on the schematic: 213.991 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_m1, met on the schematic: 118.079 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | divider | row divider_full_current, met on the schematic: 0.990316 % (at most 2) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row dm_loop, met on the schematic: 82.0252 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row cm_loop, missed on the schematic: 54.2809 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row boost_loop, met on the schematic: 62.4424 deg (at least 55) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | function | row function, met on the schematic: -0.0841217 dB (at least -1, at most 1) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | function | row function_typical, met on the schematic: -0.0841217 dB (at least -1, at most 1) at ss_n40C_1v62_rclow |
| ff_105C_1v98_rchigh | startup | row bias_startup, met on the schematic: 0.165223 us (at most 5) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | transconductor | row transconductor_headroom_pmos, met on the schematic: 778.572 mV (at least 50) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | transconductor | row transconductor_headroom_m1, met on the schematic: 159.478 mV (at least 50) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | divider | row divider_full_current, met on the schematic: 0.102031 % (at most 2) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row dm_loop, met on the schematic: 100.863 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row cm_loop, met on the schematic: 67.0439 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | loops | row boost_loop, met on the schematic: 89.9848 deg (at least 55) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | function | row function, met on the schematic: -0.0529192 dB (at least -1, at most 1) at ff_105C_1v98_rchigh |
| ff_105C_1v98_rchigh | function | row function_typical, met on the schematic: -0.0529192 dB (at least -1, at most 1) at ff_105C_1v98_rchigh |
