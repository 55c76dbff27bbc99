* One segment of 2 kohm from the driver pin to the receiver pin, whose capacitor is the receiver's.
r1 driver_Y sink1_A 2000
