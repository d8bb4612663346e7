* Lumped inductor, Q of 10

* series loss set at 5.2 GHz
.subckt ind_q10 a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*5.2e9*l/10}
.ends ind_q10
