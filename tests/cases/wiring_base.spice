* Wiring case with every budget met: 106.4 fF in all, CLKB 6.5 fF, LATE1 2.5 fF
.subckt cmos_control D CLK Q QB R RB VDD VSS
X0 clkb CLK VSS VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u
X1 clkb CLK__2 VDD VDD sg13_lv_pmos w=1.4u
+ l=0.13u
R0 CLK CLK__1 12.5
R1 CLK__1 CLK__2 20.0
R2 R R__1 3.1
Cclk1 CLK__1 VSS 2e-15
Cclk2 CLK__2 VDD 1.25f
Cclk12 CLK__1 CLK__2 0.25f
Cclkb clkb VSS 6e-15
Cclkd clkd VSS 4e-15
Ccouple clkb clkd 0.5f
Clate1 late1 VSS 2.5f
Clate2 late2 VSS 2f
Clate late VSS 2f
Cpulse pulse VSS 2.4f
Cr_merge r_merge VSS 2f
Crb_merge rb_merge VSS 2f
Cr_start1 r_start1 VSS 1.5f
Cr_start2 r_start2 VSS 1.5f
Crb_start1 rb_start1 VSS 1.5f
Crb_start2 rb_start2 VSS 1.5f
Cr R VSS 4f
Cr1 R__1 VDD 1f
Crb RB VSS 5f
Cd D VSS 3f
Cq Q VSS 2.5f
Cqb QB VSS 2.5f
Cq_qb Q QB 0.5f
Cqr qr VSS 3f
Crq rq VSS 3f
Crqb rqb VSS 3f
Cxinput_m xinput_m VSS 3f
Cxinput_mb xinput_mb VSS 3f
Cxinput_mf xinput_mf VSS 3f
Cqs qs VSS 3f
Cxinput_sb xinput_sb VSS 3f
Cxinput_sf xinput_sf VSS 3f
Cxregister_m xregister_m VSS 3f
Cxregister_mb xregister_mb VSS 3f
Cxregister_mf xregister_mf VSS 3f
Crs rs VSS 3f
Cxregister_sb xregister_sb VSS 3f
Cxregister_sf xregister_sf VSS 3f
Cxpulse_mid xpulse_mid VSS 3f
Cxmerge_t_mid xmerge_t_mid VSS 3f
Cxmerge_f_mid xmerge_f_mid VSS 3f
Csupply VDD VSS 10f
.ends cmos_control
