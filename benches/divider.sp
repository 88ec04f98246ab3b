PassiveQuadOsc divider: tank drive at one frequency
* benches/divider.py fills in the fields written between at signs and runs one copy of this
* deck for each drive frequency.
.include @HEADER@
.include @NETLIST@

* supplies and enable
Vsupply vdd 0 {vdd}
Ven en_div 0 pwl(0 0 1n 0 1.1n {@ENABLE@*vdd})

* tank drive in antiphase around vdd
* The series resistance is that of the 4 nH inductor half alone at the drive frequency,
* 2.6 ohm times 1 + Q^2 (155 ohm at 0.8 GHz, 445 ohm at 1.35 GHz). The pair, varactors,
* band bank and limiter only lower the loaded tank's resistance (about 100 ohm a side at
* 978 MHz, PassiveQuadOsc architecture, section Bias), so the drive is softer than the tank.
Vcentre centre 0 {vdd}
Vdrive_p drive_p centre sin(0 @AMPLITUDE@ @FREQ@ 0 0 0)
Vdrive_n drive_n centre sin(0 @AMPLITUDE@ @FREQ@ 0 0 180)
Rtank_p drive_p source_p @RTANK@
Rtank_n drive_n source_n @RTANK@
Vsense_p source_p tank_p 0
Vsense_n source_n tank_n 0

* cell under test
Xdut tank_p tank_n en_div div_clk vdd 0 pqo_divider

* div_clk load
* Pin A of sg13g2_buf_1 in the kit's sg13g2_stdcell_typ_1p20V_25C Liberty is 2.26 fF. The
* route to the logic is taken as 200 um at 0.2 fF/um, the capacitance per length of that
* Liberty's 1k wire-load model.
Cpin div_clk 0 2.26f
Cwire div_clk 0 40f

.save v(tank_p) v(tank_n) v(div_clk) i(vsense_p) i(vsense_n) i(vsupply)
.tran @TSTEP@ @STOP@
.control
run
write @RAW@
.endc
.end
