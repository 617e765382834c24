* soalo synthesizer loop: every analog block, wired as on the chip
.subckt soalo vdd vss en pfd_en ref
+ band5 band4 band3 band2 band1 band0
+ gain5 gain4 gain3 gain2 gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 force1 force0
+ word4 word3 word2 word1 word0 div_out lo_p lo_n
xbias vdd vss en ib_vco ib_cml1 ib_cml2 ib_if ib_buf ib_amp bias

xpfd vdd vss pfd_en ref div_out up upb dn dnb pfd
xpump vdd vss up upb dn dnb cp gain5 gain4 gain3 gain2 gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 force1 force0 ib_amp pump
xfilter cp vtune vss loop_filter

xvco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib_vco vco
xcoil tankp tankn vdd coil
xbuffer vdd vss tankp tankn lo_p lo_n ib_buf lo_buffer
xdivider vdd vss tankp tankn word4 word3 word2 word1 word0 div_out ib_cml1 ib_cml2 ib_if divider

* wire estimates
cw_vtune vtune vss 20f ; 150 um from the filter to the varactors
cw_div div_out vss 8f ; 60 um from the retiming flop to the pfd
cw_up up vss 2f ; pfd to pump, abutted
cw_dn dn vss 2f ; pfd to pump, abutted
cw_tankp tankp vss 6f ; 40 um tank to buffer and first cell
cw_tankn tankn vss 6f ; 40 um tank to buffer and first cell
.ends
