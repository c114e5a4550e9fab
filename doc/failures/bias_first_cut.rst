Bias mirror without a cascode voltage
=====================================

The first bias cell left VBC floating, so the preamplifier tail carried no current. A
level shifter of triode NMOS devices with their gates at VDDA followed, and it
saturated at ss_cold and sent the IBIAS node to 26 V in simulation. The cell now has one
branch, a wide 4/0.5 device over a long 1/2 mirror, with both gates at the IBIAS level.
