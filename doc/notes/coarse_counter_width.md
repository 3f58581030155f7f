# Width of the coarse counters

Both coarse counters now have 9 stages (ports a0 to a8 and b0 to b8 of the core), down from 11. Each stage is a 22-device toggle flip-flop, so the core loses 88 transistors and the counters and lap counter together have 25 stages. The controller takes count_a[8:0] and count_b[8:0]. The decoder flags a count of 511 as full scale, and raw_code keeps its 17 bits with the coarse count zero-extended, so the calibration is unchanged.

## Width rule

The decoder flags a counter at full scale but cannot see one that has wrapped. A wrapped pair of counts decodes as a valid word 512 × 64 = 32,768 codes low, with no error (test_wrapped_counters_are_not_flagged in the decoder tests). Each counter must therefore be at least twice as wide as the largest converged count that it holds, and 9 bits is the least width that meets this.

A raw code c leaves counter A at (c - 1) / 64 + 1 and counter B at (c - 17) / 64 + 1, in whole numbers. The largest counts in the recorded runs are:

| run | design | raw code | count A, count B | full scale 511 over count A |
|---|---|---|---|---|
| fine, ff, 1.32 V, 100 C (`make corners MODE=fine`) | drawn blocks extracted | 10,493 | 164, 164 | 3.1 |
| fine, ss, 1.08 V, 100 C | schematic | 11,343 | 178, 177 | 2.9 |
| fine, tt, 1.2 V, 100 C (`make slope`) | first cut, schematic | 13,308 | 208, 208 | 2.5 |

The function runs read codes 2.1 to 3.0 % low against a converged step on the drawn design, so the largest converged count on that design is about 170. At a TDC LSB of 55 ps the architecture expects about 233, which still leaves 2.2 times the count below 511 and 279 counts below the wrap at 512. A TDC fast enough to bring the largest count above 255 would need a tenth stage.

## Checks

The 11-bit conversion ran on commit f9afde0, and every other check on the change that narrowed the counters.

| check | result |
|---|---|
| `python3 -m pytest -q tests` | 546 passed |
| `signoff sim signoff/thermometer.toml logic` | failures 0, unknown outputs 0 (115 conversions, 1,293 checks) |
| tb_decoder (Icarus) | 4,460 passed, 0 failed |
| `make typical MODE=fast TEMP=25`, 11-bit counters | raw code 976, 78.484 ns from start to done, 208.8 CPU-seconds for the target |
| `make typical MODE=fast TEMP=25`, 9-bit counters | raw code 976, 78.474 ns from start to done, 169.3 CPU-seconds for the target |

Both conversions ran with sense_ring, tdc_ring and latch_bank extracted. The CPU-seconds of the make target include the extraction, and the machine carried a different load during each run. For a fairer comparison, both run decks that `signoff sim` wrote were run again by hand with ngspice side by side, each with its own co-simulated logic. The 11-bit deck took 187.1 CPU-seconds and the 9-bit deck 180.5, which is 3.5 % less, close to the 3.7 % of the transistors that were taken out.

The decoder and logic cases that named the largest code of the 11-bit counters (130,944 = 64 × 2046) now name the largest code of the 9-bit counters, 32,640 = 64 × 510. The old code can no longer come from the core, and the logic bench refused it as outside its range. The decoder bench checks every flip count from the largest valid code up to the last one before counter A wraps, and all of them are flagged.

## On the tdc block

The tdc block's LSB is 42 ps at ff, 1.32 V, 100 C in a function run, so the fine codes there are the largest of the design. `signoff sim signoff/thermometer.toml convert_fine --corner fast --samples 0` (tdc and sense_ring extracted) converted with raw code 13,233, done in order, 566 ns from start to done and registered 800 ns after start. Both counters then hold 206, and twice that, 412, stays below the wrap at 512, so 9 bits hold on the new block.
