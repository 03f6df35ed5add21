# Wake-up rectifier

The rectifier is not drawn or simulated yet. This page holds the rule that its power-good output and its start-up bench must both meet, so that they are written against the same meaning of "ready".

## Power-good

PG is high only while VOUT is ready. Ready is defined by two thresholds of VOUT, which the power-good comparator sets with its hysteresis. They are chosen with the sizing of the block and entered here.

| threshold | VOUT |
|---|---|
| rising, PG goes high | not chosen yet |
| falling, PG goes low | not chosen yet |

PG is powered from VOUT, so below its working voltage its output can follow VOUT up. A start-up sample therefore scores pg_in_time = 1 only if all of the following hold:

- PG stays low until VOUT reaches the rising threshold, with no early pulse.
- PG then goes high within the 5 us of the start-up row of the specification.
- PG stays high to the end of the run.

A second run stops the input and lets VOUT fall, and PG must go low as VOUT crosses the falling threshold. The bench must score 0 for a PG that simply follows VOUT, for a PG that rises early and for a PG that never rises.
