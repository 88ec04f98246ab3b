* Hybrid AC bench

* Differential drive with 60 ohm per side
Vdrive_p src_p 0 dc 0 ac 0.5
Vdrive_n src_n 0 dc 0 ac 0.5 180
Rsource_p src_p in_p 60
Rsource_n src_n in_n 60

* Hybrid under test
Xhybrid in_p in_n i_p i_n q_p q_n 0 pqo_hybrid

* Mixer load per phase
Cload_ip i_p 0 0.5p
Cload_in i_n 0 0.5p
Cload_qp q_p 0 0.5p
Cload_qn q_n 0 0.5p

.control
* ph() of I/(jQ) is phase I - phase Q - 90 degrees already wrapped to +-180,
* so an output in which Q leads reads near 180 degrees.
echo "hybrid_ac: AC at 978 MHz"
ac lin 1 978e6 978e6
let input = v(in_p)-v(in_n)
let ratio = (v(i_p)-v(i_n))/(v(q_p)-v(q_n))
let hybrid_loss_978_db = -db((v(i_p)-v(i_n))/input)
let quad_error_978_deg = abs(180/pi*ph(ratio/j(1)))
let imbalance_978_db = abs(db(ratio))
echo "hybrid_loss_978_db = $&hybrid_loss_978_db"
echo "quad_error_978_deg = $&quad_error_978_deg"
echo "imbalance_978_db = $&imbalance_978_db"

echo "hybrid_ac: AC at 1090 MHz"
ac lin 1 1090e6 1090e6
let input = v(in_p)-v(in_n)
let ratio = (v(i_p)-v(i_n))/(v(q_p)-v(q_n))
let hybrid_loss_1090_db = -db((v(i_p)-v(i_n))/input)
let quad_error_1090_deg = abs(180/pi*ph(ratio/j(1)))
let imbalance_1090_db = abs(db(ratio))
echo "hybrid_loss_1090_db = $&hybrid_loss_1090_db"
echo "quad_error_1090_deg = $&quad_error_1090_deg"
echo "imbalance_1090_db = $&imbalance_1090_db"
.endc

.end
