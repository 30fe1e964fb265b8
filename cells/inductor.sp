* lumped inductor, Q = 10 at 3.1 and 6 GHz
* rs = 0.1 l w1 w2 / (w1 + w2) and rp = 10 l (w1 + w2), with w1 and w2 at 3.1 and 6 GHz
.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {0.1 * l * 1.28426e10}
R2 a b {10 * l * 5.71770e10}
.ends ind_q10
