# =============================================================================
# ringnet.py : a ring extracts as one labelled net
# =============================================================================

import sys

import klayout.db as db

from inshape.checks.ringcheck import RingCheckError, read_top
from inshape.core.rules import layer

# conductors from the tap up, and the label layer of each metal
STACK = ["tap", "licon", "li", "mcon", "met1", "via1", "met2"]
LABELS = {"li": "li.label", "met1": "met1.label", "met2": "met2.label"}


class RingNetError(ValueError):
    pass


def nets(path):
    """Net names of a layout's conductors, one entry for each connected piece."""
    try:
        layout, top = read_top(path)
    except RingCheckError as error:
        raise RingNetError(str(error)) from None

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK:
        regions[name] = l2n.make_layer(layout.layer(*layer(name)), name)
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for metal, label in LABELS.items():
        texts = l2n.make_text_layer(layout.layer(*layer(label)), label)
        l2n.connect(regions[metal], texts)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RingNetError(f"{path}: extraction gave no circuit for {top.name}")
    found = []
    for net in circuit.each_net():
        drawn = any(not l2n.shapes_of_net(net, regions[name], True).is_empty() for name in STACK)
        if drawn:
            found.append(net.name or "")
    return found


def check(path, port):
    """Messages for every way the ring is not one net named port."""
    found = nets(path)
    if not found:
        return [f"{path}: no conductor found"]
    problems = []
    if len(found) != 1:
        problems.append(f"{path}: {len(found)} nets where one was expected "
                        f"({', '.join(name or 'unlabelled' for name in found)})")
    if port not in found:
        problems.append(f"{path}: no net carries the port label {port}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m inshape.checks.ringnet FILE.gds PORT", file=sys.stderr)
        return 2
    path, port = argv
    try:
        problems = check(path, port)
    except RingNetError as error:
        print(error, file=sys.stderr)
        return 2
    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(f"{path}: one net, labelled {port}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
