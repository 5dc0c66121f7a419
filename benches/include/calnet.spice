* hf_calnet: board-side calibration RC and the VCAL and RCHG pads
.subckt hf_calnet VCAL RCHG VCAL_EXT VSS rext=13.483k cext=300p

* chip pads and bond wires
CPAD_VCAL VCAL VSS 1p
LBOND_VCAL VCAL_EXT VCAL 1n
CPAD_RCHG RCHG VSS 1p
LBOND_RCHG RCHG_EXT RCHG 1n

* calibration RC
* The slice under calibration draws from VCAL like a resistor of about 0.6 MOhm (incremental,
* drawn slice) whose value moves with the corner; against R_ext its spread moves tau and the
* asymptote. 300 pF and 13.5 kOhm, 1.5 times stiffer than 200 pF and 20.5 kOhm, hold the
* exponential within 1 mV of the pins' at levels 1 and 15 over the corners: the loaded
* exponentials of benches/core_run.py --loaded (hurdleflash/loaded.py, extracted tile, scratch
* runs with a six-level draw table) against pins refitted at tt leave 0.06, -0.40 and 0.76 mV at
* level 1 (tt, ss_1v7_m40, ff_1v9_85), against 0.10, -0.47 and 1.06 mV with 200 pF and
* 20.455 kOhm; 2 times stiffer leaves 0.62 mV at ff.
* rext sets tau = 4.000 us at tt (4.00034 us fitted at 13.483 kOhm) with the slice under
* calibration clocked on VCAL, the other 59 slices' VCAL gates off, the switches and the 10 Ohm
* VSTIM source. The discharge switch, saturating near 2.2 mA, empties 300 pF from 1.1 V in
* about 0.15 us and then with 210 Ohm x 300 pF = 63 ns, inside the 1 us of DIS.
REXT RCHG_EXT VCAL_EXT {rext}
CEXT VCAL_EXT VSS {cext}
.ends hf_calnet
