Preamplifier offsets from 256 instances took 11 minutes
=======================================================

The first model characterisation put 256 mismatched preamplifiers into the deck of the
array capacitances. The run took 885 s at tt with mismatch, past the model's 5-minute
budget. 256 arrays alone took 12.6 s, and 32 preamplifiers alone 15 s, so the time went
to reading and setting up the preamplifiers' transistors, and it grew faster than the
count. The offsets now come from their own deck of 64 instances, and the 256 columns
draw from the mean and sigma of those. A mismatch run of the model bench takes 275 to
290 s (signoff sim model, tt, three samples).
