#!/usr/bin/env python3
import argparse
import collections
import sys

SUPPLIES = {"vss", "vdd", "0"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def farads(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def capacitor(line):
    fields = line.split()
    if len(fields) != 4:
        raise ValueError("capacitor line not understood: %s" % line)
    return fields[1], fields[2], farads(fields[3])


def reduce(lines, quiet, threshold):
    """Keeps every device and the total capacitance of every net. A capacitor to a quiet net
    (a supply, a bias or a static control) goes to vss at its other end, because the quiet
    net is an AC ground. A coupling capacitor between two signal nets under the threshold goes
    to vss at both ends. Capacitors to vss are merged, one for each net."""
    body, kept = [], []
    grounded = collections.defaultdict(float)
    for line in lines:
        if not line.startswith("C"):
            body.append(line)
            continue
        first, second, capacitance = capacitor(line)
        still = [net in quiet or net in SUPPLIES for net in (first, second)]
        if any(still) or capacitance < threshold:
            for net in (first, second):
                if net not in SUPPLIES:
                    grounded[net] += capacitance
        else:
            kept.append((first, second, capacitance))

    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError("expected one subcircuit, found %d .ends lines" % len(ends))
    capacitors = ["Cc%d %s %s %.8g" % (index, first, second, value) for index, (first, second, value) in enumerate(kept)]
    capacitors += ["Cg%d %s vss %.8g" % (index, net, value) for index, (net, value) in enumerate(sorted(grounded.items()))]
    return body[:ends[0]] + capacitors + body[ends[0]:]


def main():
    parser = argparse.ArgumentParser(description="Lumps small and quiet coupling capacitors of an extracted cell")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--quiet", required=True, help="nets that carry no signal, separated by spaces")
    parser.add_argument("--threshold", type=float, required=True, help="smallest coupling capacitor kept, in farads")
    arguments = parser.parse_args()

    with open(arguments.source) as handle:
        lines = handle.read().splitlines()
    reduced = reduce(lines, set(arguments.quiet.split()), arguments.threshold)

    # Every signal and bias net must keep its whole capacitance
    before, after = loads(lines), loads(reduced)
    for net in set(before) | set(after):
        if abs(before[net] - after[net]) > 1e-5 * max(before[net], 1e-18):
            sys.exit("%s: net %s had %g F and has %g F" % (arguments.source, net, before[net], after[net]))

    with open(arguments.target, "w") as handle:
        handle.write("* %s, reduced by tools/reduce_parasitics.py from %s\n" % (arguments.target, arguments.source))
        handle.write("\n".join(reduced) + "\n")
    print("%s: %d capacitors of %d, %.1f fF on the signal and bias nets" % (
        arguments.target, sum(line.startswith("C") for line in reduced), sum(line.startswith("C") for line in lines),
        sum(after.values()) * 1e15))


def loads(lines):
    total = collections.defaultdict(float)
    for line in lines:
        if line.startswith("C"):
            first, second, capacitance = capacitor(line)
            for net in (first, second):
                if net not in SUPPLIES:
                    total[net] += capacitance
    return total


if __name__ == "__main__":
    main()
