# Pump charge passed over by the default charge tolerance

The gain bench's first run with a pump run at every N (signoff sim at ff_cold on commit 606b43d with the bench's new code) gave 8.20 µA up and 14.95 µA down at N = 12, where the controller's code 3 asks for 8 µA, and a loop gain 34.5% above the design point. The pump run is the loop bench's (`pump_figures`): vctrl held, feedback skews of 0 and ±300 ps for eight cycles each, and each gain taken from the net charge per cycle over the last five.

Lowering the run's 50 ps step ceiling moved the figures by far more than their resolution. These runs were made by hand at ff_cold with code 3 and vctrl at 0.818 V, on the bench's deck with only its `tran` line changed.

| step ceiling | up / down gain (µA) | zero-charge offset (ps) |
|---|---|---|
| 50 ps (the bench's) | 8.20 / 14.95 | −84.2 |
| 20 ps | 7.34 / 8.12 | −76.1 |
| 10 ps | 7.81 / 7.70 | −59.1 |
| 5 ps | 7.79 / 7.67 | −60.5 |
| 2 ps | 7.79 / 7.66 | −60.4 |

The charge per cycle at zero skew was 2.73 fC on the 50 ps ceiling and 1.15 fC on 2 ps, and the whole difference arose within the nanosecond of each PFD event, while the pump's switches push about 5 fC into vctrl and take most of it back. ngspice bounds the local truncation error of each step by its charge tolerance `chgtol`, 10 fC by default, which is larger than the charge being measured, so the step control let those edges through with too few points.

With `.option chgtol=1e-17` the 50 ps ceiling gives the figures of the 5 ps ceiling at a fifth of the cost. These runs were made by hand at ff_cold with N = 16's code 6 and vctrl at 0.9035 V.

| deck | up / down gain (µA) | zero-charge offset (ps) | PFD reset pulse (ps) | transient CPU (s) |
|---|---|---|---|---|
| 50 ps, default options (the bench's) | 11.32 / 11.02 | −60.1 | 327 | 20 |
| 25 ps | 10.35 / 10.15 | −19.2 | 302 | 27 |
| 10 ps | 10.57 / 10.88 | −26.5 | 300 | 58 |
| 5 ps | 10.56 / 10.90 | −26.6 | 300 | 110 |
| 50 ps, chgtol 1e-16 | 10.82 / 10.85 | −26.3 | 300 | 20 |
| 50 ps, chgtol 1e-17 | 10.60 / 10.85 | −26.8 | 301 | 22 |
| 50 ps, reltol 1e-4 | 10.58 / 10.79 | −26.7 | 302 | 20 |
| 50 ps, trtol 1 | 11.07 / 10.61 | −23.1 | 303 | 20 |
| 50 ps, Gear integration | 10.07 / 8.67 | −30.4 | 311 | 14 |

Every deck whose figure is the pump's net charge now carries `.option chgtol=1e-17`: the pump run of the loop, model and gain benches, the loop bench's settling run and the pump bench's held and locked runs. The whole-transistor short runs keep the default, because they judge only the sign of each vctrl step where the phase error exceeds 100 ps. The figures that these decks gave before this change carry the error above.
