* generated, do not edit by hand
* written by python3 benches/model.py --publish build/signoff/oshra.sim.model/spec/model/typical model/oshra_typical.mod
* from the model bench's typical run in build/signoff/oshra.sim.model/spec/model/typical
* fitted by benches/model.py at corner typical, on the work tree of commit 9c82d2e
.model oshra_typical oshra_lna (
+ rin=48.2197
+ lin=6.13913e-09
+ cin=2.00961e-13
+ rout=26.6875
+ cout=4.75213e-13
+ gain=0.00901544
+ fz1=-4.60462e+10
+ fz2=3.51986e+06
+ fp1=6.05816e+09
+ qp1=0.82908
+ fp2=4.42427e+09
+ qp2=2.25028
+ a3=-3.66255
+ en=2.83355e-10
+ en_middle=3.99565e-09
+ vth=0.6
+ vwidth=0.03
+ plateau=0.645815
+ tau_charge=8.9917e-09
+ tau_run=9.44951e-10
+ )
