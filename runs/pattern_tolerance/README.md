# rowsieve pattern at two truncation tolerances

## 1. Set-up

The read deck's split read 30% high at ngspice's default truncation-error tolerance (trtol 7) and its 0.1 ns print step, so it sets trtol=1 (doc/failures.rst, entry 10). The pattern deck prints at 1 ns and keeps the default, because it judges only bits and wordline levels. This record runs the pattern once each way at the slow corner to show whether the tolerance moves what the pattern judges.

`make pattern_tolerance` writes build/pattern_tolerance/pattern.sp, which is benches/pattern.sp with `.options trtol=1` ahead of its `.tran` line, and runs both decks through signoff sim at ss_cold (ss, 1.62 V, -40 C, resistance and capacitance high) with the configuration pattern_tolerance.toml in this folder. Every column of the macro is the drawn column's extraction, and the other blocks are schematics with estimated wire loads. Every cell starts opposite to the first word written into it.

## 2. Runs

Both decks ran side by side, one core each, on the control that ends the read wordline ahead of se. The results are listed below (logs/NAME.log is signoff's output and logs/NAME.figures the figures from the ngspice log).

| Deck | Bits correct | Wordline errors | Unselected-wordline peak | Wall time |
|---|---|---|---|---|
| benches/pattern.sp, default tolerance | 512 of 512 | 0 | 27.26 mV | 644 s |
| the same with trtol=1 | 512 of 512 | 0 | 27.23 mV | 1,187 s |

The tolerance moved no bit and the unselected-wordline peak by 0.03 mV, while it nearly doubled the run time (both on a machine loaded with other runs). The pattern deck keeps the default tolerance.
