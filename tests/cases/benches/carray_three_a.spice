* prim_carray with three A units and four B units
.subckt prim_carray TA TB BOT VSS
XCA1 TA BOT cap_cmim w=10u l=10u
XCA2 TA BOT cap_cmim w=10u l=10u
XCA3 TA BOT cap_cmim w=10u l=10u
XCB1 TB BOT cap_cmim w=10u l=10u
XCB2 TB BOT cap_cmim w=10u l=10u
XCB3 TB BOT cap_cmim w=10u l=10u
XCB4 TB BOT cap_cmim w=10u l=10u
.ends prim_carray
