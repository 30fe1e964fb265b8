* generated, do not edit by hand
* written by python3 benches/model_transient.py --publish build/signoff/oshra.sim.model_transient/spec/model_transient/typical_lg_1.0 model/oshra_typical_low_gain.mod
* from the model_transient bench's typical run in build/signoff/oshra.sim.model_transient/spec/model_transient/typical_lg_1.0
* fitted by benches/model_transient.py at corner typical in the low-gain state (lg = 1), on the work tree of commit 3d23f80
.model oshra_typical_low_gain oshra_lna (
+ rin=34.988
+ lin=2.07533e-08
+ cin=1.87261e-14
+ rout=43.3052
+ cout=1e-15
+ gain=-4.12901
+ fz1=-4.15921e+09
+ fz2=-4.15998e+09
+ fp1=5.01536e+09
+ qp1=0.36119
+ fp2=5.96435e+09
+ qp2=1.58302
+ a3=-2.11498
+ en=0
+ en_rise=1.21973e-10
+ en_middle=2.04931e-09
+ vth=0.6
+ vwidth=0.03
+ plateau=0.737515
+ tau_charge=1.32735e-08
+ tau_run=9.23782e-10
+ )
