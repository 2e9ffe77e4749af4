#!/usr/bin/env python3
# Sizing of pga_amp and pga_bias

import argparse
import bisect
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
TABLE_COLUMNS = ["l_um", "vgs_v", "temp_c", "id_a_per_um", "gm_s_per_um", "gds_s_per_um",
                 "cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um", "cdd_f_per_um", "cdb_f_per_um",
                 "vth_v", "vdsat_v"]
PASSIVE_COLUMNS = ["corner", "own", "res", "cap", "temp_c", "rc_w_um", "r_per_um_ohm", "r_end_ohm",
                   "cmim_f_per_um2", "cmim_f_per_um", "cpara"]
LINEAR = TABLE_COLUMNS[3:]
LOGARITHMIC = ["id_a_per_um", "gm_s_per_um", "gds_s_per_um"]


class SizingError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def gm_over_id(ic, slope, ut):
    return 2.0 / (slope * ut * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def inversion(gmid, slope, ut):
    ceiling = 1.0 / (slope * ut)
    if gmid >= ceiling:
        raise SizingError(f"gm/Id of {gmid:.3f} /V is at or above 1/(n UT) = {ceiling:.3f} /V "
                          f"(n = {slope:g}), so the slope factor is too high for this device")
    root = 2.0 / (slope * ut * gmid) - 1.0
    return (root * root - 1.0) / 4.0


# Targets

class Targets:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise SizingError(f"no targets file {self.path}") from None
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{self.path}: {error}") from None

    def __call__(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise SizingError(f"{self.path}: missing target {key}")
            node = node[part]
        if isinstance(node, bool) or not isinstance(node, (int, float, str, list)):
            raise SizingError(f"{self.path}: target {key} has no usable value")
        return node

    def finger(self, group):
        # A group may narrow the widest finger of [grid], for its layout or gate resistance
        node = self.data.get(group, {})
        if isinstance(node, dict) and "finger_w_max_um" in node:
            return self.number(f"{group}.finger_w_max_um")
        return self.number("grid.finger_w_max_um")

    def number(self, key):
        value = self(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{self.path}: target {key} must be a number, not {value!r}")
        return float(value)


# Device tables

def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing table {path}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise SizingError(f"{path}: no header and no data")
    header = next(csv.reader([lines[0][1]]))
    missing = [name for name in columns if name not in header]
    if missing:
        raise SizingError(f"{path}: missing column {', '.join(missing)}")
    rows = []
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise SizingError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    if not rows:
        raise SizingError(f"{path}: header but no data")
    return rows


def to_number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SizingError(f"{path}:{number}: {name} is not finite: {text!r}")
    return value


class Sweep:
    """One length of one table, cut to the part above the gm/Id peak."""

    def __init__(self, path, length, rows):
        self.path, self.length = path, length
        vgs = [row["vgs_v"] for row in rows]
        for first, second in zip(vgs, vgs[1:]):
            if second <= first:
                kind = "duplicated" if second == first else "unsorted"
                raise SizingError(f"{path}: {kind} sweep at L {length:g} um, Vgs {first:g} then {second:g} V")
        for row in rows:
            for name in LOGARITHMIC:
                if row[name] <= 0:
                    raise SizingError(f"{path}: {name} is not positive at L {length:g} um, Vgs {row['vgs_v']:g} V")
        gmid = [row["gm_s_per_um"] / row["id_a_per_um"] for row in rows]
        peak = max(range(len(rows)), key=lambda index: gmid[index])
        self.peak_gmid = gmid[peak]
        self.rows = rows[peak:]
        if len(self.rows) < 2:
            raise SizingError(f"{path}: fewer than two points above the gm/Id peak at L {length:g} um")
        for first, second in zip(self.rows, self.rows[1:]):
            if second["id_a_per_um"] <= first["id_a_per_um"]:
                raise SizingError(f"{path}: Id does not rise with Vgs at L {length:g} um, Vgs {second['vgs_v']:g} V")
            if second["gm_s_per_um"] / second["id_a_per_um"] >= first["gm_s_per_um"] / first["id_a_per_um"]:
                raise SizingError(f"{path}: gm/Id does not fall with Vgs at L {length:g} um, "
                                  f"Vgs {second['vgs_v']:g} V")
        self.vgs = [row["vgs_v"] for row in self.rows]

    def at(self, vgs):
        if not self.vgs[0] - 1e-12 <= vgs <= self.vgs[-1] + 1e-12:
            raise SizingError(f"{self.path}: Vgs {vgs:.4f} V is outside the table at L {self.length:g} um "
                              f"({self.vgs[0]:g} to {self.vgs[-1]:g} V above the gm/Id peak)")
        index = min(max(bisect.bisect_right(self.vgs, vgs) - 1, 0), len(self.vgs) - 2)
        low, high = self.rows[index], self.rows[index + 1]
        share = (vgs - low["vgs_v"]) / (high["vgs_v"] - low["vgs_v"])
        point = {"vgs_v": vgs, "l_um": self.length}
        # Currents and conductances go in log, exact in weak inversion, so gm/Id stays monotonic between points
        for name in LINEAR:
            if name in LOGARITHMIC:
                point[name] = math.exp(math.log(low[name]) + share * (math.log(high[name]) - math.log(low[name])))
            else:
                point[name] = low[name] + share * (high[name] - low[name])
        point["gmid"] = point["gm_s_per_um"] / point["id_a_per_um"]
        return point

    def solve(self, name, target, what):
        # Find the Vgs where a rising (id) or falling (gmid) quantity meets its target, never past the ends
        values = [self.at(vgs)[name] for vgs in self.vgs]
        low, high = min(values), max(values)
        if not low <= target <= high:
            raise SizingError(f"{self.path}: {what} needs {name} = {target:.5g}, outside the table at "
                              f"L {self.length:g} um ({low:.5g} to {high:.5g}); no extrapolation")
        rising = values[-1] > values[0]
        for index in range(len(values) - 1):
            first, second = values[index], values[index + 1]
            if min(first, second) <= target <= max(first, second):
                left, right = self.vgs[index], self.vgs[index + 1]
                for _ in range(60):
                    middle = 0.5 * (left + right)
                    above = self.at(middle)[name] > target
                    if above == rising:
                        right = middle
                    else:
                        left = middle
                return self.at(0.5 * (left + right))
        raise SizingError(f"{self.path}: {what}: no crossing of {name} = {target:.5g}")


class Table:
    def __init__(self, path):
        self.path = Path(path)
        by_length = {}
        temps = set()
        for number, row in read_csv(self.path, TABLE_COLUMNS):
            values = {name: to_number(self.path, number, name, row[name]) for name in TABLE_COLUMNS}
            temps.add(values["temp_c"])
            by_length.setdefault(values["l_um"], []).append(values)
        if len(temps) != 1:
            raise SizingError(f"{self.path}: more than one temperature in one table")
        self.temp_c = temps.pop()
        self.sweeps = {length: Sweep(self.path, length, rows) for length, rows in by_length.items()}

    def sweep(self, length):
        for known, sweep in self.sweeps.items():
            if math.isclose(known, length, abs_tol=1e-6):
                return sweep
        lengths = ", ".join(f"{known:g}" for known in sorted(self.sweeps))
        raise SizingError(f"{self.path}: L {length:g} um is not in the table (lengths {lengths} um)")


class Passives:
    def __init__(self, path):
        self.path = Path(path)
        self.rows = {}
        for number, row in read_csv(self.path, PASSIVE_COLUMNS):
            values = {name: row[name] for name in ("corner", "own", "res", "cap")}
            for name in PASSIVE_COLUMNS[4:]:
                values[name] = to_number(self.path, number, name, row[name])
            key = (values["corner"], values["res"])
            if key in self.rows:
                raise SizingError(f"{self.path}:{number}: duplicated row for corner {key[0]}, res {key[1]}")
            self.rows[key] = values

    def own(self, corner):
        found = [row for (name, _), row in self.rows.items() if name == corner and row["own"] == "yes"]
        if len(found) != 1:
            raise SizingError(f"{self.path}: corner {corner} needs exactly one row with own = yes")
        return found[0]

    def res(self, corner, res):
        if (corner, res) not in self.rows:
            raise SizingError(f"{self.path}: no row for corner {corner}, res {res}")
        return self.rows[(corner, res)]


def load_tables(folder, corners):
    folder = Path(folder)
    tables = {(device, corner): Table(folder / f"{device}.{corner}.csv")
              for device in (NMOS, PMOS) for corner in corners}
    return tables, Passives(folder / "passives.csv")


# Rounding

def to_grid(value, grid, mode):
    # A thousandth of a step is forgiven, so a size that lands on the grid is not pushed past it
    steps = value / grid
    if mode == "up":
        steps = math.ceil(steps - 1e-3)
    elif mode == "down":
        steps = math.floor(steps + 1e-3)
    else:
        steps = math.floor(steps + 0.5)
    return max(steps, 1) * grid


def fingers(width, grid, widest, mode):
    width = to_grid(width, grid, mode)
    count = max(1, math.ceil(width / widest - 1e-6))
    finger = to_grid(width / count, grid, mode)
    # On a coarse finger grid one finger fewer can come nearer the width
    if mode == "nearest" and count > 1:
        fewer = to_grid(width / (count - 1), grid, mode)
        if fewer <= widest + 1e-9 and abs(fewer * (count - 1) - width) < abs(finger * count - width):
            return count - 1, fewer
    return count, finger


# Results

@dataclass
class Line:
    name: str
    value: float
    unit: str
    corner: str
    equation: str


@dataclass
class Device:
    cell: str
    name: str
    kind: str
    l_um: float
    fingers: int
    finger_um: float
    current: float = 0.0

    @property
    def w_um(self):
        return round(self.fingers * self.finger_um, 6)


@dataclass
class Result:
    lines: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    passives: dict = field(default_factory=dict)

    def add(self, name, value, unit, corner, equation):
        self.lines.append(Line(name, value, unit, corner, equation))

    def value(self, name, corner="all"):
        found = [line.value for line in self.lines if line.name == name and line.corner == corner]
        if len(found) != 1:
            raise KeyError(f"{len(found)} lines named {name} at {corner}")
        return found[0]

    def corner_of(self, name):
        found = [line.corner for line in self.lines if line.name == name]
        if len(found) != 1:
            raise KeyError(f"{len(found)} lines named {name}")
        return found[0]


def worst(values, pick):
    # values maps corner to figure; ties go to the first corner listed in the targets
    chosen = None
    for corner, value in values.items():
        if chosen is None or (value > values[chosen] if pick == "max" else value < values[chosen]):
            chosen = corner
    return chosen


# Sizing

def size(targets, tables, passives):
    result = Result()
    corners = list(targets("corners.names"))
    typical, slow = targets("corners.typical"), targets("corners.slow")
    for name in (typical, slow):
        if name not in corners:
            raise SizingError(f"{targets.path}: corner {name} is not in corners.names")
    slope = {NMOS: targets.number("model.slope_nmos"), PMOS: targets.number("model.slope_pmos")}
    grid = targets.number("grid.size_um")
    # Fingers may take a coarser step than the passives, so that a width lands on whole fingers
    finger_grid = targets.number("grid.finger_um") if "finger_um" in targets.data.get("grid", {}) else grid
    widest = targets.number("grid.finger_w_max_um")
    ut = {corner: thermal_voltage(tables[(NMOS, corner)].temp_c) for corner in corners}
    for corner in corners:
        if tables[(PMOS, corner)].temp_c != tables[(NMOS, corner)].temp_c:
            raise SizingError(f"the nmos and pmos tables of corner {corner} differ in temperature")

    i0 = targets.number("currents.i0_ua") * 1e-6
    i1 = targets.number("currents.i1_ua") * 1e-6
    ibias = targets.number("currents.ibias_ua") * 1e-6
    isource = targets.number("currents.source_bias_ua") * 1e-6
    result.add("I0 tail", i0 * 1e6, "uA", "all", "target")
    result.add("I1 output stage", i1 * 1e6, "uA", "all", "eq. 1.15")

    def ratio(big, small, what):
        value = big / small
        if abs(value - round(value)) > 1e-6 or round(value) < 1:
            raise SizingError(f"{what}: current ratio {value:g} is not a whole number of fingers")
        return int(round(value))

    tail_ratio = ratio(i0, ibias, "M7 against xp1")
    source_ratio = ratio(i1, isource, "M6 against xp2")
    tree_ratio = ratio(isource, ibias, "xn2 against xn1")

    # Pair from its inversion coefficient at the typical corner
    pair_l = targets.number("pair.l_um")
    pair_ic = targets.number("pair.ic")
    pair_gmid = gm_over_id(pair_ic, slope[PMOS], ut[typical])
    point = tables[(PMOS, typical)].sweep(pair_l).solve("gmid", pair_gmid, "pair M1/M2 at its IC target")
    count, finger = fingers((i0 / 2) / point["id_a_per_um"], finger_grid, targets.finger("pair"), "nearest")
    for name in ("xm1", "xm2"):
        result.devices[name] = Device("pga_amp", name, PMOS, pair_l, count, finger, i0 / 2)
    result.add("pair gm/Id target", pair_gmid, "/V", typical, "EKV, IC target")

    # Mirror so that its IC is at least its target at every corner
    mirror_l = targets.number("mirror.l_um")
    mirror_ic = targets.number("mirror.ic_min")
    widths = {}
    for corner in corners:
        gmid = gm_over_id(mirror_ic, slope[NMOS], ut[corner])
        point = tables[(NMOS, corner)].sweep(mirror_l).solve("gmid", gmid, f"mirror M3/M4 at IC {mirror_ic:g}")
        widths[corner] = (i0 / 2) / point["id_a_per_um"]
        result.add("mirror W for IC target", widths[corner], "um", corner, "eq. 1.24, EKV")
    decider = worst(widths, "min")
    result.add("mirror W decided", widths[decider], "um", decider, "smallest W over corners")
    count, finger = fingers(widths[decider], finger_grid, targets.finger("mirror"), "down")
    for name in ("xm3", "xm4"):
        result.devices[name] = Device("pga_amp", name, NMOS, mirror_l, count, finger, i0 / 2)

    # M5 with the Vgs of M3 at I0/2, at the typical corner
    m3 = result.devices["xm3"]
    m5_l = targets.number("m5.l_um")
    vgs3 = tables[(NMOS, typical)].sweep(mirror_l).solve("id_a_per_um", (i0 / 2) / m3.w_um, "M3 at I0/2")["vgs_v"]
    point = tables[(NMOS, typical)].sweep(m5_l).at(vgs3)
    # Move M5 from the tables' drain voltage to its own at mid-rail, by its gds
    density = point["id_a_per_um"] + point["gds_s_per_um"] * (targets.number("m5.vds_v") - targets.number("model.table_vds_v"))
    count, finger = fingers(i1 / density, finger_grid, targets.finger("m5"), "nearest")
    result.devices["xm5"] = Device("pga_amp", "xm5", NMOS, m5_l, count, finger, i1)
    result.add("M3 Vgs at I0/2", vgs3, "V", typical, "eq. 1.16")

    # Tail and output source from their saturation voltage at the slow corner, 2/(gm/Id)
    tail_l = targets.number("tail.l_um")
    for name, current, group, diode, diode_current, diode_ratio in (
            ("xm7", i0, "tail", "xp1", ibias, tail_ratio),
            ("xm6", i1, "source", "xp2", isource, source_ratio)):
        vdsat = targets.number(f"{group}.vdsat_v")
        point = tables[(PMOS, slow)].sweep(tail_l).solve("gmid", 2.0 / vdsat, f"{name} at Vdsat {vdsat:g} V")
        width = current / point["id_a_per_um"]
        count, finger = fingers(width / diode_ratio, finger_grid, targets.finger(group), "up")
        trimmed = to_grid(finger * (1 + targets.number(f"{group}.diode_trim_pct") / 100), grid, "nearest")
        result.devices[diode] = Device("pga_bias", diode, PMOS, tail_l, count, trimmed, diode_current)
        result.devices[name] = Device("pga_amp", name, PMOS, tail_l, count * diode_ratio, finger, current)

    # Reference tree from its inversion coefficient at the typical corner
    bias_l = targets.number("bias.nmos_l_um")
    gmid = gm_over_id(targets.number("bias.nmos_ic"), slope[NMOS], ut[typical])
    point = tables[(NMOS, typical)].sweep(bias_l).solve("gmid", gmid, "reference tree at its IC target")
    count, finger = fingers(ibias / point["id_a_per_um"], finger_grid, widest, "nearest")
    for name, scale, current in (("xn0c", 1, ibias), ("xn0", 1, ibias), ("xn1", 1, ibias), ("xn1c", 1, ibias),
                                 ("xn2", tree_ratio, isource), ("xn2c", tree_ratio, isource)):
        result.devices[name] = Device("pga_bias", name, NMOS, bias_l, count * scale, finger, current)

    # Dummies at the ends of the tree row, one unit each
    for name in ("xnd0", "xnd1"):
        result.devices[name] = Device("pga_bias", name, NMOS, bias_l, count, finger)

    # Clamps keep their fixed sizes
    for cell, name, kind, side in (("pga_amp", "xm8", NMOS, "nmos"), ("pga_amp", "xm9", NMOS, "nmos"),
                                   ("pga_bias", "xn8", NMOS, "nmos"), ("pga_bias", "xn9", NMOS, "nmos"),
                                   ("pga_bias", "xp8", PMOS, "pmos"), ("pga_bias", "xp9", PMOS, "pmos")):
        width = targets.number(f"clamp.{side}_w_um")
        count, finger = fingers(width, finger_grid, widest, "nearest")
        result.devices[name] = Device(cell, name, kind, targets.number(f"clamp.{side}_l_um"), count, finger)

    # Anti-saturation clamp, fed by one finger of xm6 into a diode at a higher current density than xm5
    unit = result.devices["xm6"]
    result.devices["xm10"] = Device("pga_amp", "xm10", PMOS, unit.l_um, 1, unit.finger_um, i1 / unit.fingers)
    m5 = result.devices["xm5"]
    density = targets.number("antisat.density_ratio")
    count, finger = fingers(m5.w_um * (isource / i1) / density, grid, widest, "nearest")
    result.devices["xm11"] = Device("pga_amp", "xm11", NMOS, m5.l_um, count, finger, isource)
    count, finger = fingers(targets.number("antisat.clamp_w_um"), finger_grid, targets.finger("antisat"), "nearest")
    result.devices["xm12"] = Device("pga_amp", "xm12", NMOS, targets.number("antisat.clamp_l_um"), count, finger)

    for name in ("xm1", "xm3", "xm5", "xm6", "xm7", "xp1", "xp2", "xn1", "xn2"):
        device = result.devices[name]
        result.add(f"{name} W", device.w_um, "um", "all", f"L {device.l_um:g} um, ng {device.fingers}")

    # Operating points at every corner
    def op(name, corner):
        device = result.devices[name]
        density = device.current / device.w_um
        point = tables[(device.kind, corner)].sweep(device.l_um).solve("id_a_per_um", density, f"{name} at {corner}")
        scaled = {key: point[key] * device.w_um for key in LINEAR}
        scaled.update(vgs_v=point["vgs_v"], gmid=point["gmid"], vth_v=point["vth_v"], vdsat_v=point["vdsat_v"])
        return scaled

    load = {key: targets.number(f"load.{key}") for key in
            ("cl_pf", "ladder_pf", "ladder_kohm", "wire_out_pf", "wire_n2_pf", "wire_n1_pf")}
    sigma = targets.number("compensation.sigma")
    figures = {}
    for corner in corners:
        m1, m3, m5, m6, m7 = (op(name, corner) for name in ("xm1", "xm3", "xm5", "xm6", "xm7"))
        cpara = passives.own(corner)["cpara"]
        gm1, gm3, gm5 = m1["gm_s_per_um"], m3["gm_s_per_um"], m5["gm_s_per_um"]
        r1 = 1.0 / (m1["gds_s_per_um"] + m3["gds_s_per_um"])
        r2 = 1.0 / (m5["gds_s_per_um"] + m6["gds_s_per_um"] + 1.0 / (load["ladder_kohm"] * 1e3))
        c1 = (m1["cdd_f_per_um"] + m3["cdd_f_per_um"] + m5["cgg_f_per_um"] - m5["cgd_f_per_um"]
              + load["wire_n2_pf"] * 1e-12 * cpara)
        c2_own = m5["cdd_f_per_um"] + m6["cdd_f_per_um"] + (load["ladder_pf"] + load["wire_out_pf"] * cpara) * 1e-12
        c2 = load["cl_pf"] * 1e-12 + c2_own
        series = c1 * c2 / (c1 + c2)
        cc = (sigma * gm1 / (2 * gm5) * (c1 + c2)
              * (1 + math.sqrt(1 + 4 * gm5 * series / (sigma * gm1 * (c1 + c2)))))
        # Diode-connected M3 sees its gate and drain on one node, so its gate-drain term drops out
        c_mirror = (m3["cgg_f_per_um"] - m3["cgd_f_per_um"]) + (m3["cdd_f_per_um"] - m3["cgd_f_per_um"]) \
            + m3["cgg_f_per_um"] + m1["cdd_f_per_um"] + load["wire_n1_pf"] * 1e-12 * cpara
        figures[corner] = dict(m1=m1, m3=m3, m5=m5, m6=m6, m7=m7, gm1=gm1, gm3=gm3, gm5=gm5, r1=r1, r2=r2,
                               c1=c1, c2_own=c2_own, c2=c2, series=series, cc=cc, c_mirror=c_mirror)

    # Cc as a square cap_cmim, the corner that needs the largest side decides
    sides = {}
    for corner in corners:
        row = passives.own(corner)
        area, perimeter = row["cmim_f_per_um2"], row["cmim_f_per_um"]
        need = figures[corner]["cc"]
        sides[corner] = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * need)) / (2 * area)
        result.add("Cc required", need * 1e12, "pF", corner, "eq. 1.37")
    decider = worst(sides, "max")
    side = to_grid(sides[decider], grid, "up")
    result.passives["xcc"] = ("pga_amp", side, side)
    result.add("Cc side", side, "um", decider, "cap_cmim, largest over corners")

    # Rc from 1/gm5 against rppd at bcs, the corner that needs the longest rppd decides
    rc_w = targets.number("rc.w_um")
    lengths = {}
    for corner in corners:
        row = passives.res(corner, "bcs")
        if not math.isclose(row["rc_w_um"], rc_w, abs_tol=1e-6):
            raise SizingError(f"{passives.path}: rppd was tabulated at w {row['rc_w_um']:g} um, "
                              f"the target is {rc_w:g} um; regenerate the tables")
        inverse = 1.0 / figures[corner]["gm5"]
        lengths[corner] = (inverse - row["r_end_ohm"]) / row["r_per_um_ohm"]
        result.add("1/gm5", inverse, "ohm", corner, "eq. 1.33, Rc >= 1/Gm2")
    decider = worst(lengths, "max")
    rc_l = to_grid(lengths[decider], grid, "up")
    result.passives["xrc"] = ("pga_amp", rc_w, rc_l)
    result.add("Rc length", rc_l, "um", decider, "rppd at bcs, longest over corners")

    # Figures at every corner
    for corner in corners:
        f = figures[corner]
        row = passives.own(corner)
        cc = row["cmim_f_per_um2"] * side * side + 4 * row["cmim_f_per_um"] * side
        rc = row["r_per_um_ohm"] * rc_l + row["r_end_ohm"]
        gbw = f["gm1"] / (2 * math.pi * cc)
        w2 = f["gm5"] / (f["c1"] + f["c2"]) / (1 + f["series"] / cc)
        series3 = 1.0 / (1 / f["c1"] + 1 / f["c2"] + 1 / cc)
        w3 = 1.0 / (rc * series3)
        mirror = f["gm3"] / (2 * math.pi * f["c_mirror"])
        a1 = f["gm1"] * f["r1"]
        a2 = f["gm5"] * f["r2"]
        ratio_f = f["gm3"] / f["gm1"]
        kt = BOLTZMANN * (tables[(NMOS, corner)].temp_c + KELVIN)
        noise = math.sqrt(16.0 / 3.0 * kt / f["gm1"] * (1 + ratio_f))
        ic1 = inversion(f["m1"]["gmid"], slope[PMOS], ut[corner])
        ic3 = inversion(f["m3"]["gmid"], slope[NMOS], ut[corner])
        vgs5 = f["m5"]["vgs_v"]

        result.add("pair IC", ic1, "-", corner, "EKV")
        result.add("pair gm/Id", f["m1"]["gmid"], "/V", corner, "table")
        result.add("mirror IC", ic3, "-", corner, "EKV")
        result.add("mirror gm/Id", f["m3"]["gmid"], "/V", corner, "table")
        result.add("M5 Vgs - M3 Vgs", (vgs5 - f["m3"]["vgs_v"]) * 1e3, "mV", corner, "eq. 1.16")
        result.add("tail Vdsat 2/(gm/Id)", 2 / f["m7"]["gmid"], "V", corner, "table")
        result.add("tail Vdsat of the model", f["m7"]["vdsat_v"], "V", corner, "table")
        result.add("M6 Vdsat 2/(gm/Id)", 2 / f["m6"]["gmid"], "V", corner, "table")
        result.add("pair |Vgs|", f["m1"]["vgs_v"], "V", corner, "table")
        result.add("pair Cgg at fb", f["m1"]["cgg_f_per_um"] * 1e12, "pF", corner, "table")
        result.add("gm1", f["gm1"] * 1e6, "uS", corner, "eq. 1.27")
        result.add("gm3", f["gm3"] * 1e6, "uS", corner, "table")
        result.add("gm5", f["gm5"] * 1e6, "uS", corner, "eq. 1.27")
        result.add("F = gm3/gm1", ratio_f, "-", corner, "eq. 1.78")
        result.add("gds1 + gds3", 1e6 / f["r1"], "uS", corner, "eq. 1.28")
        result.add("gds5 + gds6 + 1/Rt", 1e6 / f["r2"], "uS", corner, "eq. 1.28")
        result.add("first-stage gain", 20 * math.log10(a1), "dB", corner, "eq. 1.31")
        result.add("second-stage gain with ladder", 20 * math.log10(a2), "dB", corner, "eq. 1.31")
        result.add("A0 with ladder", 20 * math.log10(a1 * a2), "dB", corner, "eq. 1.31")
        result.add("C1", f["c1"] * 1e12, "pF", corner, "eq. 1.29")
        result.add("C2'", f["c2_own"] * 1e12, "pF", corner, "eq. 1.30")
        result.add("C2", f["c2"] * 1e12, "pF", corner, "eq. 1.30")
        result.add("Cgd5 beside Cc", f["m5"]["cgd_f_per_um"] * 1e12, "pF", corner, "table")
        result.add("Cc", cc * 1e12, "pF", corner, "cap_cmim")
        result.add("GBW", gbw / 1e6, "MHz", corner, "eq. 1.34, 1.35")
        result.add("f2", w2 / (2 * math.pi) / 1e6, "MHz", corner, "eq. 1.33")
        result.add("f2/GBW", w2 / (2 * math.pi) / gbw, "-", corner, "eq. 1.36")
        result.add("f3/GBW", w3 / (2 * math.pi) / gbw, "-", corner, "eq. 1.33")
        result.add("C mirror node", f["c_mirror"] * 1e12, "pF", corner, "table")
        result.add("mirror pole/GBW", mirror / gbw, "-", corner, "gm3/C_mirror")
        result.add("Rc", rc, "ohm", corner, "rppd")
        result.add("Rc gm5", rc * f["gm5"], "-", corner, "eq. 1.33, above 1 keeps the zero in the LHP")
        result.add("slew rate", i0 / cc / 1e6, "V/us", corner, "eq. 1.53")
        result.add("thermal noise", noise * 1e9, "nV/rtHz", corner, "eq. 1.81")

    # Offset at the typical corner, where the mismatch models are drawn
    f = figures[typical]
    m1, m3 = result.devices["xm1"], result.devices["xm3"]
    overdrive = 2 * (i0 / 2) / f["gm1"]
    ratio_f = f["gm3"] / f["gm1"]
    # The kit gives per-device sigmas, a pair's difference is sqrt(2) larger
    cvt_p = math.sqrt(2) * targets.number("matching.avt_pmos_mv_um") * 1e-3
    cvt_n = math.sqrt(2) * targets.number("matching.avt_nmos_mv_um") * 1e-3
    cbeta_p = math.sqrt(2) * targets.number("matching.abeta_pmos_pct_um") * 1e-2
    cbeta_n = math.sqrt(2) * targets.number("matching.abeta_nmos_pct_um") * 1e-2
    term_a = overdrive ** 2 / 4 * cbeta_p ** 2 + cvt_p ** 2
    term_b = overdrive ** 2 / 4 * cbeta_n ** 2 + ratio_f ** 2 * cvt_n ** 2
    offset = math.sqrt(term_a / (m1.w_um * m1.l_um) + term_b / (m3.w_um * m3.l_um))
    result.add("offset sigma", offset * 1e3, "mV", typical, "eq. 1.89")
    supply = i0 + i1 + ibias + isource
    result.add("supply current of amp and bias", supply * 1e6, "uA", "all", "eq. 1.97")
    return result


def spice_lines(result):
    lines = []
    for device in result.devices.values():
        lines.append(f"{device.cell} {device.name} w={device.w_um:g}u l={device.l_um:g}u ng={device.fingers}")
    for name, (cell, width, length) in result.passives.items():
        lines.append(f"{cell} {name} w={width:g}u l={length:g}u")
    return lines


def table_lines(result):
    lines = [f"{'quantity':<32} {'value':>11} {'unit':<8} {'corner':<6} equation"]
    for line in result.lines:
        lines.append(f"{line.name:<32} {line.value:>11.4g} {line.unit:<8} {line.corner:<6} {line.equation}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="size pga_amp and pga_bias from the device tables")
    parser.add_argument("--targets", default=ROOT / "sizing" / "targets.toml")
    parser.add_argument("--tables", default=ROOT / "sizing" / "tables")
    parser.add_argument("--spice", action="store_true", help="print the sizes as instance lines")
    args = parser.parse_args(argv)
    try:
        targets = Targets(args.targets)
        tables, passives = load_tables(args.tables, targets("corners.names"))
        result = size(targets, tables, passives)
    except SizingError as error:
        print(f"size_amp: {error}", file=sys.stderr)
        return 1
    print("\n".join(spice_lines(result) if args.spice else table_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
