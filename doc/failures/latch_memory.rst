Latch repeating its last decision
=================================

The NAND set-reset stage loaded the StrongARM's two internal nodes by an amount that
followed the stored state, so at tt a correct 3 mV input still gave the previous answer.
Two minimum inverters on each side now sit between the latch and the NAND stage, and
the load is equal whatever is stored.
