PassiveQuadOsc loops: helper-follower loop gain, broken at nbias
* benches/loops.py fills in the fields written between at signs. The netlist is a copy in which
* the helper's source is moved off nbias to helper_source, so that Vprobe sits in series there and
* Iprobe injects into nbias (Middlebrook's double injection). Both probes are bench elements.
* Sources and loads are those of benches/channels_run.sp, with en high from the start. The tank
* nodes are held at vdd, so the pair and the tail carry their enabled current and the operating
* point is that of the running oscillator without its swing.
.include @HEADER@
.include @NETLIST@
.param boost_set=@BOOST@

* supplies and controls
Vsupply vdd_ext 0 {vdd}
Rsupply vdd_ext vdd 0.5
Iref vdd iref 20u
Ven en_src 0 {vdd}
Ren en_src en 50
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb1 b1_src 0 0
Rb1 b1_src b1 1k
Vb0 b0_src 0 0
Rb0 b0_src b0 1k
Vboost boost_src 0 {boost_set*vdd}
Rboost boost_src boost 1k

* tank nodes held at vdd
Vtank_p tank_p vdd 0
Vtank_n tank_n vdd 0
Xdut tank_p tank_n i_p i_n q_p q_n vtune b1 b0 boost iref en vdd 0 pqo_top

* mixer loads
Cl_ip i_p 0 0.5p
Cl_in i_n 0 0.5p
Cl_qp q_p 0 0.5p
Cl_qn q_n 0 0.5p

* loop-gain probe at nbias: forward side nbias, return side the helper's source
Vprobe xdut.nbias xdut.xvco.xbias.helper_source dc 0 ac 1
Iprobe 0 xdut.nbias dc 0 ac 0

.control
op
let nbias_v = v(xdut.nbias)
let iref_v = v(iref)
let helper_a = -i(vprobe)
echo "helper_dc $&nbias_v $&iref_v $&helper_a"
ac dec @POINTS@ @START@ @STOP@
write @RAW_VOLTAGE@ v(xdut.nbias) v(xdut.xvco.xbias.helper_source)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec @POINTS@ @START@ @STOP@
write @RAW_CURRENT@ i(vprobe)
.endc
.end
