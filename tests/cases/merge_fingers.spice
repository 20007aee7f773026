* merge_fingers: a small extraction in Magic's layout, for the finger merge
.subckt pair A G B VSS
X0 A G B A sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X1 B G A A sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
C0 G VSS 1.5f
X2 A G B A sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X3 A G B A sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 G A VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X5 A G VSS rhigh l=21.25u w=0.5u b=0
.ends pair
