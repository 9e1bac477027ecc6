# CRILA crossings

Each block's shortest bench was run once at eight corners beyond the three
of the specification: the bias block's startup bench, the transconductor
bench, the divider bench, the loops bench for the OTA's two loops and the
transconductor's boost loops, and the function bench for the whole macro,
with the powerdown and wakeup benches added at ff, 105 C, 1.62 V, where the
keeper is weakest. Two of the corners skew the passives against the
transistors (ss with res and cap low, ff with res and cap high). Every
bench simulated the extractions of the three drawn blocks (bias block,
transconductor and core), except the divider bench, which simulates the
divider's schematic with its loads. `signoff sim` words its rows "met"
whatever it simulated. These runs are outside CI.

## 1 Runs

`CROSSING_JOBS=6 make crossings` was run twice on 2026-12-23. The first run
found one miss, mended below. The second run, after the mend, met every row
of its table except the loops bench at two crossings at -40 C, whose deck
was then changed once more. The loops bench was then run alone at all eight
crossings (`signoff sim scripts/crossings.toml loops --corner NAME`) with
the deck as committed; section 3 gives those figures and section 4 the
other benches' figures of the second run.

## 2 Miss found and mended

At ff, 105 C, 1.98 V with the resistors high, the first run read 47.2 mV of
follower-cascode headroom against the project's 50 mV
(transconductor_headroom_cascode). The lift resistor that sets M1's Vds
splits the follower drain's room between M1 and its cascode, and it grows
with the resistor corner while the drain falls at ff. The lift was cut from
70 kOhm to two drawn units of 32 um (about 65 kOhm with both heads): the
cascode then reads 67.1 mV there, and M1's own margin, at its worst at ss
with the resistors low, 93.2 mV.

## 3 Loops

The table gives the least margin over codes 0 to 7 of each TIA loop, and
the worse side's boost margin.

| Corner | dm_loop | cm_loop | boost_loop |
|---|---|---|---|
| ss, 105 C, 1.62 V | 91.5 deg | 71.3 deg | 91.5 deg |
| ff, -40 C, 1.62 V | 89.6 deg | 72.1 deg | 89.3 deg |
| ff, 105 C, 1.62 V | 93.5 deg | 73.0 deg | 90.2 deg |
| tt, -40 C, 1.80 V | 92.0 deg | 72.8 deg | 88.6 deg |
| tt, 105 C, 1.80 V | 94.5 deg | 72.8 deg | 90.1 deg |
| ss, -40 C, 1.98 V | 94.1 deg | 73.3 deg | 87.7 deg |
| ss, -40 C, 1.62 V, res and cap low | 81.9 deg | 67.2 deg | 63.6 deg |
| ff, 105 C, 1.98 V, res and cap high | 100.2 deg | 77.9 deg | 89.6 deg |

The boost loop is thinnest at ss, -40 C with the capacitors low, where its
compensation MIM is smallest: 63.6 deg here, and 58.2 deg on the drawn
transconductor's own bench, whose outputs see the ladder stand-in.

The four crossings at -40 C gave no loops figure before this work. Their
operating points fell back to a transient one, which leaves the pins on
their 100 nF near 0 V. The attempts recorded in this work are listed
below; the eight earlier ones are in the project's history.

| Attempt | Result |
|---|---|
| The boost loops opened on the transconductor itself through its split drain and sense ports, with no copy of the block | tt, -40 C, 1.80 V gave figures; the other three crossings still fell back at some codes |
| A shunt of 1e14 Ohm on every node | cured two crossings and broke ss_n40C_1v62 of the specification at code 7 |
| Six gmin and shunt settings tried at each code, with the pins and output common mode checked after an `op` | with the bias block and transconductor on their schematics every corner and crossing gave figures; with them extracted, the ac analyses, which solve their own operating points, fell back at two crossings |
| The same settings, with the pins' and output common mode's errors read back from every ac plot | every corner and crossing gives its figures (the table above); kept |

## 4 Other benches

The table gives the second run's figures.

| Corner | Bias start-up | PMOS / M1 / cascode headroom | Divider error | Function |
|---|---|---|---|---|
| ss, 105 C, 1.62 V | 0.95 us | 330 / 110 / 408 mV | 0.58 % | -0.024 dB |
| ff, -40 C, 1.62 V | 0.83 us | 287 / 106 / 640 mV | 0.39 % | -0.006 dB |
| ff, 105 C, 1.62 V | 0.68 us | 376 / 127 / 276 mV | 0.30 % | -0.012 dB |
| tt, -40 C, 1.80 V | 0.69 us | 436 / 105 / 610 mV | 0.22 % | 0.016 dB |
| tt, 105 C, 1.80 V | 0.63 us | 528 / 122 / 249 mV | 0.21 % | 0.019 dB |
| ss, -40 C, 1.98 V | 0.61 us | 584 / 104 / 579 mV | 0.14 % | 0.022 dB |
| ss, -40 C, 1.62 V, res and cap low | 1.04 us | 210 / 93 / 785 mV | 0.99 % | -0.086 dB |
| ff, 105 C, 1.98 V, res and cap high | 0.55 us | 758 / 136 / 67 mV | 0.10 % | 0.019 dB |

At ff, 105 C, 1.62 V the powerdown bench reads 0.446 uA, and the wakeup
bench 16 us to ready with 2.50 mV of common-mode error.

## 5 Dual-phase mode

After the quadrature hardware was added (the Q copy pair and its five-unit
boost compensation in the transconductor, the Q sink in the bias block, the
second core and the core's longer PMOS drivers), the transconductor bench
and the dual bench were run once more at the eight crossings with the
three blocks extracted (`signoff sim scripts/crossings.toml BENCH --corner
NAME`, run D, 2026-12-23). The startup, divider, loops, function,
powerdown and wakeup benches were not run again at the crossings, so
sections 3 and 4 hold figures of the single-channel design. Every row of
both benches was met. The table gives the dual bench's figures and the
transconductor bench's boost margin, which that bench takes with the Q pair
on.

| Corner | Q error, code 1 / 7 | Q leak | Channel match | Amplitude | Phase | I shift | Mode change | Boost |
|---|---|---|---|---|---|---|---|---|
| ss, 105 C, 1.62 V | -0.035 / -0.023 dB | 0.154 % | 0.0000 dB | 0.006 % | 0.096 deg | -0.00007 dB | 0.0002 mV | 93.8 deg |
| ff, -40 C, 1.62 V | -0.014 / -0.006 dB | 0.125 % | 0.0002 dB | 0.047 % | 0.130 deg | 0.00035 dB | 0.0003 mV | 91.5 deg |
| ff, 105 C, 1.62 V | -0.021 / -0.016 dB | 0.142 % | 0.0007 dB | 0.058 % | 0.140 deg | -0.00004 dB | 0.0010 mV | 92.5 deg |
| tt, -40 C, 1.80 V | 0.011 / 0.016 dB | 0.118 % | 0.0002 dB | 0.063 % | 0.147 deg | -0.00001 dB | 0.0003 mV | 90.9 deg |
| tt, 105 C, 1.80 V | 0.015 / 0.020 dB | 0.139 % | 0.0001 dB | 0.004 % | 0.083 deg | -0.00004 dB | 0.0003 mV | 92.4 deg |
| ss, -40 C, 1.98 V | 0.020 / 0.022 dB | 0.112 % | 0.0002 dB | 0.023 % | 0.090 deg | -0.00029 dB | 0.0003 mV | 90.1 deg |
| ss, -40 C, 1.62 V, res and cap low | -0.105 / -0.085 dB | 0.105 % | 0.0003 dB | 0.027 % | 0.076 deg | 0.00020 dB | 0.0004 mV | 88.0 deg |
| ff, 105 C, 1.98 V, res and cap high | 0.013 / 0.015 dB | 0.162 % | 0.0005 dB | 0.046 % | 0.143 deg | -0.00025 dB | 0.0002 mV | 91.9 deg |

The headroom rows of the transconductor bench gave the same figures as in
section 4 to within 1 mV, the least being the cascode's 67.1 mV at ff,
105 C, 1.98 V with the resistors high. The boost margin at ss, -40 C,
1.62 V with the resistors low, 58.2 deg on this bench before, is now
88.0 deg with the larger compensation.
