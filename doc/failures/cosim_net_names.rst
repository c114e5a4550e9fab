Logic outputs stuck at the undefined level
==========================================

In the first d_cosim wrapper every logic output that should have been high read 0.9 V,
the bridge's undefined level. The digital nets inside sar_logic had the port names in
lower case (sample beside SAMPLE), and SPICE ignores case, so each bridge drove the net
that fed it. The digital nets now carry a d\_ prefix.
