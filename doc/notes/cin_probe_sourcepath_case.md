# The input-capacitance probe's test lost its includes in a checkout with capitals

test-cin-probe failed in a clean clone under /tmp/ciB/main ("Could not find include file
benches/tank_drive.sp") after passing in one under /tmp/ci/main with the same tree. The test ran
its deck from its work folder and found the project's benches through a sourcepath set in that
folder's .spiceinit, and ngspice lowercases that line, so the path read /tmp/cib/main. No sign-off
deck uses sourcepath.

Fix: the test writes a copy of its deck into the work folder with the two includes made absolute
(.include keeps the case of its path), and .spiceinit keeps only the settings. The test passes in
both checkouts.
