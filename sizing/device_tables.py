#!/usr/bin/env python3
# Device tables from the kit's models

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "apatite_gain.limits.toml"
TARGETS = ROOT / "sizing" / "targets.toml"
RUN = ROOT / "build" / "sizing"
TABLES = ROOT / "sizing" / "tables"
COMMAND = "make device-tables (sizing/device_tables.py)"

DEVICES = {
    "sg13_hv_nmos": {"sign": 1, "lengths": [0.45, 0.6, 1, 2, 3, 4, 6]},
    "sg13_hv_pmos": {"sign": -1, "lengths": [0.4, 0.6, 1, 2, 3, 4, 6]},
}
WIDTH_UM = 10.0
FINGERS = 2
VDS = 1.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 2.0, 0.01
CHECK_L_UM, CHECK_VGS = 1.0, 0.9

# Operating-point values of the PSP instance, in the order they are saved
PARAMS = ["ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss"]

COLUMNS = ["l_um", "vgs_v", "temp_c", "id_a_per_um", "gm_s_per_um", "gds_s_per_um",
           "cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um", "cdd_f_per_um", "cdb_f_per_um",
           "vth_v", "vdsat_v"]

PASSIVE_COLUMNS = ["corner", "own", "res", "cap", "temp_c", "rc_w_um", "r_per_um_ohm", "r_end_ohm",
                   "rsh_ohm", "rsh_file_ohm", "cmim_f_per_um2", "cmim_f_per_um", "cpara"]


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("device_tables: PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOShv.lib").is_file():
        sys.exit(f"device_tables: no cornerMOShv.lib in {models}")
    return Path(pdk), models


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    found = []
    for corner in limits["corner"]:
        found.append({
            "name": corner["name"],
            "process": corner["process"],
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
        })
    if [c["name"] for c in found] != ["tt", "slow", "fast"]:
        sys.exit(f"device_tables: expected corners tt, slow, fast in {LIMITS}, found {[c['name'] for c in found]}")
    return found


def run_deck(folder, name, text, pdk):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        sys.exit(f"device_tables: ngspice failed on {deck}, see {folder / (name + '.log')}")
    return result.stdout


def instance(index, device):
    return f"@n.x{index}.n{device}"


def sweep_deck(device, corner, models):
    sign = DEVICES[device]["sign"]
    lengths = DEVICES[device]["lengths"]
    lines = [f"* {device} gate sweep, {corner['name']}",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
             f".temp {corner['temp']:g}",
             f"vd d 0 {sign * VDS:g}",
             "vg g 0 0"]
    for index, length in enumerate(lengths, 1):
        lines.append(f"x{index} d g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
    saves = [f"{instance(index, device)}[{param}]"
             for index in range(1, len(lengths) + 1) for param in PARAMS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg {sign * VGS_START:g} {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, count):
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            sys.exit(f"device_tables: {path} has a row of {len(fields)} fields, expected {count + 1}")
        rows.append([float(field) for field in fields])
    return rows


def table_rows(device, corner, raw):
    sign = DEVICES[device]["sign"]
    lengths = DEVICES[device]["lengths"]
    per = len(PARAMS)
    rows = []
    for index, length in enumerate(lengths):
        for point in raw:
            vg = point[0]
            values = dict(zip(PARAMS, point[1 + index * per:1 + (index + 1) * per]))
            rows.append(table_row(length, sign * vg, corner["temp"], values))
    return rows


def table_row(length, vgs, temp, values):
    # Totals include the overlap capacitances, which PSP reports apart from the intrinsic ones
    return {
        "l_um": length,
        "vgs_v": round(vgs, 6),
        "temp_c": temp,
        "id_a_per_um": values["ids"] / WIDTH_UM,
        "gm_s_per_um": values["gm"] / WIDTH_UM,
        "gds_s_per_um": values["gds"] / WIDTH_UM,
        "cgg_f_per_um": (values["cgg"] + values["cgsol"] + values["cgdol"]) / WIDTH_UM,
        "cgs_f_per_um": (values["cgs"] + values["cgsol"]) / WIDTH_UM,
        "cgd_f_per_um": (values["cgd"] + values["cgdol"]) / WIDTH_UM,
        "cdd_f_per_um": (values["cdd"] + values["cgdol"] + values["cjd"]) / WIDTH_UM,
        "cdb_f_per_um": values["cjd"] / WIDTH_UM,
        "vth_v": abs(values["vth"]),
        "vdsat_v": abs(values["vdss"]),
    }


def write_table(path, header, columns, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {COMMAND}, do not edit\n")
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else f"{row[name]:.6g}"
                             for name in columns])


def check_deck(device, corner, models):
    sign = DEVICES[device]["sign"]
    probe = instance(1, device)
    names = " ".join(f"{probe}[{param}]" for param in PARAMS)
    return "\n".join([
        f"* {device} operating point and ac check, {corner['name']}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        f"vd d 0 dc {sign * VDS:g} ac 0",
        f"vg g 0 dc {sign * CHECK_VGS:g} ac 1",
        f"x1 d g 0 0 {device} w={WIDTH_UM:g}u l={CHECK_L_UM:g}u ng={FINGERS}",
        ".control", "set num_threads=1",
        "op",
        f"print {names}",
        "ac lin 1 1e6 1e6",
        "print imag(i(vg))/(2*pi*1e6)",
        "alter vg ac=0", "alter vd ac=1",
        "ac lin 1 1e6 1e6",
        "print imag(i(vd))/(2*pi*1e6)",
        ".endc", ".end", ""])


def parse_prints(text):
    values = []
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            values.append((match.group(1), float(match.group(2))))
    return values


def check_table(device, corner, rows, folder, models, pdk):
    # Compare one plain op with the sweep row at the same bias, then the capacitances with ac currents
    text = run_deck(folder, f"check_{device}", check_deck(device, corner, models), pdk)
    printed = parse_prints(text)
    if len(printed) != len(PARAMS) + 2:
        sys.exit(f"device_tables: check of {device} at {corner['name']} printed {len(printed)} values, "
                 f"expected {len(PARAMS) + 2}")
    values = {name.split("[")[-1].rstrip("]"): value for name, value in printed[:len(PARAMS)]}
    cgg_ac = -printed[len(PARAMS)][1] / WIDTH_UM
    cdd_ac = -printed[len(PARAMS) + 1][1] / WIDTH_UM
    plain = table_row(CHECK_L_UM, CHECK_VGS, corner["temp"], values)
    swept = [row for row in rows
             if row["l_um"] == CHECK_L_UM and abs(row["vgs_v"] - CHECK_VGS) < 1e-6]
    if len(swept) != 1:
        sys.exit(f"device_tables: no sweep row at L {CHECK_L_UM} um, Vgs {CHECK_VGS} V for {device}")
    for name in COLUMNS[3:]:
        if not math.isclose(plain[name], swept[0][name], rel_tol=1e-3, abs_tol=1e-21):
            sys.exit(f"device_tables: {device} {corner['name']} {name}: op {plain[name]:.5g}, "
                     f"sweep {swept[0][name]:.5g}")
    # cgg leaves out the gate-bulk overlap, which is about 2 % of the total here
    for name, ac in (("cgg_f_per_um", cgg_ac), ("cdd_f_per_um", cdd_ac)):
        if not math.isclose(plain[name], ac, rel_tol=0.04):
            sys.exit(f"device_tables: {device} {corner['name']} {name}: op {plain[name]:.4g}, ac {ac:.4g}")
    print(f"device_tables: {device} {corner['name']}: op matches the sweep at L {CHECK_L_UM:g} um, "
          f"Vgs {CHECK_VGS:g} V; Cgg {plain['cgg_f_per_um'] * 1e15:.3f} fF/um (ac {cgg_ac * 1e15:.3f}), "
          f"Cdd {plain['cdd_f_per_um'] * 1e15:.3f} fF/um (ac {cdd_ac * 1e15:.3f})")


def file_sheet_resistance(models, res):
    text = (models / "cornerRES.lib").read_text()
    match = re.search(rf"\.LIB res_{res}\s*\n(.*?)\.ENDL", text, re.S | re.I)
    value = match and re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", match.group(1))
    if not value:
        sys.exit(f"device_tables: no rsh_rppd for res_{res} in cornerRES.lib")
    return float(value.group(1))


def passive_deck(res, cap, temp, width, models):
    return "\n".join([
        f"* passives, res {res}, cap {cap}, {temp:g} C",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp:g}",
        "v1 r1 0 dc 0.1",
        f"x1 r1 0 0 rppd w={width:g}u l=5u",
        "v2 r2 0 dc 0.1",
        f"x2 r2 0 0 rppd w={width:g}u l=20u",
        "v3 c1 0 dc 0 ac 1",
        "x3 c1 0 cap_cmim w=20u l=20u",
        "v4 c2 0 dc 0 ac 1",
        "x4 c2 0 cap_cmim w=10u l=40u",
        "v5 c3 0 dc 0 ac 1",
        "x5 c3 0 cparasitic c=1p",
        ".control", "set num_threads=1",
        "op",
        "let rshort = -0.1/i(v1)", "let rlong = -0.1/i(v2)",
        "print rshort", "print rlong",
        "ac lin 1 1e6 1e6",
        "let csquare = -imag(i(v3))/(2*pi*1e6)", "let coblong = -imag(i(v4))/(2*pi*1e6)",
        "let cwire = -imag(i(v5))/(2*pi*1e6)",
        "print csquare", "print coblong", "print cwire",
        ".endc", ".end", ""])


def passive_rows(signoff_corners, width, models, pdk):
    # Every res corner at every corner temperature, so the script can take rppd at bcs when hot or cold
    rows = []
    for corner in signoff_corners:
        for res in ("typ", "bcs", "wcs"):
            cap = corner["cap"] if res == corner["res"] else res
            folder = RUN / corner["name"]
            text = run_deck(folder, f"passives_{res}", passive_deck(res, cap, corner["temp"], width, models), pdk)
            printed = [value for _, value in parse_prints(text)]
            if len(printed) != 5:
                sys.exit(f"device_tables: passives at {corner['name']}, res {res} printed {len(printed)} values")
            short, long_, square, oblong, parasitic = printed
            per_um = (long_ - short) / 15.0
            end = short - 5.0 * per_um
            # A 20 x 20 and a 10 x 40 plate share an area of 400 um2, so the perimeter term follows from the difference
            per_perimeter = (oblong - square) / (100.0 - 80.0)
            per_area = (square - 80.0 * per_perimeter) / 400.0
            rsh = per_um * (width + 0.006)
            rows.append({
                "corner": corner["name"], "own": "yes" if res == corner["res"] else "no", "res": res, "cap": cap, "temp_c": corner["temp"],
                "rc_w_um": width, "r_per_um_ohm": per_um, "r_end_ohm": end, "rsh_ohm": rsh,
                "rsh_file_ohm": file_sheet_resistance(models, res),
                "cmim_f_per_um2": per_area, "cmim_f_per_um": per_perimeter, "cpara": parasitic / 1e-12,
            })
    for row in rows:
        if row["temp_c"] == 27 and not math.isclose(row["rsh_ohm"], row["rsh_file_ohm"], rel_tol=0.01):
            sys.exit(f"device_tables: rppd {row['res']} at 27 C gives {row['rsh_ohm']:.1f} ohm/sq, "
                     f"the model file {row['rsh_file_ohm']:.1f}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="device tables of the hv MOS and the passives")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    args = parser.parse_args()
    pdk, models = kit_models()
    if shutil.which("ngspice") is None:
        sys.exit("device_tables: ngspice is not on PATH")
    targets = tomllib.loads(TARGETS.read_text())
    width = float(targets["rc"]["w_um"])
    TABLES.mkdir(parents=True, exist_ok=True)

    signoff_corners = corners()
    for corner in signoff_corners:
        if args.corner and corner["name"] not in args.corner:
            continue
        folder = RUN / corner["name"]
        for device in DEVICES:
            # Sweep every length in one deck
            print(f"device_tables: {device} at {corner['name']} ({corner['process']}, {corner['temp']:g} C)")
            run_deck(folder, device, sweep_deck(device, corner, models), pdk)
            raw = read_wrdata(folder / "sweep.txt", len(DEVICES[device]["lengths"]) * len(PARAMS))
            expected = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
            if len(raw) != expected:
                sys.exit(f"device_tables: {device} sweep has {len(raw)} points, expected {expected}")
            rows = table_rows(device, corner, raw)
            check_table(device, corner, rows, folder, models, pdk)

            # Write the table
            header = (f"{device}, corner {corner['name']} (mos_{corner['process']}, {corner['temp']:g} C), "
                      f"w {WIDTH_UM:g} um in {FINGERS} fingers, |vds| {VDS:g} V, body at source; "
                      f"per um of width, magnitudes for pmos, capacitances include overlap, cdd and cdb include the drain junction")
            path = TABLES / f"{device}.{corner['name']}.csv"
            write_table(path, header, COLUMNS, rows)
            print(f"device_tables: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")

    if not args.corner:
        rows = passive_rows(signoff_corners, width, models, pdk)
        path = TABLES / "passives.csv"
        header = (f"rppd of width {width:g} um (two lengths), cap_cmim (two shapes of equal area) "
                  "and cparasitic, at each res corner and corner temperature")
        write_table(path, header, PASSIVE_COLUMNS, rows)
        print(f"device_tables: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
