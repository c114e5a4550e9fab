Carry zero outside the trim range on the extracted array
========================================================

The first drawn array put the carry step at -6.3 LSB with trim code 0 and -4.0 LSB with
code 15 at tt (cdac_carry on the extracted array), against a zero near code 10 on the
schematic without wire loads. Magic found 6.3 fF from TOP to TOPL, mostly sidewall
coupling between the met4 straps of neighbouring MSB and LSB rows and between each bus
and the straps of the other top plate, and 1.7 fF from the LSB bottom plates to TOP.
Each femtofarad across the bridge moves the carry by about 0.8 LSB, and each one from an
LSB plate to TOP counts about as much.

The straps now run between a grounded met4 ladder: a rung in every row gap and a post
beside every row whose strap leaves the other side free, tied down to VSSA at the left
edge. The buses moved to the cell edges. TOP to TOPL fell to 1.2 fF, most of it the
bridge's own strap over its bottom plate, and the LSB plates to TOP to below 0.2 fF in
all. The ladder adds about 18 fF from TOP and from TOPL to VSSA, which lowers alpha a
little and moves the zero down.

A second cause was the trim tracks. Run beside other tracks at 0.2 um, a floating far
plate coupled up to 14 fF to its neighbours (T3 to B1, T2 to T1), so an unselected trim
unit still loaded TOPL and B1's weight depended on the trim code. VSSA shield tracks
beside them made it worse (trim step 0.07 to 0.09 LSB a code), because a floating far
plate must see as little of anything as possible. The trim units now sit next to the
middle rows, so their tracks are short, and each trim track has empty places beside it.

With the bridge's small capacitor grown from 1.0 to 1.1 um square the best codes are 8,
9 and 5 at tt, ss_cold and ff_hot, with residues of 0.040, -0.051 and 0.029 LSB and trim
steps of 0.126, 0.137 and 0.115 LSB a code (signoff run signoff/cdac.toml, extracted
array alone, nothing else on TOPL).
