* behavioural stand-in for the pfd
.subckt pfd vdd vss en ref div up upb dn dnb
ain [ref div en] [ref_d div_d en_d] pfd_in_bridge
aone one pfd_one
aupff one ref_d null rst up_d upb_d pfd_ff
adnff one div_d null rst dn_d dnb_d pfd_ff
aboth [up_d dn_d] both pfd_and
aoff en_d en_n pfd_inv
aor [both en_n] rst pfd_or
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out_bridge
.model pfd_in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model pfd_one d_pullup
.model pfd_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model pfd_and d_and rise_delay=200p fall_delay=1p
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
.model pfd_or d_or rise_delay=1p fall_delay=1p
.model pfd_out_bridge dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p input_load=1f
.ends
