"""Device, passive and mismatch tables written by sizing/characterise.py."""

import csv
import math
import pathlib

import numpy

DATA = pathlib.Path(__file__).resolve().parent / "data"
DEVICE_COLUMNS = ("corner", "leaf", "type", "w_um", "l_um", "vsb_v", "vds_v",
                  "vgs_v", "vth_v", "id_ua_per_um", "gm_id_per_v",
                  "gds_us_per_um", "cgs_ff_per_um", "cgg_ff_per_um",
                  "cjd_ff_per_um")
PASSIVE_COLUMNS = ("corner", "element", "value")
MISMATCH_COLUMNS = ("device", "term", "sigma", "scaling")
SCALINGS = ("area", "absolute", "per_root_length", "per_root_width")
NUMERIC = DEVICE_COLUMNS[3:]


class TableError(Exception):
    """A device, passive or mismatch table that can't be used."""


def _rows(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found; run make devices")
    with path.open(newline="") as handle:
        numbered = [(number, line) for number, line in
                    enumerate(handle, start=1) if not line.startswith("#")]
    if not numbered:
        raise TableError(f"{path}: header {None} is not {list(columns)}")
    header = next(csv.reader([numbered[0][1]]))
    if tuple(header) != columns:
        raise TableError(f"{path}: header {header} is not {list(columns)}")
    rows = []
    for number, line in numbered[1:]:
        fields = next(csv.reader([line]), [])
        if len(fields) != len(columns):
            raise TableError(f"{path}: line {number} has {len(fields)} "
                             f"fields, expected {len(columns)}")
        rows.append(dict(zip(columns, fields)))
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def _number(path, row, key):
    try:
        value = float(row[key])
    except ValueError:
        raise TableError(f"{path}: {key} = {row[key]!r} is not a number")
    if not math.isfinite(value):
        raise TableError(f"{path}: {key} = {row[key]!r} is not finite")
    return value


class Curve:
    """One leaf at one corner and one source-to-body voltage, against vgs."""

    COLUMNS = ("vgs", "vth", "gm_id", "gds", "cgs", "cgg", "cjd")

    def __init__(self, rows, width, length):
        self.width = width
        self.length = length
        column = lambda key: numpy.array([row[key] for row in rows])
        self.vgs = column("vgs_v")
        self.vth = column("vth_v")
        self.density = column("id_ua_per_um")
        self.gm_id = column("gm_id_per_v")
        self.gds = column("gds_us_per_um")
        self.cgs = column("cgs_ff_per_um")
        self.cgg = column("cgg_ff_per_um")
        self.cjd = column("cjd_ff_per_um")
        self.log_density = numpy.log(self.density)
        self.columns = numpy.array([getattr(self, key)
                                    for key in self.COLUMNS])
        if numpy.any(numpy.diff(self.vgs) <= 0):
            raise TableError("vgs is not increasing")
        if numpy.any(numpy.diff(self.density) <= 0):
            raise TableError("drain current does not rise with vgs")

    def at_density(self, density):
        """Operating point at a drain current density in uA/um."""
        low, high = self.density[0], self.density[-1]
        if not low <= density <= high:
            raise TableError(f"current density {density:.4g} uA/um outside "
                             f"the table ({low:.3g} to {high:.3g})")

        # every column at once, linear in log density
        x = self.log_density
        point = math.log(density)
        index = min(max(int(numpy.searchsorted(x, point)) - 1, 0), len(x) - 2)
        fraction = (point - x[index]) / (x[index + 1] - x[index])
        pair = self.columns[:, index:index + 2]
        values = pair[:, 0] + fraction * (pair[:, 1] - pair[:, 0])
        result = dict(zip(self.COLUMNS, values.tolist()))
        result["vov"] = result["vgs"] - result["vth"]
        result["veff"] = 2 / result["gm_id"]
        result["density"] = density
        return result

    def density_at_veff(self, veff):
        """Current density at which 2 Id/gm equals veff."""
        values = 2 / self.gm_id
        order = numpy.argsort(values)
        if not values.min() <= veff <= values.max():
            raise TableError(f"2 Id/gm = {veff:.3f} V outside the table")
        return float(numpy.exp(numpy.interp(
            veff, values[order], numpy.log(self.density)[order])))


def _bracket(values, wanted, what):
    """Neighbours of a value among swept ones, and the weight between."""
    if not values[0] - 1e-9 <= wanted <= values[-1] + 1e-9:
        raise TableError(f"{what} {wanted:.3f} V outside the swept "
                         f"{values[0]} to {values[-1]} V")
    if len(values) == 1:
        return values[0], values[0], 0.0
    for low, high in zip(values, values[1:]):
        if wanted <= high + 1e-9:
            return low, high, min(max((wanted - low) / (high - low), 0), 1)
    return values[-2], values[-1], 1.0


class DeviceTable:
    """Sweeps of every leaf at every corner, source-to-body and drain
    voltage."""

    def __init__(self, path=DATA / "devices.csv"):
        self.path = pathlib.Path(path)
        groups = {}
        geometry = {}
        for row in _rows(self.path, DEVICE_COLUMNS):
            values = {key: _number(self.path, row, key) for key in NUMERIC}
            if row["type"] not in ("n", "p"):
                raise TableError(f"{self.path}: type {row['type']!r}")
            key = (row["corner"], row["leaf"], values["vsb_v"],
                   values["vds_v"])
            groups.setdefault(key, []).append(values)
            geometry[row["leaf"]] = (row["type"], values["w_um"],
                                     values["l_um"])
        self.geometry = geometry
        self.curves = {}
        for key, rows in groups.items():
            width, length = geometry[key[1]][1:]
            try:
                self.curves[key] = Curve(rows, width, length)
            except TableError as error:
                raise TableError(f"{self.path}: {key[0]} {key[1]}: {error}")
        self.corners = sorted({key[0] for key in self.curves})
        self.swept = {}
        for corner, leaf, vsb, vds in self.curves:
            vsbs, vdss = self.swept.setdefault((corner, leaf), (set(), set()))
            vsbs.add(vsb)
            vdss.add(vds)
        self.swept = {key: (sorted(a), sorted(b))
                      for key, (a, b) in self.swept.items()}

    def require(self, corners, leaves):
        """Fail unless every corner holds every leaf."""
        for corner in corners:
            for leaf in leaves:
                if not self._swept(corner, leaf)[0]:
                    raise TableError(f"{self.path}: no sweep of {leaf} at "
                                     f"{corner}")

    def _swept(self, corner, leaf):
        return self.swept.get((corner, leaf), ([], []))

    def _weights(self, corner, leaf, vsb, vds):
        """Swept curves around (vsb, vds) and their bilinear weights."""
        vsbs, vdss = self._swept(corner, leaf)
        if not vsbs:
            raise TableError(f"{self.path}: no sweep of {leaf} at {corner}")
        where = f"{leaf} at {corner}:"
        b0, b1, bw = _bracket(vsbs, vsb, f"{where} vsb")
        d0, d1, dw = _bracket(vdss, vds, f"{where} vds")
        result = []
        for body, body_weight in ((b0, 1 - bw), (b1, bw)):
            for drain, drain_weight in ((d0, 1 - dw), (d1, dw)):
                weight = body_weight * drain_weight
                if weight == 0:
                    continue
                try:
                    curve = self.curves[(corner, leaf, body, drain)]
                except KeyError:
                    raise TableError(f"{where} no sweep at vsb {body} and "
                                     f"vds {drain}")
                result.append((curve, weight))
        return result

    def point(self, corner, leaf, density, vsb=0.0, vds=1.2):
        """Operating point, bilinear in vsb and vds between the sweeps."""
        result = None
        for curve, weight in self._weights(corner, leaf, vsb, vds):
            here = curve.at_density(density)
            if result is None:
                result = {key: weight * value for key, value in here.items()}
            else:
                for key, value in here.items():
                    result[key] += weight * value
        result["veff"] = 2 / result["gm_id"]
        result["density"] = density
        return result

    def density_at_vgs(self, corner, leaf, vgs, vsb=0.0, vds=1.2):
        """Current density at which the leaf has the given vgs."""
        parts = self._weights(corner, leaf, vsb, vds)
        low = max(c.log_density[0] for c, _ in parts)
        high = min(c.log_density[-1] for c, _ in parts)

        # the weighted vgs is linear between the sweeps' own points, so it
        # is inverted exactly on their union
        grid = numpy.unique(numpy.concatenate(
            [c.log_density for c, _ in parts] + [[low, high]]))
        grid = grid[(grid >= low) & (grid <= high)]
        gate = sum(w * numpy.interp(grid, c.log_density, c.vgs)
                   for c, w in parts)
        if not gate[0] <= vgs <= gate[-1]:
            raise TableError(f"{leaf} at {corner}: vgs {vgs:.3f} V outside "
                             f"the table")
        return float(math.exp(numpy.interp(vgs, gate, grid)))

    def curve(self, corner, leaf, vsb=0.0, vds=None):
        """One swept curve; vds defaults to the lowest swept."""
        if vds is None:
            vdss = self._swept(corner, leaf)[1]
            vds = vdss[0] if vdss else 0.0
        try:
            return self.curves[(corner, leaf, vsb, vds)]
        except KeyError:
            raise TableError(f"{self.path}: no sweep of {leaf} at {corner}, "
                             f"vsb {vsb} and vds {vds}")


class PassiveTable:
    """Resistance of each rppd unit and capacitance of cap_cmim per corner."""

    def __init__(self, path=DATA / "passives.csv"):
        self.path = pathlib.Path(path)
        self.values = {}
        for row in _rows(self.path, PASSIVE_COLUMNS):
            value = _number(self.path, row, "value")
            if value <= 0:
                raise TableError(f"{self.path}: {row['element']} at "
                                 f"{row['corner']} is {value}")
            self.values[(row["corner"], row["element"])] = value

    def get(self, corner, element):
        try:
            return self.values[(corner, element)]
        except KeyError:
            raise TableError(f"{self.path}: no {element} at {corner}")


class MismatchTable:
    """One-sigma mismatch terms of the kit's hv MOS and cap_cmim models.

    An area term is the coefficient in um (V um for vth), so one device has
    sigma / sqrt(W L) with W and L in um. An absolute term applies to every
    instance as it stands, in m.
    """

    def __init__(self, path=DATA / "mismatch.csv"):
        self.path = pathlib.Path(path)
        self.terms = {}
        for row in _rows(self.path, MISMATCH_COLUMNS):
            key = (row["device"], row["term"])
            where = f"{self.path}: {key[0]} {key[1]}"
            sigma = _number(self.path, row, "sigma")
            if sigma <= 0:
                raise TableError(f"{where}: sigma {sigma} is not positive")
            if row["scaling"] not in SCALINGS:
                raise TableError(f"{where}: scaling {row['scaling']!r} is "
                                 f"not one of {', '.join(SCALINGS)}")
            if key in self.terms:
                raise TableError(f"{where}: listed twice")
            self.terms[key] = (sigma, row["scaling"])

    def _term(self, device, term):
        try:
            return self.terms[(device, term)]
        except KeyError:
            raise TableError(f"{self.path}: no {term} term for {device}")

    def has(self, device, term):
        return (device, term) in self.terms

    def sigma(self, device, term):
        return self._term(device, term)[0]

    def scaling(self, device, term):
        return self._term(device, term)[1]

    def _area_sigma(self, device, term, w_um, l_um):
        sigma, scaling = self._term(device, term)
        if scaling != "area":
            raise TableError(f"{self.path}: {device} {term} is not scaled "
                             f"by area")
        if not (w_um > 0 and l_um > 0):
            raise TableError(f"{device}: gate of {w_um} um by {l_um} um "
                             f"has no area")
        return sigma / math.sqrt(w_um * l_um)

    def vth_sigma(self, device, w_um, l_um):
        """Threshold sigma in V of one device of total gate width w_um."""
        return self._area_sigma(device, "vth", w_um, l_um)

    def beta_sigma(self, device, w_um, l_um):
        """Relative current-factor sigma of one device."""
        return self._area_sigma(device, "beta", w_um, l_um)

    def resistor_sigma(self, device, w_um, l_um):
        """Relative sigma of one resistor strip, as the r3_cmc model
        scales its sheet, width and length terms."""
        sheet = self._area_sigma(device, "rsh", w_um, l_um)
        width, scaling = self._term(device, "width")
        length, other = self._term(device, "length")
        if (scaling, other) != ("per_root_length", "per_root_width"):
            raise TableError(f"{self.path}: {device} width and length are "
                             f"not per root length and width")
        return math.sqrt(sheet ** 2
                         + (width * 1e6 / w_um) ** 2 / l_um
                         + (length * 1e6 / l_um) ** 2 / w_um)
