# vmid preset can't charge C1 within 1 us

The preset ties the pump output to vmid, and C1 (120 pF) sits behind R1 (12 kΩ), so C1 charges with a time constant of at least R1·C1 = 1.44 µs whatever drives vmid (architecture, Blocks). In the bias bench, with an lvt transmission gate standing in for the preset switch, vctrl is still 33 mV below vmid 1 µs after preset at typical and 50 mV at slow and -40 °C. vctrl reaches 5 mV of vmid after 3.6 to 5.2 µs and C1 reaches 1% after 7.0 to 7.6 µs over the corners and crossings.

The drop is the R1 current (up to 71 µA at the start) across the switch and vmid's output impedance (390 to 930 Ω, 530 Ω at typical), so a stronger vmid driver only trims it. We kept the driver and leave two fixes open: a second preset switch from vmid straight onto C1, or a band search whose first count starts after vctrl has settled. Until then the first counts of the search see up to 5 MHz of error at 100 MHz/V.

The same run showed that a preset switch of standard-threshold devices barely conducts at 0.85 V at slow and -40 °C. The bench switch uses lvt devices.
