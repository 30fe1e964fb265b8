* round values near a typical fit, for the model tests
.model oshra_case oshra_lna (
+ rin=50 lin=8n cin=0.2p rout=30 cout=0.4p
+ gain=0.05 fz1=50e6 fz2=-20e9 fp1=4.5e9 qp1=2 fp2=5e9 qp2=1
+ a3=-2
+ en=0.4n en_rise=0.1n en_middle=4n
+ vth=0.6 vwidth=0.03 plateau=0.6 tau_charge=8n tau_run=1n
+ )
