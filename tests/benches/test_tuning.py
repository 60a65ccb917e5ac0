"""Second opinion on the tuning: tt schematic against the sizing code."""

import os
import pathlib
import shutil
import subprocess

import pytest

import ac

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CODES = (0, 4, 7)
HEADER = """* ac bench at tt, codes 0, 4 and 7
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.option num_threads=1
.include {netlist}
"""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    bench = (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:]
    loop = "foreach code 0 1 2 3 4 5 6 7"
    assert loop in "\n".join(bench)
    text = "\n".join(bench).replace(loop, "foreach code 0 4 7")
    header = HEADER.format(netlist=ROOT / "netlists" / "bpf_biquad.spice")
    (folder / "ac.sp").write_text(header + text + "\n")
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder,
                          env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    out, log = ac.figures(folder, CODES)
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
    figure = sized.figures[("tt", index == 1, code)]
    f0 = schematic[f"f0_code{code}_mhz"][index]
    q = schematic[f"q_code{code}"][index]
    print(f"code {code} {case}: schematic f0 {f0:.3f} MHz Q {q:.2f}, "
          f"sizing f0 {figure['f0_mhz']:.3f} MHz Q {figure['q']:.2f}")
    assert f0 == pytest.approx(figure["f0_mhz"], rel=0.15)
    assert q == pytest.approx(figure["q"], rel=0.15)
