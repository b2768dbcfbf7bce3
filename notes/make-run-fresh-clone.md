# make run: every row "not measured" on a fresh clone

**Seen.** Issue 13 (design review N1): `make run`, the README's main job, on a fresh clone ended
at once with exit 2, "layout of sc_core: there is no file build/layout/sc_core.gds", and every
row not measured. CI never saw it, because it ran `make all` before anything else.

**Cause.** `make run` built only the sequencer's d_cosim library, while sc_core's `layout` key
in signoff/stile_clock.toml makes every `signoff sim` of that configuration need the drawn
core's GDS.

**Fix.** Every target that simulates (run, test, check, bench, headroom, sweep, crossed)
depends on `make`'s one build target (`all`: the d_cosim library, the model and the GDS).
logic-reset, a command bench that signoff runs with `make -s`, builds what it runs itself, so
that a layout build never runs beside other benches. .ci/run runs `make run` in a clean
`git clone` of its own commit, with nothing built, beside `make test`, and fails if it fails.

**After.** The clean-clone CI run of a889026: `make run` in its own clean clone exited 0 at
word 116508, fout_err_ppm 17.67, every row met or named as not applying (wakeup); the same in
the two-core run of d9b0e25.
