# The swapped-pump test crashed on an object built before Params grew

After Params gained the step file's fields, `make test-model-swapped-pump` ended in a segmentation
fault. Its patched loop, build/model/pll_swapped.o, is compiled from a copy of model/pll.cpp, and
its make rule depends on pll.cpp alone, not on params.hpp or pll.hpp. The stale object still laid
Params out the old way while params.o and runs.o used the new one. Removing the object and running
the target again rebuilt it, and the test passed (swapped pump 4773.86 ps off after 60 cycles).

Not fixed: the rule in mk/model.mk needs `-MMD -MP` (and the include of its .d file), as the
other objects have. A clean build, as CI makes, is not affected.
