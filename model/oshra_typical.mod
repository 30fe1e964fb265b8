* generated, do not edit by hand
* written by python3 benches/model_transient.py --publish build/chk_mt/spec/model_transient/typical model/oshra_typical.mod
* from the model_transient bench's typical run in build/chk_mt/spec/model_transient/typical
* fitted by benches/model_transient.py at corner typical, on the work tree of commit eb8a857
.model oshra_typical oshra_lna (
+ rin=49.1907
+ lin=1.39487e-08
+ cin=3.85734e-14
+ rout=39.6519
+ cout=2.54565e-13
+ gain=11.788
+ fz1=-2.15375e+10
+ fz2=-2.17779e+10
+ fp1=6.09587e+09
+ qp1=4.00569
+ fp2=3.26262e+09
+ qp2=1.29494
+ a3=-3.26763
+ en=4.43837e-10
+ en_middle=1.31012e-09
+ vth=0.6
+ vwidth=0.03
+ plateau=0.84616
+ tau_charge=9.44241e-09
+ tau_run=6.11144e-10
+ )
