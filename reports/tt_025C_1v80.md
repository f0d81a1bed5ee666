# Leakage and pin capacitance at tt_025C_1v80

This report was written by `ugli report --results build/results/tt_025C_1v80.json --out build/reports/tt_025C_1v80.md` from the results of `ugli merge --out build/results/tt_025C_1v80.json build/results/tt_025C_1v80/nand3_1.json build/results/tt_025C_1v80/nor4_1.json build/results/tt_025C_1v80/a2111oi_0.json build/results/tt_025C_1v80/einvp_1.json build/results/tt_025C_1v80/ebufn_2.json build/results/tt_025C_1v80/ebufn_8.json build/results/tt_025C_1v80/inv_1.json build/results/tt_025C_1v80/buf_1.json build/results/tt_025C_1v80/nand2_1.json`. The corner is section tt at 1.80 V and 25 C, simulated with ngspice-45 on the plain netlists of kit sky130A.

## Failed points

No point failed.

## Simulation cost

CPU seconds are the worker's process time around each `bg_run`. Cached points are not counted.

| cell | operating points | s per operating point | transients | s per transient | cache hits |
|---|---|---|---|---|---|
| nand3_1 | 64 | 0.0016 | 12 | 0.0541 | 0 |
| nor4_1 | 128 | 0.0034 | 32 | 0.0616 | 0 |
| a2111oi_0 | 256 | 0.0022 | 80 | 0.0770 | 0 |
| einvp_1 | 48 | 0.0007 | 6 | 0.0485 | 0 |
| ebufn_2 | 48 | 0.0071 | 6 | 0.0969 | 0 |
| ebufn_8 | 48 | 0.0210 | 6 | 0.3035 | 0 |
| inv_1 | 16 | 0.0007 | 1 | 0.0219 | 0 |
| buf_1 | 16 | 0.0014 | 1 | 0.0425 | 0 |
| nand2_1 | 32 | 0.0007 | 4 | 0.0373 | 0 |

## Leakage

Each value is the power delivered by all DC sources at gmin 1e-17. The change is the move to gmin 1e-18, accepted below 1% or 1 fW. A disabled three-state output is held at 0 and at VDD, the Liberty value is the larger, and the current into Z is given for both.

### nand3_1

Mean leakage 1.141 pW over 8 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!B&!C | Z free | 0.055889 | 0.0311 |  | ok |
| !A&!B&C | Z free | 0.058722 | 0.0347 |  | ok |
| !A&B&!C | Z free | 0.077602 | 0.0374 |  | ok |
| !A&B&C | Z free | 0.22177 | 0.0292 |  | ok |
| A&!B&!C | Z free | 0.092189 | 0.0773 |  | ok |
| A&!B&C | Z free | 0.20841 | 0.0772 |  | ok |
| A&B&!C | Z free | 0.23872 | 0.126 |  | ok |
| A&B&C | Z free | 8.1738 | 0.0875 |  | ok |

### nor4_1

Mean leakage 1.495 pW over 16 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!B&!C&!D | Z free | 0.88708 | 0.117 |  | ok |
| !A&!B&!C&D | Z free | 2.7246 | 0.0292 |  | ok |
| !A&!B&C&!D | Z free | 0.17152 | 0.0675 |  | ok |
| !A&!B&C&D | Z free | 2.7228 | 0.0292 |  | ok |
| !A&B&!C&!D | Z free | 0.17939 | 0.111 |  | ok |
| !A&B&!C&D | Z free | 2.7236 | 0.0292 |  | ok |
| !A&B&C&!D | Z free | 0.17074 | 0.067 |  | ok |
| !A&B&C&D | Z free | 2.7228 | 0.0292 |  | ok |
| A&!B&!C&!D | Z free | 0.20263 | 0.153 |  | ok |
| A&!B&!C&D | Z free | 2.7239 | 0.0292 |  | ok |
| A&!B&C&!D | Z free | 0.17109 | 0.0673 |  | ok |
| A&!B&C&D | Z free | 2.7228 | 0.0292 |  | ok |
| A&B&!C&!D | Z free | 0.17863 | 0.111 |  | ok |
| A&B&!C&D | Z free | 2.7236 | 0.0292 |  | ok |
| A&B&C&!D | Z free | 0.17074 | 0.0674 |  | ok |
| A&B&C&D | Z free | 2.7228 | 0.0292 |  | ok |

### a2111oi_0

Mean leakage 1.405 pW over 32 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A1&!A2&!B1&!C1&!D1 | Z free | 0.25699 | 0.116 |  | ok |
| !A1&!A2&!B1&!C1&D1 | Z free | 2.5995 | 0.0292 |  | ok |
| !A1&!A2&!B1&C1&!D1 | Z free | 0.18331 | 0.0676 |  | ok |
| !A1&!A2&!B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| !A1&!A2&B1&!C1&!D1 | Z free | 0.19155 | 0.111 |  | ok |
| !A1&!A2&B1&!C1&D1 | Z free | 2.5979 | 0.0292 |  | ok |
| !A1&!A2&B1&C1&!D1 | Z free | 0.18199 | 0.0678 |  | ok |
| !A1&!A2&B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| !A1&A2&!B1&!C1&!D1 | Z free | 0.28966 | 0.117 |  | ok |
| !A1&A2&!B1&!C1&D1 | Z free | 2.5995 | 0.0292 |  | ok |
| !A1&A2&!B1&C1&!D1 | Z free | 0.18331 | 0.0676 |  | ok |
| !A1&A2&!B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| !A1&A2&B1&!C1&!D1 | Z free | 0.19155 | 0.111 |  | ok |
| !A1&A2&B1&!C1&D1 | Z free | 2.5979 | 0.0292 |  | ok |
| !A1&A2&B1&C1&!D1 | Z free | 0.18199 | 0.0677 |  | ok |
| !A1&A2&B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| A1&!A2&!B1&!C1&!D1 | Z free | 0.31138 | 0.164 |  | ok |
| A1&!A2&!B1&!C1&D1 | Z free | 2.5995 | 0.0292 |  | ok |
| A1&!A2&!B1&C1&!D1 | Z free | 0.18331 | 0.0676 |  | ok |
| A1&!A2&!B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| A1&!A2&B1&!C1&!D1 | Z free | 0.19155 | 0.111 |  | ok |
| A1&!A2&B1&!C1&D1 | Z free | 2.5979 | 0.0292 |  | ok |
| A1&!A2&B1&C1&!D1 | Z free | 0.18199 | 0.0675 |  | ok |
| A1&!A2&B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| A1&A2&!B1&!C1&!D1 | Z free | 0.30052 | 0.17 |  | ok |
| A1&A2&!B1&!C1&D1 | Z free | 2.5985 | 0.0292 |  | ok |
| A1&A2&!B1&C1&!D1 | Z free | 0.1827 | 0.0677 |  | ok |
| A1&A2&!B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |
| A1&A2&B1&!C1&!D1 | Z free | 0.19063 | 0.111 |  | ok |
| A1&A2&B1&!C1&D1 | Z free | 2.5979 | 0.0292 |  | ok |
| A1&A2&B1&C1&!D1 | Z free | 0.18199 | 0.0676 |  | ok |
| A1&A2&B1&C1&D1 | Z free | 2.5968 | 0.0292 |  | ok |

### einvp_1

Mean leakage 3.531 pW over 4 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!TE | Z at 0 | 0.24394 | 0.0965 | -0.09529 | ok |
| !A&!TE | Z at VDD | 0.13113 | 0.0587 | 0.03262 | ok |
| !A&TE | Z free | 4.2916 | 0.0583 |  | ok |
| A&!TE | Z at 0 | 2.7953 | 0.0584 | -1.513 | ok |
| A&!TE | Z at VDD | 0.28082 | 0.106 | 0.1158 | ok |
| A&TE | Z free | 6.7944 | 0.0583 |  | ok |

### ebufn_2

Mean leakage 5.592 pW over 4 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!TE_B | Z free | 5.594 | 0.117 |  | ok |
| !A&TE_B | Z at 0 | 8.1176 | 0.117 | -3.025 | ok |
| !A&TE_B | Z at VDD | 3.0887 | 0.215 | 0.2316 | ok |
| A&!TE_B | Z free | 3.1155 | 0.117 |  | ok |
| A&TE_B | Z at 0 | 5.541 | 0.194 | -0.19 | ok |
| A&TE_B | Z at VDD | 5.3164 | 0.113 | 0.06524 | ok |

### ebufn_8

Mean leakage 16.1 pW over 4 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!TE_B | Z free | 22.462 | 0.321 |  | ok |
| !A&TE_B | Z at 0 | 24.951 | 0.321 | -12.1 | ok |
| !A&TE_B | Z at VDD | 4.8354 | 0.693 | 0.9262 | ok |
| A&!TE_B | Z free | 7.4451 | 0.321 |  | ok |
| A&TE_B | Z at 0 | 9.5418 | 0.631 | -0.76 | ok |
| A&TE_B | Z at VDD | 8.6435 | 0.377 | 0.261 | ok |

### inv_1

Mean leakage 1.473 pW over 2 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A | Z free | 0.22177 | 0.0292 |  | ok |
| A | Z free | 2.7246 | 0.0292 |  | ok |

### buf_1

Mean leakage 2.784 pW over 2 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A | Z free | 2.7844 | 0.0583 |  | ok |
| A | Z free | 2.7844 | 0.0583 |  | ok |

### nand2_1

Mean leakage 1.485 pW over 4 vectors.

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | status |
|---|---|---|---|---|---|
| !A&!B | Z free | 0.058716 | 0.0291 |  | ok |
| !A&B | Z free | 0.22177 | 0.0292 |  | ok |
| A&!B | Z free | 0.20841 | 0.0762 |  | ok |
| A&B | Z free | 5.4492 | 0.0583 |  | ok |

## Pin capacitance

Charge over swing, driven by the library's ramp at the smallest index slew, in every side state. The written rise and fall values are the largest over side states, and the spread is the largest less the least.

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |
|---|---|---|---|---|---|---|---|
| nand3_1 | A | 4 | 2.056 | 2.056 | 0.6375 | 0.5919 | ok |
| nand3_1 | B | 4 | 2.03 | 1.998 | 0.6109 | 0.568 | ok |
| nand3_1 | C | 4 | 2.026 | 1.992 | 0.2043 | 0.2091 | ok |
| nor4_1 | A | 8 | 2.017 | 2.018 | 0.2273 | 0.2274 | ok |
| nor4_1 | B | 8 | 2.02 | 2.02 | 0.7403 | 0.7404 | ok |
| nor4_1 | C | 8 | 2.024 | 2.024 | 0.7447 | 0.7447 | ok |
| nor4_1 | D | 8 | 2.056 | 2.056 | 0.7671 | 0.767 | ok |
| a2111oi_0 | A1 | 16 | 1.307 | 1.307 | 0.3852 | 0.3557 | ok |
| a2111oi_0 | A2 | 16 | 1.288 | 1.267 | 0.1288 | 0.112 | ok |
| a2111oi_0 | B1 | 16 | 1.309 | 1.308 | 0.4858 | 0.4858 | ok |
| a2111oi_0 | C1 | 16 | 1.311 | 1.311 | 0.4909 | 0.4912 | ok |
| a2111oi_0 | D1 | 16 | 1.331 | 1.331 | 0.5051 | 0.505 | ok |
| einvp_1 | A | 2 | 2.057 | 2.057 | 0.9603 | 0.9934 | ok |
| einvp_1 | TE | 2 | 1.947 | 1.893 | 0.03504 | 0.02029 | ok |
| einvp_1 | Z | 2 | 1.623 | 1.498 | 0.3505 | 0.2255 | ok |
| ebufn_2 | A | 2 | 1.331 | 1.331 | 2.294e-05 | 5.638e-05 | ok |
| ebufn_2 | TE_B | 2 | 3.203 | 3.203 | 0.03538 | 0.03526 | ok |
| ebufn_2 | Z | 2 | 3.221 | 2.98 | 0.6678 | 0.4261 | ok |
| ebufn_8 | A | 2 | 4.113 | 4.113 | 2.25e-05 | 0.0001058 | ok |
| ebufn_8 | TE_B | 2 | 9.534 | 9.534 | 0.1332 | 0.1332 | ok |
| ebufn_8 | Z | 2 | 12.89 | 11.92 | 2.656 | 1.691 | ok |
| inv_1 | A | 1 | 2.056 | 2.056 | 0 | 0 | ok |
| buf_1 | A | 1 | 1.641 | 1.641 | 0 | 0 | ok |
| nand2_1 | A | 2 | 2.056 | 2.056 | 0.6374 | 0.5918 | ok |
| nand2_1 | B | 2 | 2.03 | 1.998 | 0.2041 | 0.2124 | ok |

## Manifest

| input | value |
|---|---|
| ngspice | ngspice-45 |
| operating point options | gmin=1e-17 abstol=1e-18 reltol=1e-06 itl1=1000 (gmin steps 1e-15 to 1e-18) |
| transient options | gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice | 450b49b213811b23 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice | ef07259bd556443e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice | 5ada599ddd709e0b |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice | cb18395a9663de9c |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x06p1_m1m2m3m4_shieldl1_fingercap.model.spice | 1d1e7826d37b70c0 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x11p1_m1m2m3m4_shieldl1_fingercap.model.spice | 574e2bbfa7cd17a8 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x21p1_m1m2m3m4_shieldl1_fingercap.model.spice | a33318e0ef6424e3 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap.model.spice | d5bbcea2c2037ebc |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p9x06p1_m1m2m3m4_shieldl1_fingercap2.model.spice | 426e06d06ae9f962 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3.model.spice | 89d37d413cfd05eb |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield.model.spice | ef5f762609aaf8d8 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield_o1.model.spice | 75805b32c6eda8e4 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_shieldpo_floatm3.model.spice | ec9dd0a278397420 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield.model.spice | 6933291234a614ec |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1nhv.model.spice | 6f58199124ce1837 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1phv.model.spice | 35e9d616992a0daa |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o2.model.spice | 077635061076a742 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1.model.spice | a304e161002b025b |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1.model.spice | 843c72841b193f53 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1m5_floatm4.model.spice | cf72fe1a83b78d6e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_05p9x05p9_m1m2m3m4_shieldl1_wafflecap.model.spice | 3ba9ebf584a8d918 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_l1m1m2m3_shieldpom4.model.spice | 1ddbf337f0181395 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_m1m2m3_shieldl1m4.model.spice | bac04f2476f5f59c |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield.model.spice | 75c89ac6b8173299 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield_o1.model.spice | 7f0bf5a9d06a65f5 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_shieldpo_floatm3.model.spice | e9e21bc894b057ea |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield.model.spice | 58dbfb2f99a6c018 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1.model.spice | e82ab695db790c21 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1.model.spice | af59c5d1cdbee04d |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4.model.spice | da793ff90e4a0f4c |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap.model.spice | 3f097889845cac35 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv.model.spice | 2bb6db3a27902e6e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv__base.model.spice | 70941ff54f00d092 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield.model.spice | a692e84e822e06a1 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3.model.spice | 1756a8075100188a |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4.model.spice | d061413a098abd32 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldpom4.model.spice | f89f5926560580da |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5.model.spice | 4298c99e69fc2d20 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5.model.spice | 709267ddbf511a08 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5_x.model.spice | 2c1c793a7a735a73 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield.model.spice | dcb7be8ab25bdbd7 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1.model.spice | 745d07ac45743c84 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1.model.spice | 470feafc452b3cc8 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1m5_floatm4.model.spice | 3f66908aeba3f762 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5.model.spice | 70921b5bac4f58b9 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldm5.model.spice | b8e5ab03db75a9f7 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield.model.spice | 0535b752338e25aa |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield.model.spice | 9c51ae7a30dc108b |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0.model.spice | 3134e9ffc310d89e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0_no_rs.model.spice | 768e5990e071efeb |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0.model.spice | 47c33e82bd01f8a5 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0_no_rs.model.spice | 994abbe3a243c6b0 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8.pm3.spice | b00978da58146887 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice | 2fe2461e85a325fc |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100.model.spice | 81949e8a38325773 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_200.model.spice | ac2d2c6c781eb31b |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_300.model.spice | 16674f438a0df89c |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100.model.spice | 5f622b163456209f |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_200.model.spice | 5e06256cf70877d8 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_300.model.spice | a69c18728274760f |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_mvt.pm3.spice | 0ce88958b752e431 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8.pm3.spice | dd1d04c190d31692 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8__mismatch.corner.spice | ca52edda038b4cf5 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b.pm3.spice | b3eca56bef28f347 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__tt.corner.spice | 0cdef6b84f4779b9 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice | 0bb1e7a3df76f120 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt__mismatch.corner.spice | f199d4f4e906ba39 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b.pm3.spice | 188171b49208b7c6 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b__tt.corner.spice | d48d5b1be4fe96b9 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5.pm3.spice | cc1cd3b324345059 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5__mismatch.corner.spice | 29cf2ce6e1910f3c |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b.pm3.spice | 31414444562c296e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b__tt.corner.spice | 120c2c096ff87029 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8.pm3.spice | 089d6c9a4cc5fc7a |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8__mismatch.corner.spice | 329b992466fa736b |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b.pm3.spice | e5ed14af71ad7196 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b__tt.corner.spice | 06457396b67c95ff |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt.pm3.spice | c199498330766566 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__mismatch.corner.spice | 4be07e841b5c0e65 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__tt_discrete.corner.spice | cf21900fade43a2e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice | ebda8ffaa57a68df |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice | 011048865bed73bc |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice | 634af21934ab8f08 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice | 2fa340dc33350ac2 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass.pm3.spice | 065c3a36cd891edc |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass__mismatch.corner.spice | 6211325195acde11 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash.pm3.spice | 484f90f58677ce58 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash__mismatch.corner.spice | 3e1ac9dc32bad9a2 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt.pm3.spice | a19185ab805a9bb5 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt__tt.corner.spice | 9f736cd439c64f0a |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice | bd03b8f948e853b9 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice | 9b3044a9ac8e0c39 |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice | a71d8e707ff90f4e |
| /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice | 8538ce99191b69de |
| /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice | 304da97254920891 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice | dddf98199f127049 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice | c31dc25abbb8948f |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice | afdcf7595bee5867 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice | 18be82d04a5a3004 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice | ac9df6f40a23e46d |
| /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice | d406fec360a7a35e |
| /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | 74a1f0933e322006 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice | 1079c5af023f5962 |
| /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | bc2401ac75547b56 |
| /opt/pdk/sky130A/libs.tech/combined/corners/all.spice | 21ee7816c26f8ad0 |
| /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice | a1855dbd79d8a8aa |
| /opt/pdk/sky130A/libs.tech/combined/corners/tt/legacy.spice | 2caca3b0a86b42d6 |
| /opt/pdk/sky130A/libs.tech/combined/corners/tt/nonfet.spice | c2a2e6dd1e718f3e |
| /opt/pdk/sky130A/libs.tech/combined/corners/tt/rf.spice | 9bba9a4521426fb2 |
| /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice | 658f71e2e534f489 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice | 824e6e0c321f3c8b |
| /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice | 8857d79fd6ff7638 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice | 818e82fe6cd34020 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_mos.model.spice | 7daca9f9743d93a4 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_p.model.spice | 80cf9e98c6d05ff2 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_pq.model.spice | ec9f9f3796d17696 |
| /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice | 6fdcd3241206ee56 |
| /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt | c1c0e4950016db2c |
| /opt/pdk/sky130A/libs.tech/combined/sonos_e/begin_of_life/mm.spice | 8a4c2d8b90947a09 |
| /opt/pdk/sky130A/libs.tech/combined/sonos_p/begin_of_life/mm.spice | 051c18598854776f |
| all model files | 19f7c28f31770653 |
| kit Liberty header | e6dae2330073550c |
| bench sources | 0ef524a853689a1b |
