# Two d_cosim instances of Icarus crash ngspice

A deck with two d_cosim instances on the same ivlng model ended in a segmentation fault (exit 139) before the transient started. ngspice 45 loads one libvvp into the process, and the two simulations share it.

We keep one d_cosim instance in every ngspice run. The smoke deck shows its four wrapper modes one after another on that instance, each after its own reset.
