* Die on its tester: supplies, reference current and the trim logic behind bridges

.include die_logic.spice

* tester reference current, 4 mA sunk from IREF with a 100 kohm source resistance
* The tester's channel, cable, probe and pad put 10 pF on the pin.
Iref iref 0 4m
Rref iref 0 100k
Cref iref 0 10p
