# stile-clock: design-review findings and what covers them

One row for each finding of the design review of the plan (D1 to D4, R1 to R5, B1 to B3) and
each case of the second review (S1 to S5, doc/design_review.rst): the bench, row or test that
covers it, its latest result, and the run that gave it. "CI run" is `signoff run
signoff/stile_clock.toml` as .ci/run calls it (schematic blocks, no layout yet); its figures
are in build/signoff/stile_clock/report.json and spec/values.csv.

| finding | covered by | latest result | run |
|---|---|---|---|
REVIEW_ROWS
