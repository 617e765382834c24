* mash modulator in icarus through d_cosim, word to the divider through kit buffers
* needs the parameter vdd and mash_cosim.vvp in the folder where ngspice runs, compiled per channel:
* iverilog -g2012 -DINTEGER_PART=16 -DFRACTION=6710886 -o mash_cosim.vvp rtl/mash.sv rtl/mash_cosim.sv
* run low holds the word at the integer part; the first rising ref edge with run high starts the sequence

.subckt mash_cosim ref run vdd vss word4 word3 word2 word1 word0

* reference and run into the digital domain
.model mash_input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
ainputs [ref run] [clock_digital run_digital] mash_input_bridge

* the modulator; 300 ps is the clock-to-output of the falling-edge word flops
.model mash_model d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=300p
amodulator [clock_digital run_digital] [bit4 bit3 bit2 bit1 bit0] mash_model

* the word flops' outputs, rail to rail
.model mash_word_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
aword [bit4 bit3 bit2 bit1 bit0] [drive4 drive3 drive2 drive1 drive0] mash_word_bridge

* output buffers
xbuffer4 drive4 vss vss vdd vdd word4 sky130_fd_sc_hd__buf_2
xbuffer3 drive3 vss vss vdd vdd word3 sky130_fd_sc_hd__buf_2
xbuffer2 drive2 vss vss vdd vdd word2 sky130_fd_sc_hd__buf_2
xbuffer1 drive1 vss vss vdd vdd word1 sky130_fd_sc_hd__buf_2
xbuffer0 drive0 vss vss vdd vdd word0 sky130_fd_sc_hd__buf_2

Cw_word4 word4 vss 20f ; wire 150 um from the logic to the divider
Cw_word3 word3 vss 20f ; wire 150 um from the logic to the divider
Cw_word2 word2 vss 20f ; wire 150 um from the logic to the divider
Cw_word1 word1 vss 20f ; wire 150 um from the logic to the divider
Cw_word0 word0 vss 20f ; wire 150 um from the logic to the divider

.ends
