* ---------------------------------------------------------------------------
* crila_sequencer.sp   Wake-up sequencer, RTL run as logic in ngspice
* ---------------------------------------------------------------------------
* Kit flops on transistors miscount at the benches' time steps, so the RTL
* runs through d_cosim and Verilator (build/sequencer/crila_sequencer_cosim.so,
* built by make). Kit buffers on transistors sit between the logic and every
* pin and enable, so each analog input is driven by a CMOS cell.

.subckt crila_sequencer vddd vss clk pd bias_en cm_en ready

* input buffers
xbuf_clk clk vss vss vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_1
xbuf_pd  pd  vss vss vddd vddd pd_buf  sky130_fd_sc_hd__buf_1

* logic
aadc  [pd_buf clk_buf] [pd_d clk_d] sequencer_adc
alogic [pd_d clk_d] [bias_en_d cm_en_d ready_d] sequencer_logic
adac  [bias_en_d cm_en_d ready_d] [bias_en_l cm_en_l ready_l] sequencer_dac

* output buffers
xbuf_bias_en bias_en_l vss vss vddd vddd bias_en sky130_fd_sc_hd__buf_2
xbuf_cm_en   cm_en_l   vss vss vddd vddd cm_en   sky130_fd_sc_hd__buf_2
xbuf_ready   ready_l   vss vss vddd vddd ready   sky130_fd_sc_hd__buf_2

* wire loads
cw_clk_buf   clk_buf   vss 2f
cw_pd_buf    pd_buf    vss 2f
cw_bias_en_l bias_en_l vss 2f
cw_cm_en_l   cm_en_l   vss 2f
cw_ready_l   ready_l   vss 2f

.model sequencer_adc   adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model sequencer_dac   dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model sequencer_logic d_cosim(simulation="$ROOT/build/sequencer/crila_sequencer_cosim.so")
.ends crila_sequencer
