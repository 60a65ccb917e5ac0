"""Second opinion on the tuning: tt schematic against the sizing code."""

import pytest

import ac
from sizing import design as des
from sizing import tuning

CODES = (0, 4, 7)


@pytest.fixture(scope="module")
def schematic(tt_runs):
    out, log = ac.figures(tt_runs["ac"], CODES)
    assert log == []
    values = {}
    for line in out:
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("case, index", [("unloaded", 0), ("loaded", 1)])
def test_schematic_near_the_sizing(schematic, sized, code, case, index):
    # the model's own unit, without the extracted lag and inputs
    ota = des.ota_unit(sized.table, "tt", sized.sizes,
                       sized.bias["tt"]["tail_ua"], code)
    figure = tuning.filter_at(sized.passives, "tt", sized.sizes, ota,
                              index == 1)
    f0 = schematic[f"f0_code{code}_mhz"][index]
    q = schematic[f"q_code{code}"][index]
    print(f"code {code} {case}: schematic f0 {f0:.3f} MHz Q {q:.2f}, "
          f"sizing f0 {figure['f0_mhz']:.3f} MHz Q {figure['q']:.2f}")
    assert f0 == pytest.approx(figure["f0_mhz"], rel=0.15)
    assert q == pytest.approx(figure["q"], rel=0.15)
