TOP load over budget on the extracted sampler
=============================================

The first drawn sampler added 5.25, 5.36 and 5.12 fF to TOP at tt, ss_cold and ff_hot
against 5 fF, where the schematic gave 1.45, 1.56 and 1.32 fF (ctop_ff, signoff sim
signoff/sampler.toml sampler, extracted views). TOP ran on a metal2 track to the left edge
between VIN and a grounded track. The TOP pmos sat in the switch row and the TOP nmos in
the boosted row, so each drain reached that track through a 6 to 7 um metal1 stub beside
its own VIN stub, across the guard rings and the deep n-well's ring. VIN is held at VCM in
the load copies, so all of that coupling counts. Magic found 1.82 fF from TOP to VIN and
0.5 to 0.7 fF each to VDDA, VSSA and capb.

The TOP pmos now sits in the left side of the deep n-well's ring, which is widened to
3.43 um for it, with its TOP drain facing the TOP drain of the nmos. TOP is a single
2.5 um metal2 strap between the two drains and the port is labelled on it. The TOP track,
its grounded neighbours and the TOP stubs are gone. The wiring on TOP fell to 1.0 fF
(0.36 fF of it to VIN), and the load is 2.47, 2.58 and 2.35 fF at tt, ss_cold and ff_hot
(same command, extracted views), so the row is met.

The analog top must reach TOP at the strap, which lies inside the block beside the
boosted devices and not on its edge.
