# hurdleflash

hurdleflash is a 4-bit, 100 MS/s flash quantizer for SKY130, one per I and Q channel of a low-IF
2.4 GHz receiver's baseband. Its full scale is 0.7 V to 1.1 V (one LSB is 25 mV). Each of the 15
levels has four small StrongARM slices on a half-LSB res_high_po ladder: L on the tap below, A and
B on the level's own tap, H on the tap above. The logic keeps the best slice of each level
converting and, in the background, measures one slice at a time by the clock count at which it
flips on the exponential V_C = VSTIM (1 - exp(-t/tau)) from an external RC, while the other
fifteen convert. The threshold left after this selection is the main figure of the design.

```
 VIN --200R--> 60 x slice: sampling mux -> hold C -> StrongARM -> NAND SR latch -> Q[s] --> logic
 VCAL (pad, 1 nH) <- C_ext, R_ext <- RCHG <- hf_calsw <- VSTIM         EN, SEL, CHG, DIS <-- logic
 VREFN .. 32 x half-LSB res_high_po, MIM on each tap .. VREFP                       D[3:0] <-- logic
 CLK -> hf_clkbuf -> 60 latch-based clock gates
```

## Blocks

| block | file | what it is |
|---|---|---|
| hf_strongarm | cells/hf_strongarm.spice | nfet_01v8_lvt input pair, reset of all four inner nodes |
| hf_srlatch | cells/hf_srlatch.spice | NAND SR latch holding the decision through reset |
| hf_tgmux | cells/hf_tgmux.spice | sampling mux: VIN or VCAL onto a MIM hold capacitor, opens at the slice clock's rise |
| hf_tgtap | cells/hf_tgtap.spice | the tap side's equal sampling gate and hold capacitor |
| hf_clkgate | cells/hf_clkgate.spice | latch-based clock gate |
| hf_slice | cells/hf_slice.spice | one comparator: clock gate, two sampling gates, StrongARM, SR latch |
| hf_tile | cells/hf_tile.spice | the four slices of one level |
| hf_ladder_seg, _bot, _top | cells/hf_ladder_*.spice | two half-LSB resistors and the tap decoupling of one tile; the string's ends |
| hf_calsw | cells/hf_calsw.spice | charge and discharge switches of the calibration network, VCAL snubber |
| hf_clkbuf | cells/hf_clkbuf.spice | clock distribution to the 60 gates |
| hf_core | cells/hf_core.spice | 15 tiles, ladder, hf_calsw, hf_clkbuf, estimated wire loads |
| hf_ctrl | rtl/hf_ctrl.sv | conversion, background selection loop, status port |

The pins of the calibration loop (ideal flip counts, kept to 1/8 count) come from
hurdleflash/pins.py, which writes rtl/hf_pins_pkg.sv (`python3 tools/gen_pins.py`).

## Results

RESULTS_TABLE

## Use

    make typ      # the whole converter with its logic on a 1 MHz sine at tt: codes and missing codes
    make test     # pytest, the logic bench and the whole sign-off

`make noise CORNER=ff_1v9_85` prints the input-referred noise, a .noise estimate. `make cal` and
`make layout` are not built yet; they are on the open list (signoff/pending).

The sign-off tool `signoff` is needed and must be on PATH: `make test` runs
`signoff run signoff/hurdleflash.toml`, which simulates every bench at the three corners and with
fixed-seed mismatch where the specification asks for it, and holds each figure to the
specification. Only its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on signoff/pending, the one list of what is not met or not
built yet.

## Simulation cost

COST_TABLE
