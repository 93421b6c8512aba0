* Stand-ins for the three mirror cells, two kit nMOS each with a known finger-count ratio
* mirror_1to1_u2 reads 2% high, mirror_1to2_u3 4% high and mirror_1to1_u8 1% low.
* The ratios are set by finger count at a fixed 1 um finger, because the kit's nMOS current does not
* scale exactly with width at a fixed count (10.2 um against 10 um at L = 1 um reads 2.30%, not 2%).

.subckt mirror_1to1_u2 IN OUT VSS
XA IN IN VSS VSS sg13_lv_nmos w=50u l=1u ng=50
XB OUT IN VSS VSS sg13_lv_nmos w=51u l=1u ng=51
.ends mirror_1to1_u2

.subckt mirror_1to2_u3 IN OUT VSS
XA IN IN VSS VSS sg13_lv_nmos w=25u l=1u ng=25
XB OUT IN VSS VSS sg13_lv_nmos w=52u l=1u ng=52
.ends mirror_1to2_u3

.subckt mirror_1to1_u8 IN OUT VSS
XA IN IN VSS VSS sg13_lv_nmos w=100u l=1u ng=100
XB OUT IN VSS VSS sg13_lv_nmos w=99u l=1u ng=99
.ends mirror_1to1_u8
