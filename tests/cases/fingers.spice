* three fingers of one PMOS, the middle one drawn the other way round, and a lone NMOS
.subckt pair VDD VSS A B
X1 VDD G Y VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.3u pre_layout=0
C1 Y VSS 1f
X2 Y G VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X3 VDD G Y VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.3u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 VDD G Y VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X6 A B cap_cmim l=5.75u w=5.75u
X7 A B cap_cmim l=5.75u w=5.75u
.ends pair
