* Low-bias power-clock tanks for PHI3 with CLK-timed top-up

.subckt power_clock_lowbias25 PHI CLK VDD VSS

* Hara active inductor, 25 uA
* Set the gate from a divider near 0.6 V + V_GS, because the gate on VDD would put PHI at VDD - V_GS,
* about 1.07 V in weak inversion. The divider's own resistance is the gate resistor.
XMH VDD G PHI PHI sg13_lv_nmos w=160u l=2u ng=8
XRT VDD G VSS rhigh w=0.5u l=53u
XRB G VSS VSS rhigh w=0.5u l=83u

* bias reference
XRREF VDD NB VSS rhigh w=0.5u l=100u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
* Split XMS into fingers as wide as XMB, because a single 20 um device carried 16.6 times the 2 um
* reference in weak inversion rather than 10.
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=20u l=4u ng=10

* top-up switches timed from CLK
XW PHI CLK VDD VSS clock_window

.ends power_clock_lowbias25

.subckt power_clock_lowbias50 PHI CLK VDD VSS

* Hara active inductor, 50 uA
XMH VDD G PHI PHI sg13_lv_nmos w=160u l=2u ng=8
XRT VDD G VSS rhigh w=0.5u l=60u
XRB G VSS VSS rhigh w=0.5u l=105u

* bias reference
XRREF VDD NB VSS rhigh w=0.5u l=100u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=40u l=4u ng=20

* top-up switches timed from CLK
XW PHI CLK VDD VSS clock_window

.ends power_clock_lowbias50

.subckt power_clock_lowbias100 PHI CLK VDD VSS

* Hara active inductor, 100 uA
XMH VDD G PHI PHI sg13_lv_nmos w=160u l=2u ng=8
XRT VDD G VSS rhigh w=0.5u l=71u
XRB G VSS VSS rhigh w=0.5u l=140u

* bias reference
XRREF VDD NB VSS rhigh w=0.5u l=100u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=80u l=4u ng=40

* top-up switches timed from CLK
XW PHI CLK VDD VSS clock_window

.ends power_clock_lowbias100

.subckt power_clock_lowbias200 PHI CLK VDD VSS

* Hara active inductor, 200 uA
XMH VDD G PHI PHI sg13_lv_nmos w=160u l=2u ng=8
XRT VDD G VSS rhigh w=0.5u l=87u
XRB G VSS VSS rhigh w=0.5u l=203u

* bias reference
XRREF VDD NB VSS rhigh w=0.5u l=100u
XMB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XCN NB VSS cap_cmim w=60u l=60u

* tank sink
XRF NB NS VSS rhigh w=0.5u l=20u
XCS NS VSS cap_cmim w=60u l=60u
XMS PHI NS VSS VSS sg13_lv_nmos w=160u l=4u ng=80

* top-up switches timed from CLK
XW PHI CLK VDD VSS clock_window

.ends power_clock_lowbias200
