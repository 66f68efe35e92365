* Die on its tester: supplies, reference current and the trim logic behind bridges

.include die_logic.spice

* tester reference current, 4 mA sunk from IREF with a 100 kohm source resistance
Iref iref 0 4m
Rref iref 0 100k
