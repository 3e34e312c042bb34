from collections import Counter

from ..kit import KitError
from . import Result


def mirror(pairs, nets: set) -> dict:
    """Net to net map of the two halves; a trailing * on both names pairs every suffix."""
    if not isinstance(pairs, list) or not pairs:
        raise KitError("halves must be a list of net pairs")
    mapping = {}

    def add(first, second):
        for net in (first, second):
            if net in mapping:
                raise KitError(f"net {net} is named in two pairs of halves")
        mapping[first], mapping[second] = second, first

    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)):
            raise KitError(f"{pair!r} in halves is not a pair of net names")
        first, second = (net.lower() for net in pair)
        if first == second:
            raise KitError(f"the pair {first} and {second} in halves maps a net onto itself")
        if first.endswith("*") != second.endswith("*"):
            raise KitError(f"the pair {first} and {second} in halves has one wildcard")
        if not first.endswith("*"):
            missing = [net for net in (first, second) if net not in nets]
            if missing:
                raise KitError(f"halves names {', '.join(missing)}, which the netlist does not have")
            add(first, second)
            continue

        prefixes = (first[:-1], second[:-1])
        suffixes = [{net[len(prefix):] for net in nets if net.startswith(prefix) and len(net) > len(prefix)} for prefix in prefixes]
        if not suffixes[0] and not suffixes[1]:
            raise KitError(f"halves names {first} and {second}, which match no net of the netlist")
        lonely = sorted(prefixes[0] + suffix for suffix in suffixes[0] - suffixes[1]) + sorted(prefixes[1] + suffix for suffix in suffixes[1] - suffixes[0])
        if lonely:
            raise KitError(f"halves pairs {first} with {second}, but finds no partner for {', '.join(lonely)}")
        for suffix in sorted(suffixes[0]):
            add(prefixes[0] + suffix, prefixes[1] + suffix)
    return mapping


def check(subcircuit, pairs) -> Result:
    mapping = mirror(pairs, subcircuit.nets)

    def signature(device, flip=False):
        nets = tuple(mapping.get(net, net) for net in device.nets) if flip else device.nets
        return device.model, device.params, nets

    counts = Counter(signature(device) for device in subcircuit.devices)
    misses = []
    for device in subcircuit.devices:
        own, image = counts[signature(device)], counts[signature(device, True)]
        if own != image:
            misses.append(f"{device}: {own} such, {image} in the other half")
    summary = f"{len(subcircuit.devices)} devices under {len(pairs)} net pairs"
    if misses:
        return Result("symmetry", False, f"{len(misses)} of {summary} lack a mirror partner", misses)
    return Result("symmetry", True, f"{summary}, each with a mirror partner")
