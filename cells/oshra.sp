* core with the five off-core inductors
* q sets their Q at both band edges, and parts = 1 selects the parts model
.include oshra_core.sp
.include inductor.sp

.subckt oshra rfin rfout pd charge low_gain vdd vss q=10 parts=0
Xcore rfin rfout cg_drain reuse_in peak pd charge low_gain vdd vss oshra_core

* Delta Electronics 0402HM wire-wound chip inductors, value and least self-resonance
* 0402HM-120: 12 nH, 5.5 GHz
XLs rfin vss vss inductor l=12n q={q} parts={parts} srf=5.5g pad_a=50f
* 0402HM-5N8: 5.8 nH, 8.0 GHz
XLd cg_drain vdd vss inductor l=5.8n q={q} parts={parts} srf=8.0g pad_a=50f
* 0402HM-2N9: 2.9 nH, 15 GHz
XLser cg_drain reuse_in vss inductor l=2.9n q={q} parts={parts} srf=15g pad_a=50f pad_b=50f
* 0402HM-3N9: 3.9 nH, 10 GHz
XLpk vdd peak vss inductor l=3.9n q={q} parts={parts} srf=10g pad_b=50f
* 0402HM-2N4: 2.4 nH, 15 GHz
XLout rfout vss vss inductor l=2.4n q={q} parts={parts} srf=15g pad_a=50f
.ends oshra
