* prim_pair with three fingers on side B: W ratio 4:3
.subckt prim_pair DA DB GA GB S VSS
XMA1 S GA DA VSS sg13_hv_nmos w=10u l=4u ng=1
XMA2 DA GA S VSS sg13_hv_nmos w=10u l=4u ng=1
XMA3 S GA DA VSS sg13_hv_nmos w=10u l=4u ng=1
XMA4 DA GA S VSS sg13_hv_nmos w=10u l=4u ng=1
XMB1 S GB DB VSS sg13_hv_nmos w=10u l=4u ng=1
XMB2 DB GB S VSS sg13_hv_nmos w=10u l=4u ng=1
XMB3 S GB DB VSS sg13_hv_nmos w=10u l=4u ng=1
.ends prim_pair
