* Generator of the wrdata test inputs wrdata_800mhz_pairs.txt, wrdata_800mhz_single.txt and
* wrdata_800mhz_names.txt (single scale with wr_vecnames: a header line of vector names).
* Run from this folder: ngspice -b wrdata_800mhz.cir
* v(a): 800 MHz pulse, 0 to 1.8 V, 60 ps edges, 500 ps high and 750 ps low at 0.9 V;
*       its first rising 0.9 V crossing is at 30 ps and its first falling one at 530 ps.
* v(b): v(a) through 1 kohm into 20 fF (20 ps time constant).
* i(vdd): a 1.8 V supply into a 1 kohm load: 1.8 mA sourced, written by ngspice as -1.8 mA.
V1 a 0 PULSE(0 1.8 0 60p 60p 0.44n 1.25n)
R1 a b 1k
C1 b 0 20f
Vdd vdd 0 1.8
Rload vdd 0 1k
.options method=trap
.control
set num_threads=1
tran 25p 10n
echo "# made by ngspice -b wrdata_800mhz.cir (wrdata v(a) v(b) i(vdd), wr_singlescale unset)" > wrdata_800mhz_pairs.txt
echo "# made by ngspice -b wrdata_800mhz.cir (wrdata v(a) v(b) i(vdd), wr_singlescale set)" > wrdata_800mhz_single.txt
set appendwrite
wrdata wrdata_800mhz_pairs.txt v(a) v(b) i(vdd)
set wr_singlescale
wrdata wrdata_800mhz_single.txt v(a) v(b) i(vdd)
echo "# made by ngspice -b wrdata_800mhz.cir (wrdata v(a) v(b) i(vdd), wr_singlescale and wr_vecnames set)" > wrdata_800mhz_names.txt
set wr_vecnames
wrdata wrdata_800mhz_names.txt v(a) v(b) i(vdd)
.endc
.end
