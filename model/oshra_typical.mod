* generated, do not edit by hand
* written by python3 benches/model_transient.py --publish build/signoff/oshra.sim.model_transient/spec/model_transient/typical model/oshra_typical.mod
* from the model_transient bench's typical run in build/signoff/oshra.sim.model_transient/spec/model_transient/typical
* fitted by benches/model_transient.py at corner typical, on the work tree of commit 9b700d6
.model oshra_typical oshra_lna (
+ rin=35.5867
+ lin=1.23551e-08
+ cin=4.66816e-14
+ rout=42.937
+ cout=1e-15
+ gain=-28.4269
+ fz1=-4.30432e+09
+ fz2=-4.2886e+09
+ fp1=5.32498e+09
+ qp1=1.65181
+ fp2=4.1783e+09
+ qp2=0.30017
+ a3=-2.4036
+ en=2.60597e-10
+ en_rise=4.92947e-11
+ en_middle=7.51066e-09
+ vth=0.6
+ vwidth=0.03
+ plateau=0.676765
+ tau_charge=1.22594e-08
+ tau_run=1.08242e-09
+ )
