* ---------------------------------------------------------------------------
* macro_pins.sp   Supplies, control pins and output loads of the macro
* ---------------------------------------------------------------------------
* Every macro bench includes this after setting t_wake, the time pd falls.
* The clock runs for a fixed count of cycles, ready comes after about 15 of
* them, and the clock then stays low. The bench itself drives ref, refq,
* dual and the gain pins.

.include blocks/crila.sp
.include blocks/crila_sequencer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param clock_cycles = 18

* ready and the internal cm_en count as high above half the supply; every
* macro bench quits with an error if either is lower inside its window
.csparam awake_level = {vdd / 2}

* supplies
vdda_supply vdda 0 {vdd}
vddd_supply vddd 0 {vdd}

* power-down through 1 kOhm, 20 ns edge
vpd_source pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 20n} 0)
rpd        pd_source pd 1k

* 1 MHz clock through 1 kOhm, 20 ns edges
vclk_source clk_source 0 pulse(0 {vdd} {t_wake + 0.5u} 20n 20n 480n 1u {clock_cycles})
rclk        clk_source clk 1k

* output pads and off-chip filter
cpadp   outp     0 10p
rfiltp  outp     filtp 160k
cfiltp  filtp    0 100n
cpadn   outn     0 10p
rfiltn  outn     filtn 160k
cfiltn  filtn    0 100n
cpadqp  outqp    0 10p
rfiltqp outqp    filtqp 160k
cfiltqp filtqp   0 100n
cpadqn  outqn    0 10p
rfiltqn outqn    filtqn 160k
cfiltqn filtqn   0 100n
cready  ready    0 20f

* macro
xdut vdda vddd 0 inp inn ref gain2 gain1 gain0 pd clk outp outn ready
+ refq dual outqp outqn crila
