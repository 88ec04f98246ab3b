* Tank inductor
.subckt tank_inductor tank_p tank_n center
* two uncoupled 4 nH halves, Q = 10 at 1034 MHz
L1 tank_p mid_p 4n
R1 mid_p center 2.6
L2 tank_n mid_n 4n
R2 mid_n center 2.6
.ends tank_inductor
