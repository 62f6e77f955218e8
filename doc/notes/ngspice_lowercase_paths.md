# ngspice lowercased paths, and a checkout with capitals lost two files

A clean clone under /tmp/ciB/main failed where one under /tmp/ci/main of the same tree passed,
twice:

| Where | What ngspice was given | What it looked for |
|---|---|---|
| test-cin-probe | `set sourcepath = ( /tmp/ciB/main )` in the work folder's .spiceinit | /tmp/cib/main/benches/tank_drive.sp |
| loop bench, every corner | the MASH's compiled RTL as `sim_args=["/tmp/ciB/main/build/cosim/pll_mash_cosim.vvp"]` on the d_cosim model card | /tmp/cib/main/build/cosim/pll_mash_cosim.vvp |

ngspice lowercases both lines, quoted or not; `.include` keeps the case of its path, which is
why every other deck ran. In the loop bench the co-simulator then had no MASH, ngspice warned of
mismatched input counts, the bench failed on its log's errors, and the slow and fast runs sat
idle until they were stopped.

Fixes: the probe's test writes a copy of its deck with absolute includes and keeps only settings
in .spiceinit; the loop bench copies the compiled MASH into its run folder and names it there,
with no path. Both run in a checkout under a path with capitals.
