# ==============================================================================
# merge_parallel.py: parallel fingers of an extraction as one device
# ==============================================================================

import argparse
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X[^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)((?:\s+[^\s=]+=\S+)*)\s*$", re.I)
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_device(number, line):
    match = DEVICE.match(line)
    if not match:
        raise MergeError(f"line {number}: cannot read device: {line}")
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = OrderedDict()
    for pair in rest.split():
        key, value = pair.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number}: device {name} has no {key}")
    return name, [drain, gate, source, bulk], model, parameters


# Fingers that share a drain come out in both orientations. Each is turned
# so that its source is the bulk net, with its junctions swapped to match.
def normalise(terminals, parameters):
    drain, gate, source, bulk = terminals
    if drain == bulk and source != bulk:
        terminals = [source, gate, drain, bulk]
        parameters = OrderedDict((SWAPPED.get(key, key), value)
                                 for key, value in parameters.items())
    return terminals, parameters


def merge(text):
    output = []
    groups = OrderedDict()
    devices = 0
    for number, line in logical_lines(text):
        if not line.upper().startswith("X"):
            output.append(line)
            continue
        name, terminals, model, parameters = parse_device(number, line)
        terminals, parameters = normalise(terminals, parameters)
        count = parameters.pop("m", "1")
        try:
            count = int(float(count))
        except ValueError:
            raise MergeError(f"line {number}: device {name} has m={count}") from None
        key = (tuple(terminals), model, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [name, terminals, model, parameters, 0]
            output.append(key)
        groups[key][4] += count
        devices += 1
    if devices == 0:
        raise MergeError("no devices in the netlist")

    lines = []
    for item in output:
        if isinstance(item, tuple):
            name, terminals, model, parameters, count = groups[item]
            values = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"{name} {' '.join(terminals)} {model} {values} m={count}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge parallel devices of an extracted netlist into one device with m.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as stream:
            text = stream.read()
        merged, devices, groups = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(f"* merged by layout/merge_parallel.py from {args.netlist}: "
                     f"{devices} devices in {groups}\n")
        stream.write(merged)
    print(f"merge_parallel: {devices} devices in {groups}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
