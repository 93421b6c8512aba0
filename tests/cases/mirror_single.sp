Single-unit 1:1 mirrors with the kit's mismatch, thirty samples in one run
* Every sample is a 1 um by 0.5 um diode and a like output unit, fed 64 uA (32 uA per square, as the
* bench feeds its fingers) with the output held at the diode voltage. Each instance draws its own
* mismatch, so the thirty pairs are thirty samples.

.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.temp 27

.subckt sample
iref 0 in 64u
vin in diode 0
xa diode diode 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ehold hold 0 diode 0 1
vout hold out 0
xb out diode 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
.ends sample

xsample1 sample
xsample2 sample
xsample3 sample
xsample4 sample
xsample5 sample
xsample6 sample
xsample7 sample
xsample8 sample
xsample9 sample
xsample10 sample
xsample11 sample
xsample12 sample
xsample13 sample
xsample14 sample
xsample15 sample
xsample16 sample
xsample17 sample
xsample18 sample
xsample19 sample
xsample20 sample
xsample21 sample
xsample22 sample
xsample23 sample
xsample24 sample
xsample25 sample
xsample26 sample
xsample27 sample
xsample28 sample
xsample29 sample
xsample30 sample

.control
op

let ratio_error_pct = 100*abs(i(v.xsample1.vout)/i(v.xsample1.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample2.vout)/i(v.xsample2.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample3.vout)/i(v.xsample3.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample4.vout)/i(v.xsample4.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample5.vout)/i(v.xsample5.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample6.vout)/i(v.xsample6.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample7.vout)/i(v.xsample7.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample8.vout)/i(v.xsample8.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample9.vout)/i(v.xsample9.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample10.vout)/i(v.xsample10.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample11.vout)/i(v.xsample11.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample12.vout)/i(v.xsample12.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample13.vout)/i(v.xsample13.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample14.vout)/i(v.xsample14.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample15.vout)/i(v.xsample15.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample16.vout)/i(v.xsample16.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample17.vout)/i(v.xsample17.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample18.vout)/i(v.xsample18.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample19.vout)/i(v.xsample19.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample20.vout)/i(v.xsample20.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample21.vout)/i(v.xsample21.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample22.vout)/i(v.xsample22.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample23.vout)/i(v.xsample23.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample24.vout)/i(v.xsample24.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample25.vout)/i(v.xsample25.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample26.vout)/i(v.xsample26.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample27.vout)/i(v.xsample27.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample28.vout)/i(v.xsample28.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample29.vout)/i(v.xsample29.vin)-1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(v.xsample30.vout)/i(v.xsample30.vin)-1)
print ratio_error_pct
.endc

.end
