* an enable block as Magic extracts it: devices renumbered, parasitics as C and R lines
.subckt cockcrowref_enable VDD VSS EN ENB MIRG AO VREF
X0 ENB EN VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 AO ENB VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X2 MIRG EN VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X3 ENB EN VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X4 AO AO MIRG VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X5 VREF ENB VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
C0 AO VSS 1.27f
C1 MIRG VSS 2.5f
Rfloat0 AO VSS 1e12
.ends cockcrowref_enable
.subckt cockcrowref_trim TOP VSS T0 T1 T2 T3 T4 T5
X0 TOP T0 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=2
C0 TOP VSS 10f
.ends cockcrowref_trim
