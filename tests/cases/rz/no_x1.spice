* ============================================================================
* no_x1.spice    op-amp extraction whose first-stage output is named n1
* ============================================================================
.subckt other a x1
C0 a x1 1p
.ends other
.subckt opamp VDD VSS INP INN OUT IBIAS
X0 OUT__label1xt0 n1__label5xt0 VSS VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5.52u l=1u
X1 n1__label5xt1 rz1 VSS rppd l=3.04u w=1u b=0 postsim=1
X2 rz1 cz__label6xt0 VSS rppd l=3.04u w=1u b=0 postsim=1
X3 cz__label6xt0 OUT__label1xt1 cap_cmim l=8u w=8u
X4 VSS VSS VSS rppd l=3.04u w=1u b=0 postsim=1
Rw0 n1 n1__label5xt0 22.08
Rw1 n1 n1__label5xt1 55.12
Rw2 cz cz__label6xt0 3.4
Cw0 VSS n1__label5xt0 1.5f
Cw1 n1 VSS 2e-15
Cw2 da__label4xt0 n1__label5xt1 0.25f
Cw3 OUT__label1xt0 N1__LABEL5XT1 1.0e-15
Cw4 n1__label5xt0 n1__label5xt1 7f
Cw5 cz__label6xt0 n1 500a
Cw6 cz__label6xt0 VSS 3f
Cw7 OUT__label1xt1 VSS 9f
Cw8 net_2_0 n1__label5xt0 0.125f
Cw9 n1__label5xt1
+ VDD 4f
Rfloat0 net_2_0 0 1e15
.ends opamp
