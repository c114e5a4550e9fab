Sampler loading TOP beyond 5 fF
===============================

A first sampler with a 5/5 um transmission gate met the on-resistance and nonlinearity
budgets but put 6.1 fF on TOP. Skewing it to 3/6 um cut the load and raised the
injection nonlinearity to 0.37 LSB, because the PMOS injection then dominates at the top
of the range. A 3.3/5.25 um gate meets all three at tt with almost no margin. It misses
4 kOhm at ss_cold, where the boosted gate of the second review is needed.
