import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, pfd_trace, read_wrdata


def plot(data, step_time, out, fref, vdd, vctrl="v(vctrl)"):
    if vctrl not in data:
        raise MeasureError(f"no vector {vctrl} in the waveforms")
    cycle_times, errors = pfd_trace(data, fref, vdd)

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    phase.plot(cycle_times * 1e6, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    phase.set_ylabel("PFD phase error (ps)")
    control.plot(data["time"] * 1e6, data[vctrl], linewidth=0.8)
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (us)")
    for axis in (phase, control):
        axis.axvline(step_time * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    phase.annotate("step", (step_time * 1e6, 1), xycoords=("data", "axes fraction"),
                   xytext=(3, -12), textcoords="offset points", color="tab:red")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the PFD phase error and vctrl of a phase-step run.")
    parser.add_argument("wavefile")
    parser.add_argument("step_time", type=float, help="time of the phase step (s)")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--fref", type=float, default=50e6, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply (V)")
    parser.add_argument("--vctrl", default="v(vctrl)", help="name of the control voltage vector")
    parser.add_argument("--start", type=float, default=0.0, help="time the loop closes (s); earlier points are left out")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.wavefile)
        closed = data["time"] >= args.start
        data = {name: values[closed] for name, values in data.items()}
        plot(data, args.step_time, args.out, args.fref, args.vdd, args.vctrl)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
