MSB step in the model's sampled charge
======================================

With conversion 1's MSB request wired straight to its switch model, the ideal column
under Verilator read 76 to 257 LSB high, 210 LSB on average over 20000 random rows with
noise off (ideal model, a check run of the harness). The logic raises dn[9] in the same
falling edge that lowers SAMPLE, and Verilator settles the switch models before it runs
the array's capture on SAMPLE's fall, so the MSB plate was already at VREFN in the kept
charge, and conversion 1 saw TOP without the MSB's 0.2 V step.

The analog top delays the rise of that request by about 2 ns with a delay cell, which a
model without time cannot do. The model's MSB switch now rises only once the array
reports its charge kept (its held output), and falls with the request at once. The same
rows then read within 0.75 LSB of dV = (DCDS + 1/2) LSB, whichever order the simulator
takes, and python/tests/test_model.py holds the transfer to that.
