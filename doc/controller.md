# Offset controller

`rtl/empref_ctrl.sv` runs on the 1.2 V logic rail. At every power-up it nulls the OTA's input
offset by a successive-approximation search over a six-bit trim code, with the OTA itself as the
comparator, then closes the loop and holds the code. The code counts half steps: five bits of
1 mV and a half bit of 0.5 mV, 0 to 63 with mid code 32. While rst_n or ok is low the controller
sits in its reset state, with cal, hold and eq low, every trim line low (mid code, 0 mV) and ready
low. The loop is then closed and V_REF regulated, only uncalibrated.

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

The code is C = {~trim4, trim3, trim2, trim1, trim0, trimh}, so all lines low is C = 32. Each
step of C moves the OTA's offset by about 0.5 mV, and C = 33 sets the half bit alone.

ok low clears every flop asynchronously, as rst_n does, and its release is synchronised by two
flops. A supply cycle of the analog part with the clock stopped is therefore never missed: ready
falls with ok, and a new search runs once the clock returns. cmp passes two flops too. The flops
that hold the code store the trim lines themselves, so an all-zero start is the reset state.

## Sequence

| step | cycles | lines high | what happens |
|---|---|---|---|
| settle | 40 | none | bias, core and loop settle at mid code |
| hold | 4 | hold | ihold, about the core's current, enters V_REF |
| open | 24 | hold, cal | V_REF settles under ihold before the first trial |
| trial, bits 5 to 0 | 6 x 6 | hold, cal; eq in the first cycle | the trial bit is set with out1 equalised; at the sixth edge it is cleared if cmp is high |
| close | 8 | hold | the loop closes at the core's operating point |
| release | 32 | none | the OTA takes the whole core current again |
| ready | | ready | the code is held until ok or rst_n falls |

With the two start flops that is 146 cycles from ok to ready. The settle and open steps are
longer than first planned (16 and 8): in the whole circuit the loop needs about 30 us from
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
trimh included, after reset and at each clock cycle through a whole six-trial search to ready.
logic.reset_unknowns counts the unknown bits. Its comparator is high above C = 43, so the search
must reach ready within 160 cycles and end on 43. If it does not, the bench counts the failed case
reset_search in logic.failures.

**Bench flow** (`flow/run.sh`) takes the controller through the kit's stock OpenROAD flow
(`flow/config.mk`, `flow/constraint.sdc`): repair at the slow and fast corners, a 5% derate on
cells and nets, the clock at the bench's 1 MHz. rst_n, ok and cmp are asynchronous, so they keep a
10 ns bound and no hold check. The script counts detailed routing's violations and the antenna
violations of the final layout, then times the routed design with its SPEF in one OpenROAD
session for each corner, with that corner's Liberty alone. `make flow` runs it by hand into
build/flowrun.

With the six-bit code, bench flow placed and routed the controller as 222 cells before fill
(3,322 um2) on a 113.3 x 113.3 um die. Detailed routing and the antenna check found no
violation, and the worst slack was 0.384 ns at the slow corner and 0.135 ns at the fast one.

## Simulation

`make ctrl` compiles the controller with its wrapper `rtl/empref_ctrl_cosim.sv` through ngspice's
vlnggen into `build/ctrl/empref_ctrl_cosim.so`. The wrapper has one input vector
{cmp, ok, rst_n, clk} and one output vector {ready, eq, hold, cal, trim[4:0], trimh}. d_cosim
lists a vector's nodes MSB first. `tests/test_ctrl.py` drives the built library alone in ngspice
and cycles ok with the clock stopped.
