* ---------------------------------------------------------------------------
* crila_bias.sp   Beta-multiplier bias, vcm references and keeper
* ---------------------------------------------------------------------------
.subckt crila_bias vdda vss bias_en vcm vcm_in ibn_gm ibn_ota bias_en_q ibn_ota_q

* ---------------------------------------------------------------------------
* Enable buffers
* ---------------------------------------------------------------------------
* Every switch gate is driven from bias_en_b or bias_on rather than the pin, so
* the top and bottom switches of the vcm_in divider open within a nanosecond of
* each other. On a slow pin edge the bottom switch would open first and pull
* vcm_in well above VDD/2 just as the keeper takes over.
xinvp bias_en_b bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ about 100 fF of switch gates
xinvn bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ long enough to keep leakage low
xbufp bias_on bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ as xinvp
xbufn bias_on bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xinvn
* Q channel
xinvqp bias_en_q_b bias_en_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ drives one small inverter, long for leakage
xinvqn bias_en_q_b bias_en_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ as xinvqp
xbufqp bias_q_on bias_en_q_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ drives the gate of xsq alone
xbufqn bias_q_on bias_en_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ as xbufqp
* bias_en_q meets only these minimum gates, too little for its metal, so it
* gets the smallest kit diode.
xant_bias_en_q vss bias_en_q sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* ---------------------------------------------------------------------------
* Beta-multiplier core
* ---------------------------------------------------------------------------
* diode
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, LVT and wide, Vgs 0.55 V at ss
* four units, K = 4
xm2a vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2b vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2c vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xm2d vbp vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit
xrs nr vss vss sky130_fd_pr__res_high_po w=1.41 l=56.86             $ 13.4 kOhm, sets 5 uA at tt
* mirror
xm3 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ LVT and wide, Vsg 0.81 V at ss
xm4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ matched to xm3

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
xsp1 st_a bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ weak pull-up, two in series
xsp2 st bias_en_b st_a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ weak pull-up, two in series
xsn st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                   $ overrides the pull-up once vbn is up
xsk vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ pulls the PMOS gates down from the zero state
xso st bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ holds the kick off in power-down

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
xcp vbp bias_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ PMOS gates to vdda
xcn vbn bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ NMOS gates to vss

* ---------------------------------------------------------------------------
* Current outputs
* ---------------------------------------------------------------------------
xogm ibn_gm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, 1:1 with xm1
xoota ibn_ota vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, 1:1 with xm1
* The Q sink shares vbn and is switched at its drain. The Q core's OTA clamps
* ibn_ota_q to vdda whenever bias_en_q is low, so the switch must block there,
* and a regular-Vt switch leaks far less than the LVT unit with its gate at 0.
xootaq ibn_q_sink vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58                                 $ unit, 1:1 with xm1, matched to xoota
xsq ibn_ota_q bias_q_on ibn_q_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ drops 10 to 32 mV, 0.16 % of the copy

* ---------------------------------------------------------------------------
* vcm divider
* ---------------------------------------------------------------------------
* A switch at each end with about the same on-resistance keeps the ratio at
* one half. LVT switches would leak hundreds of nA at ff and 105 C.
xvs vcm_top bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                 $ about 1.4 kOhm at ss
xv1 vcm_top vcm_a vss sky130_fd_pr__res_high_po w=0.69 l=211        $ 100 kOhm unit
xv2 vcm_a vcm vss sky130_fd_pr__res_high_po w=0.69 l=211            $ 100 kOhm unit
xv3 vcm vcm_b vss sky130_fd_pr__res_high_po w=0.69 l=211            $ 100 kOhm unit
xv4 vcm_b vcm_bot vss sky130_fd_pr__res_high_po w=0.69 l=211        $ 100 kOhm unit
xvn vcm_bot bias_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ on-resistance of xvs
xvd vcm bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ holds vcm at vss in power-down

* ---------------------------------------------------------------------------
* vcm_in divider
* ---------------------------------------------------------------------------
xis vin_top bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                                 $ as xvs
xi1 vin_top vcm_in vss sky130_fd_pr__res_high_po w=0.69 l=211       $ 100 kOhm unit
xi2 vcm_in vin_bot vss sky130_fd_pr__res_high_po w=0.69 l=211       $ 100 kOhm unit
xin vin_bot bias_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ as xvn, frees vcm_in for the keeper

* ---------------------------------------------------------------------------
* vcm_in keeper
* ---------------------------------------------------------------------------
* Two identical long PMOS diodes split the supply, so keep_mid sits at VDD/2 at
* every corner, and a class-AB follower pair copies it onto vcm_in. Each
* follower gate hangs one diode of its own kind off keep_mid, so the NMOS and
* PMOS thresholds cancel. Both followers run in weak inversion and take up
* tens of nA of leakage within tens of mV, while a lone diode pair of the
* same current would move several times as far.
* string, upper half
xkh1 keep_high1 keep_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ 12 in series, 18 nA at ff and 1.98 V
xkh2 keep_high2 keep_mid keep_high1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh3 keep_high3 keep_mid keep_high2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh4 keep_high4 keep_mid keep_high3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh5 keep_high5 keep_mid keep_high4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh6 keep_high6 keep_mid keep_high5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh7 keep_high7 keep_mid keep_high6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh8 keep_high8 keep_mid keep_high7 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh9 keep_high9 keep_mid keep_high8 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh10 keep_high10 keep_mid keep_high9 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh11 keep_high11 keep_mid keep_high10 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
xkh12 keep_mid keep_mid keep_high11 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ upper half
* string, lower half in a well of its own
xkl1 keep_low1 vss keep_mid keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ matches the upper half
xkl2 keep_low2 vss keep_low1 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl3 keep_low3 vss keep_low2 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl4 keep_low4 vss keep_low3 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl5 keep_low5 vss keep_low4 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl6 keep_low6 vss keep_low5 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl7 keep_low7 vss keep_low6 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl8 keep_low8 vss keep_low7 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl9 keep_low9 vss keep_low8 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl10 keep_low10 vss keep_low9 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl11 keep_low11 vss keep_low10 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half
xkl12 vss vss keep_low11 keep_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ lower half

* follower gate bias
xks1 keep_feed1 keep_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ twice the length of a half, half its current
xks2 keep_feed2 keep_mid keep_feed1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks3 keep_feed3 keep_mid keep_feed2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks4 keep_feed4 keep_mid keep_feed3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks5 keep_feed5 keep_mid keep_feed4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks6 keep_feed6 keep_mid keep_feed5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks7 keep_feed7 keep_mid keep_feed6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks8 keep_feed8 keep_mid keep_feed7 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks9 keep_feed9 keep_mid keep_feed8 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks10 keep_feed10 keep_mid keep_feed9 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks11 keep_feed11 keep_mid keep_feed10 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks12 keep_feed12 keep_mid keep_feed11 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks13 keep_feed13 keep_mid keep_feed12 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks14 keep_feed14 keep_mid keep_feed13 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks15 keep_feed15 keep_mid keep_feed14 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks16 keep_feed16 keep_mid keep_feed15 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks17 keep_feed17 keep_mid keep_feed16 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks18 keep_feed18 keep_mid keep_feed17 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks19 keep_feed19 keep_mid keep_feed18 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks20 keep_feed20 keep_mid keep_feed19 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks21 keep_feed21 keep_mid keep_feed20 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks22 keep_feed22 keep_mid keep_feed21 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks23 keep_feed23 keep_mid keep_feed22 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xks24 keep_up keep_mid keep_feed23 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ feed of keep_up
xknd keep_up keep_up keep_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ reference for xknf, long against DIBL
xkr1 keep_copy1 keep_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ as xks
xkr2 keep_copy2 keep_mid keep_copy1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr3 keep_copy3 keep_mid keep_copy2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr4 keep_copy4 keep_mid keep_copy3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr5 keep_copy5 keep_mid keep_copy4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr6 keep_copy6 keep_mid keep_copy5 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr7 keep_copy7 keep_mid keep_copy6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr8 keep_copy8 keep_mid keep_copy7 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr9 keep_copy9 keep_mid keep_copy8 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr10 keep_copy10 keep_mid keep_copy9 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr11 keep_copy11 keep_mid keep_copy10 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr12 keep_copy12 keep_mid keep_copy11 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr13 keep_copy13 keep_mid keep_copy12 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr14 keep_copy14 keep_mid keep_copy13 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr15 keep_copy15 keep_mid keep_copy14 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr16 keep_copy16 keep_mid keep_copy15 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr17 keep_copy17 keep_mid keep_copy16 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr18 keep_copy18 keep_mid keep_copy17 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr19 keep_copy19 keep_mid keep_copy18 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr20 keep_copy20 keep_mid keep_copy19 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr21 keep_copy21 keep_mid keep_copy20 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr22 keep_copy22 keep_mid keep_copy21 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr23 keep_copy23 keep_mid keep_copy22 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkr24 keep_ref keep_mid keep_copy23 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                               $ copy for the sink
xkrd keep_ref keep_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ long for matching at nA
xkrs keep_down keep_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ matches xkrd
xkpd keep_down keep_down keep_mid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ reference for xkpf, body as xkpf

* power-down switches
* The followers run in power-down only. Awake, the divider drives vcm_in alone,
* because a follower pair fighting it over a few mV left the awake operating
* point failing gmin stepping.
xkson keep_top bias_on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                   $ carries the precharge current
xksoff keep_bottom bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xkson

* followers, four copies of each reference
xknf1 keep_top keep_up vcm_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ copy of xknd, pulls up
xknf2 keep_top keep_up vcm_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xknd
xknf3 keep_top keep_up vcm_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xknd
xknf4 keep_top keep_up vcm_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xknd
xkpf1 keep_bottom keep_down vcm_in vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ copy of xkpd, pulls down
xkpf2 keep_bottom keep_down vcm_in vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xkpd
xkpf3 keep_bottom keep_down vcm_in vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xkpd
xkpf4 keep_bottom keep_down vcm_in vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                   $ as xkpd

.ends crila_bias
