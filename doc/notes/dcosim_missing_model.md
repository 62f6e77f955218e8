# d_cosim runs on when its Verilog model is missing

A loop deck whose Icarus model (`build/cosim/pll_mash_cosim.vvp`) was being rebuilt printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 4/0", and then ran the whole transient with every MASH output at 0. ngspice exited with status 0, so the MMD divided by 16 and nothing but the log showed why.

The loop bench now checks that the model file exists before it writes the deck, and fails on "unable to open", "mismatched" or "non-existent" anywhere in the ngspice log. It also reads the ratio pins after every judged divider edge and fails unless the judged ratios switch between 22 and 28, so a MASH that is not running can't pass.
