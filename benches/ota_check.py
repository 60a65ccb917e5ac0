"""OTA unit bench against the sizing."""

import functools
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import design  # noqa: E402
from sizing.choice import active_units  # noqa: E402

LAG_HZ = 3e6
GM_BOUND = 0.05
LAG_BOUND_DEG = 0.5

# diode node of each mirror path and the mirror whose pole it sets
MIRROR_NODES = {"dp": "p", "dm": "p", "x": "n"}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                    r"(meg|[fpnumkgt])?(f|farad)?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
         "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CheckError(Exception):
    """An input that the checks cannot read."""


@functools.lru_cache(maxsize=1)
def sized():
    return design.size()


# sizing figures

def mirror_pole(result, corner, code, kind):
    """Node capacitance (fF) and gm (uS) of one load mirror, formed as
    sizing.choice.ota_unit forms them."""
    sizes = result.sizes
    side_ua = (active_units(sizes["segments"], code)
               * result.bias[corner]["tail_ua"] / 2)
    leaf = sizes[f"mirror_{kind}_leaf"]
    fingers = sizes[f"mirror_{kind}_fingers"]
    width = result.table.geometry[leaf][1]
    point = result.table.point(corner, leaf, side_ua / (fingers * width))
    return 2 * point["cgg"] * fingers * width, point["gm_id"] * side_ua


def predicted(corner, code, extra_ff=None):
    """gm, gout, input capacitance and lag at LAG_HZ of one OTA unit.

    extra_ff adds wiring capacitance (fF) on the mirror nodes dp, dm and x.
    """
    result = sized()
    if (corner, code) not in result.otas:
        raise CheckError(f"the sizing has no corner {corner} at code {code}")
    extra = dict(extra_ff or {})
    unknown = sorted(set(extra) - set(MIRROR_NODES))
    if unknown:
        raise CheckError(f"no mirror node {', '.join(unknown)}; "
                         f"extra_ff takes {', '.join(MIRROR_NODES)}")
    ota = result.otas[(corner, code)]

    # time constant of each diode node
    poles = {kind: mirror_pole(result, corner, code, kind)
             for kind in set(MIRROR_NODES.values())}
    taus = {}
    for node, kind in MIRROR_NODES.items():
        capacitance, gm = poles[kind]
        taus[node] = (capacitance + extra.get(node, 0.0)) / gm

    # The dp path passes one pole and the dm path two, and out takes
    # their mean. With no extra this is the sizing's tau_p + tau_n / 2.
    tau_ns = (taus["dp"] + taus["dm"] + taus["x"]) / 2
    if not extra and not math.isclose(tau_ns, ota["tau_mirror_ns"],
                                      rel_tol=1e-9):
        raise CheckError(f"mirror poles give {tau_ns:.6g} ns, the sizing "
                         f"{ota['tau_mirror_ns']:.6g} ns")

    # Take lag_deg from the mirror poles alone, because the kit's PSP
    # model runs with rfmode 0 and has no non-quasi-static charge. Note
    # that its quasi-static transcapacitance still gives the pair a lag
    # near tau_pair_ns in simulation, so that part is returned apart.
    # The model's own input, without the extracted unit's extra
    omega = 2 * math.pi * LAG_HZ
    cin = (ota["gate_couple_ff"] + ota["gate_ground_ff"]
           - ota.get("cin_extra_ff", 0.0))
    return {"gm_us": ota["gm_us"], "gout_us": ota["gout_us"],
            "cin_ff": cin,
            "tau_mirror_ns": tau_ns,
            "lag_deg": math.degrees(omega * tau_ns * 1e-9),
            "pair_lag_deg": math.degrees(omega * ota["tau_pair_ns"] * 1e-9)}


# wiring from an extracted netlist

def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


def spice_lines(path):
    """Numbered logical lines, continuations joined and comments dropped."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def wiring_ff(netlist_path, nets):
    """Capacitance (fF) on each net and its NET__ pieces, summed over
    every capacitor that touches them."""
    nets = [net.lower() for net in nets]
    lines = spice_lines(netlist_path)
    totals = {net: 0.0 for net in nets}
    seen = set()

    for number, line in lines:
        tokens = line.split()
        seen.update(token.lower() for token in tokens if "=" not in token)
        if not tokens[0].lower().startswith("c"):
            continue
        value = farads(tokens[3]) if len(tokens) >= 4 else None
        if value is None:
            raise CheckError(f"{netlist_path}:{number}: cannot read the "
                             f"capacitor line {line!r}")
        for net in nets:
            if on_net(tokens[1], net) or on_net(tokens[2], net):
                totals[net] += value * 1e15

    # name a net that the netlist lacks
    for net in nets:
        if not any(on_net(token, net) for token in seen):
            raise CheckError(f"{netlist_path}: no net {net}")
    return totals


# verdicts

def finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def compare(extracted, schematic, bound=GM_BOUND):
    """Pass where extracted is within bound (a fraction) of schematic."""
    if not finite(extracted) or not finite(schematic) or schematic == 0:
        return False, f"no comparison of {extracted!r} with {schematic!r}"
    change = (extracted - schematic) / abs(schematic)
    passed = abs(change) <= bound
    word = "within" if passed else "outside"
    return passed, (f"{extracted:.6g} against {schematic:.6g}: "
                    f"{change:+.2%}, {word} {bound:.1%}")


def within(measured, expected, bound=LAG_BOUND_DEG):
    """Pass where measured is within bound (in the figures' unit) of
    expected."""
    if not finite(measured) or not finite(expected):
        return False, f"no comparison of {measured!r} with {expected!r}"
    difference = measured - expected
    passed = abs(difference) <= bound
    word = "within" if passed else "outside"
    return passed, (f"{measured:.6g} against {expected:.6g}: "
                    f"{difference:+.3g}, {word} {bound:g}")
