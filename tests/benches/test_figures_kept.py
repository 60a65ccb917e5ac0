"""Bench decks after the cost cuts against the decks before them, at tt."""

import json

import pytest

import figures_before
from figures_before import BENCHES, parse

LIMIT = 0.002
REGENERATE = "make figures-before"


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


def stale(recorded, current):
    """Files whose hash differs from the one the fixture recorded."""
    return sorted(name for name in set(recorded) | set(current)
                  if recorded.get(name) != current.get(name))


@pytest.fixture(scope="module")
def before():
    data = json.loads(figures_before.FIXTURE.read_text())
    changed = stale(data["hashes"], figures_before.hashes())
    assert not changed, (f"{figures_before.FIXTURE.name} is stale for "
                         f"{', '.join(changed)}; run {REGENERATE}")
    return {bench: [(name, value) for name, value in figures]
            for bench, figures in data["figures"].items()}


def test_fixture_holds_every_bench(before):
    assert sorted(before) == sorted(BENCHES)


@pytest.mark.parametrize("bench", list(BENCHES))
def test_figures_within_a_fifth_of_a_percent(before, tt_runs, bench):
    out, log = BENCHES[bench](tt_runs[bench])
    after = parse(out)
    for (name, old), (_, new) in zip(before[bench], after):
        if old is not None:
            print(f"{bench}: {name} {old:.6g} before, {new:.6g} after")
    for line in log:
        assert "failing" not in line and "window length" not in line, line
    assert any(value is not None for _, value in before[bench])
    assert differences(before[bench], after) == []


def test_a_changed_file_makes_the_fixture_stale():
    recorded = {"a": "1", "b": "2"}
    assert stale(recorded, {"a": "1", "b": "2"}) == []
    assert stale(recorded, {"a": "1", "b": "3"}) == ["b"]
    assert stale(recorded, {"a": "1"}) == ["b"]
    assert stale(recorded, {"a": "1", "b": "2", "c": "4"}) == ["c"]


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
