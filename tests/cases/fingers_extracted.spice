* Case: a Magic-style netlist with two switches of unequal fingers, some drawn either way round, and a shunt
.subckt core VB1 SW1 VB2 SW2 PD VCC GND
X0 VB1 PD SW1 VCC sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 VB1 SW1 GND rppd l=3.62u w=0.5u b=0
X2 SW1 PD VB1 VCC sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 VB2 PD SW2 VCC sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.2u pre_layout=0
X4 VB1 PD GND GND sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 VB2 PD SW2 VCC sg13_lv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.2u pre_layout=0
X6 SW2 PD VB2 VCC sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.2u pre_layout=0
C0 VB1 GND 1.5f
.ends core
