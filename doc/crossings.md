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
The results are listed below. The last column gives figures of a trial
deck, described below, that the project does not keep.

| Corner | dm_loop | cm_loop | boost_loop | Trial deck: dm / cm / boost |
|---|---|---|---|---|
| ss, 105 C, 1.62 V | 91.8 deg | 69.8 deg | 91.1 deg | not run |
| ff, -40 C, 1.62 V | no figure | no figure | no figure | 85.5 / 69.3 / 87.0 deg |
| ff, 105 C, 1.62 V | 93.5 deg | 71.5 deg | 90.2 deg | not run |
| tt, -40 C, 1.80 V | no figure | no figure | no figure | 86.2 / 69.3 / 86.6 deg |
| tt, 105 C, 1.80 V | 94.9 deg | 71.4 deg | 89.5 deg | not run |
| ss, -40 C, 1.98 V | no figure | no figure | no figure | 94.5 / 71.9 / 84.2 deg |
| ss, -40 C, 1.62 V, res and cap low | no figure | no figure | no figure | 82.0 / 65.6 / 62.5 deg |
| ff, 105 C, 1.98 V, res and cap high | 100.9 deg | 76.6 deg | 90.0 deg | not run |

The four corners at -40 C give no figure, because the operating point
falls back to a transient one for the transconductor copy that opens the
boost loop and for some codes of the TIA. The copy's pins and vcm_inl sit
on 100 nF, so a transient operating point leaves them near 0 V and the
boost loop finds no unity crossing. At ff, -40 C, 1.62 V every code still
reads a common-mode margin of 70.8 to 71.2 deg and a differential margin
of 90.6 deg or more. At ss, -40 C, 1.62 V with res and cap low the five
codes whose operating point converged read 64.1 to 65.6 deg, and the
three that fell back read 56.1 to 60.2 deg with vctrl 0.14 V high and the
crossing at 0.93 MHz instead of 0.74 MHz. At tt, -40 C, 1.80 V the five
codes that converged read 69.3 to 71.4 deg, and the three that fell back
read 53.1 to 53.7 deg with the crossing at 1.11 MHz instead of 0.76 MHz.
At ss, -40 C, 1.98 V the six codes that converged read 69.9 to 72.0 deg,
and the two that fell back read 53.7 and 55.5 deg.

Eight changes to the deck were tried, each run at the failing crossings.

| Trial | Result |
|---|---|
| Guesses for the copy's nodes as `{vdd}` expressions | cured most crossings in hand runs of the deck, but ngspice stops on such a guess at the known-answer stand-ins, which lack those nodes |
| The same guesses as plain numbers | the operating point then failed at ss_n40C_1v62 |
| Guesses for the keeper's strings | worse at ss and tt, -40 C |
| pivtol, pivrel, KLU, itl1, gmin of 1e-12 to 1e-19, vntol, abstol | no cure |
| The copy's pins and load returns on a bench source at VDD/2 (the trial deck of the table) | every crossing at -40 C gives figures, but at ss_n40C_1v62 of the specification the operating points of code 0 and of the boost loop fell back, and read 84.9 deg (dm) and 83.8 deg (boost) against 92.6 and 91.8 deg converged |
| The same, with the copy biased by a 5 uA bench source and the codes in reverse order | fewer fallbacks, code 0 at ss_n40C_1v62 still falls back, and the boost margin moves by 8 deg at ss with the bench bias |
| The copy's 100 nF capacitors made 100 pF | the corners of the specification converge, the crossings at -40 C still fall back |
| Guesses at VDD/2 for the copy's pins and vcm_inl only (nodes that the stand-ins have too) | ss, -40 C, 1.62 V with res and cap low converged; ss, -40 C, 1.98 V and tt, -40 C, 1.80 V still gave no figure, and ss_n40C_1v62 of the specification fell back at 11 operating points |

The deck is kept as it was, because it converges at every corner of the
specification. The item stands open in signoff/pending.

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
| ff_n40C_1v62 | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at ff_n40C_1v62, the measure boost_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ff_n40C_1v62/spec/loops/ff_n40C_1v62/run.log |
| ff_n40C_1v62 | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at ff_n40C_1v62, the measure boost_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ff_n40C_1v62/spec/loops/ff_n40C_1v62/run.log |
| ff_n40C_1v62 | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at ff_n40C_1v62, the measure boost_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ff_n40C_1v62/spec/loops/ff_n40C_1v62/run.log |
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
| tt_n40C_1v80 | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_tt_n40C_1v80/spec/loops/tt_n40C_1v80/run.log |
| tt_n40C_1v80 | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_tt_n40C_1v80/spec/loops/tt_n40C_1v80/run.log |
| tt_n40C_1v80 | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at tt_n40C_1v80, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_tt_n40C_1v80/spec/loops/tt_n40C_1v80/run.log |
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
| ss_n40C_1v98 | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v98/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v98/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v98, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v98/spec/loops/ss_n40C_1v98/run.log |
| ss_n40C_1v98 | function | row function, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v98 | function | row function_typical, met on the schematic: 0.0235365 dB (at least -1, at most 1) at ss_n40C_1v98 |
| ss_n40C_1v62_rclow | startup | row bias_startup, met on the schematic: 0.367914 us (at most 5) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_pmos, met on the schematic: 213.991 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | transconductor | row transconductor_headroom_m1, met on the schematic: 118.079 mV (at least 50) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | divider | row divider_full_current, met on the schematic: 0.990316 % (at most 2) at ss_n40C_1v62_rclow |
| ss_n40C_1v62_rclow | loops | row dm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v62_rclow, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v62_rclow/spec/loops/ss_n40C_1v62_rclow/run.log |
| ss_n40C_1v62_rclow | loops | row cm_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v62_rclow, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v62_rclow/spec/loops/ss_n40C_1v62_rclow/run.log |
| ss_n40C_1v62_rclow | loops | row boost_loop, not measured: 1 of 1 runs gave no value: at ss_n40C_1v62_rclow, the measure boost_fu, dm_fu found nothing, and other figures rest on it; see build/cm/fin_loops_ss_n40C_1v62_rclow/spec/loops/ss_n40C_1v62_rclow/run.log |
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
