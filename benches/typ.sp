* typ: whole converter with its logic on a 1 MHz sine, background calibration running
.include benches/include/converter.spice

* The sine starts at its minimum; the run ends at 440 ns (158 degrees), where the input has
* stood above level 15 for three samples (1.081 to 1.092 V), so the rising half sweeps every
* code inside the window. The flip, its ranking and the pick's move back end by about 280 ns.
VIN vin_src 0 sin(0.9 0.21 1Meg 0 0 -90)

.options klu xtrtol=7
.tran 1n 0.44u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save clk d0 d1 d2 d3 st_valid st_saturated st_count0 st_count1 st_count2 st_count3 st_count4 st_count5 st_count6 st_count7 st_count8 st_count9 st_error0 st_error1 st_error2 st_error3 st_error4 st_error5 st_error6 st_error7 st_error8 st_error9 chg dis sel1 sel2 en1 en2 vcal vdd#branch vrefp#branch vrefn#branch vstim#branch
run
wrdata typ.txt clk d0 d1 d2 d3 st_valid st_saturated st_count0 st_count1 st_count2 st_count3 st_count4 st_count5 st_count6 st_count7 st_count8 st_count9 st_error0 st_error1 st_error2 st_error3 st_error4 st_error5 st_error6 st_error7 st_error8 st_error9 chg dis sel1 sel2 en1 en2 vcal vdd#branch vrefp#branch vrefn#branch vstim#branch
.endc
.end
