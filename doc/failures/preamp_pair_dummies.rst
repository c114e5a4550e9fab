Preamplifier dummies left in the LVS compare
============================================

The first preamplifier layout drew each half of the input pair as one four-finger strip,
a dummy at each end sharing its inner diffusion with the outer drain. The dummy gates were
tied to VSSA and both dummy diffusions to the output beside them. LVS found 8 nfet_01v8
in the layout against 6 in the schematic, with two devices from OUTN to OUTN and two from
OUTP to OUTP (signoff run signoff/comparator.toml --only drc,lvs, first preamp layout).

A dummy is dropped from the compare only when its drain, gate and source are one net. A
dummy that shares diffusion with an output can only be dropped if its gate is tied to that
output too, which would load each output with the dummies' gate charge.

The pair is now two two-finger strips (A B and B A) with four dummies of their own
diffusion, each wholly on VSSA, at the same 11.5/0.35 size. The dummies are dropped and
LVS matches.
