# Level code from the linear pulse put the error slicer above the eye top

The first lane script with the AC pulse set the level code from the pulse's main cursor, as it had from the transient pulse of the whole lane. The AC pulse is linear, and its main cursor came out 20 to 23 % above the transient one (237.7 against 194.2 mV at tt, 235.7 against 195.7 mV at slow, 216.0 against 176.2 mV at fast). The level codes rose from 39, 39 and 35 to 48, 47 and 43, and the lane runs at -28 dB then gave:

| Corner | Level code | Error slicer's DC threshold | Result |
| --- | --- | --- | --- |
| tt | 48 | 242.8 mV | 0 errors, eye 324.4 mV, error_threshold_mv 4.70 |
| slow | 47 | 220.8 mV | 0 errors, error_threshold_mv 11.47, over the 5 mV row |
| fast | 43 | | bench stopped: nearly every error decision was 0, so the retimed error bits fitted two word offsets equally (offsets 2 and 3 tie at 0 mismatches) |

The transient pulse starts from the level of a run of zeros, where the summer output is compressed. At tt that level was -283.5 mV in the transient, where the linear front end gives -365 mV. The median of the even samples of sent ones in the lane at tt is 212 to 217 mV, so a threshold at 243 mV sits among the top of the eye and the slicer sees few samples above it.

The AC deck now also sweeps its far-end source at DC, and the level code comes from the main cursor taken again from the level of a run of zeros through that DC curve (the linear response followed by the front end's static curve). That main cursor is 196.6, 199.8 and 178.4 mV at tt, slow and fast, within 4.0 mV of the transient pulse, and the level codes are 39, 40 and 36. The tap code still comes from the linear h1, because the data latch decides near zero, where the front end is linear. The lane pulse note has the runs after the change.

All figures come from the schematic, from `signoff sim signoff/kakrx.toml lane --corner C --at fext_db=-28 -j 1` at each corner with the level code still taken from the linear main cursor.
