* ota, extracted by Magic
* a hand-drawn extraction in Magic's form: one device per role, a few pieces per net
.subckt ota INP INN OUT IBIAS VDD VSS
X0 tail__t1 INP__t0 n1__t2 tail__t0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 tail__t2 INN__t0 n2__t0 tail__t0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 VSS__t0 n2__t1 n2__t1 VSS__t0 sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X3 VSS__t1 n2__t2 n1__t3 VSS__t0 sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X4 VDD__t0 IBIAS__t0 tail__t3 VDD__t0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X5 VSS__t2 n1__t4 OUT__t1 VSS__t0 sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X6 VDD__t1 IBIAS__t1 OUT__t2 VDD__t0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X7 VDD__t2 IBIAS__t2 IBIAS__t2 VDD__t0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X8 nz__t1 OUT__t0 cap_cmim l=32.61u w=32.61u
X9 nz__t0 n1__t0 VSS__t3 rppd l=21.08u w=1u
+ postsim=1
Rw0 n1__t0 n1 10
Rw1 n1 n1__t2 30
Rw2 n1 n1__t3 60
Rw3 n1__t3 n1__t4 5
Rw4 nz__t0 nz__n0 6
Rw5 nz__n0 nz__t1 4
Rw6 nz__t0 nz__n1 10
Rw7 nz__n1 nz__t1 5
Rw8 OUT__t0 OUT 2
Rw9 OUT OUT__t1 4
Rw10 OUT OUT__t2 4
Cw0 n1__t0 VSS 12.5f
Cw1 n1__t2 VDD__t1 3.25e-15
Cw2 n1__t4 0 0.12e-15
Cw3 n1__t2 tail__t1 5e-15
Cw4 tail__t0 n1__t3 2.5e-15
Cw5 OUT__t0 n1__t0 1e-15
Cw6 n1__t4 OUT__t2 0.5e-15
Cw7 n2__t0 VSS__t0 8e-15
Cw8 n2__t1 VSS 2e-15
Cw9 tail__t2 VDD 20e-15
Cw10 tail__t3 IBIAS__t0 4e-15
Cw11 nz__t0 VSS 3e-15
Cw12 nz__n1 nz__t1 1e-15
Cw13 OUT VSS 200e-15
Cw14 OUT__t2 VDD__t0 50e-15
Cw15 INP__t0 VSS 0.25e-15
Cw16 INN__t0 VSS 0.25e-15
Cw17 INN__t0 INP__t0 9.5e-15
Cw18 IBIAS__t1 VDD__t2 300e-15
Cw19 n1__t0 net_3_1_2_0 0.2e-15
Cw20 net_3_1_2_0 VSS 1e-15
Cw21 net_3_1_2_0 nz__t0 0.15e-15
Rfloat0 net_3_1_2_0 0 1e15
.ends ota
.end
