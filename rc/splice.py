# Magic's resistance of p, n and tail spliced into the capacitance-only extraction
# python3 rc/splice.py build/rc/conhat_core_flat.spice build/rc/conhat_core_flat.res.ext build/extracted/conhat_core.spice OUTPUT --gate-sheet 48.2 --cluster 25
#
# Devices on p, n and tail, and the resistors between their pieces, come from
# the resistance run. Every other device and every capacitor come from the
# capacitance run that signoff matched, since extresist counts coupling twice.
# A net's capacitors are spread over a few of its pieces, weighted by the
# resistance run's own capacitance on each.

import argparse
import collections
import heapq
import itertools
import re

NETS = ("p", "n", "tail")

PIECES = 8

# Eliminating a node with more neighbours than this fills in a dense mesh of
# high resistances, so such nodes stay.
WIDEST_STAR = 20

# Magic's internal unit in the .res.ext, in um
UNIT = 0.005


def read(path):
    lines, ports, name = [], [], None
    for line in open(path):
        line = line.rstrip("\n")
        if lines and line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    elements = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0][0] in "XRC":
            elements.append(words)
    return name, ports, elements


def value(word):
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word).groups()
    return float(number) * scale[suffix.lower()]


def piece(node):
    """p.n12 is a piece of p, written p__n12 as in signoff's own rc netlists"""
    base, rest = re.fullmatch(r"(.+?)(?:\.([nt]\d+))?", node).groups()
    return (f"{base}__{rest}" if rest else base), base


def devices_of(elements):
    return [words for words in elements if words[0][0] == "X"]


def terminals(words):
    model = next(k for k, word in enumerate(words) if word.startswith("sky130_"))
    return model, words[1:model]


def reduce(resistors, kept):
    """star-mesh elimination of the nodes not kept"""
    links = collections.defaultdict(dict)
    for a, b, ohms in resistors:
        if a != b:
            links[a][b] = links[b][a] = links[a].get(b, 0) + 1 / max(ohms, 1e-4)
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        if degree > WIDEST_STAR:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for a, b in itertools.combinations(around, 2):
            links[a][b] = links[b][a] = links[a].get(b, 0) + around[a] * around[b] / total
        for other in around:
            del links[other][node]
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))
    return [(a, b, 1 / siemens) for a, around in links.items() for b, siemens in around.items() if a < b and siemens > 1e-12]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("resistive")
    parser.add_argument("res_ext")
    parser.add_argument("capacitive")
    parser.add_argument("output")
    parser.add_argument("--gate-sheet", type=float, default=0.0,
                        help="poly sheet resistance in ohm for the gate under each pair finger; 0 leaves it out")
    parser.add_argument("--cluster", type=float, default=0.0,
                        help="join the terminals of like fingers within this many um along a row; 0 keeps every finger")
    args = parser.parse_args()

    name, ports, capacitive = read(args.capacitive)
    _, _, resistive = read(args.resistive)

    # devices on p, n or tail come from the resistance run, every other one from the capacitance run
    kept_devices = [words for words in devices_of(capacitive) if not set(terminals(words)[1]) & set(NETS)]
    wired_devices = []
    for words in devices_of(resistive):
        model, nodes = terminals(words)
        named = [piece(node) for node in nodes]
        if {base for _, base in named} & set(NETS):
            wired_devices.append([words[0], *(node for node, _ in named), *words[model:]])
    dropped = len(devices_of(capacitive)) - len(kept_devices)
    if dropped != len(wired_devices):
        raise SystemExit(f"{dropped} devices on {' '.join(NETS)} in the capacitance run, {len(wired_devices)} in the resistance run")
    known = {node for words in capacitive if words[0][0] in "XC" for node in words[1:3]} | set(ports)
    for words in wired_devices:
        for node in terminals(words)[1]:
            if "__" not in node and node not in known:
                raise SystemExit(f"{words[0]} reaches {node}, which the capacitance run does not have")

    # nearby fingers of one kind share their terminals, so that they merge
    # The resistance between them (a few um of strap and gate bar) is lost.
    joined = {}
    if args.cluster:
        joined = clusters(wired_devices, positions(args.res_ext), args.cluster)
        wired_devices = [[words[0], *(joined.get(node, node) for node in words[1:])] for words in wired_devices]

    # gate under each pair finger, contacted at both ends: R = Rsheet W / (12 L)
    gates = collections.Counter()
    if args.gate_sheet:
        for words in wired_devices:
            model, nodes = terminals(words)
            if "fet" in words[model] and piece_net(nodes[1]) in ("p", "n"):
                sizes = {key: value(number) for key, number in (word.split("=") for word in words[model + 1:])}
                gates[nodes[1]] += 12 * sizes["l"] / (args.gate_sheet * sizes["w"])
                words[2] = f"{nodes[1]}__g"
    gates = [(node, f"{node}__g", 1 / siemens) for node, siemens in gates.items()]

    # resistors, and each piece's weight from the resistance run's own capacitance
    resistors = []
    weight = collections.defaultdict(float)
    for words in resistive:
        if words[0][0] == "R":
            (a, net_a), (b, net_b) = piece(words[1]), piece(words[2])
            if net_a != net_b or net_a not in NETS:
                raise SystemExit(f"{words[0]} joins {words[1]} and {words[2]}")
            resistors.append((joined.get(a, a), joined.get(b, b), value(words[3])))
        elif words[0][0] == "C":
            for node in words[1:3]:
                node, net = piece(node)
                if net in NETS:
                    weight[joined.get(node, node)] += value(words[3])

    # capacitors of the capacitance run, spread over pieces of p, n and tail
    spread = {}
    for net in NETS:
        nodes = sorted({node for a, b, _ in resistors for node in (a, b) if piece_net(node) == net})
        total = sum(weight[node] for node in nodes)
        chosen, so_far = [], 0.0
        for node in nodes:
            so_far += weight[node]
            chosen += [node] * (round(PIECES * so_far / total) - len(chosen))
        spread[net] = chosen or [net] * PIECES
    capacitors = collections.Counter()
    for words in capacitive:
        if words[0][0] == "C":
            a, b, farads = words[1], words[2], value(words[3])
            for pair in zip(spread.get(a, [a] * PIECES), spread.get(b, [b] * PIECES)):
                capacitors[tuple(sorted(pair))] += farads / PIECES

    # the network seen from devices, capacitors and ports
    kept = set(ports) | {node for words in wired_devices for node in terminals(words)[1]}
    kept |= {node for pair in capacitors for node in pair}
    kept |= {node for a, b, _ in gates for node in (a, b)}
    network = reduce(resistors, kept)

    with open(args.output, "w") as out:
        out.write(f"* {name}, capacitance-only extraction with Magic's resistance on {' '.join(NETS)}, written by rc/splice.py\n")
        out.write(f".subckt {name} {' '.join(ports)}\n")
        for words in kept_devices + wired_devices:
            out.write(" ".join(words) + "\n")
        for k, (a, b, ohms) in enumerate(sorted(network)):
            out.write(f"Rw{k} {a} {b} {ohms:.6g}\n")
        for k, (a, b, ohms) in enumerate(gates):
            out.write(f"Rg{k} {a} {b} {ohms:.6g}\n")
        for k, ((a, b), farads) in enumerate(sorted(capacitors.items())):
            if a != b:
                out.write(f"Cw{k} {a} {b} {farads:.6g}\n")
        out.write(f".ends {name}\n")
    print(f"{len(wired_devices)} devices on {' '.join(NETS)}, {len(network)} resistors from {len(resistors)}, "
          f"{len(gates)} gate resistors, {len(capacitors)} capacitors")


def positions(path):
    places = {}
    for line in open(path):
        words = line.split()
        if words and words[0] == "rnode":
            places[words[1].strip('"').replace(".", "__", 1)] = (float(words[4]) * UNIT, float(words[5]) * UNIT)
    return places


def clusters(devices, places, width):
    """{node: the node it joins} for like fingers of one row, in runs at most width um long"""

    rows = collections.defaultdict(list)
    for words in devices:
        model, nodes = terminals(words)
        spots = [places[node] for node in nodes if node in places]
        if "fet" not in words[model] or not spots:
            continue
        drain, gate, source, body = nodes
        if piece_net(drain) > piece_net(source):
            drain, source = source, drain
        x = sum(spot[0] for spot in spots) / len(spots)
        y = sum(spot[1] for spot in spots) / len(spots)
        length = next(word for word in words[model + 1:] if word.startswith("l="))
        kind = (words[model], length, *(piece_net(node) for node in (drain, gate, source, body)))
        rows[kind, round(y / 3)].append((x, (drain, gate, source, body)))
    joined = {}
    for fingers in rows.values():
        fingers.sort()
        start, first, last = None, None, None
        for x, nodes in fingers:
            last, previous = x, last
            # a gap wider than two finger pitches is a guard ring between two drawn devices
            if start is None or x - start > width or x - previous > 3:
                start, first = x, nodes
                continue
            for node, to in zip(nodes, first):
                if node != to:
                    joined[node] = to
    return joined


def piece_net(node):
    return node.split("__")[0]


if __name__ == "__main__":
    main()
