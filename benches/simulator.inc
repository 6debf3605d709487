* TIME STEP
* Every timing deck limits its transient step to this, as chosen by the convergence bench.
.param step_limit=5p
