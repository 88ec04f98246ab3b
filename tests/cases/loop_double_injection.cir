* Voltage loop broken between a driver and a load of finite impedance, ideal elements
* Vprobe joins the return side y to the forward side x, and Iprobe injects into x. The loop
* gain with an ideal break is T = gm (Zdrive || Zload) / (1 + jf/100 MHz) with gm 20 mS,
* Zdrive 2 kOhm || 0.5 pF and Zload 1 kOhm || 1 pF.

Vprobe x y dc 0 ac 1
Iprobe 0 x dc 0 ac 0

* load
Rload x 0 1k
Cload x 0 1p

* return path with a pole at 100 MHz
Emid mid 0 x 0 1
Rmid mid m2 1k
Cmid m2 0 1.59155p
Gdrive y 0 m2 0 20m
Rdrive y 0 2k
Cdrive y 0 0.5p

.control
ac dec 20 1e6 1e10
write loop_voltage.raw v(x) v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1e6 1e10
write loop_current.raw i(vprobe)
.endc
.end
