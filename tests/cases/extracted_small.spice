* a hand-written extracted netlist: two pieces of first_p and one of every other inner net
.subckt ota first_p first_n
Cw0 first_p first_p__a_1_2n3 1.5e-15
Cw1 first_p__a_1_2n3 vss 2f
Cw2 first_n fold_n 1e-15
Cw3 fold_p vss 3e-15
Cw4 coupled_p first_p 0.5f
Cw5 coupled_n vss 4e-15
Cw6 miller_p vss 1e-15
Cw7 miller_n vss 1e-15
Cw8 outp outn 2e-15
Rw0 first_p first_p__a_1_2n3 10
.ends ota
