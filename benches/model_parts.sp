PassiveQuadOsc model: hybrid resistor and capacitor values
* benches/model.py fills in the sizes that it read from the hybrid's netlist.
.include @HEADER@

* one resistor and one capacitor of each stage
Vr1 r1 0 dc 0.1
XR1 r1 0 0 rppd w=@R1_W@ l=@R1_L@
Vr2 r2 0 dc 0.1
XR2 r2 0 0 rppd w=@R2_W@ l=@R2_L@
Vc1 c1 0 dc 0.6 ac 1
XC1 c1 0 cap_cmim w=@C1_W@ l=@C1_L@
Vc2 c2 0 dc 0.6 ac 1
XC2 c2 0 cap_cmim w=@C2_W@ l=@C2_L@

.control
op
let r1 = -0.1/i(vr1)
let r2 = -0.1/i(vr2)
echo "resistor $&r1 $&r2"
destroy
ac lin 1 @FREQ@ @FREQ@
let c1 = imag(-i(vc1))/(2*pi*@FREQ@)
let c2 = imag(-i(vc2))/(2*pi*@FREQ@)
echo "capacitor $&c1 $&c2"
.endc
.end
