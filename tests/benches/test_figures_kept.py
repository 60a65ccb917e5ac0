"""Bench decks after the cost cuts against the decks before them, at tt."""

import re

import pytest

import ac
import dutycycle
import spice_run
import thd

CASES = spice_run.ROOT / "tests" / "cases" / "benches"
LIMIT = 0.002
BENCHES = {"ac": ac.figures, "thd": thd.figures,
           "dutycycle": dutycycle.figures}
SECTION = re.compile(r"^\w+: \w+$")

# options that the decks gained after the cost cuts, given to the old ones
# so that only the cuts are compared
OPTIONS = {"dutycycle": {".option method=gear reltol=1e-5 rshunt=1e13":
                         ".option method=gear reltol=1e-5 rshunt=1e13 "
                         "abstol=1e-14"}}


def parse(lines):
    """Figures of a bench script's output as (name, value), in order;
    section lines such as 'ac: loaded' stay in as (line, None)."""
    figures = []
    for line in lines:
        if " = " in line:
            name, text = line.split(" = ", 1)
            try:
                figures.append((name.strip(), float(text)))
            except ValueError:
                raise ValueError(f"figure line {line!r} has no number")
        elif SECTION.match(line):
            figures.append((line, None))
        else:
            raise ValueError(f"unparsed line {line!r}")
    return figures


def differences(reference, current, limit=LIMIT):
    """Lines naming every figure that is missing, extra or off by more
    than limit, relative to the reference."""
    names = [name for name, _ in reference]
    if names != [name for name, _ in current]:
        return [f"figures differ: {names} against "
                f"{[name for name, _ in current]}"]
    found = []
    for index, ((name, old), (_, new)) in enumerate(zip(reference, current)):
        if old is None and new is None:
            continue
        if old == 0:
            off = 0.0 if new == 0 else float("inf")
        else:
            off = abs(new - old) / abs(old)
        if off > limit:
            found.append(f"{name} (figure {index}): {new:.6g} against "
                         f"{old:.6g}, {100 * off:.3f} % off")
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # start every deck at once, each in its own folder
    started = {}
    for bench in BENCHES:
        for kind, deck in (("before", CASES / f"{bench}.sp"),
                           ("after", spice_run.ROOT / "benches"
                            / f"{bench}.sp")):
            folder = tmp_path_factory.mktemp(f"{bench}_{kind}")
            spice_run.prepare(deck, folder,
                              OPTIONS.get(bench) if kind == "before" else None)
            started[(bench, kind)] = (folder, spice_run.start(folder))

    # wait, then read the figures
    figures = {}
    for (bench, kind), (folder, process) in started.items():
        spice_run.finish(process, folder)
        out, log = BENCHES[bench](folder)
        figures[(bench, kind)] = (parse(out), log)
    return figures


@pytest.mark.parametrize("bench", list(BENCHES))
def test_figures_within_a_fifth_of_a_percent(runs, bench):
    before, before_log = runs[(bench, "before")]
    after, after_log = runs[(bench, "after")]
    for (name, old), (_, new) in zip(before, after):
        if old is not None:
            print(f"{bench}: {name} {old:.6g} before, {new:.6g} after")
    for line in before_log + after_log:
        assert "failing" not in line and "window length" not in line, line
    assert any(value is not None for _, value in before)
    assert differences(before, after) == []


# the comparison itself
REFERENCE = [("ac: loaded", None), ("f0_code0_mhz", 1.0), ("q_code0", 3.5)]


@pytest.mark.parametrize("scale", [1.0019, 0.9981])
def test_just_inside_the_limit_passes(scale):
    current = [REFERENCE[0], REFERENCE[1], ("q_code0", 3.5 * scale)]
    assert differences(REFERENCE, current) == []


@pytest.mark.parametrize("scale", [1.0021, 0.9979])
def test_just_past_the_limit_fails(scale):
    current = [REFERENCE[0], ("f0_code0_mhz", scale), REFERENCE[2]]
    found = differences(REFERENCE, current)
    assert len(found) == 1 and found[0].startswith("f0_code0_mhz")


def test_either_order_of_the_runs_fails():
    off = [REFERENCE[0], ("f0_code0_mhz", 1.01), REFERENCE[2]]
    assert differences(REFERENCE, off) and differences(off, REFERENCE)


@pytest.mark.parametrize("current", [
    REFERENCE[:2],
    REFERENCE + [("q_code1", 3.5)],
    [REFERENCE[0], REFERENCE[2], REFERENCE[1]],
    [("ac: unloaded", None)] + REFERENCE[1:],
])
def test_missing_extra_or_moved_figures_fail(current):
    assert differences(REFERENCE, current)[0].startswith("figures differ")


def test_zero_against_a_value_fails():
    assert differences([("x", 0.0)], [("x", 1e-9)])
    assert differences([("x", 0.0)], [("x", 0.0)]) == []


@pytest.mark.parametrize("lines", [
    ["f0_code0_mhz = x"],
    ["f0_code0_mhz 1.0"],
    ["ac: code 0 unloaded: no peak"],
])
def test_garbled_output_fails(lines):
    with pytest.raises(ValueError):
        parse(lines)


def test_output_of_a_bench_script_parses():
    assert parse(["ac: loaded", "f0_code0_mhz = 1.0", "q_code0 = 3.5"]) == \
        REFERENCE
