# Equal source edges hid the aligned-edge charge

The model's static phase offset is the aligned-edge charge of the PFD and pump over Icp. The model bench first fed ref and fdiv from equal sources, 100 ps edges through 50 Ω each, and read the charge into out held at 0.85 V over the third aligned cycle. It read +0.05 fC at typical, against +0.88 fC from the cp_offset deck at 0.85 V (README block table).

Cause: in the loop fdiv comes from the MMD's output through inv_1 and inv_2, with a sharper edge than ref's. Equal edges arrive equal at both flip-flops and cancel most of the up and dn switches' skew, which is what the charge is made of.

Fix: fdiv now comes through 200 Ω, inv_1 and inv_2, as in the settle bench and the cp_offset deck. Two cycles, about 40 ps early and 80 ps late at the PFD's pins, give the charge against the measured skew, and the charge at zero skew is read off that line. The line's slope must lie between 0.7 and 1.5 times Icp, which catches a swapped edge or sign.

| Pump | Corner | Aligned-edge charge | Slope over Icp | Offset |
|---|---|---|---|---|
| before the dn gate change | typical | +0.75 fC | 1.14 | +7.6 ps |
| before the dn gate change | slow | +1.12 fC | 1.15 | +14.3 ps |
| ratioed dn gate inverter | typical | −0.60 fC | 1.12 | −6.1 ps |
| ratioed dn gate inverter | slow | −0.16 fC | 1.19 | −2.0 ps |
| ratioed dn gate inverter | fast | −1.65 fC | 1.26 | −13.3 ps |

(model bench runs, schematic, pump code 01, out at 0.85 V.) Before the dn gate change the cp_offset deck read +0.88 and +1.45 fC at typical and slow with a 200 ps step limit, which its own note puts 0.2 to 0.3 fC off; this deck runs at 20 ps.
