Design review: second round
===========================

Cases found in a second reading of the plan and the specification, before
the circuits existed, and what the project did about each. The project's
table of every review finding, with the test or run that shows it and its
result, is ``docs/review.md`` (rows R2-1 to R2-4).

R2-1 A power-down with the clock stopped
-----------------------------------------

If the sequencer only sampled PD with two clocked flip-flops, a user who
raises PD and stops CLK at once would leave the sequencer in its converting
state: after PD falls and CLK restarts, READY would still be high and the
integrators out of reset, so bits made with an unsettled bias would be
marked valid.

Held for the plan. Fixed: PD clears every flip-flop of ``rtl/seq.sv``
asynchronously (READY low, integrators in reset, count zero); only the
release is synchronised. The ``wake`` bench stops CLK before PD rises,
keeps it stopped through 1 ms of power-down, restarts it after PD falls,
and prints the second wake-up time only if READY is low after the restart
and the bias and reset conditions hold at the first bit after READY.

R2-2 Settling read against a final value that had not settled
---------------------------------------------------------------

With the real clock, p2 lasts about 187 ns, so a "final value" taken at its
end sits only 12 ns after the 175 ns point, and a slow settling tail (a
gain-boost doublet, for one) is mostly hidden.

Held for the plan. Fixed in ``benches/int1.sp``: the measured p2 is
stretched to 2.3 us (CLK stops low after the measured phase 1), the final
value is taken at its end, the bench checks that the output stopped moving
over the last 0.5 us (below 0.01% of the step) and gives no value
otherwise, and the error is read 175 ns after the p2 edge.

R2-3 Power-up with PD low
-------------------------

The sequencer has no reset but PD. If the supplies ramp with PD low, its
flip-flops start in any state, READY can be high with the integrators out
of reset, and bits can be marked valid before the bias works.

Held for the plan. Handled by an interface rule, stated in the README and
in ``rtl/seq.sv``: PD is held high until VDDA and VDDD have both reached
1.08 V. No power-on reset circuit is built; it stays on the pending list.

R2-4 Power-down current read too early
--------------------------------------

Read 2 us into power-down, the current misses the slow drift of the
floating nodes (the OTA outputs on their integrating capacitors), which
lets a long, leaky device see a larger drain voltage later and leak up to
two or three times more.

Held for the plan. Fixed in ``benches/wake.sp``: the macro enters power-down
from conversion, CLK stops, and the transient runs for 1 ms; ``pd_ua`` is
the VDDA current averaged over the last 10 us, printed only if it differs
by less than 2%, or by less than 0.005 uA, from the average 100 us
earlier.
