# lissomdrive: the channel on its schematic

ld_channel is ld_logic driving ld_driver's CLK (doc/cells.md has both cells' ports and
instances). `lissomdrive schematic` writes xschem/ld_channel.sch from design/sizes.tcl,
and CI's regeneration check covers it. ld_logic is drawn from sky130_fd_sc_hd cells
instanced from the kit. Neither is laid out yet, so the binding rows of the specification
hold ld_channel's schematic netlist for now (signoff's ROW/schematic items).

## How the benches drive the channel

Every bench feeds VDD from {vdd}, V5 from {v5} and VHV from {vhv}, loads OUT with 1 pF and
drives the four coarse phases with 100 ps edges. A bench first shifts its code in on SDI
with three SCLK pulses while EN is low. drive, phase and phase_cross pulse SCLK at a 5 ns
period, so the register is loaded 15 ns into the run, and burst, powerup and park at 10 ns. In
drive, phase and phase_cross the clocks of code k are shifted k T / 8 earlier, so that the
chosen clock always rises at T/2. EN rises at T/4, the retime flop
takes it at T/2, and CLK first falls at T. Cycle n runs from 3T/4 + n T, with CLK high at
its start. Every code therefore parks for the same time before its first cycle, and the
settled pg of one code is a good first preset for the next.

| bench | what it runs | prints |
|---|---|---|
| drive | code 0, settled by shooting on pg, figures over cycles 1 and 2 | swing_vpp, rise_ns, fall_ns, duty_pct, ihv_avg_ua, idd_avg_ua, vgd_peak_v, vgs_pos_peak_v, vc1_peak_v |
| burst | code 0 from rest, 8 cycles, EN falls with CLK low, the clocks stop for ceil(2 tau_max / T) cycles and restart, EN rises, 2 cycles, EN falls with CLK high | vgs_peak_v and the PMOS and NMOS peaks apart, vgd_peak_v, vgs_pos_peak_v, vc1_peak_v |
| powerup | code 0, EN low and the clocks stopped through ramps of 10 us: VHV and V5 in both orders with VDD up, then VDD last, each order with an 8-cycle burst 5 tau_max after the last rail | as burst, vgs_ramp_peak_v, and the VDD-last order's PMOS peaks vgs_vdd_last_v and vgd_vdd_last_v |
| park | code 0 from rest, 4 cycles, the clocks stopped in a CLK-low half with EN high for ceil(5 tau_max / T) periods, then EN falls and 2 tau_max follow | park_clk5_v and park_out_v 20 ns after EN falls, and the peaks of the park's step as burst prints them, but C1's |
| phase | each code 0 to 7 settled by shooting, figures over cycle 1 | phase_err_deg and duty_pct once per code, latency_deg of code 0 |
| phase_cross | codes 0 and 5 as in phase, phase by crossing times (no row reads it) | cross_phase_err_deg, cross_latency_deg |

The shooting follows driver_drive's, with a switch in place of the initial condition. The
switch holds pg at the preset p until the first cycle starts at 3T/4, and then opens, so
pg starts cycle 0 at p whatever the parked time did to it. A round reads pg at the start
of cycles 0, 1 and 2 (q0 = p, q1, q2) and has converged when q2 and q1 are within 5 mV.
Otherwise the first round's next preset is the settled level that the geometric settling
extrapolates, q* = q2 + (q2 - q1) r / (1 - r) with r = (q2 - q1) / (q1 - q0). Later rounds
move p by (q* - q1) / g, where g is the secant of q1 over p of the last two rounds. The
preset and the code are moved with `alter`, so no round re-reads the deck. We allow 6
rounds where the plan has 4, since R1 on V5 needed five (doc/runs.md, run F1). At tt and
27 degC, code 0 converges in two rounds and each other code in one (run 27). The first
preset is still VHV + 0.85 V5 / 2, not the tool's predicted settled pg. signoff gives a
deck its temperature but not its process corner, and the settled pg spreads by 0.13 V over
the corners (11.85 V at ss and -20 degC, 11.98 V at ff and 85 degC, drive's short forms in
doc/runs.md's run L1), where a preset must lie within about 25 mV of it for the first
round to converge. So code 0 would still take two rounds at most points.

A deck whose channel has no node xdut.xdrv.pg would leave the switch on a node of its own,
so each deck checks after its first operating point that the preset drives a current, and
voids the run if it does not.

The phase of a code is the delay angle of OUT's fundamental against CK0's, from a DFT over
cycle 1. Cycle 1 is the cycle whose drift the shooting holds under 5 mV, and in the
settled state it stands for every later cycle. The plan takes the DFT over four cycles.
Over each of cycles 1 to 4 code 0's latency read the same within 0.01 deg (doc/runs.md,
the step study), and with one cycle a converged round runs 2.77 T where it ran 7.25 T.
Between time points we take OUT and CK0 as straight lines, and the DFT integrates each
piece exactly, so the reading does not depend on the step. Code k's error is its phase
minus code 0's minus k x 45 deg, wrapped to (-180, 180]. For example, at tt and 27 degC in
run 27 code 0's OUT lags CK0 by about 192 deg. 180 deg of that is the driver's inversion
(CLK high means OUT low), and about 12 deg, 2.8 ns, is the channel's latency. Duty is the
time above VHV/2, with each crossing interpolated on the same straight pieces. Both stay
finite under any fault (DR-2).

The benches take steps of up to T/50 with ngspice's LTE tolerance trtol at 1 where its
default is 7. The tolerance matters more than the step. At tt and 27 degC, our phase deck
at trtol 7 read code 0's latency as 12.55 deg with steps of T/50, 12.37 deg at T/100,
12.28 deg at T/1000 and 12.07 deg at T/4000. At trtol 1 it read 12.07 to 12.09 deg at
every step from T/50 to T/4000 (doc/runs.md, the step study).

## Figures on the schematic

These come from run 28 of doc/runs.md, the whole `signoff run signoff/channel.toml` at
commit af40c30, with the sampled enable and the inverses' own mux4. It holds each binding
row on ld_channel's schematic at the 15 locked points (5 corners by -20, 27 and 85 degC) and
every stretch row at 15 MHz. Each cell gives the worst figure and its point; phase and duty
are over all 8 codes.

| row | limit | 12 MHz, worst | 15 MHz (stretch), worst |
|---|---|---|---|
| swing | at least 9.5 V | 10.03 V (sf, 85 degC) | 10.03 V (sf, 85 degC) |
| rise | at most 5 ns | 3.85 ns (sf, 85 degC) | 3.94 ns (sf, 85 degC) |
| fall | at most 5 ns | 4.01 ns (ss, 85 degC) | 4.01 ns (ss, 85 degC) |
| phase | within 4 deg | 0.19 deg (ss, 27 degC) | 0.29 deg (ss, 27 degC) |
| duty | 46 to 54 % | 48.17 % (ss, -20 degC) | 47.69 % (ss, -20 degC) |
| current | at most 250 uA | 122.9 uA (sf, 85 degC) | 153.6 uA (sf, 85 degC) |
| stress | at most 5.25 V | 5.108 V (fs, -20 degC, NMOS) | 5.108 V (fs, -20 degC, NMOS) |
| stress_powerup | at most 5.25 V | 5.108 V (fs, -20 degC, NMOS) | |

Every row is met at every point. The stress rows are set by clk5's overshoot on the NMOS's
gate, as in ld_driver alone. The PMOS's peak |Vgs| is 4.22 V in burst and in powerup's
bursts. The figures the specification does not limit, at 12 MHz: the PMOS's gate to drain
peaks at 12.05 V and its positive Vgs at 2.27 V in drive's settled cycles, and C1 holds up
to 8.21 V while driving. powerup's VDD-last order and the park bench take the gate to drain
to 13.84 V and C1 to 10.00 V (sections on the park and VDD last below;
lissomdrive:study:device_ranges sets these beside the kit's ranges).

Codes 4 to 7 take the phases' inverses through their own mux4, so every code starts on the
same edges of the same cells. Their duty now lies within 0.05 points of codes 0 to 3 at each
point, where the inverter after one mux4 put it 0.19 to 0.86 points nearer 50 % (run 27):
the mux4 falls slower than it rises (doc/runs.md, run E8). The phase error stays under
0.2 deg at every code and point at 12 MHz. Latency runs from 9.80 deg (ff, -20 degC) to
15.82 deg (ss, 85 degC), that is 2.3 to 3.7 ns.

The 40 mismatch samples at tt (rows phase_mc and duty_mc, on the schematic) give phase
errors of -0.08 to 0.24 deg and duties of 49.06 to 49.21 % over the 8 codes. Code 0's
latency over the samples has a mean of 12.09 deg and a standard deviation of 0.046 deg
(11 ps), which is the channel-to-channel skew that the datasheet will quote once the
channel is extracted.

## Chain

Channels pass the code on from SDO to the next channel's SDI, and each takes it on its own
SCLK. The chain bench holds our row chain_skew. It chains two ld_logic, xdut1's SDO to
xdut2's SDI, with EN and the four clocks low, and makes xdut2's SCLK late by a skew that
it sweeps from 0 to 1.05 ns in steps of 75 ps within one transient. At each skew one edge
with both SCLKs together first turns codes 5 and 2 into 2 and 5, since the six bits
alternate, and six edges with xdut2's SCLK late then load 5 into xdut2 and 2 into xdut1.
The six bits are read after the swap and after the load, twice each, and each must stand
on a rail. skew_max_ns is the greatest skew that loads right together with every smaller
one. The transient pauses after each skew's reads and ends at the first skew read wrong.
The bench reads v(xdut1.b0) to v(xdut2.b2), so ld_logic's layout must label b0, b1 and b2.
The row takes no fus, because the bench runs none of the channel's clocks, so its 15
points are the corners at -20, 27 and 85 degC, as stress_powerup's are.

These figures (ns) come from runs K1 to K15 of doc/runs.md, `signoff sim` at commit
bba99e7 on ld_logic's schematic, whose sweep took steps of 25 ps. The bench now takes steps
of 75 ps, at a third of the cost, with chain_skew's 0.375 ns still on the sweep. Run 28 read
every point in steps of 25 ps as the table does, and runs K23 and K24 read 0.375 ns at ff,
-20 degC and 0.750 ns at ss, 85 degC in steps of 75 ps.

| corner | -20 degC | 27 degC | 85 degC |
|---|---|---|---|
| tt | 0.600 | 0.650 | 0.650 |
| ss | 0.725 | 0.750 | 0.775 |
| ff | 0.400 | 0.425 | 0.450 |
| sf | 0.650 | 0.650 | 0.650 |
| fs | 0.625 | 0.625 | 0.650 |

The least is 0.400 ns at ff and -20 degC, the weakest corner for hold, and every point
meets the row's 0.375 ns (doc/cells.md, ld_logic, says how we chose it). The sweep's end
lies 0.225 ns past the best point, ss at 85 degC. At each point the first skew that failed
read xdut2's code 5 as 7.

## The park and VDD last

EN falling parks the channel at once, since it clears ld_logic's sample and retime flops
without a clock edge (the channel's cells, ld_logic). With the clocks running, the retime flop would park the
channel by itself within two periods, so only a stop with the clocks already stopped shows
that the clear works (DR-25). The park bench runs code 0 from rest for 4 whole cycles and
stops the four clocks in OUT's 5th high half (CLK low, clk5 low, pg low) with EN still
high, which breaks the operating rule. The clocks stay stopped for ceil(5 tau_max / T)
periods, 25 at 12 MHz, so that pg returns to VHV and the park's step starts from there,
the worst case. Then EN falls, and the run goes on for ceil(2 tau_max / T) periods. The
bench reads clk5 and OUT 20 ns after EN's half-way point. The park's path (the clear, the
clock gate, ld_ls5 and OUT's fall) takes under 8 ns at every point, going by drive's
latency and fall, and it does not scale with the clock, so the 20 ns is a fixed time and
not a count of periods. The stress figures are the peaks from EN's fall to the end.

Three rows of our own read the bench, on ld_channel's schematic until it is laid out. Run
Q3 of the run times ran it at the 15 points.

| row | figure | limit | at the 15 points |
|---|---|---|---|
| park_clk5 | park_clk5_v | at least 4.5 V | 4.998 to 4.999 V |
| park_out | park_out_v | at most 0.5 V | 0.5 to 0.9 mV |
| park_stress | vgs_peak_v | at most 5.25 V | 5.000 V, the NMOS's gate at V5 |

The park's step lifts pg by about k V5 as clk5 rises, while OUT falls from 10 V. The
PMOS's positive Vgs reads 3.90 V (ss, -20 degC) to 4.10 V (ff, 85 degC), and its gate to
drain peaks at 13.58 to 13.84 V, against 11.95 to 12.05 V in drive's settled cycles at the
same points (run Q7). When EN falls with the clocks running, pg has no time to return to
VHV first, and the step ends near the settled cycles' peak.

powerup's third order brings VDD up last. VDD goes down with V5 and VHV at 0 V, VHV and
V5 ramp up, then VDD, and code 0 is shifted in again before the burst. VDD goes down
first at the end, then V5 and VHV. With VDD down, ld_ls5's input pair is off and its latch
keeps whatever state the ramps leave. Where it holds clk5 low, OUT is not parked, and when
VDD comes up the park raises clk5 and pg steps up, as in the park bench. The table gives
the PMOS's peaks in that order outside its burst (run Q4), the gate to drain of the same
order with V5 before VHV (run Q5), and drive's gate to drain (run Q7).

| corner | temp | PMOS's \|Vgs\|, VDD last | gate to drain, VDD last | the same, V5 before VHV | gate to drain, drive |
|---|---|---|---|---|---|
| tt | -20 | 3.80 V | 13.73 V | 14.00 V | 12.01 V |
| tt | 27 | 2.84 V | 12.84 V | 10.00 V | 12.01 V |
| tt | 85 | 0.25 V | 10.13 V | 10.00 V | 12.00 V |
| ss | -20 | 3.72 V | 13.59 V | 13.89 V | 11.96 V |
| ss | 27 | 2.78 V | 12.77 V | 12.64 V | 11.95 V |
| ss | 85 | 0.18 V | 10.11 V | 10.00 V | 11.95 V |
| ff | -20 | 3.86 V | 13.84 V | 14.08 V | 12.05 V |
| ff | 27 | 3.08 V | 13.08 V | 12.47 V | 12.05 V |
| ff | 85 | 2.06 V | 12.06 V | 10.00 V | 12.04 V |
| sf | -20 | 3.45 V | 13.45 V | 13.54 V | 12.00 V |
| sf | 27 | 0.25 V | 10.14 V | 10.00 V | 12.00 V |
| sf | 85 | 0.25 V | 10.12 V | 10.00 V | 12.00 V |
| fs | -20 | 3.73 V | 13.73 V | 13.96 V | 12.02 V |
| fs | 27 | 3.64 V | 13.64 V | 13.87 V | 12.01 V |
| fs | 85 | 3.46 V | 13.46 V | 13.62 V | 12.00 V |

The stress_powerup row holds at every point, 5.082 to 5.108 V (fs, -20 degC), set as
before by the NMOS's gate in the bursts, so VDD last moves no row. It does raise the PMOS's
gate to drain past drive's figure at 11 of the 15 points, by up to 1.79 V (ff, -20 degC),
and its positive Vgs to 3.86 V against drive's 2.27 V. C1 holds up to 10.00 V in that
order, where run 27 gave 9.70 V for powerup. Where the latch comes up with clk5 high, pg
takes no step and the gate to drain stays near VHV. The bench keeps VHV before V5, which
steps at 11 points where V5 first steps at 9. Where both step, either order may read
the higher gate to drain, by up to 0.6 V. We answer it with a supply order, which the
datasheet states: VDD comes up before V5 and VHV and goes down after them, so that the park
holds clk5 high and OUT low whenever VHV is up. A park that needs no VDD would remove the
step too, and would change ld_ls5, which we leave as it is in this release. The bench
keeps VDD last as a bench case, and the device-range study takes its 13.84 V and the park
bench's (lissomdrive:study:device_ranges).

## The array enable

Channels of an array share EN, so their first driven halves must come in code order, code k
at t0 + k T / 8 with one t0 for all (architecture section 1). array_enable runs eight
ld_logic with codes 0 to 7 on one EN and the four shared phases, each loaded on its own SDI.
EN rises three times in one transient, 0.1 ns after a fall of CK135, 0.1 ns before one, and
5T/16 before one, and each time stays high until every code has driven a whole half. Then EN
falls, a different number of sixteenths into the period each time, so that every code has
its driven half cut once. For each episode and code the bench prints start_err_ns, the start
against code 0's plus k T / 8, read unwrapped, and first_half_pct and last_half_pct, the
first and the cut half over T / 2. Code 0's own start_err_ns is the whole number of periods
by which it missed the period that its sample edge gives, so a whole array a period late
fails too. Two rows of our own read it at the 15 points, array_start (within 0.1 ns) and
array_first_half (at least 90 %).

| figure | at | all 8 codes |
|---|---|---|
| start_err_ns | worst of 15 points (ss, 85 degC) | -0.000 to 0.044 ns |
| start_err_ns | best of 15 points (ff, 27 degC) | 0.000 to 0.004 ns |
| first_half_pct | all 15 points | 97.78 to 99.46 % |

These come from run 28, the whole sign-off at af40c30. Every code starts in the right period
at every point and in every episode, and code 0's period check reads 0 throughout. Both rows
are met at every point on the schematic, array_start with 56 ps to spare. With the kit
cells' extracted netlists the first episode is taken by the fall before at ss and -20 degC,
so array_start fails there.

The first form of ld_logic took codes 4 to 7 through one inverter after the mux4, and
there codes 4 to 7 started early, by 0.149 ns at tt and 27 degC, 0.338 ns at ss and -20 degC
and 0.072 ns at ff and 85 degC, past 0.1 ns at 10 of the 15 points (run E4). A code's driven
half starts when its chosen clock falls. For codes 0 to 3 that was the phase's fall passed
through the mux4, whose output falls slowly, and for codes 4 to 7 the phase's rise through
the mux4, which rises fast, and the inverter. At tt and 27 degC the mux4 falls in 300 ps and
rises in 138 ps, and the inverter adds 18 ps. At ss and -20 degC it is 576 ps against 212 ps
(run E8). Codes 4 to 7 now take the phases' inverses through a mux4 of their own, so every
code starts on a falling edge of a mux4, and the same points read within 18 ps (run M1).

### EN's setup and hold

The datasheet states that EN must not rise from 0.1 ns before to 0.1 ns after a fall of
CK135, measured between the edges' half-way points. EN that rises at least 0.1 ns before a
fall is sampled by that fall, and code k's first driven half starts 5T/8 + k T / 8 after it,
plus the channel's latency. EN that rises 0.1 ns or more after a fall is sampled by the next
one. This window holds on ld_logic's schematic, whose kit cells carry no parasitics, with
100 ps edges on CK135. With the cells' extracted netlists it fails. At ss and -20 degC an EN
rise 0.1 ns after a fall is still taken by that fall, and a slower CK135 edge moves the flip
later. The window of the laid-out ld_logic is not known yet. No run of doc/runs.md holds
these extracted cases yet. They come from decks on the cells' extracted netlists that are
not in the repository. array_enable's first two episodes put EN on these two edges.

The window comes from array_window (run E1), which sweeps EN's rise across CK135's fall for
codes 0 and 7 at tt and 27 degC and at ss and ff at -20, 27 and 85 degC. The sample moves to
the next fall when EN rises 12 to 37 ps after the fall (ff at 85 degC and ss at -20 degC are
the ends). 50 ps ahead of that point the sample's clock to output is at most 6.5 % longer
than with EN well ahead, and past it the sample stays below 2 mV. On the schematic the
stated edges hold 63 ps of margin on the hold side and about 80 ps on the setup side. The
cells' own parasitics take more than the hold side's margin at ss and -20 degC. Inside the
window a channel may take either fall, and two channels of one array may take different
ones.

The delay gates hold the sample past code 7's chosen clock by 0.575 ns at ss and -20 degC
(run E10), since the inverses have their own mux4. With the inverter after one mux4 they held
it by 0.17 ns there, 0.55 ns at tt and 27 degC and 0.38 to 0.43 ns at ff (run E1). The
sample reaches code 0's retime flop 9.7 ns or more ahead of its clock. Near the window's
edge the sample comes later, which only widens the first margin.

### The cut of the last half

EN's fall parks every channel at once, so a channel whose driven half is under way has that
half cut. The datasheet states that the cut half is shorter than the time from its ideal
start, t0 + k T / 8 and whole periods on, to EN's fall by 0.2 to 0.9 ns at 12 MHz, the
channel's latency less its park delay. In run E4, halves that EN's fall meets 12.5, 37.5,
62.5 and 87.5 % of the way through read 10.32 to 12.03 %, 35.33 to 37.02 %, 60.33 to 62.02 %
and 85.32 to 87.02 %, the shortest at ss and -20 degC and the longest at ff and -20 degC. An
EN fall just after a channel's CLK falls therefore leaves a runt, which the driver passes on
as a short pulse on OUT.

## Long forms

We make the benches cheaper with shorter stretches, larger steps and fewer shooting
rounds, and each changed bench must still give the same figures (architecture section 4).
A bench's long form is its deck on main at b4a7604 with a step of T/1000 or finer, and
where the figure needs it a tighter LTE tolerance, nothing else changed. park came after
b4a7604, and its long form is its own deck with finer steps and a longer stop, as the table
says. The
long forms are in benches/longform/, named by signoff/longform.toml, which includes the locked
limits. `make longform` runs the long and the short forms of eight benches at tt 27 degC,
ss -20 degC and ff 85 degC, JOBS at a time, and compares them with
scripts/compare_longform.py.

| bench | step on main | long form |
|---|---|---|
| drive | T/250 | T/4000 |
| phase | T/100 | T/4000 |
| burst | T/250 | T/1000, trtol 0.05 |
| powerup | 2 ns, at most 10 ns | the same steps, trtol 0.05, with the short form's VDD-last order |
| park | T/20 at trtol 0.2 | T/1000, trtol 0.05, the clocks stopped for ceil(10 tau_max / T) periods |
| driver_drive | T/4000 | unchanged |
| driver_burst | 25 ps, T/3333 at 12 MHz | the same step, trtol 0.05 |
| driver_powerup | 1 ns, at most 2 ns | the same steps, trtol 0.05 |

T/1000 alone is not fine enough for three of them. At ngspice's default trtol of 7,
phase's deck reads code 0's latency 0.2 deg late at T/1000 against T/4000, where trtol 7
and 1 agree within 0.001 deg (doc/runs.md, the step study). clk5 kicks about 0.1 V above
V5 for about 0.1 ns at the start of its fall, most on the first edge from rest, and steps
of T/1000 step over it, so the stress benches at T/1000 read the stress 0.04 to 0.08 V low
(doc/runs.md, runs L0 and R1 to R13). At trtol 0.05 our burst deck read within 0.2 mV of
the same deck at fixed steps of T/10000 at tt 27 degC (doc/runs.md, runs R1 and R14).
powerup's deck at T/1000 stops with "timestep too small" at 36.079 us, the end of part A's
VHV ramp down, at all three points (run L0), and also at steps from T/1001 to T/2000, with
Gear integration, with 100 Newton iterations a step and with reltol 1e-4 (runs L2 to L16).
At its own steps and trtol 0.05 it runs through.

park's long form keeps the clocks stopped twice as long, so that pg is back at VHV within
0.01 % before EN falls. The short form's figures lie within 7 mV of the long form's, so a
stop of 5 tau_max is long enough (run Q9 of the run times).

Each figure of a short form must come within a tenth of the long form's distance to its
limit at that point, and never further than 0.15 deg for a phase or 0.15 points for a duty.
For example, code 3's phase error at ss -20 degC reads -0.048 deg in the long form. A tenth
of its distance to -4 deg is 0.40 deg, so the 0.15 deg bound holds there. A rise time of
3.27 ns against its 5 ns limit may move by 0.17 ns. The limits are the rows' in
signoff/channel.toml and the locked file it includes, stretch rows left out. Phase and duty
are compared code by code, so the comparison picks no worst.

Figures that no row reads are compared too where a tolerance makes sense.

| figure | benches | tolerance |
|---|---|---|
| duty_pct | drive | the duty row's limits, as phase's duty_pct |
| vgs_pmos_peak_v, vgs_nmos_peak_v, vgs_pos_peak_v, vgs_ramp_peak_v, vgs_vdd_last_v, vgs_vhv_up_v | burst, powerup, park and the driver's benches | the stress row of the same bench (drive and driver_drive take burst's and driver_burst's), since each is a part of that peak |
| latency_deg | phase | 0.15 deg, until its band is set |
| vgd_peak_v, vgd_vdd_last_v, vc1_peak_v, vsg_on_v, vsg_on_peak_v, pg_pp_v | all that print them, but burst | 0.05 V, until the device-range study sets a range |
| vgd_peak_v, vc1_peak_v | burst | printed as a note with its difference, not held |
| k_ratio | driver_drive | 0.005, which moves k V5 by 0.025 V |
| ls_rise_delay_ns, ls_fall_delay_ns, out_rise_delay_ns, out_fall_delay_ns | driver_drive | 0.05 ns, since a rise and a fall delay 0.05 ns apart move the duty budget by 0.12 points |

burst's short form stops after 8 cycles, before pg settles, so its gate-to-drain and C1
peaks read 0.07 to 0.20 V below the long form's. drive's settled cycles give higher peaks
than either at every point (12.01 V and 8.15 V at tt 27 degC against the long burst's
11.94 V and 8.08 V), and those are the peaks that the device-range study reads. We do
not compare drive's idd_avg_ua, which has no limit and which nothing reads, nor the
measures a bench keeps for its own steps (the shooting's q0 to q2, the DFT's integrals, the
crossing times). phase_cross and driver_plain are second computations that
`make check-phase` and `make check-shooting` hold at tt, and have no long form.

The script reads the figures from each run's ngspice log, which scripts/longform.sh copies
to build/longform/FORM/BENCH/POINT/run.log. We read the log and not values.csv, since
values.csv holds only what a row reads. Each line gives the bench, the point, the figure,
the long and the short form's values, their difference, the tolerance and pass or fail.
A figure missing in either form, printed twice or not a finite number fails, and so do all
figures of a run whose transient aborted, since ngspice still runs the lines after an
abort and prints figures of the part it simulated. The script exits 1 on any fail and 2
when the limits cannot be read.

A long run is kept in build/longform/long while its deck, signoff/longform.toml, the point
and the design's sources (design/sizes.tcl, the schematics and symbols, the layout
scripts) stay the same. A run that signoff did not end with exit 0 runs again. The short
forms run every time.

