.subckt seq_cosim clk rst_n en bias_en drv_en ready vdd vss

* pins into the event domain
ainputs [clk rst_n en] [clk_event rst_n_event en_event] seq_cosim_adc
.model seq_cosim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* rtl/sequencer.sv in Icarus
* The RTL has no delays, so the model adds a flop's clock-to-output time. signoff
* replaces $ROOT with the project root and links the file into the run folder.
asequencer [clk_event rst_n_event en_event] [bias_event drv_event ready_event] seq_cosim_rtl
.model seq_cosim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* back to analog, referred to ground
aoutputs [bias_event drv_event ready_event] [bias_rtl drv_rtl ready_rtl] seq_cosim_dac
.model seq_cosim_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output buffers
xbias bias_rtl vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xdriver drv_rtl vss vss vdd vdd drv_en sky130_fd_sc_hd__buf_2
xready ready_rtl vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends seq_cosim
