"""Extracted OTA unit and capacitor array in the sizing."""

import csv
import math
import pathlib

from sizing.errors import SizingError

DATA = pathlib.Path(__file__).resolve().parent / "data" / "extracted.csv"
TOP_WIRING = (pathlib.Path(__file__).resolve().parent / "data"
              / "top_wiring.csv")
COLUMNS = ("bench", "corner", "figure", "value")
LAG_HZ = 3e6
LAG_CODES = (0, 4, 7)
OTA_FIGURES = ([f"lag_code{code}_deg" for code in LAG_CODES]
               + ["cin_inp_ff", "cin_inn_ff", "wire_out_ff"])
ARRAY_FIGURES = ("unit_bp_ff", "unit_lp_ff")


def figure_rows(path, columns, command):
    """Row number, fields and finite value of each row of a figure table
    whose last column is the value."""
    if not path.is_file():
        raise SizingError(f"{path}: not found; run {command}")
    lines = [line for line in path.read_text().splitlines()
             if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != columns:
        raise SizingError(f"{path}: header is not {','.join(columns)}")
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(columns):
            raise SizingError(f"{path}: row {number} has {len(row)} fields")
        try:
            value = float(row[-1])
        except ValueError:
            raise SizingError(f"{path}: row {number}: {row[-1]!r} is not a "
                              f"number")
        if not math.isfinite(value):
            raise SizingError(f"{path}: row {number}: {row[-1]} is not "
                              f"finite")
        yield number, row, value


class ExtractedTable:
    """Figures of the ota bench on the extracted unit at each corner, and
    of the caparray bench on the extracted array at tt."""

    def __init__(self, path=DATA):
        path = pathlib.Path(path)
        self.values = {}
        for _, row, value in figure_rows(path, COLUMNS,
                                         "make unit-figures"):
            bench, corner, figure, _ = row
            self.values[(bench, corner, figure)] = value
        self.path = path

    def get(self, bench, corner, figure):
        try:
            return self.values[(bench, corner, figure)]
        except KeyError:
            raise SizingError(f"{self.path}: no {figure} of the {bench} "
                              f"bench at {corner}")

    def require(self, corners):
        for corner in corners:
            for figure in OTA_FIGURES:
                self.get("ota", corner, figure)
        for figure in ARRAY_FIGURES:
            self.get("caparray", "tt", figure)


def lag_deg(table, corner, code):
    """Lag of the unit at 3 MHz, linear in the code between the codes
    that the bench measures."""
    lags = [table.get("ota", corner, f"lag_code{c}_deg") for c in LAG_CODES]
    for (low, a), (high, b) in zip(zip(LAG_CODES, lags),
                                   zip(LAG_CODES[1:], lags[1:])):
        if low <= code <= high:
            return a + (b - a) * (code - low) / (high - low)
    raise SizingError(f"code {code} is outside {LAG_CODES[0]} to "
                      f"{LAG_CODES[-1]}")


def unit(ota, table, corner, code, schematic_cin_ff):
    """The sizing's OTA unit with the extracted lag, input capacitance and
    output wiring. schematic_cin_ff is the model's own input capacitance
    at code 4, against which the extracted one is measured."""
    result = dict(ota)

    # one pole with the measured lag
    lag = math.radians(lag_deg(table, corner, code))
    result["tau_ns"] = math.tan(lag) / (2 * math.pi * LAG_HZ) * 1e9

    # extra input capacitance to ground
    cin = (table.get("ota", corner, "cin_inp_ff")
           + table.get("ota", corner, "cin_inn_ff")) / 2
    extra = cin - schematic_cin_ff
    if extra < 0:
        raise SizingError(f"extracted input capacitance {cin:.1f} fF at "
                          f"{corner} is under the model's "
                          f"{schematic_cin_ff:.1f} fF")
    result["gate_ground_ff"] = ota["gate_ground_ff"] + extra
    result["cin_extra_ff"] = extra

    # output wiring
    result["cout_ff"] = ota["cout_ff"] + table.get("ota", corner,
                                                   "wire_out_ff")
    return result


def input_ff(ota):
    """Input capacitance of the model's unit with the other input on
    ground, as the ota bench measures it."""
    return ota["gate_couple_ff"] + ota["gate_ground_ff"]


def array_wiring_ff(table, passives):
    """Wiring of the array per unit on bp and on lp: its measured
    capacitance per unit over the model's unit at tt."""
    model = passives.get("tt", "cmim_w10_l10") * 1e15
    wiring = {node: table.get("caparray", "tt", f"unit_{node}_ff") - model
              for node in ("bp", "lp")}
    for node, value in wiring.items():
        if value < 0:
            raise SizingError(f"the array's unit on {node} is {value:.2f} "
                              f"fF under the model's")
    return wiring


def route_wiring_ff(allowance_ff, path=TOP_WIRING):
    """Wiring of the top's routes on bp and on lp: the extracted figure
    where it passes the allowance, else the allowance."""
    found = {}
    for _, row, value in figure_rows(pathlib.Path(path), COLUMNS,
                                     "make top-wiring"):
        bench, _, figure, _ = row
        if bench == "top" and figure.startswith("routes_"):
            found[figure[len("routes_"):-len("_ff")]] = value
    wiring = {}
    for node in ("bp", "lp"):
        if node not in found:
            raise SizingError(f"{path}: no routes_{node}_ff of the top")
        if found[node] <= 0:
            raise SizingError(f"{path}: routes_{node}_ff is not positive")
        wiring[node] = max(allowance_ff, found[node])
    return wiring


# second opinion: the cells-extracted run

RUN = (pathlib.Path(__file__).resolve().parents[1] / "doc" / "cells_extracted"
       / "values.csv")
RUN_COLUMNS = ("figure", "corner", "value")


def read_run(path=RUN):
    """Figures of the cells-extracted run, (figure, corner) to value."""
    path = pathlib.Path(path)
    values = {}
    for number, row, value in figure_rows(path, RUN_COLUMNS,
                                          "make cells-extracted"):
        figure, corner, text = row
        if value <= 0:
            raise SizingError(f"{path}: row {number}: {text} is not a "
                              f"positive figure")
        if (figure, corner) in values:
            raise SizingError(f"{path}: {figure} at {corner} given twice")
        values[(figure, corner)] = value
    return values


def compare(predicted, measured, f0_rel=0.03, q_rel=0.05):
    """Where the sizing's f0 and Q part from a run's by more than the
    bounds, as text; empty where both agree."""
    found = []
    for name, bound in (("f0_mhz", f0_rel), ("q", q_rel)):
        if name not in predicted or name not in measured:
            raise SizingError(f"no {name} to compare")
        error = predicted[name] / measured[name] - 1
        if abs(error) > bound:
            found.append(f"{name} predicted {predicted[name]:.4g} against "
                         f"{measured[name]:.4g}, {error * 100:+.2f} % "
                         f"(bound {bound * 100:g} %)")
    return found
