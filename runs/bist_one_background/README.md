# rowsieve self-test with one data background

coverage.txt is written by `make bist_one_background`. It is the cocotb bench of benches/bist/ run on rowsieve_bist with its BACKGROUNDS parameter set to 1 (the all-zero background alone), around the behavioural macro rowsieve/model/behaviour.py in Icarus. The faults and their guarantees for one background and for five are in benches/bist/faults.py. Sign-off runs the same bench with the default of five backgrounds.

With one background, March C- misses the faults that need two bits of one word written to different values: four of the eight idempotent couplings within a word (<rise;1> and <fall;0>), state coupling <0;0> and <1;1> within a word, and all four bridges. The deceptive destructive reads and the slow retention faults are missed with one background and with five.
