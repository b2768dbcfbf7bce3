# flow: reading slack and derate back from OpenSTA (openroad 26Q2)

**Seen.** The first `bash flow/run.sh` routed the sequencer, then the slow timing run aborted
(signal 6, an assertion in sta::Path::prevArc under Properties::getProperty) when flow/sta.tcl
read the start point of the first path that find_timing_paths had returned. The same session
segfaulted (sta::VertexIterator under Search::endpoints) where endpoint_violation_count ran
before any search had built the timing graph. And the derate read back with write_sdc came out
as `set_timing_derate -early 0.9500` with no -cell_delay or -net_delay, although the SDC sets
cells and nets apart, so a parser that looked for the type flags found no derate at all.

**Cause.** worst_slack_cmd, called after find_timing_paths in the same loop, searches again
and frees the path ends that the list still points at. endpoint_violation_count does not build
the graph itself. write_sdc merges a derate that is equal on cell and net delays into one
command without a type flag.

**Fix.** flow/sta.tcl takes both worst slacks and the failing-endpoint counts first (the first
worst_slack_cmd builds the graph), then lists the paths and reads their properties with no
search in between. run.sh reads a derate line without a type flag as applying to cells and
nets, and wants late and early on both.

**After.** The rerun printed route_violations = 0, slack_slow_ns = -0.8378,
slack_fast_ns = 0.1007, derate_pct = 5.00 (build/fl, notes/flow-seq-slow-setup.md).
