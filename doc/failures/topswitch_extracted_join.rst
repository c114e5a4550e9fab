Preamplifier join late on the extracted switch
==============================================

The first drawn input switch placed every trunk at the left edge and ran the delayed copy
of SAMPLE and the join signal across the whole 20 um row in three channels. Magic found
9.4 fF of wiring on sd1, 12.5 fF on sd and 17.4 fF on join, and the join came 6.59 ns after
SAMPLE fell at tt against 5 ns (topswitch_join, signoff sim signoff/sampler.toml
topswitch, extracted views). The delay stages are 0.42/2 and 0.84/2 inverters, and at
ss_cold the first one needs about 3 ns to lift sd1 to half the supply, so every fF on sd1
and sd is paid several times over.

A second layout put the gates that read the late copy beside its inverter and turned the
second stage over. Wiring fell to 4.0 fF on sd1, 5.4 fF on sd and 7.2 fF on join, and the
join was 4.38, 5.49 and 3.73 ns at tt, ss_cold and ff_hot (same command).

The present layout uses mixed n and p rows. The first delay stage sits above the second
with sd1 on one 4 um track between them, the second stage sits above the four gates that
read sd, and the join and hold inverters sit under those gates with the switches at the
bottom. Wiring is now 3.55 fF on sd1, 3.63 fF on sd and 6.34 fF on join, and the join is
4.15, 5.19 and 3.53 ns at tt, ss_cold and ff_hot (same command, extracted views), so the
row is still not met at ss_cold.

Removing the extracted capacitors of one net at a time from that netlist at ss_cold gave
4.53 ns without those on sd1, 4.77 ns without sd, 4.95 ns without join, 5.05 ns without
SAMPLE and 3.95 ns without any, which equals the schematic's 3.94 ns. About 2 fF of what
remains on sd1 belongs to the delay devices themselves (the poly contact head of each 2 um
gate and the guard ring around it, found by extracting one device alone). The rest of sd1,
sd and join is routing that cannot get much shorter while every device sits in its own
guard ring.

The delay stages were shortened from 2 um to 1.5 um, with their widths kept. The
break-before-make row had 2.57 ns or more to give. The join is now 2.61, 3.30 and 2.20 ns
at tt, ss_cold and ff_hot, and the break before it 1.80, 2.16 and 1.61 ns (same command,
extracted views), so both rows are met.
