"""Merges the fingers of each transistor in a Magic-extracted netlist into one instance.

Magic extracts every finger as a device of its own, so a 20-finger device costs ngspice
20 model evaluations per step. Fingers in parallel (same model, gate, bulk, length and
finger width, and the same pair of diffusion nets either way round) become one instance
of one finger with m and mult set to their count, and with each side's junction area
and perimeter averaged over the fingers. Every other line, the wiring capacitors
included, is kept as it is.

The merged instance keeps the finger's own width, because the kit's corner shift of the
threshold voltage scales with 1/w, so an nf instance of the summed width would take a
smaller shift than its fingers (1.7% more drive at ss_hot and less at ff_cold for a
20-finger pair device). mult sets the mismatch to that of all the fingers together.
"""

import argparse
import sys
from collections import OrderedDict

from loop import joined_lines

TRANSISTOR_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")


class MergeError(Exception):
    pass


def transistor(line):
    """Name, (d, g, s, b), model and parameters of a kit transistor instance, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or "fet" not in fields[5]:
        return None
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise MergeError(f"{fields[0]}: '{field}' is not a parameter")
        params[key.lower()] = value
    if set(params) != set(TRANSISTOR_PARAMETERS):
        raise MergeError(f"{fields[0]} has parameters {sorted(params)}, not {sorted(TRANSISTOR_PARAMETERS)}")
    return fields[0], tuple(fields[1:5]), fields[5], {key: float(value) for key, value in params.items()}


def merge(text):
    """The netlist with parallel fingers merged, and the transistor counts before and after."""
    output, groups, before = [], OrderedDict(), 0
    for line in joined_lines(text):
        device = transistor(line)
        if device is None:
            output.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = device
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "params": params,
                           "drain": [0.0, 0.0], "source": [0.0, 0.0], "count": 0}
            output.append(key)
        group = groups[key]
        near, far = (params["ad"], params["pd"]), (params["as"], params["ps"])
        if drain != group["nets"][0]:
            near, far = far, near
        group["drain"] = [a + b for a, b in zip(group["drain"], near)]
        group["source"] = [a + b for a, b in zip(group["source"], far)]
        group["count"] += 1

    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        params = group["params"]
        count = group["count"]
        lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                     f"ad={group['drain'][0] / count:.8g} pd={group['drain'][1] / count:.8g} "
                     f"as={group['source'][0] / count:.8g} ps={group['source'][1] / count:.8g} "
                     f"w={params['w']:.6g} l={params['l']:.6g} mult={count} m={count}")
    return "\n".join(lines) + "\n", before, len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text, before, after = merge(handle.read())
    sys.stdout.write(f"* {args.netlist} with parallel fingers merged by bench/merge_fingers.py\n")
    sys.stdout.write(text)
    print(f"merge_fingers: {before} transistor instances into {after}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
