* core with the four off-core inductors
.include oshra_core.sp
.include inductor.sp

.subckt oshra rfin rfout pd charge vdd vss
Xcore rfin rfout cg_drain reuse_in peak pd charge vdd vss oshra_core
XLs rfin vss ind_q10 l=12n
XLd cg_drain vdd ind_q10 l=24n
XLser cg_drain reuse_in ind_q10 l=7.5n
XLpk vdd peak ind_q10 l=5.5n
.ends oshra
