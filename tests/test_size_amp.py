# Sizing script tests

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "size_amp"
sys.path.insert(0, str(ROOT / "scripts"))

import size_amp  # noqa: E402

# Hand working on the synthetic tables in tests/cases/size_amp, with n = 1.3 for both devices.
# IC = 2 gives sqrt(1 + 8) = 3, so gm/Id = 1/(2 n UT): 14.870 /V at 27 C, 19.143 at -40 C, 11.803 at 105 C.
# Pair: 14.870 /V sits on the pmos row of 0.1 uA/um, so W1 = 20 uA / 0.1 uA/um = 200 um (20 fingers).
# Mirror at IC 2: 1 uA/um at tt, 2 uA/um at slow, 0.5 uA/um at fast, so W = 20, 10 and 40 um; slow decides, W3 = 10 um.
# M3 at 2 uA/um has Vgs 0.75 V at tt, where the L 1 um nmos carries 6 uA/um, so W5 = 240/6 = 40 um.
# Tail: 2/0.1 V = 20 /V at slow is the 0.1 uA/um row, W7 = 400 um, xp1 a quarter (100 um).
# M6: 2/0.2 V = 10 /V at slow is the 1 uA/um row, W6 = 240 um, xp2 a twelfth (20 um).
# Reference: 14.870 /V at tt is the 1 uA/um row of L 4 um, so the unit is 10 um and xn2 20 um.
# At tt: gm1 = 14.870 * 20 uA = 297.40 uS, gm3 = 12 * 20 uA = 240 uS, gm5 = 5 * 240 uA = 1.2 mS.
# C1 = 1 fF/um * 200 + 1 fF/um * 10 + (10 - 1) fF/um * 40 + 0.43 pF = 1.00 pF.
# C2 = 5 pF + 2.5 fF/um * 40 + 1 fF/um * 240 + 0.2 pF + 0.46 pF = 6.00 pF, series Cs = 0.857 pF.
# Eq. 1.37: 3 * 297.40 / (2 * 1200) * 7 pF = 2.6023 pF, root of 1 + 4 * 1.2 mS * 0.857 pF / (3 * 297.40 uS * 7 pF)
# = sqrt(1.65876) = 1.28793, so Cc = 2.6023 * 2.28793 = 5.9538 pF at tt.
# Slow needs 6.6927 pF at 1.65 fF/um2 and 0.04 fF/um, a side of 63.640 um (tt 62.95, fast 63.58), rounded up to 63.64 um.
# Cc at tt = 1.5 fF/um2 * 63.64^2 + 4 * 0.04 fF/um * 63.64 = 6.0852 pF, GBW = 297.40 uS / (2 pi 6.0852 pF) = 7.7784 MHz.
# Rc: 1/gm5 is 833.3, 694.4 and 1041.7 ohm; bcs gives 90 ohm/um and 10 ohm of ends, so fast needs 11.463 um, rounded 11.47 um.
# Noise at tt: F = 240/297.40 = 0.80699, sqrt(16/3 kT / gm1 * 1.80699) = 11.588 nV/rtHz.
# Offset at tt: 2 Id/gm = 0.13450 V, Cvt = sqrt(2) * 5 mV um, Cbeta = sqrt(2) * 1 % um,
# A = 0.13450^2 / 4 * 2e-4 + 5e-5 = 5.0904e-5, B = 9.045e-7 + 0.65124 * 5e-5 = 3.3466e-5,
# sigma = sqrt(A / 200 + B / 30) = 1.1705 mV.
# Clamp: xm10 is one finger of xm6, and xm11 carries 20 uA at four times the density of xm5,
# 40 um * 20 / 240 / 4 = 0.833 um, 0.83 um on the grid.
KNOWN_SIZES = {"xm1": (200, 1, 20), "xm2": (200, 1, 20), "xm3": (10, 3, 1), "xm4": (10, 3, 1),
               "xm5": (40, 1, 4), "xm7": (400, 1, 40), "xp1": (100, 1, 10), "xm6": (240, 1, 24),
               "xp2": (20, 1, 2), "xn0": (10, 4, 1), "xn0c": (10, 4, 1), "xn1": (10, 4, 1),
               "xn1c": (10, 4, 1), "xn2": (20, 4, 2), "xn2c": (20, 4, 2), "xnd0": (10, 4, 1),
               "xnd1": (10, 4, 1), "xm8": (1, 0.45, 1), "xm9": (1, 0.45, 1), "xn8": (1, 0.45, 1),
               "xn9": (1, 0.45, 1), "xp8": (2, 0.4, 1), "xp9": (2, 0.4, 1),
               "xm10": (10, 1, 1), "xm11": (0.83, 1, 1), "xm12": (10, 1, 2)}
KNOWN_FIGURES = [("gm1", "tt", 297.40), ("gm3", "tt", 240.0), ("gm5", "tt", 1200.0), ("C1", "tt", 1.000),
                 ("C2", "tt", 6.000), ("Cc required", "tt", 5.9538), ("Cc required", "slow", 6.6927),
                 ("Cc", "tt", 6.0852), ("GBW", "tt", 7.7784), ("thermal noise", "tt", 11.588),
                 ("offset sigma", "tt", 1.1705), ("slew rate", "tt", 40e-6 / 6.0852e-12 / 1e6)]


def copy_case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def run(folder, targets=None):
    targets = size_amp.Targets(targets or folder / "targets.toml")
    tables, passives = size_amp.load_tables(folder, targets("corners.names"))
    return size_amp.size(targets, tables, passives)


def edit_table(path, length, factors):
    lines = path.read_text().splitlines()
    header_index = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    header = lines[header_index].split(",")
    for index in range(header_index + 1, len(lines)):
        fields = lines[index].split(",")
        if float(fields[0]) == length:
            for name, factor in factors.items():
                column = header.index(name)
                fields[column] = repr(float(fields[column]) * factor)
            lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def edit_targets(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def miller(gm1, gm5, c1, c2, sigma=3.0):
    series = c1 * c2 / (c1 + c2)
    return sigma * gm1 / (2 * gm5) * (c1 + c2) * (1 + math.sqrt(1 + 4 * gm5 * series / (sigma * gm1 * (c1 + c2))))


def side(capacitance, area, perimeter=4e-17):
    return (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)


# Known answer

def test_known_sizes():
    result = run(CASE)
    print("size_amp: sizes of the synthetic case")
    for name, (width, length, count) in KNOWN_SIZES.items():
        device = result.devices[name]
        assert device.w_um == pytest.approx(width, abs=1e-6), name
        assert device.l_um == pytest.approx(length, abs=1e-6), name
        assert device.fingers == count, name
    assert result.passives["xcc"][1:] == (pytest.approx(63.64), pytest.approx(63.64))
    assert result.passives["xrc"][1:] == (pytest.approx(2.0), pytest.approx(11.47))


def test_known_figures():
    result = run(CASE)
    for name, corner, value in KNOWN_FIGURES:
        assert result.value(name, corner) == pytest.approx(value, rel=2e-4), (name, corner)
    assert result.value("pair IC", "tt") == pytest.approx(2.0, rel=1e-5)


# Factor-of-2 slips

def test_half_tail_current(tmp_path):
    folder = copy_case(tmp_path)
    base = run(folder)
    edit_targets(folder / "targets.toml", "i0_ua = 40", "i0_ua = 20")
    half = run(folder)
    for corner in ("tt", "slow", "fast"):
        assert half.value("gm1", corner) == pytest.approx(base.value("gm1", corner) / 2, rel=1e-6)
    assert half.devices["xm1"].w_um == pytest.approx(100)
    assert half.devices["xm3"].w_um == pytest.approx(5)
    assert half.devices["xm5"].w_um == pytest.approx(40)

    # Halved W1 and W3 take 0.105 pF off C1, the rest is unchanged
    gm1 = {"tt": 148.70e-6, "slow": 200e-6, "fast": 110e-6}
    gm5 = {"tt": 1.2e-3, "slow": 1.44e-3, "fast": 0.96e-3}
    cpara = {"tt": 1.0, "slow": 1.1, "fast": 0.9}
    area = {"tt": 1.5e-15, "slow": 1.65e-15, "fast": 1.35e-15}
    needs = {}
    for corner in gm1:
        c1 = (0.1 + 0.005 + 0.36 + 0.43 * cpara[corner]) * 1e-12
        c2 = (5.54 + 0.46 * cpara[corner]) * 1e-12
        needs[corner] = side(miller(gm1[corner], gm5[corner], c1, c2), area[corner])
    plate = math.ceil(max(needs.values()) / 0.01 - 1e-3) * 0.01
    assert half.passives["xcc"][1] == pytest.approx(plate)
    cc = area["tt"] * plate ** 2 + 4 * 4e-17 * plate
    assert half.value("GBW", "tt") == pytest.approx(gm1["tt"] / (2 * math.pi * cc) / 1e6, rel=1e-3)
    assert half.value("slew rate", "tt") == pytest.approx(20e-6 / cc / 1e6, rel=1e-3)


def test_half_gm_of_one_table(tmp_path):
    folder = copy_case(tmp_path)
    base = run(folder)
    assert base.corner_of("Cc side") != "fast"
    edit_table(folder / "sg13_hv_pmos.fast.csv", 1.0, {"gm_s_per_um": 0.5})
    half = run(folder)
    assert half.passives["xcc"] == base.passives["xcc"]
    assert half.value("gm1", "fast") == pytest.approx(base.value("gm1", "fast") / 2, rel=1e-6)
    assert half.value("GBW", "fast") == pytest.approx(base.value("GBW", "fast") / 2, rel=1e-6)
    assert half.value("tail Vdsat 2/(gm/Id)", "fast") == pytest.approx(
        2 * base.value("tail Vdsat 2/(gm/Id)", "fast"), rel=1e-6)
    ratio = base.value("F = gm3/gm1", "fast")
    assert half.value("thermal noise", "fast") == pytest.approx(
        base.value("thermal noise", "fast") * math.sqrt(2 * (1 + 2 * ratio) / (1 + ratio)), rel=1e-6)
    for corner in ("tt", "slow"):
        assert half.value("gm1", corner) == base.value("gm1", corner)
        assert half.value("GBW", corner) == base.value("GBW", corner)


# Worst corners, in both orders

def test_mirror_picks_smallest_width(tmp_path):
    folder = copy_case(tmp_path)
    base = run(folder)
    assert base.corner_of("mirror W decided") == "slow"
    assert base.devices["xm3"].w_um == pytest.approx(10)

    # Eight times the density at fast asks for 5 um there, under slow's 10 um
    edit_table(folder / "sg13_hv_nmos.fast.csv", 3.0, {"id_a_per_um": 8, "gm_s_per_um": 8, "gds_s_per_um": 8})
    swapped = run(folder)
    assert swapped.corner_of("mirror W decided") == "fast"
    assert swapped.devices["xm3"].w_um == pytest.approx(5)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_cc_picks_largest_side(tmp_path, corner):
    folder = copy_case(tmp_path)
    edit_table(folder / f"sg13_hv_nmos.{corner}.csv", 1.0, {"gm_s_per_um": 0.5})
    result = run(folder)
    assert result.corner_of("Cc side") == corner
    need = result.value("Cc required", corner)
    assert need <= result.value("Cc", corner) <= need * 1.001
    for other in ("tt", "slow", "fast"):
        assert result.value("Cc", other) >= result.value("Cc required", other)


@pytest.mark.parametrize("corner", [None, "slow"])
def test_rc_picks_longest(tmp_path, corner):
    # 1/gm5 is largest at fast as given, and at slow once gm5 there is halved (1389 against 1042 ohm)
    folder = copy_case(tmp_path)
    if corner:
        edit_table(folder / f"sg13_hv_nmos.{corner}.csv", 1.0, {"gm_s_per_um": 0.5})
    expected = corner or "fast"
    result = run(folder)
    assert result.corner_of("Rc length") == expected
    inverse = {name: result.value("1/gm5", name) for name in ("tt", "slow", "fast")}
    assert max(inverse, key=inverse.get) == expected
    length = result.passives["xrc"][2]
    assert length == pytest.approx(math.ceil((inverse[expected] - 10) / 90 / 0.01 - 1e-3) * 0.01)
    assert result.value("Rc gm5", expected) >= 1.0


# Missing and garbled inputs

def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def expect_error(folder, pattern, targets=None):
    with pytest.raises(size_amp.SizingError, match=pattern):
        run(folder, targets)


def test_missing_table(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "sg13_hv_pmos.slow.csv").unlink()
    expect_error(folder, r"missing table .*sg13_hv_pmos\.slow\.csv")


def test_missing_passives(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "passives.csv").unlink()
    expect_error(folder, r"missing table .*passives\.csv")


def test_not_a_number(tmp_path):
    folder = copy_case(tmp_path)
    replace_line(folder / "sg13_hv_nmos.tt.csv", "3,0.75,27,2e-06,2.4e-05", "3,0.75,27,2e-06,abc")
    expect_error(folder, r"sg13_hv_nmos\.tt\.csv:\d+: gm_s_per_um is not a number: 'abc'")


def test_missing_column(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sg13_hv_pmos.fast.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(",".join(line.split(",")[:5] + line.split(",")[6:])
                              if not line.startswith("#") else line for line in lines) + "\n")
    expect_error(folder, r"sg13_hv_pmos\.fast\.csv: missing column gds_s_per_um")


def test_unsorted_sweep(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sg13_hv_nmos.slow.csv"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    expect_error(folder, r"unsorted sweep at L 1 um")


def test_duplicated_sweep(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sg13_hv_pmos.tt.csv"
    lines = path.read_text().splitlines()
    lines.insert(4, lines[4])
    path.write_text("\n".join(lines) + "\n")
    expect_error(folder, r"duplicated sweep at L 1 um")


def test_missing_target(tmp_path):
    folder = copy_case(tmp_path)
    replace_line(folder / "targets.toml", "ic = 2.0\nl_um = 1.0\n", "l_um = 1.0\n")
    expect_error(folder, r"missing target pair\.ic")


def test_target_not_a_number(tmp_path):
    folder = copy_case(tmp_path)
    replace_line(folder / "targets.toml", "i1_ua = 240", 'i1_ua = "240"')
    expect_error(folder, r"target currents\.i1_ua must be a number")


def test_no_extrapolation(tmp_path):
    # IC 0.05 needs 25.3 /V at tt, above the pmos peak of 16 /V
    folder = copy_case(tmp_path)
    replace_line(folder / "targets.toml", "ic = 2.0\nl_um = 1.0\n", "ic = 0.05\nl_um = 1.0\n")
    expect_error(folder, r"pair M1/M2 .* outside the table at L 1 um .* no extrapolation")


def test_length_not_in_table(tmp_path):
    folder = copy_case(tmp_path)
    replace_line(folder / "targets.toml", "l_um = 3.0", "l_um = 2.5")
    expect_error(folder, r"L 2\.5 um is not in the table \(lengths 1, 3, 4 um\)")


def test_main_reports_error(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "sg13_hv_nmos.fast.csv").unlink()
    code = size_amp.main(["--targets", str(folder / "targets.toml"), "--tables", str(folder)])
    assert code == 1
    assert "missing table" in capsys.readouterr().err


# Netlists against the script

def netlist_sizes(path):
    sizes, cell = {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0].lower().startswith("x"):
            model = next((word for word in words if word in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")), None)
            if model is None:
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[(cell, words[0])] = {key: params.get(key) for key in ("w", "l", "ng")}
    return sizes


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    assert match, f"size {text!r} is not in um"
    return float(match.group(1))


def test_netlists_match_script(capsys):
    # Fails until the netlists carry the script's sizes
    assert size_amp.main(["--spice"]) == 0
    printed = capsys.readouterr().out.split("\n")
    script = {}
    for line in printed:
        if line.strip():
            cell, name, *params = line.split()
            script[(cell, name)] = dict(param.split("=", 1) for param in params)
    netlists = {}
    for cell in ("pga_amp", "pga_bias"):
        netlists.update(netlist_sizes(ROOT / "spice" / f"{cell}.spice"))
    assert sorted(netlists) == sorted(script)
    misses = []
    for key, wanted in script.items():
        drawn = netlists[key]
        for size in ("w", "l"):
            if abs(microns(drawn[size]) - microns(wanted[size])) > 0.005 + 1e-9:
                misses.append(f"{key[0]} {key[1]} {size}={drawn[size]}, script {wanted[size]}")
        if "ng" in wanted and int(drawn["ng"] or 1) != int(wanted["ng"]):
            misses.append(f"{key[0]} {key[1]} ng={drawn['ng'] or 1}, script {wanted['ng']}")
    assert not misses, "\n".join(misses)


def test_diode_trim_widens_the_diode_alone(tmp_path):
    text = (CASE / "targets.toml").read_text()
    text = text.replace("[tail]\ndiode_trim_pct = 0", "[tail]\ndiode_trim_pct = 1.6")
    text = text.replace("[source]\ndiode_trim_pct = 0", "[source]\ndiode_trim_pct = -2")
    targets = tmp_path / "targets.toml"
    targets.write_text(text)
    result = run(CASE, targets)
    print("size_amp: xp1 10 um fingers 1.6 % wider, xp2 10 um fingers 2 % narrower, xm7 and xm6 unchanged")
    assert result.devices["xp1"].finger_um == pytest.approx(10.16, abs=1e-6)
    assert result.devices["xp2"].finger_um == pytest.approx(9.8, abs=1e-6)
    assert result.devices["xm7"].finger_um == pytest.approx(10, abs=1e-6)
    assert result.devices["xm6"].finger_um == pytest.approx(10, abs=1e-6)
