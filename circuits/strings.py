"""Types out the repeated lines of the hand-written cells.

    python3 circuits/strings.py string INSTANCE NODE TOP BOTTOM COUNT [LENGTH [WIDTH]]
    python3 circuits/strings.py array INSTANCE COLLECTOR BASE EMITTER COUNT

A fractional COUNT (13.49) ends the string with a short segment of that fraction of
LENGTH, rounded to 0.01 um.
"""

import math
import sys

SEGMENT = "sky130_fd_pr__res_xhigh_po_{width}"
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"


def segment_lengths(count, length):
    whole = math.floor(count)
    short = round((count - whole) * float(length), 2)
    lengths = [length] * whole
    if short > 0:
        lengths.append(f"{short:g}")
    return lengths


def resistor_string(instance, node, top, bottom, count, length="135", width="1p41"):
    lengths = segment_lengths(count, length)
    nodes = [top] + [f"{node}{index}" for index in range(1, len(lengths))] + [bottom]
    segment = SEGMENT.format(width=width)
    return [
        f"{instance}{index} {nodes[index - 1]} {nodes[index]} vss {segment} l={segment_length}"
        for index, segment_length in enumerate(lengths, start=1)
    ]


def pnp_array(instance, collector, base, emitter, count):
    return [f"{instance}{index} {collector} {base} {emitter} {PNP}" for index in range(1, count + 1)]


def main(arguments):
    kind, *rest = arguments
    if kind == "string":
        instance, node, top, bottom, count, *length = rest
        lines = resistor_string(instance, node, top, bottom, float(count), *length)
    elif kind == "array":
        instance, collector, base, emitter, count = rest
        lines = pnp_array(instance, collector, base, emitter, int(count))
    else:
        raise SystemExit(f"unknown kind {kind}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
