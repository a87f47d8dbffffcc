# CI over its 30 minutes once every block was drawn

## Symptom

The first CI run with all six blocks extracted (commit e8ba968) took 42 min 38 s on 8 cores. The second, with the whole-circuit configuration on every core and the blocks' faults moved to their own configurations (6a03c8f), took 30 min 40 s.

## Cause

Three things added up. The whole-circuit configuration ran on six cores while the blocks' configurations, which finish within three minutes, held the other two. The gain fault reran the whole-circuit gain bench at three corners after the rows, 7 min 19 s of faults in all. And the extracted blocks made every whole-circuit run slower: on the wake bench at tt, 308 s of CPU with all six blocks extracted against 180 s with only the core extracted (seven runs side by side), and stage 2 and the gain network took most of the difference. The gain network was then drawn as 88 strips of 95.25 um, each a kit resistor with two voltage-dependent parts and two capacitors, and the same network as 44 strips of 190.5 um made the wake run 6 % cheaper (two runs side by side). Stage 2's share does not come from its filter segments (the filter drawn as 48 or as 24 segments ran within a second of each other) and was not traced further.

In the second run the 30 start-up samples of the own row were started only after every bench's nominal runs, so they filled the last 7 minutes of the rows.

## Fix

The whole-circuit configuration takes every core, each drawn block's fault runs on that block's short deck, the gain network is drawn as two 190.5 um strips a unit (still under a side of the macro, as the plan asks), and the whole-circuit benches are listed longest first. The third run (44a2164) took 26 min 15 s.
