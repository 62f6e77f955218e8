# A net named gnd is ground in ngspice

The first version of the pump's enable gating named the dn dump-switch gate `gnd`. ngspice treats
`gnd` as node 0 in every subcircuit, so the or2_2 that drives it drove into ground, that switch
never turned on, and the pump drew 250 uA more (443 against 820 uW in the cp testbench's idle
pump at typical).

Fix: the four gates are gupo, gupd, gdno and gdnd. We name no net gnd.
