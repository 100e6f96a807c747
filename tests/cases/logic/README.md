# Logs of the logic bench's parser

Short logs in the form that `tests/logic/ramres_ctrl_tb.sv` and `tests/logic/ramres_ctrl_reset_tb.sv`
print under vvp, written for `tests/test_logic_bench.py`. They are not simulator output: each keeps
only the lines that its test needs.

| File | Case |
|---|---|
| `bench_pass.log` | a complete bench log without failures |
| `bench_failing.log` | a complete bench log with failures and one FAIL line |
| `bench_truncated.log` | a bench log that stops before its figures and end line |
| `bench_garbled.log` | a bench log with a figure that is not a count |
| `bench_fatal.log` | a bench log with a line that the parser does not read |
| `reset_pass.log` | a complete reset log without unknowns |
| `reset_unknowns.log` | a complete reset log with unknown outputs |
