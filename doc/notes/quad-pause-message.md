# Paused detector run reported a convergence failure

At ff_cold with N = 12, every detector deck of the quad bench stopped the bench at its first pause with `doAnalyses: Too many iterations without convergence` where a pause prints `doAnalyses: pause requested`. The data ran to the stop time, and ngspice went on with `tran simulation interrupted`, which it prints only for a pause (an error prints `simulation(s) aborted`).

The deck's initial solution needs gmin stepping there, because the self-biased inverters and the keeper pair of the two drive buffers start at their balanced point. A hand run of seed 2's deck (commit 1539506) printed the message at the first stop. The same deck with its first stop removed, run straight to the same time, printed no message, and the detector's output at the end differed by 4 µV out of 1.89 V (0.000144 V against 0.000139 V, both a decision of early). Holding the buffers' latch nodes or the detector's decision latch at the start, and `noopiter`, still needed gmin stepping and still printed the message. ngspice prints a pending error in place of the pause's own message, and the initial solution's failed first Newton try leaves one.

The loop bench's runner, which the quad bench uses, now accepts this one message where it directly follows a met stop condition and is followed by `tran simulation interrupted`. Any other doAnalyses or Error line still fails the run.
