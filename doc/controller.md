# Offset controller

`rtl/empref_ctrl.sv` runs on the 1.2 V logic rail. At every power-up it nulls the OTA's input
offset by a successive-approximation search over the 5-bit trim code, with the OTA itself as the
comparator, then closes the loop and holds the code. While rst_n or ok is low it sits in its
reset state: cal, hold and eq low, trim lines all low (mid code, 0 mV), ready low. The loop is
then closed and V_REF regulated, only uncalibrated.

## Pins

| pin | dir | meaning |
|---|---|---|
| clk | in | 1 MHz bench clock; only the search needs it |
| rst_n | in | asynchronous reset, active low |
| ok | in | from the analog part: the bias runs and vdd is high enough; low clears the controller at once |
| cmp | in | OTA output through lsdn, read only during the search |
| trim[4:0] | out | trim lines; the MSB line is active low, so code c = {~trim4, trim3..trim0} and all lines low is c = 16 |
| cal | out | OTA inputs both on node a, out cut from V_REF and loaded by isink, half step on |
| hold | out | ihold into V_REF |
| eq | out | out1 shorted to the load's diode node |
| ready | out | search done, code held |

ok low clears every flop asynchronously, as rst_n does, and its release is synchronised by two
flops. A supply cycle of the analog part with the clock stopped is therefore never missed: ready
falls with ok, and a new search runs once the clock returns. cmp passes two flops too. The flop
that holds the code stores the trim lines themselves, so an all-zero start is the reset state.

## Sequence

| step | cycles | lines high | what happens |
|---|---|---|---|
| settle | 40 | none | bias, core and loop settle at mid code |
| hold | 4 | hold | ihold, about the core's current, enters V_REF |
| open | 24 | hold, cal | V_REF settles under ihold before the first trial |
| trial, bits 4 to 0 | 5 x 6 | hold, cal; eq in the first cycle | the trial bit is set with out1 equalised; at the sixth edge it is cleared if cmp is high |
| close | 8 | hold | the loop closes at the core's operating point |
| release | 32 | none | the OTA takes the whole core current again |
| ready | | ready | the code is held until ok or rst_n falls |

With the two start flops that is 142 cycles from ok to ready. The settle and open steps are
longer than first planned (16 and 8): in the whole circuit the loop needs about 30 us from
power-up, and V_REF drifts for about 10 us after hold while it settles under ihold. That drift
reaches the diode node through Cc, and at 8 cycles the first trial saw it as about 0.5 mV of
offset and picked code 15 for a part whose null is at 16 (bench calnom, tt).

The decision at the sixth edge reads cmp as it was one cycle earlier, through the synchroniser, so
the comparator has four cycles after eq is released. The half step moves every comparison to a
mid-step, so the search rounds: it ends on the code whose residual lies within half a step.

## Checks

**Bench logic** (`benches/logicbench.py`) runs the controller in d_cosim around the Verilog-A model
of the IP (`model/empref.va`), one ngspice run per case. The model's parameters come from the
same short transistor runs and fit as bench model, made again at the start, since benches share
no results: the OTA's offset at codes 0, 16 and 31, the comparator's trip at mid code, and the
IP's own offset at mid code. Each case gives the model an offset of its own (its mismatch), and
the bench places it from the fitted step, half step and trip. A case passes when the trial codes
of the last search, read as eq falls, are the ones that a successive-approximation search
gives for that offset, the search ends on the expected code with ready high and cal, hold and eq
low, and the case's own checks hold.

| cases | offset | what is checked |
|---|---|---|
| null_0 to null_31 | half a step under the threshold at that code | the search ends on it |
| below_threshold_N, above_threshold_N (N = 1 to 31) | 0.05 step either side of the threshold at code N | ends on N or N - 1 (design review F3) |
| beyond_range_low, beyond_range_high | 5 steps outside the range | ends on 31 or 0 |
| ok_cycle_clock_stopped | null at 21 | clock stopped after ready, supply dipped so ok falls: ready, cal, hold and eq low and mid code at once, nothing back before the clock returns, then a whole new search (design review S1) |
| rst_mid_search | null at 9 | rst_n low for 2 us in the third trial: cleared at once, then a whole new search |
| ok_falls_mid_search | null at 26 | the supply dips for 5 us in the third trial: the same |
| search_after_held_code | null at 3 | code 3 held with ready, then rst_n pulsed: the new search starts from mid code |

The bench prints logic.failures and names each failed case with its reasons. The same command
then runs the reset test in Icarus (`benches/logic_reset_tb.sv`, `benches/logic_reset.sh`). It
starts with every input and flop unknown, applies rst_n and ok low with the clock still unknown,
releases them between clock edges, and checks every output bit after reset and at each clock
cycle through a whole search to ready. logic.reset_unknowns counts the unknown bits.

**Bench flow** (`flow/run.sh`) takes the controller through the kit's stock OpenROAD flow
(`flow/config.mk`, `flow/constraint.sdc`): repair at the slow and fast corners, a 5% derate on
cells and nets, the clock at the bench's 1 MHz. rst_n, ok and cmp are asynchronous, so they keep a
10 ns bound and no hold check. The script counts detailed routing's violations and the antenna
violations of the final layout, then times the routed design with its SPEF in one OpenROAD
session for each corner, with that corner's Liberty alone. `make flow` runs it by hand into
build/flowrun.

## Simulation

`make ctrl` compiles the controller with its wrapper `rtl/empref_ctrl_cosim.sv` through ngspice's
vlnggen into `build/ctrl/empref_ctrl_cosim.so`. The wrapper has one input vector
{cmp, ok, rst_n, clk} and one output vector {ready, eq, hold, cal, trim[4:0]}; d_cosim lists a
vector's nodes MSB first. `tests/test_ctrl.py` drives the built library alone in ngspice and cycles
ok with the clock stopped.
