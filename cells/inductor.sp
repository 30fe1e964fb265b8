* lumped inductor with a Q of q at 3.1 and 6 GHz, the specification's model at q = 10
* rs = l w1 w2 / (q (w1 + w2)) and rp = q l (w1 + w2), with w1 and w2 at 3.1 and 6 GHz
* parts = 1 adds the parts model: the capacitance that resonates l at the catalogue part's least
* self-resonance srf, and pad_a and pad_b of pad and wiring from each core pin to vss
.subckt inductor a b vss l=1n q=10 parts=0 srf=1e12 pad_a=0 pad_b=0
L1 a mid {l}
R1 mid b {l * 1.28426e10 / q}
R2 a b {q * l * 5.71770e10}
C1 a b {parts / (l * (6.283185 * srf) ** 2)}
Ca a vss {parts * pad_a}
Cb b vss {parts * pad_b}
.ends inductor
