.subckt divider vdd vss clkp clkn word4 word3 word2 word1 word0 div_out ib1 ib2 ib_if

* cml cells, clocked by the tank and by cell 1
xcell1 vdd vss clkp clkn mod2p mod2n p0 c2p c2n mod1p mod1n ib1 cml_div23
xcell2 vdd vss c2p c2n modifp modifn p1 c3p c3n mod2p mod2n ib2 cml_div23

* cml to cmos and back
xinterface vdd vss ib_if c3p c3n clk mod3 modifp modifn div_interface

* cmos cells; cell 4's modin is tied asserted as the last cell's
xcell3 vdd vss clk mod4 p2 vdd f3 mod3 cmos_div23
xcell4 vdd vss f3 vss p3 en4 f4 mod4 cmos_div23

* word register, extension and retiming on clk
* the word register loads on d, ahead of the cml retiming, so the word must settle before d, not div_out
xextend vdd vss clk f3 f4 word4 word3 word2 word1 word0 d p3 p2 p1 p0 en4 div_extend

* retiming on cell 2's input clock and on the tank
xretime vdd vss clkp clkn c2p c2n d div_out ib_if div_retime

* wire estimates
Cw_c2p c2p vss 3f ; 30 um from cell 1 to cell 2
Cw_c2n c2n vss 3f ; 30 um from cell 1 to cell 2
Cw_mod2p mod2p vss 3f ; 30 um from cell 2 back to cell 1
Cw_mod2n mod2n vss 3f ; 30 um from cell 2 back to cell 1
Cw_c3p c3p vss 4f ; 40 um from cell 2 to the interface
Cw_c3n c3n vss 4f ; 40 um from cell 2 to the interface
Cw_modifp modifp vss 4f ; 40 um from the interface to cell 2
Cw_modifn modifn vss 4f ; 40 um from the interface to cell 2
Cw_clk clk vss 8f ; 80 um to cell 3 and the retiming flop
Cw_mod3 mod3 vss 3f ; 30 um from cell 3 to the interface
Cw_f3 f3 vss 4f ; 40 um to cell 4 and the extension
Cw_f4 f4 vss 3f ; 30 um from cell 4 to the extension
Cw_mod4 mod4 vss 2f ; 20 um from cell 4 to cell 3
Cw_en4 en4 vss 3f ; 30 um from the extension to cell 4
Cw_p0 p0 vss 10f ; 100 um from the word register to cell 1
Cw_p1 p1 vss 9f ; 90 um from the word register to cell 2
Cw_p2 p2 vss 5f ; 50 um from the word register to cell 3
Cw_p3 p3 vss 4f ; 40 um from the word register to cell 4
Cw_d d vss 4f ; 40 um from the extension to the retiming
Cw_c2rp c2p vss 5f ; 50 um from cell 1 to the retiming
Cw_c2rn c2n vss 5f ; 50 um from cell 1 to the retiming
Cw_tankp clkp vss 8f ; 80 um from the tank to the retiming
Cw_tankn clkn vss 8f ; 80 um from the tank to the retiming
.ends divider
