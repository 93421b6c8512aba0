Mirror pairs shaped like mirror_1to1_u2 with the kit's mismatch, a hundred samples in one run
* Every sample has two diode units and two output units of 16 um by 4 um in four fingers, fed 256 uA
* (32 uA per finger, as the bench feeds them) with the output held at the diode voltage. Each instance
* draws its own mismatch, so the hundred pairs are a hundred samples.

.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.temp 27

.subckt sample
iref 0 in 256u
vin in diode 0
xa1 diode diode 0 0 sg13_lv_nmos w=16u l=4u ng=4
xa2 diode diode 0 0 sg13_lv_nmos w=16u l=4u ng=4
ehold hold 0 diode 0 1
vout hold out 0
xb1 out diode 0 0 sg13_lv_nmos w=16u l=4u ng=4
xb2 out diode 0 0 sg13_lv_nmos w=16u l=4u ng=4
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
xsample31 sample
xsample32 sample
xsample33 sample
xsample34 sample
xsample35 sample
xsample36 sample
xsample37 sample
xsample38 sample
xsample39 sample
xsample40 sample
xsample41 sample
xsample42 sample
xsample43 sample
xsample44 sample
xsample45 sample
xsample46 sample
xsample47 sample
xsample48 sample
xsample49 sample
xsample50 sample
xsample51 sample
xsample52 sample
xsample53 sample
xsample54 sample
xsample55 sample
xsample56 sample
xsample57 sample
xsample58 sample
xsample59 sample
xsample60 sample
xsample61 sample
xsample62 sample
xsample63 sample
xsample64 sample
xsample65 sample
xsample66 sample
xsample67 sample
xsample68 sample
xsample69 sample
xsample70 sample
xsample71 sample
xsample72 sample
xsample73 sample
xsample74 sample
xsample75 sample
xsample76 sample
xsample77 sample
xsample78 sample
xsample79 sample
xsample80 sample
xsample81 sample
xsample82 sample
xsample83 sample
xsample84 sample
xsample85 sample
xsample86 sample
xsample87 sample
xsample88 sample
xsample89 sample
xsample90 sample
xsample91 sample
xsample92 sample
xsample93 sample
xsample94 sample
xsample95 sample
xsample96 sample
xsample97 sample
xsample98 sample
xsample99 sample
xsample100 sample

.control
op

* read gm/ID on the first sample's diode side
let gm_over_id = (@n.xsample1.xa1.nsg13_lv_nmos[gm]+@n.xsample1.xa2.nsg13_lv_nmos[gm])/(@n.xsample1.xa1.nsg13_lv_nmos[ids]+@n.xsample1.xa2.nsg13_lv_nmos[ids])
print gm_over_id

* print the signed deviation of every sample
let deviation_pct = 100*(i(v.xsample1.vout)/i(v.xsample1.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample2.vout)/i(v.xsample2.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample3.vout)/i(v.xsample3.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample4.vout)/i(v.xsample4.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample5.vout)/i(v.xsample5.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample6.vout)/i(v.xsample6.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample7.vout)/i(v.xsample7.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample8.vout)/i(v.xsample8.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample9.vout)/i(v.xsample9.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample10.vout)/i(v.xsample10.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample11.vout)/i(v.xsample11.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample12.vout)/i(v.xsample12.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample13.vout)/i(v.xsample13.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample14.vout)/i(v.xsample14.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample15.vout)/i(v.xsample15.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample16.vout)/i(v.xsample16.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample17.vout)/i(v.xsample17.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample18.vout)/i(v.xsample18.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample19.vout)/i(v.xsample19.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample20.vout)/i(v.xsample20.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample21.vout)/i(v.xsample21.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample22.vout)/i(v.xsample22.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample23.vout)/i(v.xsample23.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample24.vout)/i(v.xsample24.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample25.vout)/i(v.xsample25.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample26.vout)/i(v.xsample26.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample27.vout)/i(v.xsample27.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample28.vout)/i(v.xsample28.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample29.vout)/i(v.xsample29.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample30.vout)/i(v.xsample30.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample31.vout)/i(v.xsample31.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample32.vout)/i(v.xsample32.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample33.vout)/i(v.xsample33.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample34.vout)/i(v.xsample34.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample35.vout)/i(v.xsample35.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample36.vout)/i(v.xsample36.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample37.vout)/i(v.xsample37.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample38.vout)/i(v.xsample38.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample39.vout)/i(v.xsample39.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample40.vout)/i(v.xsample40.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample41.vout)/i(v.xsample41.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample42.vout)/i(v.xsample42.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample43.vout)/i(v.xsample43.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample44.vout)/i(v.xsample44.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample45.vout)/i(v.xsample45.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample46.vout)/i(v.xsample46.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample47.vout)/i(v.xsample47.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample48.vout)/i(v.xsample48.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample49.vout)/i(v.xsample49.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample50.vout)/i(v.xsample50.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample51.vout)/i(v.xsample51.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample52.vout)/i(v.xsample52.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample53.vout)/i(v.xsample53.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample54.vout)/i(v.xsample54.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample55.vout)/i(v.xsample55.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample56.vout)/i(v.xsample56.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample57.vout)/i(v.xsample57.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample58.vout)/i(v.xsample58.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample59.vout)/i(v.xsample59.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample60.vout)/i(v.xsample60.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample61.vout)/i(v.xsample61.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample62.vout)/i(v.xsample62.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample63.vout)/i(v.xsample63.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample64.vout)/i(v.xsample64.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample65.vout)/i(v.xsample65.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample66.vout)/i(v.xsample66.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample67.vout)/i(v.xsample67.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample68.vout)/i(v.xsample68.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample69.vout)/i(v.xsample69.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample70.vout)/i(v.xsample70.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample71.vout)/i(v.xsample71.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample72.vout)/i(v.xsample72.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample73.vout)/i(v.xsample73.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample74.vout)/i(v.xsample74.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample75.vout)/i(v.xsample75.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample76.vout)/i(v.xsample76.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample77.vout)/i(v.xsample77.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample78.vout)/i(v.xsample78.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample79.vout)/i(v.xsample79.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample80.vout)/i(v.xsample80.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample81.vout)/i(v.xsample81.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample82.vout)/i(v.xsample82.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample83.vout)/i(v.xsample83.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample84.vout)/i(v.xsample84.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample85.vout)/i(v.xsample85.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample86.vout)/i(v.xsample86.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample87.vout)/i(v.xsample87.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample88.vout)/i(v.xsample88.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample89.vout)/i(v.xsample89.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample90.vout)/i(v.xsample90.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample91.vout)/i(v.xsample91.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample92.vout)/i(v.xsample92.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample93.vout)/i(v.xsample93.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample94.vout)/i(v.xsample94.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample95.vout)/i(v.xsample95.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample96.vout)/i(v.xsample96.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample97.vout)/i(v.xsample97.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample98.vout)/i(v.xsample98.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample99.vout)/i(v.xsample99.vin)-1)
print deviation_pct
let deviation_pct = 100*(i(v.xsample100.vout)/i(v.xsample100.vin)-1)
print deviation_pct
.endc

.end
