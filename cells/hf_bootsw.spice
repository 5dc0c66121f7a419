* bootstrapped sampling nfet, design settled for the layout
* The gate is at IN + VDD while ON is high, at VSS while OFF is high.
* ON and OFF are complements from the caller's NOR and inverter.
.subckt hf_bootsw VDD VSS IN OUT ON OFF

* switch: w = 0.7 for 8 Ron C <= 2.5 ns at every corner and crossing; at 0.65 the fs, 1.7 V,
* 85 C crossing gave 2.58 ns (tgmux.sp, schematic). Its gate charge is drawn from IN each
* cycle, so no wider.
XMS OUT G IN VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bootstrap capacitor, about 38 fF: VDD across it while OFF, between IN and G while ON
XCB T B sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* OFF: bottom plate to VSS
XMD B OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* OFF: top plate to VDD; its well W is the higher of T and VDD, since T falls below VDD
* once the bottom plate is pulled down
XMC T G VDD W sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWA W T VDD W sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWB W VDD T W sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OFF: gate to VSS, cascoded so no device sees more than VDD; 0.84 each, so the gate falls through
* the switch's threshold within 0.1 ns of OFF at tt (0.42 took 0.15 ns at ss_1v7_m40)
XMK G VDD K VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG K OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* top-plate pfet onto G: its gate X at VDD while OFF, at the bottom plate while ON
XMT G X T T sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP X ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMY X ON B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ON: bottom plate to IN once G is up; lvt, to catch the bottom plate early
XMB B G IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hf_bootsw
