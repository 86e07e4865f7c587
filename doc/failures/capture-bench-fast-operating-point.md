# Capture bench operating point at fast fell through to source stepping

At fast the capture bench's operating point failed direct Newton, dynamic gmin stepping and true gmin stepping, and source stepping then took 3298 Newton iterations, about 100 CPU s of a 575 s run in the last CI sign-off. With noopiter it took 3313 iterations, and on the default sparse solver 3733, so neither KLU nor the direct attempt was the cause. At tt and slow dynamic gmin stepping finished in 241 and 479 iterations.

The bench now gives .nodeset hints for eleven analog nodes of each of its ten converters (pair emitter, folded collectors, cascode gate and its divider, diodes, replica and tails) and for the clock's emitter followers, at their typical values and relative to vdd where they hang from it. Dynamic gmin stepping then finishes at every corner, in 254 iterations at fast, 245 at tt and 374 at slow, and in 317 at slow-cold and 342 at fast-hot. Outside the capture stage the operating point at fast is the one source stepping found, within 41 µV. Inside it some flops and the counter may start in the other state, which the stage allows, because the counter needs no reset and the check searches the word alignment.

Hints on the pair emitters and collectors alone (e1, xa and xb) made the operating point at fast fail altogether, so every one of the eleven nodes is set.
