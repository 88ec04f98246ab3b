* Current loop with a pole at the injection node, ideal elements
* Node lim holds a 65 uS diode and a 0.2 pF gate (pole near 51.7 MHz). The diode current,
* sensed by Vdiode, drives an envelope pole at 20 MHz and comes back 8 times into lim
* through Vreturn, so T = 8 / (1 + jf/20 MHz) / (1 + jf/51.7 MHz).

* tones into lim, 0.2 uA each
I5 0 tone sin(0 0.2u 5meg)
I15 0 tone sin(0 0.2u 15meg)
I35 0 tone sin(0 0.2u 35meg)
I65 0 tone sin(0 0.2u 65meg)
I95 0 tone sin(0 0.2u 95meg)
I145 0 tone sin(0 0.2u 145meg)
I195 0 tone sin(0 0.2u 195meg)
Vtone tone lim 0

* node load: diode and gate
Rdiode lim diode 15.3846k
Vdiode diode 0 0
Cgate lim 0 0.2p

* return path: envelope pole, then back into the node
Fenv 0 env Vdiode 1
Renv env 0 1k
Cenv env 0 7.9577p
Gret ret 0 env 0 8m
Vreturn ret lim 0

.options reltol=1e-6 abstol=1e-15
.tran 0.02n 260n 0 0.02n
.control
run
write loop_node_pole.raw i(vtone) i(vreturn) i(vdiode)
.endc
.end
