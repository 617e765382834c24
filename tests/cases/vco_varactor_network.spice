* two varactor groups on a three-resistor ladder, with the gate feed and a tail filter beside them

.subckt vco vdd vss tankp tankn vtune band5 band4 band3 band2 band1 band0 ib
xrfilter ib tailgate vss sky130_fd_pr__res_xhigh_po_0p35 l=163
xrgp gp vgate vss sky130_fd_pr__res_high_po_0p35 l=19
xrgn gn vgate vss sky130_fd_pr__res_high_po_0p35 l=19
xrtop vdd tb vss sky130_fd_pr__res_high_po_0p35 l=19
xrmid tb ta vss sky130_fd_pr__res_high_po_0p35 l=19
xrlow ta vss vss sky130_fd_pr__res_high_po_0p35 l=19
xrgate tb vgate vss sky130_fd_pr__res_high_po_0p35 l=9
xcva ta vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcan tankn van sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcap tankp vap sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xrap vap ta vss sky130_fd_pr__res_high_po_0p35 l=19
xran van ta vss sky130_fd_pr__res_high_po_0p35 l=19
xvap vap vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=7
xvan van vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=7
xcbp tankp vbp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcbn tankn vbn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xrbp vbp tb vss sky130_fd_pr__res_high_po_0p35 l=19
xrbn vbn tb vss
+ sky130_fd_pr__res_high_po_0p35 l=19
xvbn vbn vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5
xvbp vbp vtune vss sky130_fd_pr__cap_var_lvt w=4.2 l=0.5 m=5
.ends vco

.subckt other a b
xrother a b a sky130_fd_pr__res_high_po_0p35 l=19
.ends other
