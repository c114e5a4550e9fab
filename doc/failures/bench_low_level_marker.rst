A logic low read as a failed measure
====================================

The comparator_memory bench marks a failed ``meas`` by a level that the measure
overwrites, and counted any level below 0 V as that marker. At ss_cold the latch's Q sat at
-40 nV for one decision after 350 mV, and the bench counted ten wrong decisions where there
were none. The marker is now any level below -0.5 V, which no logic level reaches.
