* ============================================================================
* opamp.spice    opamp as written by signoff extract, cut down
* ============================================================================
* Lines kept from the netlist that signoff extract signoff/opamp.toml opamp
* wrote for the op-amp layout: the rppd, one transistor, two cmim units and
* a few wire resistors and capacitors. Every net is split into pieces named
* NET__PIECE by the wire resistance.
* opamp, extracted by Magic
.subckt opamp VDD VSS INP INN OUT IBIAS
X0 OUT__label10xt49 IBIAS__label7xt14 VDD__label1xt107 VDD__label1xt0 sg13_hv_pmos ad=2.47p pd=13.38u as=4.42p ps=26.68u w=13u l=2u pre_layout=0
X36 VSS__label2xt96 VSS__label2xt97 VSS__label2xt95 rppd l=3.04u w=1u b=0 postsim=1
X87 VSS__label2xt34 VSS__label2xt35 VSS__label2xt33 rppd l=3.04u w=1u b=0 postsim=1
X133 cz__label6xt0 rz1__label0xt1 VSS__label2xt36 rppd l=3.04u w=1u b=0 postsim=1
X229 x1__label5xt17 rz1__label0xt0 VSS__label2xt32 rppd l=3.04u w=1u b=0 postsim=1
X12 VSS__label2xt74 VSS__label2xt56 cap_cmim l=8u w=8u
X23 cz__label6xt5 OUT__label10xt69 cap_cmim l=8u w=8u
Rw1 cz cz__label6xt0 34.4508
Rw22 cz__label6xn3 cz__label6xt0 2450.98
Rw38 rz1 rz1__label0xt0 5.0005
Rw39 rz1 rz1__label0xt1 5.73383
Cw148 VSS rz1__label0xt0 2.23415e-16
Cw149 VSS rz1__label0xt1 2.23415e-16
Cw159 cz__label6xn3 rz1__label0xt0 2.535e-18
Rfloat0 net_143_2_n21_15 0 1e15
Rfloat1 net_145_2_n21_15 0 1e15
.ends opamp
