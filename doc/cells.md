# lissomdrive: the channel's cells

One channel, as architecture section 1 draws it: ld_channel = ld_logic + ld_driver, and
ld_driver = ld_ls5 + ld_rc_shifter + ld_hv_inverter. Sizes are in design/sizes.tcl (names below are its
variables), which `lissomdrive size` writes (doc/sizing.md); the first cut is in
doc/driver.md. `lissomdrive schematic` writes the sizes into the schematics of
ld_hv_inverter, ld_rc_shifter and ld_ls5. Every MOS is sky130_fd_pr__nfet_g5v0d10v5 or
__pfet_g5v0d10v5 (thick oxide); the 1.8 V input inverter is thick oxide too, so that each
cell is one HV region and no thin gate sees 5 V.

## Cells, ports (in this order) and devices

### ld_hv_inverter: PG NG OUT VHV VSS
| inst | device | D | G | S | B | size |
|---|---|---|---|---|---|---|
| xmp | pfet_g5v0d10v5 | OUT | PG | VHV | VHV | mp_w, mp_l, mp_m |
| xmn | nfet_g5v0d10v5 | OUT | NG | VSS | VSS | mn_w, mn_l, mn_m |

### ld_rc_shifter: CLK5 PG VHV VSS
| inst | device | terminals | size |
|---|---|---|---|
| xc1 | cap_mim_m3_1 | c0 (top, capm/met4) = PG, c1 (bottom, met3) = CLK5 | c1_w x c1_l |
| xr1_1 .. xr1_<r1_n> | res_xhigh_po_0p35 | VHV - r1_1 - ... - PG in series; sub = VSS | r1_l each |

### ld_ls5: IN OUT VDD V5 VSS
| inst | device | D | G | S | B | size |
|---|---|---|---|---|---|---|
| xmpi | pfet | inb | IN | VDD | VDD | mpi_* |
| xmni | nfet | inb | IN | VSS | VSS | mni_* |
| xmn1 | nfet | x1 | IN | VSS | VSS | mn1_* |
| xmn2 | nfet | x2 | inb | VSS | VSS | mn2_* |
| xmp1 | pfet | x1 | x2 | V5 | V5 | mp1_* |
| xmp2 | pfet | x2 | x1 | V5 | V5 | mp2_* |
| xmpa, xmna | inverter | a | x1 | V5 / VSS | | mpa_*, mna_* |
| xmpb, xmnb | inverter | b | a | V5 / VSS | | mpb_*, mnb_* |
| xmpc, xmnc | inverter | OUT | b | V5 / VSS | | mpc_*, mnc_* |

OUT follows IN (IN high: x1 low, a high, b low, OUT high). Three n-wells: VDD (xmpi),
V5 (the latch and buffer PMOS) and, in ld_hv_inverter, VHV.

### ld_driver: CLK OUT VDD V5 VHV VSS
| inst | cell | connections |
|---|---|---|
| xls | ld_ls5 | IN=CLK OUT=clk5 VDD V5 VSS |
| xrc | ld_rc_shifter | CLK5=clk5 PG=pg VHV VSS |
| xinv | ld_hv_inverter | PG=pg NG=clk5 OUT VHV VSS |

Nets clk5 and pg are labelled on metal in ld_driver, so benches probe and preset
v(xdut.clk5) and v(xdut.pg) after extraction. CLK high parks the driver: clk5 high, NMOS on,
OUT low, pg at VHV, PMOS off.

### ld_logic: SDI SCLK EN CK0 CK45 CK90 CK135 SDO CLK VDD VSS
Every cell is a sky130_fd_sc_hd cell instanced from the kit, on VDD and VSS (VPB on VDD,
VNB on VSS).

| inst | cell | connections | role |
|---|---|---|---|
| xinv_en | inv_1 | A=EN Y=en_n | the register's load enable |
| xreg0 | edfxtp_1 | CLK=SCLK D=SDI DE=en_n Q=b0 | phase register, first stage |
| xhold1 | dlygate4sd3_1 | A=b0 X=d1 | hold margin |
| xreg1 | edfxtp_1 | CLK=SCLK D=d1 DE=en_n Q=b1 | |
| xhold2 | dlygate4sd3_1 | A=b1 X=d2 | hold margin |
| xreg2 | edfxtp_1 | CLK=SCLK D=d2 DE=en_n Q=b2 | |
| xhold_sdo | dlygate4sd3_1 | A=b2 X=SDO | to the next channel's SDI, with the stages' hold margin |
| xmux4 | mux4_1 | A0..A3=CK0 CK45 CK90 CK135, S0=b0 S1=b1, X=ckc | coarse phase |
| xinv_ck0 .. xinv_ck135 | inv_1 | A=CK0 Y=ck0n, and so on for CK45, CK90, CK135 | the phases' inverses, for +180 deg |
| xmux4n | mux4_1 | A0..A3=ck0n ck45n ck90n ck135n, S0=b0 S1=b1, X=ckn | coarse phase of the inverses |
| xmux2 | mux2_1 | A0=ckc A1=ckn S=b2 X=ckp | the half period |
| xsample | dfrtn_1 | CLK_N=CK135 D=EN RESET_B=EN Q=en_s | EN sampled on CK135's fall, cleared at once by EN low |
| xhold_en1 | dlygate4sd3_1 | A=en_s X=en_d | holds the sample past code 7's clock edge |
| xhold_en2 | dlygate4sd3_1 | A=en_d X=en_h | |
| xretime | dfrtp_1 | CLK=ckp D=en_h RESET_B=EN Q=en_q | the sample retimed on the chosen clock, cleared at once by EN low |
| xgate | or2b_2 | A=ckp B_N=en_q X=CLK | CLK = ckp while enabled, high when parked |

The code is shifted in MSB first on SCLK's rising edges while EN is low, so after three
edges b2 stands in xreg2, b1 in xreg1 and b0 in xreg0; k = 4 b2 + 2 b1 + b0 chooses the clock
k x 45 deg late. While EN is high the register holds.

Codes 4 to 7 take the inverses of the phases through their own multiplexer, so that every
code's CLK falls on a falling edge of a mux4_1. With one inverter after a single mux4_1,
codes 4 to 7 started on its rising edge, and mux4_1 falls slower than it rises: their first
driven halves started up to 0.34 ns early against t0 + k T / 8 at ss, -20 degC
(array_enable at 10 of the 15 points past 0.1 ns, doc/runs.md, the multiplexer of the
inverses). With the inverses multiplexed apart the same point reads within 0.018 ns (run
M1).

Channels of an array share EN and the four phases, so they must start in code order. EN
rising is first sampled by xsample on CK135's fall, the last eighth of CK0's period. Every
channel then retimes the sample in xretime on the next rising edge of its own chosen clock,
which for code k comes (k + 1) T / 8 after that fall. CLK stays high through that edge and
first falls half a period later. So code k's first driven half-cycle (OUT high) starts at
t0 + k T / 8, with one t0 for every code, and is whole. Code 7's chosen clock is CK135's
inverse and rises on the sampling edge itself, only later by the multiplexers' delay. The
two delay gates after xsample hold the sample past that edge at the fastest corner, so
code 7 waits for its next edge, and still bring it well ahead of code 0's edge an eighth of
a period later at the slowest. For example, with CK0 rising at 0 and EN rising at any
time in the period before CK135's fall at 7T/8, code 0 starts at 3T/2 and code 7 at
3T/2 + 7T/8, each plus the channel's latency.

EN has a setup and hold window against CK135's fall. It must not rise from 0.1 ns before to
0.1 ns after a fall, between the edges' half-way points. This window holds on ld_logic's
schematic, whose kit cells carry no parasitics, with 100 ps edges on CK135. With the cells'
extracted netlists it fails. At ss and -20 degC an EN rise 0.1 ns after a fall is still
taken by that fall, and a slower CK135 edge moves the flip later. The window of the laid-out
ld_logic is not known yet. Inside the window a channel may take either fall, and two
channels of one array may take different ones, a period apart. The array_enable bench puts
EN on both edges of the window (doc/channel.md, the array enable).

EN falling clears xsample and xretime at once, so CLK goes high and the channel parks even
with the clocks stopped (DR-8). The last driven half-cycle of a code can therefore be cut
short. The register may be loaded as soon as EN is low, since the park holds CLK high.
Operating rules, which the datasheet states:

| rule | why |
|---|---|
| drop EN before stopping the clocks | the park then cuts no half and starts no step on pg (doc/channel.md, the park and VDD last) |
| bring VDD up before V5 and VHV, and down after them | the park holds OUT low whenever VHV is up |
| keep EN at every channel of an array, its skew against CK135 and its slew included, outside the window above (known on the schematic only); launch it on a phase edge far from CK135's fall | channels whose EN lands on either side of the flip point start a period apart (RV-1 of the review table) |
| hold EN low for at least one period | a shorter low pulse can restart xretime while en_h is still high, a period early (RV-2) |
| no rising SCLK edge from 4 ns before EN's rise to 1 ns after it | the register's load enable has a setup of up to 3.21 ns and a hold of up to 0.87 ns by the Liberty tables (RV-5) |

The delay gates between the register's stages hold each stage's input for about 0.4 ns
more after SCLK rises (doc/runs.md, run 25). Without them, the phase bench at sf, -20 degC
with 333 ps time steps loaded code 1 as code 3, since xreg1 took b0's new value on the same
edge (run 23). The same point with 42 ps steps loaded code 1 (run 24), so the race was the
simulator's, but the layout's SCLK wiring will skew the three clocks too, and the gates
cover both.

SDO leaves through a hold gate, xhold_sdo, a dlygate4sd3_1 like the stages' own, so that
the chain to the next channel holds SCLK skew as the stages inside one channel do. The
array runs SCLK from the far end of the chain, against the data, so a channel's SCLK
normally leads that of the neighbour feeding it and the skew adds to setup. Wiring can
still make a channel's SCLK late against that neighbour, and the datasheet allows
0.375 ns of it (row chain_skew). The chain bench finds the greatest lateness that still
loads, in steps of 25 ps when we chose the limit and of 75 ps in CI, which keeps 0.375 ns
on the sweep (doc/channel.md, chain). Its least figure over the 15 points is
0.400 ns, at ff and -20 degC, the weakest corner for hold. With the buf_1 that SDO had
before, the same point gave 0.200 ns (doc/runs.md, runs K7 and K18). We allow one step
less than the least figure, because the figure only resolves a step and the simulator
moves the boundary too. With skew steps of 5 ps at ff and -20 degC, the bench's time steps
put the last skew that loads at 0.425 ns and time steps of 10 ps at 0.420 ns (runs K19 and
K20), so the allowed 0.375 ns lies about 45 ps inside the boundary. The bench reads b0, b1
and b2, so ld_logic's layout must label them on metal.

### ld_channel: SDI SCLK EN CK0 CK45 CK90 CK135 SDO OUT VDD V5 VHV VSS
| inst | cell | connections |
|---|---|---|
| xlogic | ld_logic | SDI SCLK EN CK0 CK45 CK90 CK135 SDO, CLK=clk, VDD VSS |
| xdrv | ld_driver | CLK=clk OUT VDD V5 VHV VSS |

`lissomdrive schematic` writes xschem/ld_channel.sch with the driver's sizes in its text.
The benches probe v(xdut.xdrv.pg), v(xdut.xdrv.clk5) and v(xdut.clk). ld_logic and
ld_channel are not laid out yet.

## Layouts (run E of doc/driver.md: drc, lvs, pex and lef pass for all four)

| cell | size | floorplan |
|---|---|---|
| ld_hv_inverter | 12.02 x 15.62 um | PMOS fingers in an n+ ring on VHV, NMOS beside it in a p+ ring on VSS; PG and NG at the top, OUT at the right |
| ld_rc_shifter | 33.82 x 20.0 um | C1 at the bottom left (met3 plate CLK5, met4 plate PG); R1's segments above it in a p+ ring on VSS |
| ld_ls5 | 20.37 x 15.78 um | two n-wells (VDD, V5) over one p+ ring on VSS; the latch drawn as a mirror image |
| ld_driver | 33.82 x 36.08 um | ld_rc_shifter at the bottom (mirrored, C1 on the right); ld_ls5 and ld_hv_inverter (turned upside down) above it; clk5 on a met3 column onto C1's plate and met4 to NG; pg a short met3 line |

## Layout rules of the project
- One VSS, which taps the substrate in every cell (p+ guard rings on VSS); each n-well is
  tied to its own rail (VDD, V5 or VHV) by an n+ guard ring.
- Every port is labelled on metal in its own cell; in ld_driver, clk5 and pg as well.
- Cells are drawn by layout/<cell>.tcl in Magic from design/sizes.tcl with the kit's device
  generators; the build writes build/<cell>.mag and build/<cell>.gds.
