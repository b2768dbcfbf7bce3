# make run: a make error at any word with nonzero MASH bits

**Seen.** `make run`, the README's main job, ended in a make error at its default word 116508
(review of the first circuit, T8), although the synthesizer had worked.

**Cause.** `signoff sim ... synth --at word=W` holds the one run to every row of the synth
bench. The wakeup row is set only with the MASH bits zero, and synth prints no wakeup_cycles
at other words, so the row had no figure and signoff sim exited 1 (reproduced with a stand-in
deck printing three figures, /tmp/t8, which is not part of the project).

**Fix.** `make run` keeps signoff sim's log and hands it to benches/run_verdict.py, which
names the rows that do not apply at the word (wakeup with nonzero MASH bits, supply_current
away from 200 MHz) and fails only on the other rows that are not met, or on a log with no
figures.

**After.** Stand-in deck: word 116508 with all other rows met, exit 0 and "row wakeup does
not apply: the MASH bits of word 116508 are nonzero"; the same with fout_err_ppm 1000, exit 1.
The whole main job on transistors was not run again after the change.
