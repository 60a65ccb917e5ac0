"""Layout check of a mirror: every output centred, in its drawn ratio."""

import klayout.db as db

from geometry import row_gates
from nets import name as net_name

CENTROID_NM = 5
# how far beside a gate its diffusion is probed, nm
BESIDE_NM = 20


def outputs_of(entry, row):
    """Output nets of one mirror row: the mids of a cascode mirror's
    mirror row, else the drains."""
    nets = entry["nets"]
    if row.get("role") == "mirror" and nets.get("mids"):
        return list(nets["mids"])
    return list(nets["drains"])


def check_mirror_centroids(prim):
    """Each output's gates, found by the net of the diffusion beside them,
    have their centroid at the middle of the row's gates within 5 nm, and
    each output has fingers in its drawn ratio."""
    problems = []
    try:
        rows, pitch = prim.entry["rows"], round(prim.entry["pitch"] * 1000)
        ratio = list(prim.entry["ratio"])
        rows_outputs = [outputs_of(prim.entry, row) for row in rows]
    except (KeyError, TypeError):
        return ["the manifest gives no rows, pitch, ratio or drains"]
    for number, (row, outputs) in enumerate(zip(rows, rows_outputs)):
        if len(outputs) != len(ratio):
            problems.append(f"row {number}: {len(outputs)} output nets for "
                            f"{len(ratio)} ratio steps")
            continue
        found = {net: [] for net in outputs}
        gates = row_gates(prim.gates, row, pitch)
        if not gates:
            problems.append(f"row {number}: no gate")
            continue
        for x, gate in gates:
            box = gate.bbox()
            y = box.center().y
            sides = {net_name(prim.nets.at("sd", db.Point(edge, y)))
                     for edge in (box.left - BESIDE_NM,
                                  box.right + BESIDE_NM)}
            hits = [net for net in outputs if net in sides]
            if len(hits) > 1:
                problems.append(f"row {number}: gate at x {x / 1000:.3f} um "
                                f"joins outputs {' and '.join(hits)}")
            elif hits:
                found[hits[0]].append(x)
        counts = [len(found[net]) for net in outputs]
        if not all(counts):
            missing = [net for net in outputs if not found[net]]
            problems.append(f"row {number}: no gate drives "
                            f"{', '.join(missing)}")
            continue
        unit = counts[0] / ratio[0]
        for net, count, step in zip(outputs, counts, ratio):
            if count != unit * step:
                problems.append(f"row {number}: {net} has {count} fingers, "
                                f"not {unit * step:g} for its ratio {step}")
        middle = (gates[0][0] + gates[-1][0]) / 2
        for net in outputs:
            centre = sum(found[net]) / len(found[net])
            if abs(centre - middle) > CENTROID_NM:
                problems.append(f"row {number}: {net} centroid at x "
                                f"{centre / 1000:.4f} um, the row's middle "
                                f"at {middle / 1000:.4f} um")
    return problems
