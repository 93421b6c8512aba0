Common-centroid current mirrors with each output held at its diode voltage

* Feed 32 uA into every reference finger of 4 um by 4 um. A finger then sits at 0.64 V with gm/I of
* 4.7/V at tt and 5.8/V at ss_cold (2 I/gm of 0.43 and 0.35 V), so threshold mismatch weighs less
* than it would in moderate inversion.
.param finger_current=32u

vvdd vdd 0 {vdd}

* 1:1, two units of four fingers a side
iref1 vdd ref1 {8*finger_current}
vin1 ref1 in1 0
xmirror1 in1 out1 0 mirror_1to1_u2
ehold1 hold1 0 in1 0 1
vout1 hold1 out1 0

* 1:2, three units of two fingers against six
iref2 vdd ref2 {6*finger_current}
vin2 ref2 in2 0
xmirror2 in2 out2 0 mirror_1to2_u3
ehold2 hold2 0 in2 0 1
vout2 hold2 out2 0

* 1:1, eight units of two fingers a side
iref3 vdd ref3 {16*finger_current}
vin3 ref3 in3 0
xmirror3 in3 out3 0 mirror_1to1_u8
ehold3 hold3 0 in3 0 1
vout3 hold3 out3 0

.control
op

* deviation from the drawn ratio, in percent of it
let ratio_error_pct = 100*abs(i(vout1)/(1*i(vin1))-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(vout2)/(2*i(vin2))-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(vout3)/(1*i(vin3))-1)
print ratio_error_pct

* signed deviation of each size, for the spread over mismatch samples
let deviation_u2_pct = 100*(i(vout1)/(1*i(vin1))-1)
print deviation_u2_pct
let deviation_1to2_pct = 100*(i(vout2)/(2*i(vin2))-1)
print deviation_1to2_pct
let deviation_u8_pct = 100*(i(vout3)/(1*i(vin3))-1)
print deviation_u8_pct
.endc

.end
