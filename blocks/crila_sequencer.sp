* ---------------------------------------------------------------------------
* crila_sequencer.sp   Wake-up sequencer, RTL run as logic in ngspice
* ---------------------------------------------------------------------------
* Kit flops on transistors miscount at the benches' time steps, so the RTL
* runs through d_cosim and Verilator (build/sequencer/crila_sequencer_cosim.so,
* built by make). Kit buffers on transistors sit between the logic and every
* pin and enable, so each analog input is driven by a CMOS cell.

.subckt crila_sequencer vddd vss clk pd dual gain2 gain1 gain0 bias_en cm_en ready
+ bias_en_q cm_en_q gainq2 gainq1 gainq0

* input buffers
xbuf_clk   clk   vss vss vddd vddd clk_buf   sky130_fd_sc_hd__clkbuf_1
xbuf_pd    pd    vss vss vddd vddd pd_buf    sky130_fd_sc_hd__buf_1
xbuf_dual  dual  vss vss vddd vddd dual_buf  sky130_fd_sc_hd__buf_1
xbuf_gain2 gain2 vss vss vddd vddd gain2_buf sky130_fd_sc_hd__buf_1
xbuf_gain1 gain1 vss vss vddd vddd gain1_buf sky130_fd_sc_hd__buf_1
xbuf_gain0 gain0 vss vss vddd vddd gain0_buf sky130_fd_sc_hd__buf_1

* logic
aadc   [gain2_buf gain1_buf gain0_buf dual_buf pd_buf clk_buf]
+      [gain2_d gain1_d gain0_d dual_d pd_d clk_d] sequencer_adc
alogic [gain2_d gain1_d gain0_d dual_d pd_d clk_d]
+      [bias_en_d cm_en_d ready_d bias_en_q_d cm_en_q_d gainq2_d gainq1_d gainq0_d]
+      sequencer_logic
adac   [bias_en_d cm_en_d ready_d bias_en_q_d cm_en_q_d gainq2_d gainq1_d gainq0_d]
+      [bias_en_l cm_en_l ready_l bias_en_q_l cm_en_q_l gainq2_l gainq1_l gainq0_l]
+      sequencer_dac

* output buffers
xbuf_bias_en   bias_en_l   vss vss vddd vddd bias_en   sky130_fd_sc_hd__buf_2
xbuf_cm_en     cm_en_l     vss vss vddd vddd cm_en     sky130_fd_sc_hd__buf_2
xbuf_ready     ready_l     vss vss vddd vddd ready     sky130_fd_sc_hd__buf_2
xbuf_bias_en_q bias_en_q_l vss vss vddd vddd bias_en_q sky130_fd_sc_hd__buf_2
xbuf_cm_en_q   cm_en_q_l   vss vss vddd vddd cm_en_q   sky130_fd_sc_hd__buf_2
xbuf_gainq2    gainq2_l    vss vss vddd vddd gainq2    sky130_fd_sc_hd__buf_2
xbuf_gainq1    gainq1_l    vss vss vddd vddd gainq1    sky130_fd_sc_hd__buf_2
xbuf_gainq0    gainq0_l    vss vss vddd vddd gainq0    sky130_fd_sc_hd__buf_2

* wire loads
cw_clk_buf     clk_buf     vss 2f
cw_pd_buf      pd_buf      vss 2f
cw_dual_buf    dual_buf    vss 2f
cw_gain2_buf   gain2_buf   vss 2f
cw_gain1_buf   gain1_buf   vss 2f
cw_gain0_buf   gain0_buf   vss 2f
cw_bias_en_l   bias_en_l   vss 2f
cw_cm_en_l     cm_en_l     vss 2f
cw_ready_l     ready_l     vss 2f
cw_bias_en_q_l bias_en_q_l vss 2f
cw_cm_en_q_l   cm_en_q_l   vss 2f
cw_gainq2_l    gainq2_l    vss 2f
cw_gainq1_l    gainq1_l    vss 2f
cw_gainq0_l    gainq0_l    vss 2f

.model sequencer_adc   adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model sequencer_dac   dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model sequencer_logic d_cosim(simulation="$ROOT/build/sequencer/crila_sequencer_cosim.so")
.ends crila_sequencer
