# powerdown: the deck's figures were not read

**Seen.** The first CI-style run (`signoff run`, ff_1v32_85c): powerdown_current gave no value;
ngspice said `RHS "-ivdd_avg * 1e6" invalid` and `&ipd_ua: no such variable`.

**Cause.** The deck took its current with a netlist `.meas` and then used the result in
`.control` after `run`; in this batch flow the netlist measure's result was not a vector that
`let` could read.

**Fix.** The measures moved into `.control` (`meas tran ... ` after `run`), so a measure that
fails now stops the figure, as it should.

**After.** powerdown at ff_1v32_85c: ipd_ua = 0.674 (build/run_pd), 0.688 in the CI run
(limit 3 uA).
