"""Core and reference currents of the sizing against an ngspice run."""

import os
import pathlib
import shutil
import subprocess

import pytest

from sizing import design as des

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def core_deck(sizes, geometry, corner, process, res, vdd, temp):
    _, width, length = geometry[sizes["core_leaf"]]
    _, pwidth, plength = geometry[sizes["core_mirror_leaf"]]
    _, rwidth, rlength = geometry[sizes["tail_leaf"]]
    lines = [
        f"* constant-gm core at {corner}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".temp {temp}",
        ".option num_threads=1",
        f"XM1 ng ng 0 0 sg13_hv_nmos w={sizes['core_fingers1'] * width:g}u "
        f"l={length:g}u ng={sizes['core_fingers1']}",
        f"XM2 pg ng r0 0 sg13_hv_nmos w={sizes['core_fingers2'] * width:g}u "
        f"l={length:g}u ng={sizes['core_fingers2']}",
    ]
    units = sizes["core_r_units"]
    for index in range(units):
        end = "0" if index == units - 1 else f"r{index + 1}"
        lines.append(f"XR{index} r{index} {end} 0 rppd w=0.5u "
                     f"l={sizes['core_r_length_um']:g}u")
    fingers = sizes["core_mirror_fingers"]
    copy = fingers * sizes["ref_ratio"]
    ref = sizes["ref_fingers"]
    lines += [
        f"XP1 ng pg vdd vdd sg13_hv_pmos w={fingers * pwidth:g}u "
        f"l={plength:g}u ng={fingers}",
        f"XP2 pg pg vdd vdd sg13_hv_pmos w={fingers * pwidth:g}u "
        f"l={plength:g}u ng={fingers}",
        f"XP3 vbn pg vdd vdd sg13_hv_pmos w={copy * pwidth:g}u "
        f"l={plength:g}u ng={copy}",
        f"XREF vbn vbn 0 0 sg13_hv_nmos w={ref * rwidth:g}u l={rlength:g}u "
        f"ng={ref}",
        f"Vdd vdd 0 {vdd}",
        ".nodeset v(ng)=1.0 v(pg)=2.2",
        ".control",
        "op",
        "print -i(Vdd)",
        "print @n.xm2.nsg13_hv_nmos[ids] @n.xref.nsg13_hv_nmos[ids]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner, process, res, vdd, temp", [
    ("tt", "tt", "typ", 3.3, 27),
    ("slow_rc", "ss", "wcs", 2.97, 85),
    ("fast_rc", "ff", "bcs", 3.63, -40),
])
def test_core_current_against_ngspice(sized, tmp_path, corner, process, res,
                                      vdd, temp):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "core.sp").write_text(
        core_deck(sized.sizes, sized.table.geometry, corner, process, res,
                  vdd, temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=tmp_path,
                          env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            values[key.strip()] = float(value.split()[0])
    core = values["@n.xm2.nsg13_hv_nmos[ids]"] * 1e6
    reference = values["@n.xref.nsg13_hv_nmos[ids]"] * 1e6
    print(f"{corner}: ngspice core {core:.3f} uA, reference "
          f"{reference:.3f} uA; sizing {sized.bias[corner]['core_ua']:.3f} "
          f"and {sized.bias[corner]['ref_ua']:.3f} uA")
    assert core == pytest.approx(sized.bias[corner]["core_ua"], rel=0.05)
    assert reference == pytest.approx(sized.bias[corner]["ref_ua"], rel=0.05)
