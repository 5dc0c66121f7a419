# Crossed corners

The sign-off corners pair slow transistors with cold, low supply and fast transistors with hot,
high supply, and move the resistors and capacitors with them. The blocks were also run once at
the crossings that the specification's ranges allow: sf and fs at 1.7 V and at -40 C and 85 C,
ss at 1.7 V and -40 C with the resistors and capacitors low, and ff at 1.9 V and 85 C with them
high. These runs are outside CI. Each line below comes from the block's shortest bench on the
schematic, made by

    tclsh tools/crossed_corners.tcl benches/blocks/BENCH.sp CROSSING build/crossed

(`make crossed` runs them all), which replaces the deck's corner lines with the kit's corner files
for the crossing. The budgets are those of the architecture's block table.

## Calibration switches (calsw.sp)

| crossing | charge Ron (ohm) | discharge Ron (ohm) | discharge peak (mA) | tau (us) | off leakage (nA) |
|---|---|---|---|---|---|
| sf_1v7_m40 | 24.6 | 173 | 1.99 | 4.0007 | 0.04 |
| sf_1v7_85 | 22.4 | 251 | 1.66 | 4.0003 | 1.7 |
| fs_1v7_m40 | 19.1 | 191 | 1.75 | 3.9996 | 0.04 |
| fs_1v7_85 | 19.1 | 279 | 1.46 | 3.9996 | 38.7 |
| ss_1v7_m40_rclow | 24.1 | 202 | 1.70 | 3.9969 | 0.04 |
| ff_1v9_85_rchigh | 18.5 | 211 | 2.13 | 4.0034 | 6.8 |
| budget | <= 100 | <= 500 | <= 3 | spread <= 0.15 % | |

tau stays within -0.077 % and +0.086 % of its value at tt (calsw.sp without the clocked slice,
R_ext = 19.704 kOhm). The 38.7 nA at fs and 85 C is the discharge switch's leakage with VCAL at
1.5 V; through R_ext it would lower the asymptote by about 0.8 mV, inside the 1 mV left for the
corners, and it is smaller over the exponential's own range.

## Clock buffer (clkbuf.sp)

| crossing | edge at the slices (ps) | skew (ps) |
|---|---|---|
| sf_1v7_m40 | 91.2 | 9.6 |
| sf_1v7_85 | 87.2 | 9.6 |
| fs_1v7_m40 | 76.0 | 9.6 |
| fs_1v7_85 | 79.1 | 9.6 |
| ss_1v7_m40_rclow | 91.8 | 9.6 |
| ff_1v9_85_rchigh | 70.7 | 9.7 |
| budget | <= 100 | <= 20 |

## Clock gate with its slice (clkgate.sp)

| crossing | shortest CLKS pulse (ns) | gated slice's tracking error (mV) |
|---|---|---|
| sf_1v7_m40 | 4.78 | 0.0009 |
| sf_1v7_85 | 4.97 | 0.0018 |
| fs_1v7_m40 | 4.98 | 0.0012 |
| fs_1v7_85 | 4.99 | 0.0023 |
| ss_1v7_m40_rclow | 4.96 | 0.0013 |
| ff_1v9_85_rchigh | 4.92 | 0.0015 |
| budget | no runt (>= 4) | |

## Ladder (ladder.sp)

| crossing | current (uA) | worst Thevenin (ohm) |
|---|---|---|
| sf_1v7_m40 | 120.6 | 829 |
| sf_1v7_85 | 115.7 | 864 |
| fs_1v7_m40 | 120.6 | 829 |
| fs_1v7_85 | 115.7 | 864 |
| ss_1v7_m40_rclow | 140.3 | 713 |
| ff_1v9_85_rchigh | 102.0 | 981 |
| budget | >= 100 | <= 1100 |

The ladder bench's mismatch lines need the kit's mismatch corner, which the crossings leave out,
so only its nominal figures are given here.

The clock gate's lines are for the bootstrapped gate as it stands (switch w = 0.7, `make
crossed` run again after the change); the ladder bench has no gate in it (a slice's dump is a
3 fC pulse on the mid tap), and its run after the change repeated the figures above.

## Sampling gate (tgmux.sp)

The sign-off corners are run by the same script (tt_1v8_27, ss_1v7_m40, ff_1v9_85).

| corner | Ron (ohm) | 8 Ron C (ns) | hold C (fF) | worst device voltage (V) | junction forward bias (V) | charge from the input a cycle (fC) |
|---|---|---|---|---|---|---|
| tt_1v8_27 | 1660 | 1.57 | 118.5 | 2.016 | 0.225 | 8.56 |
| ss_1v7_m40 | 1749 | 1.89 | 135.0 | 2.071 | 0.259 | 8.23 |
| ff_1v9_85 | 1536 | 1.27 | 103.2 | 2.072 | 0.183 | 8.82 |
| sf_1v7_m40 | 1308 | 1.24 | 118.3 | 1.897 | 0.200 | 8.28 |
| sf_1v7_85 | 1883 | 1.79 | 118.8 | 1.882 | 0.190 | 8.41 |
| fs_1v7_m40 | 1706 | 1.63 | 119.6 | 2.095 | 0.253 | 7.97 |
| fs_1v7_85 | 2455 | 2.35 | 119.5 | 2.036 | 0.226 | 8.39 |
| ss_1v7_m40_rclow | 1884 | 1.57 | 104.4 | 2.023 | 0.246 | 7.94 |
| ff_1v9_85_rchigh | 1474 | 1.60 | 135.4 | 2.080 | 0.196 | 9.15 |
| budget | <= 3000 | <= 2.5 | >= 100 | <= 1.9 | <= 0 | |

With the switch at w = 0.65 the fs, 1.7 V, 85 C crossing gave 8 Ron C = 2.58 ns against 2.5 ns;
the switch is now 0.7 um, which gives 2.35 ns there. That case is kept as rows: signoff/hf_crossed.toml
runs tgmux.sp at the six crossings in CI and holds 8 Ron C to 2.5 ns, the VIN path's Ron to 3 kOhm
and the hold capacitor to 100 fF (its first run gave 2.347 ns and 2455 ohm at fs_1v7_85 and
104.3 fF at ss_1v7_m40_rclow, schematic, the same figures as the table). tgmux.sp carries no corner
lines of its own: the sign-off or tools/crossed_corners.tcl puts them in. The device voltage and the junctions miss
their budgets at most corners, crossed or not (signoff/pending, sampling_gate_stress).

The start-up case (benches/blocks/bootstart.sp: a slice gated for 1 ms from power-up, then
enabled at 6 mV overdrive) gives the right third decision, the first that the logic uses, at
tt_1v8_27, ss_1v7_m40 and ff_1v9_85, by the same script.

Apart from the sampling gate's 8 Ron C at fs_1v7_85, which is mended, no block stopped working
or missed its budget at a crossing where it met it at the sign-off corners.
