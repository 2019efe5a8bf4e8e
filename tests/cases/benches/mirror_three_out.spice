* prim_mirror with three output fingers: 1:3 instead of 1:4
.subckt prim_mirror IIN IOUT VSS
XM1 IIN IIN VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XM2 IOUT IIN VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XM3 VSS IIN IOUT VSS sg13_hv_nmos w=8u l=8u ng=1
XM4 IOUT IIN VSS VSS sg13_hv_nmos w=8u l=8u ng=1
.ends prim_mirror
