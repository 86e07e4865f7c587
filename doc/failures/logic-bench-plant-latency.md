# Logic bench plant one capture slower than the slice

The first version of the bench handed the plant the codes it read just after clk312 edge c together with the request for the next capture, the one the logic samples at edge c + 1. The plant counts its code latency from the capture at which it is given the codes, so every code reached the decisions 32 UI later than the word path's latency says, which counts from the capture sampled at edge c. Together with the logic's code outputs, which were then registered, a trim change took by our count about 4 words to reach a whole word, against a settle count of 4, and the first training run on the synthetic set stopped in the even latch's phase probe with an end code.

The bench now builds its plant with the latency 32 UI shorter (`kakrx.train.bench_plant`), and the logic's code outputs now follow its word clock edge without a register. With the shorter latency the same run trained to done with every code within one LSB of the optimum, before the output change too. In hand runs on the typical set the reset settle count of 4 then holds up to a latency of 224 UI and fails at 256 UI.
