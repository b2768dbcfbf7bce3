# model: a recovered operating point stopped the block runs

**Seen.** The `signoff run` of commit 7032f5a: the planted fault drv_msb_index_slip was not
counted as caught. Nineteen of the spur row's twenty samples gave -23.3 to -28.2 dBc in the
faulted copy, but sample 16 gave no value, so the row was an error rather than a failure.
model/characterise.py had stopped on a line of char_tran.log, 'Warning: Dynamic gmin
stepping failed'.

**Cause.** The script failed on any output line holding 'failed'. In that sample ngspice's
gmin stepping did not converge, source stepping then completed the operating point, and the
transient ran to its end with every figure printed. The line was a warning about a step that
ngspice had recovered from, not a failed run.

**Fix.** A line holding 'gmin stepping failed' is passed over only when the same log says
'Source stepping completed'. Every other line holding 'error', 'failed', 'no such vector' or
'not found' still stops the block runs.

**After.** The clean-clone CI run of 9de3e39: the fault is caught, the spur at -23.3 to -28.2
dBc in all twenty samples of the faulted copy.
