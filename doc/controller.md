# Offset controller

`rtl/empref_ctrl.sv` runs on the 1.2 V logic rail. At every power-up it nulls the OTA's input
offset by a successive-approximation search over a six-bit trim code, with the OTA itself as the
comparator, then closes the loop and holds the code. The code counts half steps: five bits of
1 mV and a half bit of 0.5 mV, 0 to 63 with mid code 32. While rst_n or ok is low the controller
sits in its reset state, with cal, hold and eq low, every trim line low (mid code, 0 mV) and ready
low. The loop is then closed and V_REF regulated, only uncalibrated.

It also forwards the seven-bit TC trim code, which the chip drives from its non-volatile memory,
to the analog part, but only once the loop has settled (see TC code below).

## Pins

| pin | dir | meaning |
|---|---|---|
| clk | in | 1 MHz bench clock; only the search needs it |
| rst_n | in | asynchronous reset, active low |
| ok | in | from the analog part: the bias runs and vdd is high enough; low clears the controller at once |
| cmp | in | OTA output through lsdn, read only during the search |
| trim[4:0] | out | the five 1 mV lines; the MSB line is active low |
| trimh | out | the 0.5 mV half bit, reaching the trim DAC through its own lsup as net th |
| cal | out | OTA inputs both on node a, out cut from V_REF and loaded by isink, quarter unit on |
| hold | out | ihold into V_REF |
| eq | out | out1 shorted to the load's diode node |
| ready | out | search done, code held |
| tc[6:0] | in | TC trim code from the chip's non-volatile memory: tc[6] the sign, tc[5:0] the magnitude, all low code 0 |
| tcl[6:0] | out | the TC code to the analog part: low in the reset state and through settle, tc from the end of settle on |

The code is C = {~trim4, trim3, trim2, trim1, trim0, trimh}, so all lines low is C = 32. Each
step of C moves the OTA's offset by about 0.5 mV, and C = 33 sets the half bit alone.

ok low clears every flop asynchronously, as rst_n does, and its release is synchronised by two
flops. A supply cycle of the analog part with the clock stopped is therefore never missed: ready
falls with ok, and a new search runs once the clock returns. cmp passes two flops too. The flops
that hold the code store the trim lines themselves, so an all-zero start is the reset state.

## TC code

tcl = tc AND tc_fwd, bit by bit: one flop, tc_fwd, and one AND gate per line. tc_fwd is cleared
with every other flop, asynchronously by rst_n or ok falling, and set at the clock edge that ends
settle (settle to hold, the edge at which hold rises); it stays set through the search and ready.
So tcl is all low in the reset state, through the two start flops and the 40 settle cycles, and
low at once when ok or rst_n falls, with no clock edge, exactly as the offset code lines are
cleared. The reason is the loop's zero state: a TC code applied while the reference loop comes up
can hold the core there. From the end of settle on, tcl follows tc through the gate alone, with
no flop in the way, so that a test program can step the code live after power-up, even with the
clock stopped. tc is not synchronised; it is held static by the memory, or stepped by the test
program, and a step reaches tcl within the gate's delay.

## Sequence

| step | cycles | lines high | what happens |
|---|---|---|---|
| settle | 40 | none | bias, core and loop settle at mid code, TC code lines low |
| hold | 4 | hold, tcl = tc | ihold, about the core's current, enters V_REF; the TC code is forwarded from here on |
| open | 24 | hold, cal | V_REF settles under ihold before the first trial |
| trial, bits 5 to 0 | 6 x 6 | hold, cal; eq in the first cycle | the trial bit is set with out1 equalised; at the sixth edge it is cleared if cmp is high |
| close | 8 | hold | the loop closes at the core's operating point |
| release | 32 | none | the OTA takes the whole core current again |
| ready | | ready | the code is held until ok or rst_n falls |

The TC code lines follow tc from the hold step on, through ready. With the two start flops that
is 146 cycles from ok to ready, and 42 cycles from ok to the TC code. The settle and open steps
are longer than first planned (16 and 8): in the whole circuit the loop needs about 30 us from
power-up, and V_REF drifts for about 10 us after hold while it settles under ihold. That drift
reaches the diode node through Cc, and at 8 cycles the first trial of the five-bit search saw it
as about 0.5 mV of offset and picked the code one step under a null at mid code (bench calnom,
tt).

The decision at the sixth edge reads cmp as it was one cycle earlier, through the synchroniser, so
the comparator has four cycles after eq is released. Bit 5 is the MSB of the five-bit code (its
line is trim4) and bit 0 is the half bit, tried last. During cal a quarter unit (-0.25 mV) sits
on the other side of the OTA's load, so every comparison is made a quarter step below the code
under trial and the search rounds. It ends on the highest code whose offset, less the quarter,
does not pass the comparator's trip, which leaves a residual within about 0.25 mV. For example, a
part whose offset is nulled at C = 43 is tried at 32, 48, 40, 44, 42 and 43, and ends there.

## Checks

**Bench logic** (`benches/logicbench.py`) runs the controller in d_cosim around the Verilog-A model
of the IP (`model/empref.va`), one ngspice run per case. The model's parameters come from the
same short transistor runs and fit as bench model, made again at the start, since benches share
no results: the OTA's offset at codes 0, 32, 33 and 63, the comparator's trip at mid code, and the
IP's own offset at mid code. Each case gives the model an offset of its own (its mismatch), and
the bench places it from the fitted step, half bit, quarter and trip. The threshold at code C is
the mismatch at which the offset at C, less the quarter, meets the trip. Above an even code the
next threshold is a half bit away, above an odd code the step less the half bit. A case passes
when the six trial codes of the last search, read as eq falls, are the ones that a
successive-approximation search gives for that offset, the search ends on the expected code with
ready high and cal, hold and eq low, and the case's own checks hold.

| cases | offset | what is checked |
|---|---|---|
| null_0 to null_63 | halfway between the threshold at that code and the next one | the search ends on it |
| below_threshold_N, above_threshold_N (N = 1 to 63) | 0.05 step either side of the threshold at code N | ends on N or N - 1 (design review F3) |
| beyond_range_low, beyond_range_high | 5 steps outside the range | ends on 63 or 0 |
| ok_cycle_clock_stopped | null at 43 | clock stopped after ready, supply dipped so ok falls: ready, cal, hold and eq low and mid code at once, nothing back before the clock returns, then a whole new search (design review S1) |
| rst_mid_search | null at 19 | rst_n low for 2 us in the third trial: cleared at once, then a whole new search |
| ok_falls_mid_search | null at 52 | the supply dips for 5 us in the third trial: the same |
| search_after_held_code | null at 7 | code 7 held with ready, then rst_n pulsed: the new search starts from mid code |

That is 196 cases in ngspice, and the reset test below adds one more. A case without a dip, a
reset pulse or a stopped clock runs for 200 us, and its ready must rise by 160 us (at 153.5 us in
bench logic at tt), so the code is seen held for about 45 us. The bench prints logic.failures and
names each failed case with its reasons.

The same command then runs the reset test in Icarus (`benches/logic_reset_tb.sv`,
`benches/logic_reset.sh`). It starts with every input and flop unknown, applies rst_n and ok low
with the clock still unknown, releases them between clock edges, and checks every output bit,
trimh and tcl included, after reset and at each clock cycle through a whole six-trial search to
ready. logic.reset_unknowns counts the unknown bits. Its comparator is high above C = 43, so the
search must reach ready within 160 cycles and end on 43. If it does not, the bench counts the
failed case reset_search in logic.failures. The same test checks the TC code lines at 218 points:
low in reset, with the code from the memory still unknown and then 1010011; low at every cycle
until hold rises at the end of settle, and equal to tc at every cycle after it; with the clock then
stopped, stepped live to 0101100, low at once when ok falls, low while ok is back and the clock
still stopped, and after the clock returns low through the second settle and tc again from its
end. It prints the count of failed checks as reset_tc_failures, and the script fails unless it is
0, so that bench logic fails with it.

**Bench flow** (`flow/run.sh`) takes the controller through the kit's stock OpenROAD flow
(`flow/config.mk`, `flow/constraint.sdc`): repair at the slow and fast corners, a 5% derate on
cells and nets, the clock at the bench's 1 MHz. rst_n, ok, cmp and tc[6:0] are asynchronous, so
they keep a 10 ns bound and no hold check; that bound, less the 2 ns input and output delays, also
covers the combinational path from tc through its AND gate to tcl. The script counts detailed
routing's violations and the antenna violations of the final layout, then times the routed
design with its SPEF in one OpenROAD session for each corner, with that corner's Liberty alone.
`make flow` runs it by hand into build/flowrun.

With the TC code lines, bench flow placed and routed the controller as 231 cells before fill
(3,377 um2, against 222 cells and 3,322 um2 without them) on a 112.5 x 112.5 um die. Detailed
routing and the antenna check found no violation, and the worst slack was 0.385 ns at the slow
corner and 0.135 ns at the fast one. The path from tc to tcl, one AND gate between the flow's
input and output buffers, arrives at 2.40 ns at the slow corner against the 8.00 ns it is given.

## Simulation

`make ctrl` compiles the controller with its wrapper `rtl/empref_ctrl_cosim.sv` through ngspice's
vlnggen into `build/ctrl/empref_ctrl_cosim.so`. Verilator's port ordering is only safe with one
input and one output vector, so the wrapper has the input vector din[10:0] =
{tc[6:0], cmp, ok, rst_n, clk} and the output vector dout[16:0] =
{tcl[6:0], ready, eq, hold, cal, trim[4:0], trimh}. d_cosim lists a vector's nodes MSB first:

    actrl [dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 dcmp dok drst dclk]
    + [dtl6 dtl5 dtl4 dtl3 dtl2 dtl1 dtl0 dready deq dhold dcal dt4 dt3 dt2 dt1 dt0 dth] empref_ctrl

Bench logic holds tc at code 0 and brings tcl out to nodes tcl6 to tcl0.

**Bench ctrl** (`tests/cases/ctrl_ok_cycle.sp`) drives the built library alone in ngspice and
cycles ok with the clock stopped; `tests/test_ctrl.py` reads the same run. Its TC code is 1010011
(83) and is stepped with the clock stopped at 175 us to 0101100 (44), so every line is seen high
and low. ctrl.ok_cycle_failures counts the failed conditions out of seven: ready up before the
clock stops; ready and trim4 cleared with ok and nothing back before the clock returns; hold
raised again and ready again on time after it does; and for the TC code lines, low in reset and in
the last half cycle of each settle, tc in the first cycle after each settle, at ready and after the
live step, and low 0.1 us after ok falls and still low just before the clock returns.
