* Three single RC segments: 10 ohm to 5 fF, 1 kohm to 50 fF and 10 kohm to 100 fF, with the capacitors as receiver pins.
r1 driver_Y sink1_A 10
r2 driver_Y sink2_A 1000
r3 driver_Y sink3_A 10000
