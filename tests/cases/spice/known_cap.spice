* known_cap.spice   known 5 fF input capacitance behind an ideal inverter
*
* Written for the charge-method test: the input pin A holds only a linear
* 5 fF capacitor, so its charge over the swing is 5 fF times the supply.
.subckt known_cap_5f A VGND VNB VPB VPWR Y
c_known    A VGND 5f
b_inverter Y VGND v = v(VPWR,VGND) / (1 + exp((v(A,VGND) - 0.5*v(VPWR,VGND)) / 0.01))
.ends
