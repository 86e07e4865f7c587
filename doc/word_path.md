# Word path

The slice hands the logic its bits in groups of eight on d0 to d7 (d0 the earliest), together with one retimed error bit per group, and the capture stage packs four groups and their error bits into each clk312 word. Two properties of this path matter to the logic. The error bit that arrives with a group is not a decision on a bit of that group, so the logic has to know which data bit it belongs to. And a code that the logic writes reaches the decisions only several words later, so any count the logic waits after a code change has to cover that. The lane bench prints both at each corner, and the logic bench can take its corner cases from the copy committed in tests/cases/word_path.json.

## Error place

The error bit of group k is the error slicer's decision on bit 8 (k + `error_group_shift`) + `error_bit` of the stream d0 to d7, counting the groups as the converter outputs show them. The error slicer samples only even bits, so `error_bit` has the parity of the outputs that carry even bits (`even_bit_parity`). That parity depends on the phase in which the slice's dividers start. If groups begin with an odd bit, the error bit lands on an odd output.

The lane measures the place in two steps that it already needs for its bit error count. First the groups d0 to d7, sampled once per clk1g25 period, are joined into one stream and compared with the sent PRBS7 at every rotation and latency, which gives `rotation` and the latency (received bit i is sent bit i minus the latency). Then the retimed error stream is placed on the error slicer's own decisions on the even bits, as an offset of 0 to 3 even samples (`error_position`) and a shift in groups (`error_shift`). The decision that error word w repeats is on sent bit n0 + 2 `error_position` + 8 (w + `error_shift`), with n0 the first even bit judged, and the latency and the rotation take that bit to its output and group. `error_position` and `error_shift` count from the first judged even bit, which moves with each corner's pulse latency, so they differ from corner to corner while the place does not.

At all three corners the error bit of a group repeats the decision on d0 of the next group. A logic that paired e[j] with a bit of group j itself would pair it with an unrelated bit.

## Code latency

A code that the logic changes right after clk312 edge c reaches, once settled, the decisions of every bit from index 32 c + `code_latency_ui` on, where bits 32 c to 32 c + 31 are the capture (q0 to q31) that the logic samples at edge c. The first word made wholly of new decisions then follows ceil(`code_latency_ui` / 64) words after the word that holds capture c when that capture opens its word, and ceil((`code_latency_ui` + 32) / 64) when it closes it. `code_latency_words` is the larger of the two.

No clk312 exists in the lane deck, which carries only the capture stage's input load. So the lane builds the path from its own waveforms and from the capture stage's structure:

1. Each bit's sampling instant comes from a straight line through the even data latch's instants (clkp fall plus the latch's own instant), with the odd bits halfway. The line fits the instants within 0.03 ps at each corner.
2. Group k shows on d0 to d7 from the clk1g25 rise k plus the latest output skew, until the next rise plus the earliest skew.
3. The capture chain takes a group at each falling clk1g25 edge plus the chain's clock delay. The lane checks that this edge lies between the outputs' changes, and fails otherwise.
4. The word register loads on a rising edge and copies the four groups that the chain took at the four falling edges before it, q0 to q7 from the earliest. It loads after the latest chain edge by the chain flop's clock to Q plus the word register's setup side, and clk312 rises 1.6 ns after the load.
5. The code changes after two flop delays of the logic, because the code registers run on the word clock, which is itself a flop on clk312. It settles 1 ns later. `code_latency_ui` is one more than the index, counted from q0 of the capture, of the last bit sampled before that.

The figures of steps 3 and 4 come from the Timing table of the capture stage note at each corner. The flops of q and e take 1.6 ns less their setup side against clk312 as their clock to Q, and we take the same for the chain's flops, which drive a smaller load and are quicker, so the estimate errs late. The logic's flop is the kit's Liberty clock to Q of sg13g2_dfrbpq_1 (the later of rise and fall, at 0.174 ns of clock slew and 39 fF), at its typical, slow (1.08 V) and fast corners. The settling time is the summer's trim DAC, the slowest DAC that has a settling figure, whose steps are all within 0.03 mV 1 ns after the change (failure note on the summer's switched-off trim units). The error slicer's trim DAC settles within 600 ps, and no note gives one for the tap or level DAC.

| Corner | Chain clock delay | Word register setup side | q, e to clk312 setup side | Flop clock to Q (1.6 ns less that) | Logic flop (Liberty) | clk312 to settled code |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 184 ps | 515 ps | 1317 ps | 283 ps | 329 ps | 1657 ps |
| slow | 252 ps | 583 ps | 1212 ps | 388 ps | 490 ps | 1980 ps |
| fast | 135 ps | 475 ps | 1398 ps | 202 ps | 225 ps | 1450 ps |

For example, at tt the load on the clk1g25 rise at 11.644 ns holds groups 4 to 7, bits 32 to 63, sampled from 7.317 to 10.417 ns. The chain took group 7 at 11.424 ns, 184 ps after the fall at 11.240 ns, the load follows at 12.222 ns and clk312 at 13.822 ns. The code is settled at 15.480 ns, and the first bit sampled after that is bit 114 at 15.517 ns, 82 bits after q0.

The capture stage's counter starts in any of four phases and the logic's word clock in either of two. The lane takes each rising clk1g25 edge of its run that has four judged groups before it as a load, and groups the loads by their phase. Within a phase the worst load counts, and the lane prints the worst and the least over the phases (`code_latency_ui`, `code_latency_ui_least`, and the same for words). The phase of the load moves the capture's first bit and its clk312 edge together by one group, so `code_latency_ui` comes out the same in all four phases. The word clock's phase decides whether capture c opens or closes its word, which can cost a whole word.

## Results

Lane bench runs `signoff sim signoff/kakrx.toml lane --corner C --at fext_db=-28 -j 1` at tt, slow and fast, schematic. The error counts, bits, codes, eyes and error thresholds are those of the lane pulse note, and at tt every figure that the lane printed before these additions came out the same.

| Corner | Errors in bits | Rotation | error_position, error_shift | error_group_shift | error_bit | even_bit_parity | code_latency_ui | code_latency_words |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 in 144 | 0 | 3, -1 | 1 | 0 | 0 | 82 | 2 |
| slow | 0 in 144 | 0 | 0, 0 | 1 | 0 | 0 | 89 | 2 |
| fast | 0 in 136 | 0 | 2, 0 | 1 | 0 | 0 | 78 | 2 |

At each corner the least latency over the phases equals the worst. A capture that closes its word needs a third word from 97 UI, so slow has 8 UI of room, and each 100 ps of clock insertion delay in the logic or of slower settling adds about one UI. The logic's clock tree is not counted here, and the capture note allows it up to about 1.5 ns. The latency in the committed cases is therefore a floor for the logic bench. At all three corners the first word made wholly of new decisions is the second after the word that holds capture c. Not run: the -22 dB cases, the slice's dividers in their other start phase (covered only by the word path's unit tests), and any simulation of clk312 itself.
