# det staircase reads a slow trip one step late

The det bench stated that each trip is read to within one step above it. At typ, 85 C the staircase of 405da0a
(2.5 ns a step) read the falling trip at 530.5 mV, below the trip itself: a falling staircase of 0.35% steps of
5 ns each from full input (scratch deck, reltol 1e-3 and 1e-4 alike) kept READY high down to 533.0 mV and
dropped it at 531.9 mV. With 2.0 ns steps the same corner reads 515.7 mV, one step lower again.

## Cause

The comparator is not a latch: its output OB moves with the difference of RK and SIGL at a rate set by how far
that difference is from its trip. At the end of each 2 ns step at typ, 85 C, OB stood at 1.08 V on the way up
and 0.39 V on the way down with the same 5 mV between RK and SIGL; with 2.5 ns steps at reltol 1e-3, READY fell
1.7 to 2.2 ns into the step that crossed the trip at three of the six corners. A staircase that moves on before OB has crossed the logic
threshold reads the step after the trip: lower when falling, higher when rising. The former bench counted READY
high if it was high anywhere from 1.7 ns into a step. At typ, 85 C the falling trip lies just above a step (533
mV against the 530.5 mV step), so READY fell about 1.7 ns into the next step and the reading flipped with the
tolerance: at reltol 1e-3 and still 2.5 ns a step it read 516.2 mV there; slow, 85 C moved the same way (535.3 to 520.9 mV).

## Fix

READY is judged at the end of each step, so the comparator has the whole dwell, and the bench's header states
that within a fraction of a step of its trip a trip may read one step late. For the ready_threshold rows the
error lies on the safe side: a falling trip read late reads low. The resolution stays one step (3.5%).
