* ============================================================================
* rz_array.spice    rz_array as written by signoff extract
* ============================================================================
* rz_array, extracted by Magic
.subckt rz_array R0 R1 R2 VSS
X0 R1 R2 VSS rppd l=3.04u w=1u b=0
X1 R1 R0 VSS rppd l=3.04u w=1u b=0
X2 VSS VSS VSS rppd l=3.04u w=1u b=0
X3 VSS VSS VSS rppd l=3.04u w=1u b=0
Cw0 R0 R1 8.96e-18
Cw1 R0 R2 1.401e-17
Cw2 R0 VSS 1.7957e-16
Cw3 R0 net_2_0 3.534e-17
Cw4 R1 R2 8.96e-18
Cw5 R1 VSS 4.4683e-16
Cw6 R1 net_2_0 3.608e-17
Cw7 R1 net_4_0 3.608e-17
Cw8 R2 VSS 1.7957e-16
Cw9 R2 net_4_0 3.534e-17
Cw10 VSS net_0_0 6.0171e-16
Cw11 VSS net_2_0 4.5445e-16
Cw12 VSS net_4_0 4.5445e-16
Cw13 VSS net_6_0 6.0171e-16
Cw14 net_0_0 net_2_0 3.636e-17
Cw15 net_2_0 net_4_0 3.636e-17
Cw16 net_4_0 net_6_0 3.636e-17
Rfloat0 net_0_0 0 1e15
Rfloat1 net_2_0 0 1e15
Rfloat2 net_4_0 0 1e15
Rfloat3 net_6_0 0 1e15
.ends rz_array
