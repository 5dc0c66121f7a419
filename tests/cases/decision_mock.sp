* Mock level-1 tile for the decision deck's control section (tests/test_decision_deck.py).
* Each slice is an ideal comparator against its own threshold, thr_l to thr_h above its tap, and
* reads VIN through a 7 ns delay line: a step of VIN 4 ns after an edge shows on Q 1.05 ns after
* the next edge, 1.025 ns after the CLK source's mid-swing. The test appends the deck's control
* section.
.csparam vdd_value=1.7
.param vdd=1.7 vrefn=0.7 vrefp=1.1
.param lsb_half={(vrefp - vrefn)/32}
.param tap1={vrefn + lsb_half} tap2={vrefn + 2*lsb_half} tap3={vrefn + 3*lsb_half}
.param thr_l=0.6m thr_a=-0.7m thr_b=3.3m thr_h=-2.4m
VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VIN_SOURCE vin 0 pwl(0 {tap1} 1n {tap1})
T1 vin 0 vind 0 Z0=50 TD=7n
RT vind 0 50
VEN0 en0 0 pwl(0 0 1n 0)
VEN1 en1 0 pwl(0 0 1n 0)
VEN2 en2 0 pwl(0 0 1n 0)
VEN3 en3 0 pwl(0 0 1n 0)
B0 q0 0 V = (v(en0) > 0.8) * (v(vind) > {tap1 + thr_l}) * 1.7
B1 q1 0 V = (v(en1) > 0.8) * (v(vind) > {tap2 + thr_a}) * 1.7
B2 q2 0 V = (v(en2) > 0.8) * (v(vind) > {tap2 + thr_b}) * 1.7
B3 q3 0 V = (v(en3) > 0.8) * (v(vind) > {tap3 + thr_h}) * 1.7
R0 q0 0 1k
R1 q1 0 1k
R2 q2 0 1k
R3 q3 0 1k
