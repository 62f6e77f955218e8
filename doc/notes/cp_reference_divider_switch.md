# Pump current 3% low from the divider's enable switch

The pump's reference takes vdd/2 from a divider of two 100 kOhm resistors with a PMOS enable
switch at its top. A minimum switch (W = 1 um) dropped 34 mV at 9 uA, so vset and every pump
current were about 2% low before any other error.

Fix: the switch is W = 10 um (3 mV). The remaining 3% at typical comes from the sources' lower
Vsd in the pump than in the reference branch.
