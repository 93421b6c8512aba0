* Power-clock tank for PHI3
.subckt power_clock_tank PHI VDD VSS

* Hara active inductor
* Tie the body to PHI, which needs an isolated p-well (isolbox) in the layout. With the body on VSS the
* body transconductance shunts the tank, and the tt impedance at resonance turned from -25 to +2.3 kohm.
XMH VDD G PHI PHI sg13_lv_nmos w=80u l=4u ng=4
XRG VDD G VSS rhigh w=0.5u l=6u

* bias reference
XRREF VDD NB VSS rppd w=0.5u l=40u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
* Filter its gate apart from the npn mirror, because the emitter swing couples into NB through the
* mirror's gate-drain capacitance and the sink turned it into about 120 uS of tank loss.
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=48u l=4u ng=1

* npn follower on the Colpitts divider
XQ1 VDD B E VSS npn13G2
XME E NB VSS VSS sg13_lv_nmos w=24u l=4u ng=1
XRB1 VDD B VSS rhigh w=0.5u l=20u
XRB2 B VSS VSS rhigh w=0.5u l=400u
XCC PHI B cap_cmim w=100u l=100u
XC1 PHI E cap_cmim w=180u l=180u
XC2 E VSS cap_cmim w=180u l=180u

.ends power_clock_tank
