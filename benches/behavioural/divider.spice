* behavioural stand-in for the divider parent, a Verilator counter that takes the word on its output edge
.subckt divider vdd vss clkp clkn word4 word3 word2 word1 word0 div_out ib1 ib2 ib_if
aclk [%vd(clkp clkn)] [clk_d] div_in_bridge
aword [word4 word3 word2 word1 word0] [w4 w3 w2 w1 w0] div_word_bridge
adiv [clk_d w4 w3 w2 w1 w0] [out_d] div_behav_model
aout [out_d] [div_out] div_out_bridge
rib1 ib1 vss 40k
rib2 ib2 vss 40k
rif ib_if vss 40k
.model div_in_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model div_word_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model div_out_bridge dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p input_load=1f
.model div_behav_model d_cosim simulation="./div_behav.so"
.ends
