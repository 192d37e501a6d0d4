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

## Simulation

`make ctrl` compiles the controller with its wrapper `rtl/empref_ctrl_cosim.sv` through ngspice's
vlnggen into `build/ctrl/empref_ctrl_cosim.so`. The wrapper has one input vector
{cmp, ok, rst_n, clk} and one output vector {ready, eq, hold, cal, trim[4:0]}; d_cosim lists a
vector's nodes MSB first. `tests/test_ctrl.py` drives the built library alone in ngspice and cycles
ok with the clock stopped.
