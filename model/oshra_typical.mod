* generated, do not edit by hand
* written by python3 benches/model_transient.py --publish build/signoff/oshra.sim.model_transient/spec/model_transient/typical model/oshra_typical.mod
* from the model_transient bench's typical run in build/signoff/oshra.sim.model_transient/spec/model_transient/typical
* fitted by benches/model_transient.py at corner typical in the high-gain state (lg = 0), on the work tree of commit 3d23f80
.model oshra_typical oshra_lna (
+ rin=35.601
+ lin=1.26899e-08
+ cin=5.06896e-14
+ rout=42.9307
+ cout=1e-15
+ gain=-24.2476
+ fz1=-4.28852e+09
+ fz2=-4.26515e+09
+ fp1=5.27465e+09
+ qp1=1.53527
+ fp2=3.94234e+09
+ qp2=0.362481
+ a3=-2.40865
+ en=2.58187e-10
+ en_rise=5.36366e-11
+ en_middle=5.83411e-09
+ vth=0.6
+ vwidth=0.03
+ plateau=0.702273
+ tau_charge=1.24847e-08
+ tau_run=1.09599e-09
+ )
