* behavioural stand-in for the loop filter, ideal passives of the nominal values
.subckt loop_filter in out vss
c1 in vss 0.85p
r2 in zero 20k
c2 zero vss 50p
r3 in out 4k
c3 out vss 1.7p
.ends
