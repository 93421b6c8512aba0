* Rail pairs of stage1: OT 4.2 fF and OF 3.75 fF, CT 2.0 and CF 1.6, DT 1.2 and DF 1.15; worst cross CT to OT/OF, 0.4 fF
.subckt stage1 PHI OT OF CT CF DT DF VDD VSS
X0 PHI__1 CT__1 OT VSS sg13_lv_nmos w=1u l=0.13u
X1 PHI__1 CF OF VSS sg13_lv_nmos w=1u l=0.13u
X2 PHI DT OT__1 VSS sg13_lv_nmos w=1u l=0.13u
X3 PHI DF OF__1 VSS sg13_lv_nmos w=1u l=0.13u
X4 OT OF PHI VDD sg13_lv_pmos w=2u l=0.13u
X5 OF OT PHI VDD sg13_lv_pmos w=2u l=0.13u
X6 OT OF VSS VSS sg13_lv_nmos w=1u l=0.13u
X7 OF OT VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 OT OT__1 16.4
R1 OF OF__1 17.6
R2 PHI PHI__1 0.2
R3 CT CT__1 33.0
R4 CT__1 CT__2 12.0
Cot_vss OT VSS 2f
Cot_phi OT__1 PHI 1.2f
Cof_vss OF VSS 1.9f
Cof_phi OF__1 PHI__1 1.1f
Cot_of OT OF 0.3f
Cot_ct OT CT 0.4f
Cot_cf OT__1 CF 0.1f
Cof_cf CF OF 0.3f
Cot_dt OT DT 0.2f
Cof_df OF__1 DF 1.5e-16
Cct_vss CT VSS 1.5f
Cct_own CT__1 CT__2 0.1f
Ccf_vss CF VSS 1.2f
Cdt_vss VSS DT 1f
Cdf_vss DF VSS 1f
Cphi PHI VSS 5f
Csupply VDD VSS 3f
.ends stage1
