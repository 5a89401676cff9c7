* fake_driver.sp: an ideal stand-in for ld_driver, for the tests of the benches' measures only.
* Its waveforms are set by .params, so each case knows its figures before the run:
*   OUT rises linearly over f_rise (10-90 % = 0.8 f_rise) from T/4 + 0.5 ns in each cycle and
*   falls over f_fall from 3T/4 + 0.5 ns + f_shift; cycle f_slow rises over f_rise_slow;
*   OUT's high level is f_vo; VHV feeds a steady f_ihv; clk5 = f_c5 * CLK / VDD; pg is a
*   high-pass (300 fF, 800 kOhm onto VHV - f_pgoff) of f_k * clk5, pulled down by f_pgdip
*   while CLK is low.
.subckt ld_driver CLK OUT VDD V5 VHV VSS
.param tper = {1/fus}
Bclk5 clk5 VSS V = {f_c5} * v(CLK,VSS) / v(VDD,VSS)
Bdip dip VSS V = {f_pgdip} * (1 - v(CLK,VSS) / v(VDD,VSS))
Bk clk5k VSS V = {f_k} * v(clk5,VSS)
C1 clk5k pgc 300f
Vret VHV ret {f_pgoff}
R1 pgc ret 800k
Edip pg pgc dip VSS -1
Bo OUT VSS V = {f_vo} * (
+ min(1, max(0, (time - floor(time/tper)*tper - tper/4 - 0.5n)
+   / ((floor(time/tper) == f_slow) ? f_rise_slow : f_rise)))
+ - min(1, max(0, (time - floor(time/tper)*tper - 3*tper/4 - 0.5n - f_shift) / f_fall)))
Ihv VHV VSS dc {f_ihv}
.ends
