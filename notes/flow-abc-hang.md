# flow: abc hangs in synthesis from a clean clone

**Seen.** `signoff sim signoff/stile_clock.toml flow` in a fresh clone at
build/cc/stile-clock, with an empty HOME and TERM unset, as CI runs it: synthesis stopped at
"Extracting gate netlist of module `\stile_seq' to `<abc-temp-dir>/input.blif'" and the bench
timed out after 15 minutes. The same script had run in the worktree in 4 minutes.

**Cause.** flow/run.sh points TMPDIR into build/flow, so abc's temporary folder, and the
commands that Yosys sends abc with it, grow with the clone's path. abc's line editor then
hangs on a command longer than the terminal's width, which is 80 columns without a usable
TERM. Synthesis alone (make synth, 60 s limit) on the clone: TERM unset or TERM=dumb with a
49-character TMPDIR hung; TERM=dumb with /tmp, TERM=xterm with 170 characters, and TERM unset
or dumb with COLUMNS=1000 and 170 characters all finished in 9 to 12 s. In the worktree the
TMPDIR was 28 characters, short enough.

**Fix.** run.sh exports COLUMNS=1000, so the temporary files stay under build/ whatever the
clone's path.

**After.** The clean clone of fca4ccb, empty HOME, TERM unset: `signoff sim
signoff/stile_clock.toml flow --out build/fl` finished in 7.0 minutes (9.8 CPU-minutes, the
machine's load average about 6) with the same figures as the worktree's run
(route_violations = 0, slack_slow_ns = -0.8378, slack_fast_ns = 0.1007, derate_pct = 5.00);
HOME stayed empty.
